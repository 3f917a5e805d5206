# ----------------------------------------------------------------------------
# all.tcl     runs every tcltest file and sums the results
# ----------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
set tclsh [info nameofexecutable]
set passed 0
set failed 0
set skipped 0

# Each file runs in a child shell, so a file that dies before its summary
# line counts as a failure rather than as nothing.
foreach file [lsort [glob -directory $here *.test]] {
    set name [file tail $file]
    set status [catch {exec $tclsh $file {*}$argv 2>@1} output]
    puts $output
    if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} \
            $output -> total pass skip fail]} {
        incr passed $pass
        incr failed $fail
        incr skipped $skip
        if {$status != 0 && $fail == 0} {
            puts "$name: exited with an error after its summary"
            incr failed
        }
    } else {
        puts "$name: no tcltest summary, counted as one failure"
        incr failed
    }
}

puts "$passed passed, $failed failed, $skipped skipped"
exit [expr {$failed > 0}]
