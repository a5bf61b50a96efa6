source [file join [file dirname [file normalize [info script]]] readout.tcl]

readout::main {
    set c0 [readout::capacitance SIGNOFF_C0]
    set clock [readout::clock_delay $c0]
    set delay [dict get $clock delay]
    set found [readout::calibrate calibration $c0 $delay 0]
    set code [dict get $found code]
    set residual [readout::residual residual $c0 $code]
    set balance [readout::static_balance $c0 $delay]

    readout::report_clock $clock
    readout::report code $code
    readout::report sat [dict get $found sat]
    readout::report clocks [dict get $found clocks]
    readout::report tia_swing_v [expr {[dict get $found tia_max] - [dict get $found tia_min]}]
    readout::report residual_signed_ff [expr {[dict get $residual capacitance] * 1e15}]
    readout::report residual_ff [expr {abs([dict get $residual capacitance]) * 1e15}]
    readout::report conductance_us [expr {[dict get $residual conductance] * 1e6}]
    readout::report code_static [dict get $balance code]
    readout::report balance_code [dict get $balance balance]
    readout::report search_error_steps [measure::search_error $code [dict get $balance balance]]
    readout::report calibration_cpu_s $readout::seconds(calibration)
}
