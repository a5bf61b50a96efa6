source [file join [file dirname [file normalize [info script]]] readout.tcl]

readout::main {
    set c0 [readout::capacitance SIGNOFF_C0]
    set text [readout::setting SIGNOFF_SHIFT]
    if {[catch {measure::spice_number $text} shift] || abs($shift) > 50e-9} {
        error "shift = $text is not a time within 50 ns of the computed delay (for example -5n)"
    }
    set offset 0.0
    if {[info exists ::env(SIGNOFF_OFFSET)] && $::env(SIGNOFF_OFFSET) ne ""} {
        set offset [measure::spice_number $::env(SIGNOFF_OFFSET)]
    }

    # The whole clock moves, reset release included, so the search still
    # starts midway between edges.
    set clock [readout::clock_delay $c0]
    set delay [expr {[dict get $clock delay] + $shift}]
    set found [readout::calibrate calibration $c0 $delay $offset]
    set residual [readout::residual residual $c0 [dict get $found code]]
    set balance [readout::static_balance $c0 $delay $offset]

    readout::report_clock $clock
    readout::report shift_ns [expr {$shift * 1e9}]
    readout::report offset_mv [expr {$offset * 1e3}]
    readout::report sampled_delay_ns [expr {$delay * 1e9}]
    readout::report code [dict get $found code]
    readout::report sat [dict get $found sat]
    readout::report clocks [dict get $found clocks]
    readout::report residual_signed_ff [expr {[dict get $residual capacitance] * 1e15}]
    readout::report residual_ff [expr {abs([dict get $residual capacitance]) * 1e15}]
    readout::report conductance_us [expr {[dict get $residual conductance] * 1e6}]
    readout::report code_static [dict get $balance code]
    readout::report balance_code [dict get $balance balance]
    readout::report calibration_cpu_s $readout::seconds(calibration)
}
