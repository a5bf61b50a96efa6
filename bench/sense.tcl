source [file join [file dirname [file normalize [info script]]] readout.tcl]

readout::main {
    set c0 4.15e-12
    set delay [dict get [readout::clock_delay $c0] delay]
    set found [readout::calibrate calibration $c0 $delay 0]
    set code [dict get $found code]

    foreach rm {37e3 41e3} {
        set det($rm) [readout::detector $c0 $rm $code]
    }

    readout::report code $code
    readout::report det_37k_v $det(37e3)
    readout::report det_41k_v $det(41e3)
    readout::report sensitivity [measure::sensitivity $det(37e3) $det(41e3) 37e3 41e3]
}
