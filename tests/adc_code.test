package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts adc_code.tcl]

proc case {name} {
    return [file join $::here cases $name]
}

test code-known "a 0.3 V conversion reads 819 with no error" -body {
    dict get [adc_code::report [case adc_819.log]] code
} -result 819

test code-msb "D9 alone is 512" -body {
    adc_code::code [adc_code::read_log [case adc_msb_only.log]]
} -result 512

test code-lsb "D0 alone is 1" -body {
    adc_code::code [adc_code::read_log [case adc_lsb_only.log]]
} -result 1

test ideal-points "ideal codes of the specification's inputs" -body {
    lmap vin {-0.4634 -0.2065 0.0034 0.4575 -0.0034 0.3} {adc_code::ideal $vin}
} -result {37 300 515 980 508 819}

test ideal-clip "over-range inputs clip with their sign" -body {
    list [adc_code::ideal -0.6] [adc_code::ideal 0.6] [adc_code::ideal 0.4999]
} -result {0 1023 1023}

test error-both-sides "error is a distance on either side of the ideal code" -body {
    set values [adc_code::read_log [case adc_819.log]]
    set code [adc_code::code $values]
    list [expr {abs($code - [adc_code::ideal 0.2])}] [expr {abs($code - [adc_code::ideal 0.4])}]
} -result {103 102}

test power-known "0.75 mA from 1.2 V is 0.9 mW" -body {
    dict get [adc_code::report [case adc_819.log]] power_mw
} -result 0.9000

test power-sign "a supply that sinks current is refused" -body {
    adc_code::report [case adc_positive_current.log]
} -returnCodes error -match glob -result "*not positive*"

test missing-bit "a missing D bit fails" -body {
    adc_code::report [case adc_missing_bit.log]
} -returnCodes error -result "the log has no d5_v"

test garbled-bit "a D bit between the logic levels fails" -body {
    adc_code::report [case adc_garbled_bit.log]
} -returnCodes error -match glob -result "D3 sits at*"

test failed-measure "a failed measure fails" -body {
    adc_code::report [case adc_failed_measure.log]
} -returnCodes error -result "measure tdone failed"

test no-number "a value that is no number fails" -body {
    adc_code::report [case adc_no_number.log]
} -returnCodes error -match glob -result "vinput has no number*"

test missing-file "a missing log fails" -body {
    adc_code::report [case no_such.log]
} -returnCodes error -match glob -result "*no such file*"

cleanupTests
