package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts merge_fingers.tcl]

proc merged {} {
    set handle [open [file join $::here cases fingers.spice]]
    set lines [split [string trimright [read $handle] "\n"] "\n"]
    close $handle
    return [merge_fingers $lines]
}

proc device {name} {
    foreach line [merged] {
        if {[lindex $line 0] eq $name} { return $line }
    }
    return ""
}

test fingers-add "three fingers of 10 um make one device of 30 um with three fingers" -body {
    set line [device X0]
    list [regexp -inline {w=\S+} $line] [regexp -inline {ng=\S+} $line] [lrange $line 1 5]
} -result {w=30u ng=3 {A G B VSS sg13_lv_nmos}}

test fingers-turned "a turned finger adds its source area to the drain it sits on" -body {
    set line [device X0]
    list [regexp -inline {ad=\S+} $line] [regexp -inline {as=\S+} $line] \
        [regexp -inline {pd=\S+} $line] [regexp -inline {ps=\S+} $line]
} -result {ad=9p as=11p pd=12u ps=14u}

test fingers-gone "merged fingers leave no line of their own" -body {
    list [device X1] [device X2]
} -result {{} {}}

test fingers-other-gate "a finger on another gate stays apart" -body {
    regexp -inline {w=\S+} [device X3]
} -result {w=10u}

test fingers-other-length "a finger of another length stays apart" -body {
    list [regexp -inline {w=\S+} [device X4]] [regexp -inline {l=\S+} [device X4]]
} -result {w=10u l=1u}

test fingers-ng "fingers counted by ng add their counts" -body {
    set line [device X5]
    list [regexp -inline {w=\S+} $line] [regexp -inline {ng=\S+} $line]
} -result {w=10u ng=4}

test fingers-passthrough "resistors and capacitors pass unchanged" -body {
    list [device X7] [device C0]
} -result {{X7 A VSS VSS rppd l=19.2u w=0.5u} {C0 A B 1.5e-15}}

test fingers-garbled "a finger without a width fails" -body {
    merge_fingers {{X0 A G B VSS sg13_lv_nmos ad=1p pd=2u as=3p ps=4u l=0.5u}}
} -returnCodes error -match glob -result {no w in:*}

test fingers-unreadable "an unreadable number fails" -body {
    merge_fingers {{X0 A G B VSS sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=ten l=0.5u}}
} -returnCodes error -match glob -result {not a number: ten}

test fingers-missing-file "a missing netlist fails" -body {
    exec tclsh [file join $here .. scripts merge_fingers.tcl] [file join $here cases none.spice] /dev/null
} -returnCodes error -match glob -result {*no such file*}

cleanupTests
