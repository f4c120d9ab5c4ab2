# Runs every .test file here and exits non-zero on any failure
package require tcltest

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
foreach file [lsort [glob -directory $here *.test]] {
    set output [exec tclsh $file 2>@1]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total ok skipped bad]} {
        puts "no summary from [file tail $file]"
        exit 1
    }
    incr passed $ok
    incr failed $bad
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
