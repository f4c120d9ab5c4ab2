# Table of the adc sweep: input, mode, code, error and run time of every run

source [file join [file dirname [info script]] adc_code.tcl]

proc elapsed {values} {
    set handle [open [dict get $values path] r]
    set text [read $handle]
    close $handle
    set seconds ""
    foreach {-> value} [regexp -all -inline {Total elapsed time \(seconds\) = ([0-9.]+)} $text] {
        set seconds $value
    }
    return $seconds
}

proc mode_of {folder} {
    if {[regexp {_tm_([0-9.]+)} $folder -> mode]} {
        return [expr {int($mode)}]
    }
    return 0
}

set failures 0
set rows {}
foreach log [lsort [glob -nocomplain [file join [lindex $argv 0] * spec * * run.log]]] {
    set folder [file tail [file dirname $log]]
    set corner [lindex [split $folder _] 0]
    if {[string match ss_cold* $folder]} {
        set corner ss_cold
    }
    set mode [mode_of $folder]
    set seconds [elapsed [dict create path $log]]
    if {[catch {adc_code::report $log} result]} {
        incr failures
        lappend rows [list $corner $mode $folder - - $seconds "no code: $result"]
        continue
    }
    set values [adc_code::read_log $log]
    set vin [adc_code::need $values vinput]
    lappend rows [list $corner $mode $vin [dict get $result code] [dict get $result err_lsb] $seconds ""]
}

set out [open [file join [lindex $argv 0] sweep.csv] w]
puts $out "corner,tm,vin,code,err_lsb,elapsed_s,note"
foreach row $rows {
    puts $out [join $row ,]
    puts [format "%-8s tm=%s  vin=%-9s code=%-5s err=%-4s %8s s  %s" {*}$row]
}
close $out
puts "[llength $rows] runs, $failures without a code"
exit [expr {$failures > 0 || [llength $rows] == 0}]
