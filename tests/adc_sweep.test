package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join $here .. scripts adc_sweep.tcl]

# a sweep folder laid out as signoff sim leaves it, one run a case log
proc sweep_of {runs} {
    set root [makeDirectory sweep_[incr ::count]]
    foreach {folder log seconds} $runs {
        set dir [file join $root dc spec adc_ramp $folder]
        file mkdir $dir
        set text [viewFile [file join $::here cases $log]]
        if {$seconds ne ""} { append text "\nTotal elapsed time (seconds) = $seconds\n" }
        makeFile $text run.log $dir
    }
    return $root
}

test sweep-row "a run gives its corner, mode, input, code, error and time" -body {
    set root [sweep_of {tt_vin_0.3 adc_819.log 61.5}]
    exec tclsh $::script $root
    lindex [split [string trim [viewFile [file join $root sweep.csv]]] "\n"] 1
} -result {tt,0,3.000000e-01,819,0,61.5,}

test sweep-cold "ss_cold is not read as the corner ss" -body {
    set root [sweep_of {ss_cold_vin_0.3 adc_819.log 10}]
    exec tclsh $::script $root
    lindex [split [lindex [split [string trim [viewFile [file join $root sweep.csv]]] "\n"] 1] ,] 0
} -result ss_cold

test sweep-no-code "a run without a code fails the sweep and is listed" -body {
    set root [sweep_of {tt_vin_0.3 adc_819.log 10 tt_vin_0.1 adc_missing_bit.log 12}]
    list [catch {exec tclsh $::script $root} message] [regexp {2 runs, 1 without a code} $message]
} -result {1 1}

test sweep-empty "an empty sweep fails" -body {
    set root [makeDirectory sweep_empty]
    catch {exec tclsh $::script $root}
} -result 1

cleanupTests
