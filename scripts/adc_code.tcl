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

proc adc_code::report {path} {
    set values [read_log $path]
    need $values tdone
    set code [code $values]
    set error_lsb [expr {abs($code - [ideal [need $values vinput]])}]
    return [list code $code err_lsb $error_lsb power_mw [format %.4f [power_mw $values]]]
}

if {[info script] eq $::argv0} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh adc_code.tcl RUN_LOG"
        exit 2
    }
    if {[catch {adc_code::report [lindex $argv 0]} result]} {
        puts stderr "adc_code: $result"
        exit 1
    }
    foreach {name value} $result {
        puts "$name = $value"
    }
}
