package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl electrical_table.tcl]

proc case {name} {
    return [file join $::root tests cases $name]
}

proc options {args} {
    return [dict merge [dict create run "the CI run of commit abc1234" crossings_run "" \
        configuration [case electrical.toml] values [case electrical_values.csv] \
        crossings [case electrical_crossings.rst] output -] $args]
}

# table rows of a generated document, seven cells each
proc table_rows {text} {
    set rows {}
    foreach line [split $text \n] {
        if {[regexp {^   \* - ?(.*)$} $line -> cell]} {
            lappend rows [list $cell]
        } elseif {[regexp {^     - ?(.*)$} $line -> cell] && [llength $rows]} {
            lset rows end [concat [lindex $rows end] [list $cell]]
        }
    }
    return $rows
}

proc row_of {text parameter} {
    foreach row [table_rows $text] {
        if {[lindex $row 0] eq $parameter} {
            return $row
        }
    }
    return "no row $parameter"
}

# run the generator as a command
proc run_generator {args} {
    set errors [file join [temporaryDirectory] stderr.txt]
    set pipe [open |[list [info nameofexecutable] [file join $::root tcl electrical_table.tcl] {*}$args 2> $errors] r]
    set output [read $pipe]
    set status 0
    if {[catch {close $pipe} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : $message}]
    }
    set channel [open $errors]
    set text [read $channel]
    close $channel
    file delete $errors
    return [list $status $output [string trim $text]]
}

proc figure {value place corner {crossing 0}} {
    return [dict create value $value place $place corner $corner crossing $crossing]
}

proc places {picked} {
    lmap key {least typical greatest} {
        set figure [dict get $picked $key]
        list [dict get $figure value] [dict get $figure place]
    }
}

set low_row [dict create name gain min 66 max ""]
set window_row [dict create name level min -20.5 max -19.5]

# reader

test electrical-1.1 {the included rows come first and keep their file} -body {
    set rows [electrical::rows [electrical::configuration [case electrical.toml]]]
    lmap row $rows {list [dict get $row name] [file tail [dict get $row file]]}
} -result {{gain electrical.limits.toml} {offset electrical.limits.toml} {power electrical.limits.toml} {ripple_stretch electrical.limits.toml} {pole electrical.toml} {drift electrical.toml} {sink electrical.toml}}

test electrical-1.2 {strings, numbers, booleans, arrays and inline tables} -body {
    set document [electrical::configuration [case electrical.toml]]
    set rows [electrical::rows $document]
    set pole [lindex $rows 4]
    list [dict get $document name] [dict get $document kind] [dict get $document spice options] \
        [dict get $pole about] [dict get $pole at] [expr {[dict get $pole min] * 10}] \
        [dict get [lindex $rows 3] stretch] [dict get [lindex $rows 0] stretch] \
        [dict get [lindex $rows 6] corners] [dict get [lindex $rows 6] samples] [dict get [lindex $rows 1] statistic] \
        [electrical::corner_names $document] [dict get [lindex [dict get $document cell] 1] schematic]
} -result {small models {reltol=1e-4 # kept} {gain pole with the reference "low" and high} {iref {4.5e-5 5.5e-5} vdd 2.97} 14.0 1 0 tt 3 3sigma {tt slow fast} tests/cases/electrical_gain.spice}

test electrical-1.3 {a line with no equals sign fails with its number} -body {
    electrical::configuration [case electrical_garbled.toml]
} -returnCodes error -match glob -result {*electrical_garbled.toml: line 5: cannot read "figure "whole.tz_dbohm""}

test electrical-1.4 {text after a value fails} -body {
    electrical::parse_toml "min = 66 dBOhm\n" inline
} -returnCodes error -result {inline: line 1: unexpected text after the value of min: "dBOhm"}

test electrical-1.5 {an array over two lines fails} -body {
    electrical::parse_toml "corners = \[\"tt\",\n  \"ss\"\]\n" inline
} -returnCodes error -result {inline: line 1: array not closed on its line}

test electrical-1.6 {an open string fails} -body {
    electrical::parse_toml "about = \"gain\n" inline
} -returnCodes error -result {inline: line 1: string not closed on its line}

test electrical-1.7 {a key given twice in one row fails} -body {
    electrical::parse_toml "\[\[spec\]\]\nname = \"a\"\nmin = 1\nmin = 2\n" inline
} -returnCodes error -result {inline: line 4: key min given twice}

test electrical-1.8 {a table header in a form outside the subset fails} -body {
    electrical::parse_toml "\[spec.limits\]\n" inline
} -returnCodes error -result {inline: line 1: cannot read "[spec.limits]"}

test electrical-1.9 {a missing included file fails} -body {
    set path [makeFile "include = \"tests/cases/no_such.toml\"\n" include.toml]
    electrical::configuration $path
} -cleanup {
    removeFile include.toml
} -returnCodes error -match glob -result {*tests/cases/no_such.toml: no such file}

test electrical-1.10 {a key other than an array of tables in two files fails} -body {
    set included [makeFile "name = \"first\"\n\[\[spec\]\]\nname = \"a\"\n" included.toml]
    set path [makeFile "include = \"$included\"\nname = \"second\"\n" include.toml]
    electrical::configuration $path
} -cleanup {
    removeFile include.toml
    removeFile included.toml
} -returnCodes error -match glob -result {*include.toml: name is given in more than one file}

# places in the per-run table

test electrical-2.1 {the forms of the place} -body {
    lmap where {tt {ff_hot iref=4.5e-05} {tt iph=0 sample 12} {tt, 3sigma of 50 samples} {tt iph=0, mean of 20 samples}} {
        set place [electrical::parse_where $where]
        dict values $place
    }
} -result {{tt {} {} {} 0} {ff_hot iref=4.5e-05 {} {} 0} {tt iph=0 12 {} 0} {tt {} {} 3sigma 50} {tt iph=0 {} mean 20}}

test electrical-2.2 {a place in another form fails} -body {
    electrical::parse_where "tt; 3 samples"
} -returnCodes error -result {cannot read the place "tt; 3 samples"}

# picking

test electrical-3.1 {least, typical and greatest in one order} -body {
    places [electrical::pick $low_row [list [figure 70.5 tt tt] [figure 68.125 fast fast] [figure 72.25 slow slow]] tt]
} -result {{68.125 fast} {70.5 tt} {72.25 slow}}

test electrical-3.2 {the same figures in the other order} -body {
    places [electrical::pick $low_row [list [figure 72.25 slow slow] [figure 68.125 fast fast] [figure 70.5 tt tt]] tt]
} -result {{68.125 fast} {70.5 tt} {72.25 slow}}

test electrical-3.3 {a crossing may set an extreme and never the typical value, even under the name tt} -body {
    list [places [electrical::pick $low_row [list [figure 70.5 tt tt] [figure 67.5 "crossing tt_low" tt_low 1] [figure 72.25 slow slow]] tt]] \
        [places [electrical::pick $low_row [list [figure 66.5 "crossing tt" tt 1] [figure 70.5 tt tt]] tt]]
} -result {{{67.5 {crossing tt_low}} {70.5 tt} {72.25 slow}} {{66.5 {crossing tt}} {70.5 tt} {70.5 tt}}}

test electrical-3.4 {several values at tt give the one nearest the limit, in either order} -body {
    list [lindex [places [electrical::pick $low_row [list [figure 71 "tt iref=a" tt] [figure 69 "tt iref=b" tt] [figure 68 slow slow]] tt]] 1] \
        [lindex [places [electrical::pick $low_row [list [figure 68 slow slow] [figure 69 "tt iref=b" tt] [figure 71 "tt iref=a" tt]] tt]] 1]
} -result {{69 {tt iref=b}} {69 {tt iref=b}}}

test electrical-3.5 {with a window the nearer edge decides} -body {
    list [lindex [places [electrical::pick $window_row [list [figure -20.1 a tt] [figure -19.6 b tt]] tt]] 1] \
        [lindex [places [electrical::pick $window_row [list [figure -19.6 b tt] [figure -20.1 a tt]] tt]] 1]
} -result {{-19.6 b} {-19.6 b}}

# figures

test electrical-4.1 {four significant figures} -body {
    lmap value {11.4997 178.5949 0.0032196 9.99961 -58.4966 123456 0 1.5e-5 1.063575} {electrical::figure $value}
} -result {11.50 178.6 0.003220 10.00 -58.50 123500 0 1.500e-05 1.064}

# per-run table

test electrical-5.1 {a missing table fails the command} -body {
    lassign [run_generator --run "the CI run of commit abc1234" --configuration [case electrical.toml] \
        --values [case no_such_values.csv] --crossings [case electrical_crossings.rst] --output -] status output errors
    list $status $output $errors
} -match glob -result {1 {} {electrical_table.tcl: *tests/cases/no_such_values.csv: no such file}}

test electrical-5.2 {a row that the configuration lacks fails} -body {
    set path [makeFile "row,where,value,unit,netlist\ngain,tt,70,dBOhm,schematic\nim3,tt,-60,dBc,schematic\n" values.csv]
    electrical::read_values $path [electrical::rows [electrical::configuration [case electrical.toml]]]
} -cleanup {
    removeFile values.csv
} -returnCodes error -match glob -result {*values.csv: line 3: the row im3 is not in the configuration*}

test electrical-5.3 {another unit fails} -body {
    set path [makeFile "row,where,value,unit,netlist\ngain,tt,70,dB,schematic\n" values.csv]
    electrical::read_values $path [electrical::rows [electrical::configuration [case electrical.toml]]]
} -cleanup {
    removeFile values.csv
} -returnCodes error -match glob -result {*values.csv: line 2: gain is in "dB" where the configuration says "dBOhm"}

test electrical-5.4 {a value that is no number fails} -body {
    set path [makeFile "row,where,value,unit,netlist\ngain,tt,nan,dBOhm,schematic\n" values.csv]
    electrical::read_values $path [electrical::rows [electrical::configuration [case electrical.toml]]]
} -cleanup {
    removeFile values.csv
} -returnCodes error -match glob -result {*values.csv: line 2: "nan" is not a finite number}

test electrical-5.5 {another header fails} -body {
    set path [makeFile "row,value,unit\ngain,70,dBOhm\n" values.csv]
    electrical::read_values $path [electrical::rows [electrical::configuration [case electrical.toml]]]
} -cleanup {
    removeFile values.csv
} -returnCodes error -match glob -result {*values.csv: line 1: expected the header row,where,value,unit,netlist, found "row,value,unit"}

test electrical-5.6 {an unknown netlist fails} -body {
    set path [makeFile "row,where,value,unit,netlist\ngain,tt,70,dBOhm,drawn\n" values.csv]
    electrical::read_values $path [electrical::rows [electrical::configuration [case electrical.toml]]]
} -cleanup {
    removeFile values.csv
} -returnCodes error -match glob -result {*values.csv: line 2: unknown netlist "drawn"*}

# crossings record

test electrical-6.1 {the record's run, crossings, figures and missed runs} -body {
    set record [electrical::read_crossings [case electrical_crossings.rst] [electrical::rows [electrical::configuration [case electrical.toml]]]]
    set pole [lindex [dict get $record figures pole] 0]
    list [dict get $record label] [dict get $record crossings] [dict keys [dict get $record figures]] \
        [dict get $pole value] [dict get $pole least] [dict get $pole greatest] [dict get $pole conditions] \
        [llength [dict get $record missed]]
} -result {{the crossings run of 2026-01-02 on commit 1a2b3c4} {slow_low {slow devices, low supply}} {gain pole ripple_stretch} 1.41 1.41 1.95 {iref=4.5e-05 vdd=2.97} 1}

test electrical-6.2 {a row without its status fails} -body {
    electrical::read_crossings [case electrical_crossings_garbled.rst] [electrical::rows [electrical::configuration [case electrical.toml]]]
} -returnCodes error -match glob -result {*electrical_crossings_garbled.rst: line 15: expected a row, its figure and its status, so the crossings record is not in its expected form}

test electrical-6.8 {a mismatch row at a crossing gives its spread, and a garbled statistic fails} -body {
    set figure [electrical::parse_crossing_figure "1.222123 V (at least 1.1808, at most 1.229) at slow_low, 3sigma of 50 samples; 2 values from 1.1897 to 1.2221" record 1]
    list [dict get $figure value] [dict get $figure where] [dict get $figure least] [dict get $figure greatest] \
        [catch {electrical::parse_crossing_figure "1.222123 V (at least 1.1808) at slow_low, 3sigma of many samples" record 2} message] $message
} -result {1.222123 slow_low 1.1897 1.2221 1 {record: line 2: cannot read the figure "1.222123 V (at least 1.1808) at slow_low, 3sigma of many samples", so the crossings record is not in its expected form}}

test electrical-6.3 {a record with no crossing fails} -body {
    set path [makeFile "Crossings\n=========\n\nNothing was run.\n" crossings.rst]
    electrical::read_crossings $path [electrical::rows [electrical::configuration [case electrical.toml]]]
} -cleanup {
    removeFile crossings.rst
} -returnCodes error -match glob -result {*crossings.rst: line 5: no crossing is recorded, so*}

test electrical-6.4 {a figure in another form fails} -body {
    set text "Crossings\n=========\n\nab: a\n-----\n\nProcess ss, 2.97 V, 85 C, resistors and capacitors wcs.\n\n.. list-table::\n   :header-rows: 1\n\n   * - Row\n     - Figure and limit\n     - Status\n   * - gain\n     - 67.5 dBOhm at least 66\n     - met\n"
    set path [makeFile $text crossings.rst]
    electrical::read_crossings $path [electrical::rows [electrical::configuration [case electrical.toml]]]
} -cleanup {
    removeFile crossings.rst
} -returnCodes error -match glob -result {*crossings.rst: line 15: cannot read the figure "67.5 dBOhm at least 66"*}

test electrical-6.5 {a record that names no run needs the label on the command line} -body {
    set text "Crossings\n=========\n\nab: a\n-----\n\nProcess ss, 2.97 V, 85 C, resistors and capacitors wcs.\n\n.. list-table::\n   :header-rows: 1\n\n   * - Row\n     - Figure and limit\n     - Status\n   * - gain\n     - 67.5 dBOhm (at least 66)\n     - met\n"
    set path [makeFile $text crossings.rst]
    set failed [catch {electrical::document [options crossings $path] {}} message]
    set text [electrical::document [options crossings $path crossings_run "the crossings run of commit def5678"] {}]
    list $failed $message [regexp {are from the crossings run of commit def5678, as recorded} $text]
} -cleanup {
    removeFile crossings.rst
} -result {1 {the crossings record names no run, so --crossings-run must name it} 1}

test electrical-6.6 {a second label for a record that names its run fails} -body {
    electrical::document [options crossings_run "another run"] {}
} -returnCodes error -result {the crossings record names its own run (the crossings run of 2026-01-02 on commit 1a2b3c4), so --crossings-run is not taken}

test electrical-6.7 {a missing record fails} -body {
    electrical::document [options crossings [case no_such_crossings.rst]] {}
} -returnCodes error -match glob -result {*tests/cases/no_such_crossings.rst: no such file}

# netlists

test electrical-7.1 {a deck that reaches the drawn cell through a definition names it, a stage bench does not} -body {
    set document [electrical::configuration [case electrical.toml]]
    set rows [electrical::rows $document]
    list [electrical::netlist $document [lindex $rows 0] schematic] [electrical::netlist $document [lindex $rows 4] schematic]
} -result {{extracted core} schematic}

test electrical-7.2 {a bench that the configuration lacks takes the netlist of the table} -body {
    set document [electrical::configuration [case electrical.toml]]
    lmap words {schematic layout configured} {electrical::netlist $document [dict create figure model.error_db] $words}
} -result {schematic {extracted layout} {configured netlist}}

test electrical-7.3 {cells that would read as markup are escaped} -body {
    lmap text {% {a * b} cell_ {a|b}} {electrical::escape $text}
} -result {{\%} {a \* b} {cell\_} {a\|b}}

# document

test electrical-8.1 {every row of the small configuration} -body {
    set text [electrical::document [options] {--run "the CI run of commit abc1234"}]
    join [table_rows $text] \n
} -result {Parameter Min Typ Max Limit Unit Source
{transimpedance at 100 MHz} 67.50 70.50 72.25 {at least 66} dBOhm {extracted core, min at crossing slow_low, max at slow}
{output offset} -12.00 1.000 14.00 {-40 to 40} mV {extracted core, mean less and plus three sigma of 50 samples at tt}
{supply power} {} 178.6 {} {at most 200} mW {extracted core, tt only}
ripple_stretch 0.3750 0.5000 1.250 {at most 1 (stretch)} dB {extracted core, min at fast, max at slow}
{gain pole with the reference "low" and high} 1.410 1.580 1.950 {at least 1.4} GHz {schematic, min at crossing slow_low iref=4.5e-05 vdd=2.97, max at crossing slow_low, typ at tt iref=5.5e-05 vdd=2.97}
{output drift} {} {} {} {-5 to 5} mV {not measured}
{sink current in every sample} 9.750 {} 12.50 {at least 5} uA {extracted core, every one of 3 samples at tt}}

test electrical-8.2 {a row without values is printed as not measured} -body {
    row_of [electrical::document [options] {}] "output drift"
} -result {{output drift} {} {} {} {-5 to 5} mV {not measured}}

test electrical-8.3 {the first line names the command and the runs are named above the table} -body {
    lassign [run_generator --run "the CI run of commit abc1234" --configuration tests/cases/electrical.toml \
        --values tests/cases/electrical_values.csv --crossings tests/cases/electrical_crossings.rst --output -] status output errors
    set lines [split $output \n]
    list $status [lindex $lines 0] [regexp {The corners tt, slow and fast are from the CI run of commit abc1234, and the crossings slow_low are from the crossings run of 2026-01-02 on commit 1a2b3c4} $output] $errors
} -result {0 {.. Generated by ``tclsh tcl/electrical_table.tcl --run "the CI run of commit abc1234" --configuration tests/cases/electrical.toml --values tests/cases/electrical_values.csv --crossings tests/cases/electrical_crossings.rst --output -``, not edited by hand.} 1 {}}

test electrical-8.4 {the command needs the run's label} -body {
    run_generator --configuration [case electrical.toml] --output -
} -match glob -result {1 {} {electrical_table.tcl: --run must name the sign-off run*}}

test electrical-8.5 {an unknown argument fails} -body {
    run_generator --run x --colour red
} -match glob -result {1 {} {electrical_table.tcl: unknown argument --colour*}}

cleanupTests
