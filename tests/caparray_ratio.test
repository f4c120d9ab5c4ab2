package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set bench [file join $here .. benches caparray_ratio.sp]
set work [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] caparray_ratio_[pid]]
file mkdir $work

# Stand-in array of plain capacitors in the schematic's port order; values in fF
set ports {C1T_P C1B_P C2T_P C2B_P C3T_P C3B_P C4T_P C4B_P C5T_P C5B_P
    C1T_N C1B_N C2T_N C2B_N C3T_N C3B_N C4T_N C4B_N C5T_N C5B_N VSS}
set nominal {C1P 2000 C2P 2000 C3P 2000 C4P 2000 C5P 1000
    C1N 2000 C2N 2000 C3N 2000 C4N 2000 C5N 1000}

proc stand_in {values {extra {}}} {
    set lines [list ".subckt caparray [join $::ports]"]
    dict for {cap ff} [dict merge $::nominal $values] {
        set number [string index $cap 1]
        set side [string index $cap 2]
        lappend lines "C$cap C${number}T_$side C${number}B_$side ${ff}f"
    }
    lappend lines {*}$extra .ends
    return [join $lines \n]
}

# Runs the bench on a stand-in and returns the figures it printed
proc figures {array} {
    set source [open $::bench]
    set body [read $source]
    close $source
    set body [join [lrange [split $body \n] 1 end] \n]
    set deck [file join $::work deck.sp]
    set out [open $deck w]
    puts $out "* caparray_ratio on a stand-in array\n.param vcm=0.55\n$array\n$body\n.end"
    close $out
    catch {exec ngspice -b $deck 2>@1} log
    set values [dict create]
    foreach {- name value} [regexp -all -inline -line {^(\w+)\s*=\s*(\S+)\s*$} $log] {
        if {[string is double -strict $value]} {
            dict set values $name $value
        }
    }
    return $values
}

proc rounded {value} {
    return [format %.3f [expr {abs($value) < 0.0005 ? 0.0 : $value}]]
}

test known-c5 "C5 of side P 0.2 % large reads +0.2 %" -body {
    set values [figures [stand_in {C5P 1002}]]
    list [rounded [dict get $values c5_c2_p_pct]] [rounded [dict get $values ratio_error_pct]]
} -result {0.200 0.200}

test sign-c5 "C5 of side P 0.2 % small reads -0.2 % and a worst error of 0.2 %" -body {
    set values [figures [stand_in {C5P 998}]]
    list [rounded [dict get $values c5_c2_p_pct]] [rounded [dict get $values ratio_error_pct]]
} -result {-0.200 0.200}

test nominal "a nominal array reads no error" -body {
    rounded [dict get [figures [stand_in {}]] ratio_error_pct]
} -result 0.000

test worst-first "the larger error wins when it is on side P" -body {
    rounded [dict get [figures [stand_in {C1P 2010 C3N 2006}]] ratio_error_pct]
} -result 0.500

test worst-second "the larger error wins when it is on side N" -body {
    rounded [dict get [figures [stand_in {C1P 2006 C3N 2010}]] ratio_error_pct]
} -result 0.500

test own-plates "capacitance across a capacitor's own plates counts, to VSS it does not" -body {
    set across [figures [stand_in {} {"Cextra C5T_N C5B_N 2f"}]]
    set ground [figures [stand_in {} {"Cextra C5T_N VSS 100f"}]]
    list [rounded [dict get $across c5_c2_n_pct]] [rounded [dict get $ground c5_c2_n_pct]]
} -result {0.200 0.000}

test no-array "without the array no ratio is printed" -body {
    dict exists [figures ""] ratio_error_pct
} -result 0

test open-capacitor "a C2 with no capacitance gives no passing ratio" -body {
    set values [figures [stand_in {C2P 0}]]
    expr {[dict exists $values ratio_error_pct] && [dict get $values ratio_error_pct] <= 0.1}
} -result 0

file delete -force $work
cleanupTests
