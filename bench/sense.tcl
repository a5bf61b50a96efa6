source [file join [file dirname [file normalize [info script]]] readout.tcl]

# Rm points in ohm, 37 and 41 kOhm unless given; the sensitivity spans the
# first and the last.
readout::main {
    set points [expr {[llength $argv] ? $argv : {37e3 41e3}}]
    foreach rm $points {
        if {[catch {measure::spice_number $rm} value] || $value <= 0.0} {
            error "Rm = $rm is not a resistance in ohm (for example 39e3)"
        }
    }
    if {[llength $points] < 2} {
        error "the sensitivity needs two Rm points or more, not '$points'"
    }

    set c0 4.15e-12
    set delay [dict get [readout::clock_delay $c0] delay]
    set found [readout::calibrate calibration $c0 $delay 0]
    set code [dict get $found code]

    foreach rm $points {
        set det($rm) [readout::detector $c0 $rm $code]
    }

    readout::report code $code
    foreach rm $points {
        readout::report det_[expr {int($rm / 1e3)}]k_v $det($rm)
    }
    set low [lindex $points 0]
    set high [lindex $points end]
    readout::report sensitivity [measure::sensitivity $det($low) $det($high) $low $high]
}
