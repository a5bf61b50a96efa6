source [file join [file dirname [file normalize [info script]]] readout.tcl]

readout::main {
    set c0 4.15e-12
    set delay [dict get [readout::clock_delay $c0] delay]
    set found [readout::calibrate calibration $c0 $delay 0]
    set code [dict get $found code]
    readout::report code $code

    foreach rm {37e3 38e3 39e3 40e3 41e3} {
        set det($rm) [readout::detector $c0 $rm $code]
        readout::report det_[expr {int($rm / 1e3)}]k_v $det($rm)
    }
    readout::report sensitivity [measure::sensitivity $det(37e3) $det(41e3) 37e3 41e3]
}
