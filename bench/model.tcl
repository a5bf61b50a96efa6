set here [file dirname [file normalize [info script]]]
source [file join $here .. model model.tcl]

# SWEEP GRID
# 20 kHz steps within 300 kHz of series resonance, where the -3 dB points
# lie 100 kHz either side, and coarser steps out to 8 and 12 MHz.
proc sweep_frequencies {} {
    set frequencies {8.0e6 8.4e6 8.8e6 9.1e6 9.3e6 9.45e6 9.55e6}
    for {set step -15} {$step <= 15} {incr step} {
        lappend frequencies [expr {9.88e6 + $step * 20e3}]
    }
    lappend frequencies 10.25e6 10.4e6 10.6e6 10.9e6 11.3e6 11.7e6 12.0e6
    return $frequencies
}

# The curve for make sweep's plot, with fr and the band edges in its header.
proc write_curve {path frequencies levels off found} {
    set handle [open $path w]
    puts $handle [format "# model sweep: fr %.6g Hz, Q %.4g, -3 dB at %.6g and %.6g Hz, drive off %.6g V" \
        [dict get $found fr] [dict get $found q] [dict get $found lower] [dict get $found upper] $off]
    foreach frequency $frequencies level $levels {
        puts $handle [format "%.6g %.6g" $frequency $level]
    }
    close $handle
}

# model: C0 of 4.15 pF and the transistors' detector at resonance.
# sweep: the C0 given, the model's sweep alone, with its curve kept.
set mode [lindex $argv 0]
if {$mode ni {model sweep}} {
    puts stderr "error: bench/model.tcl takes model or sweep, not '$mode'"
    exit 2
}

readout::main {
    if {$mode eq "model"} {
        set c0 4.15e-12
    } else {
        set c0 [readout::capacitance SIGNOFF_C0]
    }

    # TRANSISTOR CALIBRATION
    set delay [dict get [readout::clock_delay $c0] delay]
    set found [readout::calibrate calibration $c0 $delay 0]
    set code [dict get $found code]

    # PARAMETERS AT THIS CORNER
    set parameters [model::parameters $c0 $code]

    # MODEL SWEEP
    set frequencies [sweep_frequencies]
    set swept [model::sweep sweep $parameters $c0 $code $frequencies]
    set off [dict get $swept off]
    set resonance [model::resonance $frequencies $swept [dict get $parameters peakdet block]]

    readout::report code $code
    foreach part {drive_p drive_n} {
        readout::report ${part}_gain [dict get $parameters $part gain]
        readout::report ${part}_pole_mhz [expr {[dict get $parameters $part pole] * 1e-6}]
        readout::report ${part}_lag5_error_deg [dict get $parameters $part lag_error]
    }
    readout::report array_fixed_pf [expr {[dict get $parameters array fixed] * 1e12}]
    readout::report array_unit_ff [expr {[dict get $parameters array unit] * 1e15}]
    readout::report array_conductance_us [expr {[dict get $parameters array conductance] * 1e6}]
    readout::report array_line_error_ff [expr {([dict get $parameters array fixed] + $code * [dict get $parameters array unit] - [dict get $parameters array at_code]) * 1e15}]
    readout::report tia_rf_kohm [expr {[dict get $parameters tia rf] * 1e-3}]
    readout::report tia_cf_pf [expr {[dict get $parameters tia cf] * 1e12}]
    readout::report tia_gbw_mhz [expr {[dict get $parameters tia gain] * [dict get $parameters tia pole] * 1e-6}]
    readout::report tia_gain_db [expr {20.0 * log10([dict get $parameters tia gain])}]
    readout::report tia_cin_pf [expr {[dict get $parameters tia cin] * 1e12}]
    readout::report peakdet_slope [lindex [dict get $parameters peakdet block] 0]
    readout::report peakdet_offset_mv [expr {[lindex [dict get $parameters peakdet block] 1] * 1e3}]
    readout::report peakdet_hold_pf [expr {[dict get $parameters peakdet hold] * 1e12}]
    readout::report peakdet_bleed_kohm [expr {[dict get $parameters peakdet bleed] * 1e-3}]
    readout::report fr_mhz [expr {[dict get $resonance fr] * 1e-6}]
    readout::report q [dict get $resonance q]

    if {$mode eq "sweep"} {
        write_curve [file join [readout::setting SIGNOFF_DIR] sweep.txt] \
            $frequencies [dict get $swept levels] $off $resonance
    } else {
        # DETECTOR AT RESONANCE
        # the sweep's own point at 9.88 MHz
        set index [lsearch -exact -real $frequencies $readout::measure_frequency]
        if {$index < 0} {
            error "the sweep grid holds no point at $readout::measure_frequency Hz"
        }
        set model_level [lindex [dict get $swept levels] $index]
        set transistor_level [readout::detector $c0 $readout::rm $code]
        set transistor_off [readout::drive_off $c0 $code]
        set error [model::detector_error $model_level $transistor_level $transistor_off]

        readout::report det_model_v $model_level
        readout::report det_transistor_v $transistor_level
        readout::report det_off_v $transistor_off
        readout::report detector_error_signed_pct $error
        readout::report detector_error_pct [expr {abs($error)}]
    }
}
