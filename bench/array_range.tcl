source [file join [file dirname [file normalize [info script]]] .. model model.tcl]

# The C0 range that the search can reach at 5 MHz, through both drivers, from
# code 0 with C0 of 3.0 pF and code 127 with C0 of 6.0 pF. C0, the motional
# branch and the array each feed their own virtual ground, so each current is
# read alone. The extraction is read twice: as Magic writes it, and without
# the wiring that Magic counts inside each MIM's own plates.
set bottom_c0 3.0e-12
set top_c0 6.0e-12
set frequency 5e6

proc range_ends {name array_cell extra} {
    global bottom_c0 top_c0 frequency
    set supply [readout::setting SIGNOFF_VDD]
    set lines [list [model::block_head "array range, $name"] {*}$extra \
        "vsine sine_source 0 dc {vdd/2} ac 1" \
        "rsine sine_source sine 50" \
        "vsine_n sine_n_source 0 dc {vdd/2} ac 1 180" \
        "rsine_n sine_n_source sine_n 50" \
        "xdrive_p vdd 0 ib_drp vcm sine sine_n drv drv drive_p" \
        "xdrive_n vdd 0 ib_drn vcm sine drv_n drv_n drive_n" \
        "c0 drv c0_ground $bottom_c0" \
        "vc0_ground c0_ground 0 {vdd/2}" \
        "rmotional drv m1 $readout::rm" \
        "cmotional m1 m2 $readout::cm" \
        "lmotional m2 motional_ground $readout::lm" \
        "vmotional_ground motional_ground 0 {vdd/2}" \
        "cpad_drv drv 0 $readout::pad" \
        "xarray vdd 0 vcm drv_n array_ground b0 b1 b2 b3 b4 b5 b6 done $array_cell" \
        "varray_ground array_ground 0 {vdd/2}" \
        [readout::bits 0 0] \
        "xtia vdd 0 ib_tia vcm idle_in idle_out idle_out tia" \
        "xpeakdet vdd 0 ib_pd vcm vcm pd_drain pd_drain pd_det peakdet" \
        ".control"]
    foreach end {bottom top} {
        if {$end eq "top"} {
            lappend lines "alter c0 $top_c0"
            for {set bit 0} {$bit < 7} {incr bit} {
                lappend lines "alter vb$bit dc = $supply"
            }
        }
        lappend lines "ac lin 1 $frequency $frequency"
        foreach source {c0 motional array} {
            lappend lines \
                "let ${end}_${source}_re = real(i(v${source}_ground))" \
                "let ${end}_${source}_im = imag(i(v${source}_ground))" \
                "print ${end}_${source}_re ${end}_${source}_im"
        }
        lappend lines \
            "let ${end}_ratio = abs(v(drv_n) / v(drv))" \
            "print ${end}_ratio"
    }
    lappend lines ".endc"
    set found [readout::simulate range_$name [join $lines \n]]

    set ends [dict create]
    foreach end {bottom top} c0 [list $bottom_c0 $top_c0] {
        set currents {}
        foreach source {c0 motional array} {
            lappend currents [measure::pick $found ${end}_${source}_re ${end}_${source}_im]
        }
        dict set ends $end [measure::balanced_c0 $c0 [lindex $currents 0] [lrange $currents 1 end]]
        dict set ends ${end}_ratio [lindex [measure::pick $found ${end}_ratio] 0]
    }
    return $ends
}

readout::main {
    set without [file join $readout::root build extracted array_no_overlap.spice]
    if {![file exists $without]} {
        error "$without is missing: run make merged"
    }
    set readings [list \
        {} [range_ends extracted array {}] \
        _no_overlap [range_ends no_overlap array_no_overlap [list ".include \"$without\""]]]

    foreach {suffix ends} $readings {
        readout::report bottom${suffix}_pf [expr {[dict get $ends bottom] * 1e12}]
        readout::report top${suffix}_pf [expr {[dict get $ends top] * 1e12}]
        readout::report bottom_margin${suffix}_pct [measure::range_margin [dict get $ends bottom] $bottom_c0 bottom]
        readout::report top_margin${suffix}_pct [measure::range_margin [dict get $ends top] $top_c0 top]
    }
    set ends [lindex $readings 1]
    readout::report drive_ratio_bottom [dict get $ends bottom_ratio]
    readout::report drive_ratio_top [dict get $ends top_ratio]
}
