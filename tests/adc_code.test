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

# gate waveforms: each group listed opens once, G falling and GB rising at the
# times given in ns, with 0.2 ns edges; the other groups stay open throughout
proc write_gates {path openings {drop ""} {garble ""}} {
    set groups {az scm c1ts c1tc c1br c1ba c1bc c3ts c3tc c3bv c3br c3bc c3ba c3bx
        c5ts c5tc c5bc c5bs c5bx sense1e sense1l sense2e sense2l}
    set times {0.0 100.0}
    dict for {group edges} $openings {
        foreach edge $edges {
            lappend times [expr {$edge - 0.1}] [expr {$edge + 0.1}]
        }
    }
    set times [lsort -real -unique $times]
    set columns {}
    foreach group $groups {
        foreach net [list $group ${group}b] {
            if {$net ne $drop} {
                lappend columns $group $net
            }
        }
    }
    set handle [open $path w]
    set header time
    foreach {group net} $columns {
        append header " v(xcore.$net)"
    }
    puts $handle $header
    foreach time $times {
        set row [format %.4e [expr {$time * 1e-9}]]
        foreach {group net} $columns {
            set rising [expr {$net ne $group}]
            if {[dict exists $openings $group]} {
                set edge [lindex [dict get $openings $group] $rising]
                set share [expr {min(1.0, max(0.0, ($time - $edge + 0.1) / 0.2))}]
                set volts [expr {1.2 * ($rising ? $share : 1.0 - $share)}]
            } else {
                set volts [expr {$rising ? 1.2 : 0.0}]
            }
            append row " " [format %.6f $volts]
        }
        if {$garble ne "" && $time == 30.1} {
            set row [string map {1.200000 1.2x0000} $row]
        }
        puts $handle $row
    }
    close $handle
    return $path
}

# AZ 1.5 ns before SCM, C1 0.8 ns; the worst of C3 comes first, the worst of C5 last;
# the two refresh pairs 1.2 and 0.9 ns
set good_order {
    az {10.0 10.4} scm {12.0 11.9}
    c1ts {30.0 30.2} c1tc {30.5 30.6} c1bc {31.4 31.5}
    c3ts {50.0 50.1} c3ba {50.2 50.3} c3bx {52.0 52.1}
    c5tc {70.0 70.0} c5bc {72.0 72.1} c5bs {70.5 70.6}
    sense1e {80.0 80.1} sense1l {81.3 81.4}
    sense2e {90.0 90.3} sense2l {91.2 91.2}
}

test margin-known "open margins of a known gate file" -body {
    set gates [write_gates [makeFile {} gates_good.txt] $good_order]
    lrange [adc_code::report [case adc_gates.log] $gates] 6 end
} -result {open_margin_az_ns 1.500 open_margin_c1_ns 0.800 open_margin_c3_ns 0.100 open_margin_c5_ns 0.500 open_margin_sense1_ns 1.200 open_margin_sense2_ns 0.900 open_margin_ns 0.100}

test margin-sense-late "an output-side refresh switch that opens before its gate side gives a negative margin" -body {
    set late [dict merge $good_order {sense2l {89.6 89.7}}]
    set gates [write_gates [makeFile {} gates_sense.txt] $late]
    set result [adc_code::report [case adc_gates.log] $gates]
    list [dict get $result open_margin_sense2_ns] [dict get $result open_margin_ns]
} -result {-0.700 -0.700}

test margin-late-top "auto-zero opening after SCM gives a negative margin" -body {
    set late [dict merge $good_order {az {12.0 12.4} scm {10.0 9.9}}]
    set gates [write_gates [makeFile {} gates_late.txt] $late]
    set result [adc_code::report [case adc_gates.log] $gates]
    list [dict get $result open_margin_az_ns] [dict get $result open_margin_ns]
} -result {-2.500 -2.500}

test margin-pmos-late "a top PMOS gate that rises late sets the margin" -body {
    set late [dict merge $good_order {c1tc {30.5 31.0}}]
    set gates [write_gates [makeFile {} gates_pmos.txt] $late]
    dict get [adc_code::report [case adc_gates.log] $gates] open_margin_c1_ns
} -result 0.400

test margin-missing-net "a gate file without a net fails" -body {
    set gates [write_gates [makeFile {} gates_missing.txt] $good_order c5bxb]
    adc_code::report [case adc_gates.log] $gates
} -returnCodes error -result "the gate file has no c5bxb"

test margin-garbled "a gate file with a value that is no number fails" -body {
    set gates [write_gates [makeFile {} gates_garbled.txt] $good_order "" garble]
    adc_code::report [case adc_gates.log] $gates
} -returnCodes error -match glob -result "1.2x0000 in * is no number"

test margin-no-opening "a capacitor whose groups never open fails" -body {
    set none [dict remove $good_order c5tc c5bc c5bs]
    set gates [write_gates [makeFile {} gates_none.txt] $none]
    adc_code::report [case adc_gates.log] $gates
} -returnCodes error -match glob -result "no opening of the c5 groups*"

test margin-missing-file "a missing gate file fails" -body {
    adc_code::report [case adc_gates.log] [case no_such_gates.txt]
} -returnCodes error -match glob -result "*no such file*"

cleanupTests
