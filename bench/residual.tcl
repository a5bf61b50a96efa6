source [file join [file dirname [file normalize [info script]]] readout.tcl]

readout::main {
    set c0 [readout::capacitance SIGNOFF_C0]
    set clock [readout::clock_delay $c0]
    set delay [dict get $clock delay]
    readout::report_clock $clock

    # HOST'S PHASES
    # sine_n's amplitude over sine's (host_ratio) and its departure from
    # antiphase in degrees (host_skew) hold at both frequencies, and the ratio
    # changes by host_change from 5 to 9.88 MHz. The clock keeps the delay of
    # exact phases, as the host would.
    set ratio [readout::optional SIGNOFF_HOST_RATIO 1]
    set skew [readout::optional SIGNOFF_HOST_SKEW 0]
    set change [readout::optional SIGNOFF_HOST_CHANGE 0]
    set calibrated [list -ratio $ratio -skew $skew]
    set measured [list -ratio [expr {$ratio * (1.0 + $change)}] -skew $skew]

    # The offset row's bound, 10 mV, is added at vref with each sign.
    foreach {sign offset} {plus 0.010 minus -0.010} {
        set found [readout::calibrate calibration_$sign $c0 $delay $offset $calibrated]
        set residual [readout::residual residual_$sign $c0 [dict get $found code] $measured]
        readout::report code_$sign [dict get $found code]
        readout::report sat_$sign [dict get $found sat]
        readout::report cal_clocks [dict get $found clocks]
        readout::report residual_${sign}_ff [expr {[dict get $residual capacitance] * 1e15}]
        readout::report residual_ff [expr {abs([dict get $residual capacitance]) * 1e15}]
        readout::report inphase_us [expr {abs([dict get $residual conductance]) * 1e6}]
    }
}
