source [file join [file dirname [file normalize [info script]]] readout.tcl]

readout::main {
    set c0 [readout::capacitance SIGNOFF_C0]
    set delay [readout::clock_delay $c0]
    set found [readout::calibrate calibration $c0 $delay 0]
    set residual [readout::residual residual $c0 [dict get $found code]]

    readout::report clock_delay_ns [expr {$delay * 1e9}]
    readout::report code [dict get $found code]
    readout::report sat [dict get $found sat]
    readout::report clocks [dict get $found clocks]
    readout::report tia_swing_v [expr {[dict get $found tia_max] - [dict get $found tia_min]}]
    readout::report residual_signed_ff [expr {[dict get $residual capacitance] * 1e15}]
    readout::report residual_ff [expr {abs([dict get $residual capacitance]) * 1e15}]
    readout::report conductance_us [expr {[dict get $residual conductance] * 1e6}]
    readout::report calibration_cpu_s $readout::seconds(calibration)
}
