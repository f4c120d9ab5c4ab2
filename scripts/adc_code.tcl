# Code, error and supply power of one transistor conversion, from the adc deck's log

namespace eval adc_code {
    variable bits 10
}

# every "name = value" line of an ngspice log; a failed measure is an error
proc adc_code::read_log {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*meas\w*\s+\w+\s+(\w+)\s.*failed!} $line -> name]} {
            error "measure $name failed"
        }
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)(\s.*)?$} $line -> name value]} {
            dict set values [string tolower $name] $value
        }
    }
    return $values
}

proc adc_code::need {values name} {
    if {![dict exists $values $name]} {
        error "the log has no $name"
    }
    set value [dict get $values $name]
    if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value]} {
        error "$name has no number: $value"
    }
    return $value
}

# D bit n from its voltage; anything between the logic levels is refused
proc adc_code::code {values} {
    variable bits
    set supply [need $values supply]
    set code 0
    for {set n 0} {$n < $bits} {incr n} {
        set volts [need $values d${n}_v]
        if {$volts > 0.9 * $supply} {
            set code [expr {$code | (1 << $n)}]
        } elseif {$volts >= 0.1 * $supply} {
            error "D$n sits at $volts V, between the logic levels"
        }
    }
    return $code
}

# offset binary: floor((VIN + 0.5 V) * 1024), clipped
proc adc_code::ideal {vin} {
    set code [expr {int(floor(($vin + 0.5) * 1024.0))}]
    return [expr {max(0, min(1023, $code))}]
}

# supply current is negative when the source delivers power
proc adc_code::power_mw {values} {
    set current [need $values isupply]
    set supply [need $values supply]
    set power [expr {-$current * $supply * 1e3}]
    if {$power <= 0} {
        error "supply power is not positive: $power mW"
    }
    return $power
}

# Top-plate groups and the bottom-plate or far-plate groups that must open after them;
# the gate-side refresh switches of the common-mode sense open before the output side
namespace eval adc_code {
    variable order {
        az {az} {scm}
        c1 {c1ts c1tc} {c1br c1ba c1bc}
        c3 {c3ts c3tc} {c3bv c3br c3bc c3ba c3bx}
        c5 {c5ts c5tc} {c5bc c5bs c5bx}
        sense1 {sense1e} {sense1l}
        sense2 {sense2e} {sense2l}
    }
    variable window 20e-9
}

# gate waveforms as written by wrdata with one time column and vector names
proc adc_code::read_gates {path} {
    set handle [open $path r]
    set header [gets $handle]
    set names {}
    foreach name [lrange $header 1 end] {
        if {![regexp {^(?:v\()?(?:\w+\.)*(\w+)\)?$} [string tolower $name] -> net]} {
            close $handle
            error "unexpected column $name in $path"
        }
        lappend names $net
    }
    if {[llength $names] == 0} {
        close $handle
        error "no gate columns in $path"
    }
    set columns [dict create]
    set times {}
    while {[gets $handle line] >= 0} {
        if {[string trim $line] eq ""} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names] + 1} {
            close $handle
            error "row with [llength $fields] fields in $path"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                close $handle
                error "$field in $path is no number"
            }
        }
        lappend times [lindex $fields 0]
        foreach name $names field [lrange $fields 1 end] {
            dict lappend columns $name $field
        }
    }
    close $handle
    dict set columns time $times
    return $columns
}

# times at which a waveform crosses a level, rising or falling, between two times
proc adc_code::crossings {times volts level direction from to} {
    set found {}
    set previous_time [lindex $times 0]
    set previous [lindex $volts 0]
    foreach time [lrange $times 1 end] volt [lrange $volts 1 end] {
        if {$time >= $from && $previous_time <= $to} {
            set up [expr {$previous < $level && $volt >= $level}]
            set down [expr {$previous > $level && $volt <= $level}]
            if {($direction eq "rise" && $up) || ($direction eq "fall" && $down)} {
                set at [expr {$previous_time + ($level - $previous) * ($time - $previous_time) / ($volt - $previous)}]
                if {$at >= $from && $at <= $to} {
                    lappend found $at
                }
            }
        }
        set previous_time $time
        set previous $volt
    }
    return $found
}

# Every opening of a group: G falling and GB rising, as the pair {first last}.
proc adc_code::openings {columns group level from to} {
    variable window
    foreach net [list $group ${group}b] {
        if {![dict exists $columns $net]} {
            error "the gate file has no $net"
        }
    }
    set times [dict get $columns time]
    set falls [crossings $times [dict get $columns $group] $level fall $from $to]
    set rises [crossings $times [dict get $columns ${group}b] $level rise $from $to]
    set result {}
    foreach fall $falls {
        set last $fall
        set first $fall
        foreach rise $rises {
            if {abs($rise - $fall) < $window} {
                set last [expr {max($last, $rise)}]
                set first [expr {min($first, $rise)}]
            }
        }
        lappend result [list $first $last]
    }
    return $result
}

# Worst time, in ns, by which a top group is open before the first device of a
# following group starts to open; a negative figure means the order is wrong.
proc adc_code::open_margins {columns level from to} {
    variable order
    variable window
    set margins [dict create]
    foreach {name tops bottoms} $order {
        set top_open {}
        foreach group $tops {
            foreach opening [openings $columns $group $level $from $to] {
                lappend top_open [lindex $opening 1]
            }
        }
        foreach group $bottoms {
            foreach opening [openings $columns $group $level $from $to] {
                set start [lindex $opening 0]
                set latest {}
                foreach top $top_open {
                    if {abs($top - $start) < $window && ($latest eq "" || $top > $latest)} {
                        set latest $top
                    }
                }
                if {$latest eq ""} continue
                set margin [expr {($start - $latest) * 1e9}]
                if {![dict exists $margins $name] || $margin < [dict get $margins $name]} {
                    dict set margins $name $margin
                }
            }
        }
        if {![dict exists $margins $name]} {
            error "no opening of the $name groups between $from and $to s"
        }
    }
    return $margins
}

proc adc_code::report {path {gates ""}} {
    set values [read_log $path]
    need $values tdone
    set code [code $values]
    set error_lsb [expr {abs($code - [ideal [need $values vinput]])}]
    set result [list code $code err_lsb $error_lsb power_mw [format %.4f [power_mw $values]]]
    if {$gates ne ""} {
        set level [expr {[need $values supply] / 2.0}]
        set margins [open_margins [read_gates $gates] $level [need $values tstart] [need $values tdone]]
        set worst {}
        dict for {name margin} $margins {
            lappend result open_margin_${name}_ns [format %.3f $margin]
            if {$worst eq "" || $margin < $worst} {
                set worst $margin
            }
        }
        lappend result open_margin_ns [format %.3f $worst]
    }
    return $result
}

if {[info script] eq $::argv0} {
    if {[llength $argv] < 1 || [llength $argv] > 2} {
        puts stderr "usage: tclsh adc_code.tcl RUN_LOG ?GATE_WAVEFORMS?"
        exit 2
    }
    if {[catch {adc_code::report {*}$argv} result]} {
        puts stderr "adc_code: $result"
        exit 1
    }
    foreach {name value} $result {
        puts "$name = $value"
    }
}
