package require csv
source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval electrical {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable netlist_words {schematic layout configured}
    variable usage {usage: tclsh tcl/electrical_table.tcl --run LABEL ?--crossings-run LABEL? ?--configuration PATH? ?--values PATH? ?--crossings PATH? ?--output PATH|-?, with paths from the project's root}
}

proc electrical::path {name} {
    variable root
    return [file join $root $name]
}

# TOML reader

proc electrical::toml_fail {path number message} {
    measure::fail "$path: line $number: $message"
}

proc electrical::skip_space {text index} {
    while {$index < [string length $text] && [string index $text $index] in {" " "\t"}} {
        incr index
    }
    return $index
}

proc electrical::toml_separator {text index closing what path number} {
    set index [skip_space $text $index]
    set separator [string index $text $index]
    if {$separator eq ","} {
        return [skip_space $text [expr {$index + 1}]]
    }
    if {$separator ne $closing} {
        toml_fail $path $number "$what not closed on its line"
    }
    return $index
}

proc electrical::toml_string {text index path number} {
    set quote [string index $text $index]
    set value ""
    incr index
    while {$index < [string length $text]} {
        set character [string index $text $index]
        if {$character eq $quote} {
            return [list $value [expr {$index + 1}]]
        }
        if {$character eq "\\" && $quote eq "\""} {
            incr index
            set escaped [string index $text $index]
            switch -- $escaped {
                \" {append value \"}
                \\ {append value \\}
                n {append value \n}
                t {append value \t}
                default {toml_fail $path $number "unknown escape \\$escaped in a string"}
            }
        } else {
            append value $character
        }
        incr index
    }
    toml_fail $path $number "string not closed on its line"
}

proc electrical::toml_value {text index path number} {
    set index [skip_space $text $index]
    set character [string index $text $index]
    switch -- $character {
        \" - ' {
            return [toml_string $text $index $path $number]
        }
        \[ {
            set items {}
            set index [skip_space $text [expr {$index + 1}]]
            while {[string index $text $index] ne "\]"} {
                if {$index >= [string length $text] || [string index $text $index] eq "#"} {
                    toml_fail $path $number "array not closed on its line"
                }
                lassign [toml_value $text $index $path $number] item index
                lappend items $item
                set index [toml_separator $text $index "\]" array $path $number]
            }
            return [list $items [expr {$index + 1}]]
        }
        \{ {
            set table {}
            set index [skip_space $text [expr {$index + 1}]]
            while {[string index $text $index] ne "\}"} {
                if {$index >= [string length $text] || [string index $text $index] eq "#"} {
                    toml_fail $path $number "inline table not closed on its line"
                }
                if {![regexp -start $index -indices {\A[A-Za-z0-9_-]+} $text span]} {
                    toml_fail $path $number "expected a key in an inline table"
                }
                set key [string range $text {*}$span]
                if {[dict exists $table $key]} {
                    toml_fail $path $number "key $key given twice"
                }
                set index [skip_space $text [expr {[lindex $span 1] + 1}]]
                if {[string index $text $index] ne "="} {
                    toml_fail $path $number "expected = after $key"
                }
                lassign [toml_value $text [expr {$index + 1}] $path $number] item index
                dict set table $key $item
                set index [toml_separator $text $index "\}" "inline table" $path $number]
            }
            return [list $table [expr {$index + 1}]]
        }
    }
    if {[regexp -start $index -indices {\A(true|false)\M} $text span]} {
        return [list [expr {[string range $text {*}$span] eq "true"}] [expr {[lindex $span 1] + 1}]]
    }
    if {[regexp -start $index -indices {\A[-+]?(0|[1-9][0-9_]*)(\.[0-9_]+)?([eE][-+]?[0-9]+)?(?=[\s,\]\}#]|$)} $text span]} {
        set word [string map {_ ""} [string range $text {*}$span]]
        return [list [expr {$word + 0}] [expr {[lindex $span 1] + 1}]]
    }
    toml_fail $path $number "cannot read a value at \"[string range $text $index [expr {$index + 29}]]\""
}

# The names of the arrays of tables go to the variable named by arrays_name.
proc electrical::parse_toml {text path {arrays_name ""}} {
    if {$arrays_name ne ""} {
        upvar 1 $arrays_name arrays
    }
    set document {}
    set arrays {}
    set here {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trimright $line "\r"]
        if {[regexp {^\s*(#.*)?$} $line]} {
            continue
        }

        # table headers
        if {[regexp {^\s*\[\[\s*([A-Za-z0-9_-]+)\s*\]\]\s*(#.*)?$} $line -> name]} {
            if {[dict exists $document $name] && $name ni $arrays} {
                toml_fail $path $number "$name is a table, not an array of tables"
            }
            lappend arrays $name
            dict lappend document $name {}
            set here [list $name [expr {[llength [dict get $document $name]] - 1}]]
            continue
        }
        if {[regexp {^\s*\[\s*([A-Za-z0-9_-]+)\s*\]\s*(#.*)?$} $line -> name]} {
            if {[dict exists $document $name]} {
                toml_fail $path $number "$name is given before as a key or table"
            }
            dict set document $name {}
            set here [list $name]
            continue
        }

        # key and value
        if {![regexp -indices {^\s*([A-Za-z0-9_-]+)\s*=} $line whole span]} {
            toml_fail $path $number "cannot read \"[string trim $line]\""
        }
        set key [string range $line {*}$span]
        lassign [toml_value $line [expr {[lindex $whole 1] + 1}] $path $number] value index
        if {![regexp {^\s*(#.*)?$} [string range $line $index end]]} {
            toml_fail $path $number "unexpected text after the value of $key: \"[string trim [string range $line $index end]]\""
        }
        if {[llength $here] == 0} {
            if {[dict exists $document $key]} {
                toml_fail $path $number "key $key given twice"
            }
            dict set document $key $value
        } elseif {[llength $here] == 1} {
            if {[dict exists $document {*}$here $key]} {
                toml_fail $path $number "key $key given twice"
            }
            dict set document {*}$here $key $value
        } else {
            lassign $here name position
            set tables [dict get $document $name]
            set table [lindex $tables $position]
            if {[dict exists $table $key]} {
                toml_fail $path $number "key $key given twice"
            }
            dict set table $key $value
            lset tables $position $table
            dict set document $name $tables
        }
    }
    return $document
}

proc electrical::read_toml {path {arrays_name ""}} {
    if {$arrays_name ne ""} {
        upvar 1 $arrays_name arrays
    }
    return [parse_toml [measure::read_text $path] $path arrays]
}

# configuration

# Included files come first, as in the sign-off command's own table, so the
# locked rows of the specification lead.
proc electrical::configuration {path} {
    return [lindex [gather $path {}] 0]
}

proc electrical::gather {path seen} {
    if {$path in $seen} {
        measure::fail "$path: included twice"
    }
    lappend seen $path
    set document [read_toml [electrical::path $path] arrays]
    set merged {}
    set merged_arrays {}
    if {[dict exists $document include]} {
        foreach included [dict get $document include] {
            lassign [gather $included $seen] part part_arrays
            lappend merged_arrays {*}$part_arrays
            set merged [merge $merged $part $merged_arrays $path]
        }
        dict unset document include
    }
    if {[dict exists $document spec]} {
        dict set document spec [lmap row [dict get $document spec] {dict replace $row file $path}]
    }
    lappend merged_arrays {*}$arrays
    return [list [merge $merged $document $merged_arrays $path] $merged_arrays]
}

# Arrays of tables add up, and any other key may stand in one file only.
proc electrical::merge {first second arrays path} {
    dict for {key value} $second {
        if {$key in $arrays} {
            dict lappend first $key {*}$value
        } elseif {[dict exists $first $key]} {
            measure::fail "$path: $key is given in more than one file"
        } else {
            dict set first $key $value
        }
    }
    return $first
}

proc electrical::rows {document} {
    if {![dict exists $document spec] || [llength [dict get $document spec]] == 0} {
        measure::fail "the configuration has no \[\[spec\]\] row"
    }
    set rows {}
    set names {}
    foreach entry [dict get $document spec] {
        if {![dict exists $entry name] || [dict get $entry name] eq ""} {
            measure::fail "[dict get $entry file]: a \[\[spec\]\] row has no name"
        }
        set row [dict merge {about "" min "" max "" unit "" stretch 0 corners {} at {} samples 0 statistic worst figure ""} $entry]
        if {[dict get $row name] in $names} {
            measure::fail "[dict get $row file]: the row [dict get $row name] is given twice"
        }
        lappend names [dict get $row name]
        lappend rows $row
    }
    return $rows
}

proc electrical::corner_names {document} {
    if {![dict exists $document corner]} {
        return {}
    }
    return [lmap corner [dict get $document corner] {dict get $corner name}]
}

# per-run values

proc electrical::parse_where {where} {
    if {[regexp {^(\S+)((?: [^\s,=]+=\S+)*), (\S+) of ([0-9]+) samples$} $where -> corner conditions statistic count]} {
        return [dict create corner $corner conditions [string trim $conditions] sample "" statistic $statistic count $count]
    }
    if {[regexp {^(\S+)((?: [^\s,=]+=\S+)*)(?: sample ([0-9]+))?$} $where -> corner conditions sample]} {
        return [dict create corner $corner conditions [string trim $conditions] sample $sample statistic "" count 0]
    }
    measure::fail "cannot read the place \"$where\""
}

proc electrical::read_values {path rows} {
    variable netlist_words
    set text [measure::read_text $path]
    set lines [split [string trimright $text \n] \n]
    if {[string trim $text] eq ""} {
        measure::fail "$path: file is empty"
    }
    set header [string trim [lindex $lines 0] "\r"]
    if {$header ne "row,where,value,unit,netlist"} {
        measure::fail "$path: line 1: expected the header row,where,value,unit,netlist, found \"$header\""
    }
    set units {}
    foreach row $rows {
        dict set units [dict get $row name] [dict get $row unit]
    }

    set values {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set line [string trimright $line "\r"]
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [csv::split $line]
        if {[llength $fields] != 5} {
            measure::fail "$path: line $number: [llength $fields] fields where the header names 5"
        }
        lassign $fields name where value unit netlist
        if {![dict exists $units $name]} {
            measure::fail "$path: line $number: the row $name is not in the configuration, so the table is from another configuration"
        }
        if {$unit ne [dict get $units $name]} {
            measure::fail "$path: line $number: $name is in \"$unit\" where the configuration says \"[dict get $units $name]\""
        }
        if {![regexp $measure::number_pattern $value] || ![measure::finite $value]} {
            measure::fail "$path: line $number: \"$value\" is not a finite number"
        }
        if {$netlist ni $netlist_words} {
            measure::fail "$path: line $number: unknown netlist \"$netlist\" (expected one of [join $netlist_words {, }])"
        }
        if {[catch {parse_where $where} place]} {
            measure::fail "$path: line $number: $place"
        }
        dict lappend values $name [dict merge $place [dict create value [expr {double($value)}] netlist $netlist]]
    }
    return $values
}

# crossings record

proc electrical::crossings_fail {path number message} {
    measure::fail "$path: line $number: $message, so the crossings record is not in its expected form"
}

proc electrical::read_crossings {path rows} {
    set lines [split [string map {\r ""} [measure::read_text $path]] \n]
    set units {}
    foreach row $rows {
        dict set units [dict get $row name] [dict get $row unit]
    }
    if {[lindex $lines 0] ne "Crossings" || ![regexp {^=+$} [lindex $lines 1]]
            || [string length [lindex $lines 1]] != [string length [lindex $lines 0]]} {
        crossings_fail $path 1 "the title Crossings is missing"
    }

    set label ""
    set crossings {}
    set figures {}
    set missed {}
    set section intro
    set count [llength $lines]
    set index 2
    while {$index < $count} {
        set line [lindex $lines $index]
        set number [expr {$index + 1}]
        set next [lindex $lines $index+1]
        incr index
        if {[string trim $line] eq ""} {
            continue
        }

        # section titles
        if {[regexp {^-+$} $next] && [string length $next] == [string length $line]} {
            incr index
            if {$line eq "Missed at the crossings"} {
                set section missed
            } elseif {[regexp {^(\w+): (.+)$} $line -> crossing about]} {
                if {[dict exists $crossings $crossing]} {
                    crossings_fail $path $number "the crossing $crossing is given twice"
                }
                dict set crossings $crossing $about
                set section process
            } else {
                crossings_fail $path $number "the title \"$line\" names no crossing"
            }
            continue
        }

        switch -- $section {
            intro {
                if {[regexp {made on ([0-9]{4}-[0-9]{2}-[0-9]{2}) from the tree of commit ([0-9a-f]+)(, with uncommitted changes to the circuit or benches)?\.} $line -> day commit changed]} {
                    set label "the crossings run of $day on commit $commit"
                    if {$changed ne ""} {
                        append label " with uncommitted changes"
                    }
                }
            }
            process {
                if {![regexp {^Process \S+, \S+ V, \S+ C, resistors and capacitors \S+\.$} $line]} {
                    crossings_fail $path $number "expected the process line of $crossing"
                }
                set section table
            }
            table {
                set expected [list ".. list-table::" "   :header-rows: 1" "   * - Row" "     - Figure and limit" "     - Status"]
                set found [list $line]
                while {[llength $found] < [llength $expected] && $index < $count} {
                    set candidate [lindex $lines $index]
                    incr index
                    if {[regexp {^   :\w+:} $candidate] && $candidate ne "   :header-rows: 1" || [string trim $candidate] eq ""} {
                        continue
                    }
                    lappend found $candidate
                }
                if {$found ne $expected} {
                    crossings_fail $path $number "expected a list-table with the header Row, Figure and limit, Status"
                }
                set section rows
            }
            rows {
                set status [lindex $lines $index+1]
                if {![regexp {^   \* - (\S+)$} $line -> row]
                        || ![regexp {^     - (.+)$} $next -> figure]
                        || ![regexp {^     - (met|missed|measured)( \([^()]+\))?$} $status]} {
                    crossings_fail $path $number "expected a row, its figure and its status"
                }
                incr index 2
                if {![dict exists $units $row]} {
                    crossings_fail $path $number "the row $row is not in the configuration"
                }
                set figure [parse_crossing_figure $figure $path $number]
                if {[dict get $figure where] ni [list "" $crossing]} {
                    crossings_fail $path $number "$row is placed at [dict get $figure where] under the crossing $crossing"
                }
                if {[dict get $figure unit] ne [dict get $units $row]} {
                    crossings_fail $path $number "$row is in \"[dict get $figure unit]\" where the configuration says \"[dict get $units $row]\""
                }
                dict lappend figures $row [dict replace $figure crossing $crossing]
            }
            missed {
                if {![regexp {^- (.+)$} $line -> text]} {
                    crossings_fail $path $number "expected a missed item"
                }
                lappend missed $text
            }
        }
    }
    if {[dict size $crossings] == 0} {
        crossings_fail $path $count "no crossing is recorded"
    }
    if {$section in {process table}} {
        crossings_fail $path $count "the last crossing has no table"
    }
    return [dict create label $label crossings $crossings figures $figures missed $missed]
}

# The record drops the crossing's name where it stands alone at the end, and
# keeps it with the conditions or where a spread follows. A row over mismatch
# samples names its statistic after the conditions.
proc electrical::parse_crossing_figure {text path number} {
    set pattern {^(\S+) (?:(\S+) )?\((at least [^()]+|at most [^()]+|no limit)\)(?: at (\S+)((?: [^\s;=,]+=[^\s;,]+)*)(?:, (?:3sigma|sigma|sigma/mean|mean) of [0-9]+ samples)?)?(?:; ([0-9]+) values from (\S+) to (\S+)(?:, [0-9]+ outside)?)?$}
    if {![regexp $pattern $text -> value unit limits where conditions count least greatest]} {
        crossings_fail $path $number "cannot read the figure \"$text\""
    }
    foreach number_text [list $value {*}[expr {$count eq "" ? {} : [list $least $greatest]}]] {
        if {![regexp $measure::number_pattern $number_text] || ![measure::finite $number_text]} {
            crossings_fail $path $number "\"$number_text\" is not a finite number"
        }
    }
    if {$count eq ""} {
        set least $value
        set greatest $value
    }
    return [dict create value [expr {double($value)}] unit $unit where $where conditions [string trim $conditions] \
        least [expr {double($least)}] greatest [expr {double($greatest)}]]
}

# netlist of a bench

proc electrical::spice_lines {path skip_title} {
    set text [measure::read_text $path]
    set lines {}
    foreach line [lrange [split [string map {\r ""} $text] \n] $skip_title end] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        regsub {\s+(\$\s|;).*$} $line "" line
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Only the project's own files are read. The kit's model files are named by
# absolute paths or variables, and define no cell of the project.
proc electrical::spice_instances {path definitions {skip_title 0} {reading {}}} {
    if {[file normalize $path] in $reading} {
        return $definitions
    }
    lappend reading [file normalize $path]
    set control 0
    set inside [list ""]
    foreach line [spice_lines $path $skip_title] {
        set first [string tolower [lindex [split $line] 0]]
        if {$first eq ".control"} {
            set control 1
        } elseif {$first eq ".endc"} {
            set control 0
        }
        if {$control} {
            continue
        }
        if {[regexp -nocase {^\.inc\w*\s+['"]?([^'"\s]+)} $line -> included]} {
            if {[file pathtype $included] eq "absolute" || [string match {*$*} $included]} {
                continue
            }
            set candidate [file join [file dirname $path] $included]
            if {![file exists $candidate]} {
                set candidate [electrical::path $included]
            }
            set definitions [spice_instances $candidate $definitions 0 $reading]
        } elseif {$first eq ".subckt"} {
            lappend inside [string tolower [lindex $line 1]]
            dict lappend definitions [lindex $inside end]
        } elseif {$first eq ".ends"} {
            set inside [lrange $inside 0 end-1]
        } elseif {[string index $first 0] eq "x"} {
            set words [split [regsub -all {\s+} [regsub -nocase {\s+params:.*$} $line ""] " "]]
            set words [lsearch -all -inline -not -regexp $words {=}]
            dict lappend definitions [lindex $inside end] [string tolower [lindex $words end]]
        }
    }
    return $definitions
}

proc electrical::drawn_cells {document bench} {
    set cells {}
    set drawn {}
    foreach cell [expr {[dict exists $document cell] ? [dict get $document cell] : {}}] {
        if {[dict exists $cell layout]} {
            lappend drawn [string tolower [dict get $cell name]]
        }
        if {[dict exists $cell schematic]} {
            lappend cells {*}[dict get $cell schematic]
        }
    }
    set definitions [spice_instances [electrical::path [dict get $bench deck]] {} 1]
    foreach schematic $cells {
        set definitions [spice_instances [electrical::path $schematic] $definitions]
    }

    # cells reached from the deck's top level
    set reached {}
    set todo [expr {[dict exists $definitions ""] ? [dict get $definitions ""] : {}}]
    while {[llength $todo]} {
        set todo [lassign $todo name]
        if {$name in $reached} {
            continue
        }
        lappend reached $name
        if {[dict exists $definitions $name]} {
            lappend todo {*}[dict get $definitions $name]
        }
    }
    return [lmap name $drawn {expr {$name in $reached ? $name : [continue]}}]
}

# The sign-off command writes schematic for every run in which any cell of the
# bench has no layout, a whole-circuit run on the extracted core included, so
# the deck is read to name the drawn cells that it reaches.
proc electrical::netlist {document row words} {
    set bench_name [lindex [split [dict get $row figure] .] 0]
    foreach entry [expr {[dict exists $document bench] ? [dict get $document bench] : {}}] {
        if {[dict get $entry name] ne $bench_name} {
            continue
        }

        # The only command bench that the plan holds is the real-number model's,
        # so a command's figures are labelled model.
        if {![dict exists $entry deck]} {
            return model
        }
        set drawn [drawn_cells $document $entry]
        if {[llength $drawn]} {
            return "extracted [join $drawn { and }]"
        }
    }
    if {"layout" in $words} {
        return "extracted layout"
    }
    if {"configured" in $words} {
        return "configured netlist"
    }
    return schematic
}

# picking

proc electrical::margin {row value} {
    set margins {}
    if {[dict get $row min] ne ""} {
        lappend margins [expr {$value - [dict get $row min]}]
    }
    if {[dict get $row max] ne ""} {
        lappend margins [expr {[dict get $row max] - $value}]
    }
    return [expr {[llength $margins] ? [tcl::mathfunc::min {*}$margins] : 0}]
}

# Each figure is a dict of value, place, corner and crossing. Of equal values
# the first stands.
proc electrical::pick {row figures typical_corner} {
    set least {}
    set greatest {}
    set typical {}
    foreach figure $figures {
        set value [dict get $figure value]
        if {$least eq "" || $value < [dict get $least value]} {
            set least $figure
        }
        if {$greatest eq "" || $value > [dict get $greatest value]} {
            set greatest $figure
        }
        if {[dict get $figure corner] eq $typical_corner && ![dict get $figure crossing]
                && ($typical eq "" || [margin $row $value] < [margin $row [dict get $typical value]])} {
            set typical $figure
        }
    }
    return [dict create least $least typical $typical greatest $greatest]
}

proc electrical::corner_figures {values} {
    set figures {}
    foreach value $values {
        set place [string trim "[dict get $value corner] [dict get $value conditions]"]
        lappend figures [dict create value [dict get $value value] place $place corner [dict get $value corner] crossing 0]
    }
    return $figures
}

# The spread is printed at five digits, so an end that rounds to the worst
# value is taken as the worst value, whose conditions are known.
proc electrical::crossing_figures {records} {
    set figures {}
    foreach record $records {
        set crossing [dict get $record crossing]
        set worst [dict get $record value]
        set place [string trim "crossing $crossing [dict get $record conditions]"]
        lappend figures [dict create value $worst place $place corner $crossing crossing 1]
        foreach end {least greatest} {
            set value [dict get $record $end]
            if {[format %.5g $value] ne [format %.5g $worst]} {
                lappend figures [dict create value $value place "crossing $crossing" corner $crossing crossing 1]
            }
        }
    }
    return $figures
}

# table cells

proc electrical::figure {value} {
    if {$value == 0} {
        return 0
    }
    regexp {^(.*)e([-+][0-9]+)$} [format %.3e $value] -> mantissa exponent
    set exponent [scan $exponent %d]
    if {$exponent >= 4} {
        return [format %.0f [expr {$mantissa * 10.0 ** $exponent}]]
    }
    if {$exponent < -4} {
        return [format %.3e $value]
    }
    return [format %.*f [expr {3 - $exponent}] $value]
}

proc electrical::limit {row} {
    set low [dict get $row min]
    set high [dict get $row max]
    if {$low ne "" && $high ne ""} {
        set text "[format %.6g $low] to [format %.6g $high]"
    } elseif {$low ne ""} {
        set text "at least [format %.6g $low]"
    } elseif {$high ne ""} {
        set text "at most [format %.6g $high]"
    } else {
        set text "no limit"
    }
    if {[dict get $row stretch]} {
        append text " (stretch)"
    }
    return $text
}

proc electrical::samples_text {count statistic place} {
    switch -- $statistic {
        3sigma {return "mean less and plus three sigma of $count samples at $place"}
        mean {return "mean of $count samples at $place"}
        sigma {return "sigma of $count samples at $place"}
        sigma/mean {return "sigma over mean of $count samples at $place"}
    }
    return "every one of $count samples at $place"
}

# One dict of parameter, min, typ, max, limit, unit and source.
proc electrical::entry {row values crossing_records netlist typical_corner} {
    set parameter [expr {[dict get $row about] ne "" ? [dict get $row about] : [dict get $row name]}]
    set entry [dict create parameter $parameter min "" typ "" max "" limit [limit $row] unit [dict get $row unit] source ""]
    if {[llength $values] == 0 && [llength $crossing_records] == 0} {
        return [dict replace $entry source "not measured"]
    }

    # Monte Carlo rows
    if {[dict get $row samples] > 0 && [llength $values]} {
        set statistic [dict get [lindex $values 0] statistic]
        set count [dict get $row samples]
        set places [lsort -unique [lmap value $values {string trim "[dict get $value corner] [dict get $value conditions]"}]]
        set numbers [lmap value $values {dict get $value value}]
        set low [tcl::mathfunc::min {*}$numbers]
        set high [tcl::mathfunc::max {*}$numbers]
        set source "$netlist, [samples_text $count $statistic [join $places { and }]]"
        if {$statistic in {"" 3sigma}} {
            dict set entry min [figure $low]
            dict set entry max [figure $high]
            if {$statistic eq "3sigma" && [llength $places] == 1} {
                dict set entry typ [figure [expr {($low + $high) / 2.0}]]
            }
        } else {
            dict set entry typ [join [lmap number $numbers {figure $number}] ", "]
        }
        return [dict replace $entry source $source]
    }

    set figures [concat [corner_figures $values] [crossing_figures $crossing_records]]
    set picked [pick $row $figures $typical_corner]
    set typical [dict get $picked typical]
    if {$typical ne ""} {
        dict set entry typ [figure [dict get $typical value]]
    }
    set least [dict get $picked least]
    set greatest [dict get $picked greatest]
    set only_typical [expr {[llength [lsearch -all -not -exact [lmap figure $figures {dict get $figure corner}] $typical_corner]] == 0}]
    if {$only_typical && [dict get $least value] == [dict get $greatest value]} {
        set source "$netlist, [dict get $least place] only"
    } else {
        dict set entry min [figure [dict get $least value]]
        dict set entry max [figure [dict get $greatest value]]
        set source "$netlist, min at [dict get $least place], max at [dict get $greatest place]"
        if {$typical ne "" && [dict get $typical place] ne $typical_corner} {
            append source ", typ at [dict get $typical place]"
        }
    }
    if {[llength $values] == 0} {
        append source ", not measured at the corners"
    }
    return [dict replace $entry source $source]
}

# document

# A cell of punctuation alone, such as %, would read as a transition, and a
# word ending in _ as a reference.
proc electrical::escape {text} {
    set text [string map {\\ \\\\ * \\* ` \\` | \\|} $text]
    regsub -all {_(?=\s|$)} $text {\\_} text
    if {[regexp {^[[:punct:]]+$} $text]} {
        set text "\\$text"
    }
    return $text
}

proc electrical::command_line {arguments} {
    set words [list tclsh tcl/electrical_table.tcl]
    foreach argument $arguments {
        if {[regexp {^[-A-Za-z0-9_./=:,+]+$} $argument]} {
            lappend words $argument
        } else {
            lappend words "\"[string map {\\ \\\\ \" \\\" $ \\$ ` \\`} $argument]\""
        }
    }
    return [join $words " "]
}

proc electrical::document {options arguments} {
    set configuration [configuration [dict get $options configuration]]
    set rows [rows $configuration]
    set values [read_values [electrical::path [dict get $options values]] $rows]
    set crossings [read_crossings [electrical::path [dict get $options crossings]] $rows]

    # runs
    set crossings_label [dict get $crossings label]
    if {$crossings_label ne "" && [dict get $options crossings_run] ne ""} {
        measure::fail "the crossings record names its own run ($crossings_label), so --crossings-run is not taken"
    }
    if {$crossings_label eq ""} {
        set crossings_label [dict get $options crossings_run]
    }
    if {$crossings_label eq ""} {
        measure::fail "the crossings record names no run, so --crossings-run must name it"
    }

    # rows
    set corners [corner_names $configuration]
    set typical_corner [expr {"tt" in $corners ? "tt" : [lindex $corners 0]}]
    set entries {}
    foreach row $rows {
        set name [dict get $row name]
        set row_values [expr {[dict exists $values $name] ? [dict get $values $name] : {}}]
        set records [expr {[dict exists $crossings figures $name] ? [dict get $crossings figures $name] : {}}]
        set words [lsort -unique [lmap value $row_values {dict get $value netlist}]]
        set netlist [netlist $configuration $row $words]
        lappend entries [entry $row $row_values $records $netlist $typical_corner]
    }

    set lines {}
    lappend lines ".. Generated by ``[command_line $arguments]``, not edited by hand." ""
    lappend lines "Electrical characteristics" "==========================" ""
    lappend lines "This table gives every row of the specification and of the design with the least, typical and greatest value that the sign-off command measured. The corners [sentence_list $corners] are from [escape [dict get $options run]], and the crossings [sentence_list [dict keys [dict get $crossings crossings]]] are from [escape $crossings_label], as recorded in Crossings." ""
    lappend lines "Min and Max are the least and greatest value over the corners, the row's conditions and the crossings at which its bench ran. Typ is the value at $typical_corner, and where a row runs at $typical_corner under several conditions, the one nearest its limit. A row held to $typical_corner alone gives its value under Typ only. A row over mismatch samples names its statistic in the Source column, and where that is the mean less and plus three sigma, Typ is the mean. A row that did not run says not measured." ""
    set explained {}
    foreach entry $entries {
        if {[regexp {^extracted ([^,]+)} [dict get $entry source] -> cells] && $cells ne "layout"} {
            lappend explained "extracted $cells means the $cells from the extraction of its layout and every other block from its schematic"
        }
    }
    set explained [lsort -unique $explained]
    set sentence "The Source column names the netlist and the corner or crossing of each extreme."
    if {[llength $explained]} {
        append sentence " In it, [join $explained {, and }]."
    }
    lappend lines $sentence ""

    # table
    lappend lines ".. list-table::" "   :header-rows: 1" "   :widths: 34 9 9 9 12 8 19" ""
    foreach entry [list [dict create parameter Parameter min Min typ Typ max Max limit Limit unit Unit source Source] {*}$entries] {
        set first 1
        foreach key {parameter min typ max limit unit source} {
            set text [escape [dict get $entry $key]]
            set lead [expr {$first ? "   * -" : "     -"}]
            lappend lines [string trimright "$lead $text"]
            set first 0
        }
    }
    return "[join $lines \n]\n"
}

proc electrical::sentence_list {words} {
    if {[llength $words] < 2} {
        return [join $words]
    }
    return "[join [lrange $words 0 end-1] {, }] and [lindex $words end]"
}

proc electrical::main {arguments} {
    variable usage
    set options [dict create run "" crossings_run "" configuration signoff/ganlux.toml values "" crossings doc/crossings.rst output doc/electrical.rst]
    set rest $arguments
    while {[llength $rest]} {
        set rest [lassign $rest flag]
        set key [string map {- _} [string trimleft $flag -]]
        if {![string match --* $flag] || ![dict exists $options $key]} {
            measure::fail "unknown argument $flag\n$usage"
        }
        if {[llength $rest] == 0} {
            measure::fail "$flag needs a value\n$usage"
        }
        set rest [lassign $rest value]
        dict set options $key $value
    }
    if {[string trim [dict get $options run]] eq ""} {
        measure::fail "--run must name the sign-off run, for example \"CI run of commit abc1234\"\n$usage"
    }
    if {[dict get $options values] eq ""} {
        set document [configuration [dict get $options configuration]]
        set name [expr {[dict exists $document name] ? [dict get $document name] : [file rootname [file tail [dict get $options configuration]]]}]
        dict set options values [file join build signoff $name spec values.csv]
    }

    set text [document $options $arguments]
    if {[dict get $options output] eq "-"} {
        puts -nonewline $text
        return
    }
    set channel [open [electrical::path [dict get $options output]] w]
    fconfigure $channel -translation lf
    puts -nonewline $channel $text
    close $channel
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    measure::main electrical_table.tcl {
        electrical::main $argv
    }
}
