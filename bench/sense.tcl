source [file join [file dirname [file normalize [info script]]] readout.tcl]

readout::main {
    set c0 4.15e-12
    set delay [readout::clock_delay $c0]
    set found [readout::calibrate calibration $c0 $delay 0]
    set code [dict get $found code]
    set f $readout::measure_frequency
    set omega [expr {2.0 * acos(-1) * $f}]
    set stop 3e-6
    set window [expr {$stop - 20.0 / $f}]

    foreach rm {37e3 41e3} {
        # STEADY STATE OF THE MOTIONAL BRANCH
        set text [join [list [readout::head "motional phasors at $rm ohm"] \
            [readout::fixture $c0 $f -rm $rm] [readout::bits $code] "vclock clk 0 0" \
            ".control" \
            "ac lin 1 $f $f" \
            "let cm_re = real(v(m1) - v(m2))" \
            "let cm_im = imag(v(m1) - v(m2))" \
            "let tia_mag = abs(v(xdut.tia_out))" \
            "print cm_re cm_im tia_mag" \
            ".endc"] \n]
        lassign [measure::pick [readout::simulate phasors_$rm $text] cm_re cm_im tia_mag] cm_re cm_im tia_mag
        set current_re [expr {-$omega * $readout::cm * $cm_im}]
        set current_im [expr {$omega * $readout::cm * $cm_re}]
        lassign [measure::steady_start $current_re $current_im $cm_re $cm_im $readout::amplitude] phase voltage

        # DETECTOR OUTPUT
        # Ch starts a little under the expected peak, since the detector charges
        # fast and bleeds slowly.
        set det_start [expr {0.8 * $readout::amplitude * $tia_mag}]
        set text [join [list [readout::head "detector at $rm ohm"] \
            [readout::fixture $c0 $f -rm $rm -phase $phase] [readout::bits $code] "vclock clk 0 0" \
            ".ic v(m1)={vdd/2 + $voltage} v(det)={vdd/2 + $det_start}" \
            ".save v(det)" \
            ".tran 0.2n $stop 0 1n" \
            ".meas tran det_average avg v(det) from=$window to=$stop"] \n]
        set det($rm) [lindex [measure::pick [readout::simulate detector_$rm $text] det_average] 0]
    }

    readout::report code $code
    readout::report det_37k_v $det(37e3)
    readout::report det_41k_v $det(41e3)
    readout::report sensitivity [measure::sensitivity $det(37e3) $det(41e3) 37e3 41e3]
}
