set folder [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set skipped 0

foreach path [lsort [glob -directory $folder *.test]] {
    set name [file tail $path]
    set status [catch {exec [info nameofexecutable] $path {*}$argv 2>@1} output]
    puts $output

    # A file that dies before its summary line counts as one failed test, so a
    # broken test file can never pass silently.
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        puts "$name: no summary line, counted as one failure"
        incr failed
        continue
    }
    if {$status && $fail == 0} {
        puts "$name: exited abnormally, counted as one failure"
        incr failed
    }
    incr passed $pass
    incr failed $fail
    incr skipped $skip
}

if {$skipped} {
    puts "$skipped skipped"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
