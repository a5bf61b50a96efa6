source [file join [file dirname [file normalize [info script]]] .. bench readout.tcl]
source [file join [file dirname [file normalize [info script]]] .. bench resonance.tcl]

namespace eval model {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable modules {drive array tia peakdet}
    variable settle 20e-6               ;# model run at each frequency
    variable step 1e-9
    variable bleed_voltage 0.1          ;# det above vcm near resonance
}

# PEAK DETECTOR CONSTANTS
# Logical lines of a SPICE file, with continuation lines joined.
proc model::spice_lines {path} {
    if {![file isfile $path]} {
        error "'$path' is missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\+(.*)$} $line -> rest] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] $rest"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Ch and Rb as drawn: their lines in the peak detector's subcircuit, moved
# onto their own nodes (hold, and bleed to ground) for a deck that measures
# them in the kit's models at the bench's corner.
proc model::detector_parts {path} {
    set inside 0
    set devices {}
    foreach line [spice_lines $path] {
        if {[regexp -nocase {^\s*\.subckt\s+peakdet\s} $line]} {
            set inside 1
        } elseif {$inside && [regexp -nocase {^\s*\.ends} $line]} {
            set inside 0
        } elseif {$inside && [regexp -nocase {^\s*(xch|xrb)\s} $line -> name]} {
            dict set devices [string tolower $name] $line
        }
    }

    set parts {}
    foreach {name model nodes} {xch sky130_fd_pr__cap_mim_m3_1 {hold 0} xrb sky130_fd_pr__res_high_po {bleed 0 0}} {
        if {![dict exists $devices $name]} {
            error "$path holds no $name in the peakdet subcircuit"
        }
        set line [dict get $devices $name]
        regsub -all {\s*=\s*} $line = line
        set words [regexp -all -inline {\S+} $line]
        set at [lsearch -exact -nocase $words $model]
        if {$at < 0} {
            error "$name in $path is not a $model: '$line'"
        }
        if {$at != [llength $nodes] + 1} {
            error "$name in $path has [expr {$at - 1}] nodes, not [llength $nodes]: '$line'"
        }
        if {![regexp -nocase {\ml\s*=} $line] || ![regexp -nocase {\mw\s*=} $line]} {
            error "$name in $path has no w or l: '$line'"
        }
        lappend parts [join [list [lindex $words 0] {*}$nodes {*}[lrange $words $at end]]]
    }
    return $parts
}

# Ch and Rb at this corner, with Rb at the voltage that it holds in use.
proc model::measure_parts {parts} {
    variable bleed_voltage
    set lines [list "* peak detector's hold capacitor and bleed" \
        ".include \"[readout::setting SIGNOFF_HEADER]\"" \
        {*}$parts \
        "vhold hold 0 dc 0 ac 1" \
        "vbleed bleed 0 $bleed_voltage" \
        ".control" \
        "op" \
        "let bleed = $bleed_voltage / abs(i(vbleed))" \
        "print bleed" \
        "ac lin 1 1e6 1e6" \
        "let hold = abs(imag(i(vhold))) / (2 * pi * 1e6)" \
        "print hold" \
        ".endc"]
    lassign [measure::pick [readout::simulate peakdet_parts [join $lines \n]] hold bleed] hold bleed
    if {$hold <= 0.0 || $bleed <= 0.0} {
        error "the peak detector's Ch of $hold F and Rb of $bleed ohm are not both positive"
    }
    return [dict create hold $hold bleed $bleed]
}

# FITS
# Gain and pole of a one-pole amplifier from its complex gain at one
# frequency. An inverting amplifier gets a negative gain; a response that
# leads, or lags by 90 degrees or more, has no such pole.
proc model::fit_drive {gain_re gain_im frequency} {
    set pi [expr {acos(-1)}]
    set sign [expr {$gain_re < 0 ? -1.0 : 1.0}]
    set lag [expr {-atan2($sign * $gain_im, $sign * $gain_re)}]
    if {$lag <= 0.0 || $lag >= $pi / 2.0} {
        error [format "drive lag of %.3g degrees at %.4g Hz fits no single pole" [expr {$lag * 180.0 / $pi}] $frequency]
    }
    set pole [expr {$frequency / tan($lag)}]
    set magnitude [expr {hypot($gain_re, $gain_im) * hypot(1.0, $frequency / $pole)}]
    return [dict create gain [expr {$sign * $magnitude}] pole $pole]
}

# The TIA's parameters from a current injected at its input, with Zt and
# Zin (output and input voltage over the current) at one frequency and Zt
# near DC. The op-amp's gain A = -Zt/Zin gives its DC gain and pole. With
# Yf = G + jwCf and Ct the whole capacitance at the input,
#   1/Zin = jwCt + Yf (1 + A),
# whose two parts give Cf and Ct. What Ct holds beyond the model's own
# external capacitance is the TIA's input capacitance.
proc model::fit_tia {zt zin zt_dc frequency external} {
    set omega [expr {2.0 * acos(-1) * $frequency}]
    lassign $zt zt_re zt_im
    lassign $zin zin_re zin_im
    set zin_mag [expr {$zin_re * $zin_re + $zin_im * $zin_im}]
    if {$zin_mag <= 0.0} {
        error "the TIA's input voltage at $frequency Hz is zero"
    }
    if {$zt_dc >= 0.0} {
        error [format "the TIA's low-frequency transimpedance of %.4g ohm does not invert" $zt_dc]
    }

    # OP-AMP
    set a_re [expr {-($zt_re * $zin_re + $zt_im * $zin_im) / $zin_mag}]
    set a_im [expr {-($zt_im * $zin_re - $zt_re * $zin_im) / $zin_mag}]
    set phase [expr {atan2($a_im, $a_re)}]
    if {$phase >= 0.0 || $phase <= -acos(-1) / 2.0} {
        error [format "the op-amp's gain %.4g%+.4gj at %.4g Hz fits no single pole" $a_re $a_im $frequency]
    }
    set pole [expr {$frequency / tan(-$phase)}]
    set gain [expr {hypot($a_re, $a_im) * hypot(1.0, $frequency / $pole)}]
    set rf [expr {-$zt_dc * (1.0 + $gain) / $gain}]

    # FEEDBACK AND INPUT CAPACITANCE
    set g [expr {1.0 / $rf}]
    set b_re [expr {1.0 + $a_re}]
    set b_im $a_im
    set y_re [expr {$zin_re / $zin_mag - $g * $b_re}]
    set y_im [expr {-$zin_im / $zin_mag - $g * $b_im}]
    set c_re [expr {$y_im / $omega}]
    set c_im [expr {-$y_re / $omega}]
    set cf [expr {$c_im / $b_im}]
    set total [expr {$c_re - $cf * $b_re}]
    set cin [expr {$total - $external}]
    if {$cf <= 0.0 || $cin < 0.0} {
        error [format "the TIA at %.4g Hz gives Cf %.4g F and an input capacitance of %.4g F beyond the %.4g F outside it" \
            $frequency $cf $cin $external]
    }
    return [dict create rf $rf cf $cf gain $gain pole $pole cin $cin]
}

# Slope and offset for the model's detector, so that its averaged output
# meets the block bench's line. The model alone at slope 1 and offset 0 gives
# its own line (average = scale * amplitude + shift), and det = offset +
# slope * input maps through it.
proc model::fit_peakdet {slope offset model_low model_high low high} {
    if {$high <= $low} {
        error "peak detector amplitudes $low and $high are not rising"
    }
    set scale [expr {($model_high - $model_low) / ($high - $low)}]
    if {$scale <= 0.5 || $scale > 1.5} {
        error "the model detector's own slope of $scale is out of reason"
    }
    set shift [expr {$model_low - $scale * $low}]
    return [dict create slope [expr {$slope / $scale}] offset [expr {($offset - $shift) / $scale}]]
}

# The model's detector output against the transistors', in percent of the
# transistors' signal above their level with the drive off.
proc model::detector_error {model transistors off} {
    set signal [expr {$transistors - $off}]
    if {$signal <= 0.0} {
        error [format "the transistors' detector at %.4g V is not above its level of %.4g V with the drive off" $transistors $off]
    }
    return [expr {100.0 * ($model - $transistors) / $signal}]
}

# BLOCK DECKS
# Each block with its loads as in the readout, fed from the bias cell, with
# the blocks that it does not hold idle on the cell's other outputs.
# spice/readout.spice is left out, so that no block deck sees the readout's
# own wiring.
proc model::block_head {title} {
    variable root
    return [join [list "* $title" \
        ".include \"[readout::setting SIGNOFF_HEADER]\"" \
        ".include \"[readout::setting SIGNOFF_NETLIST]\"" \
        ".include \"$root/spice/drive_p.spice\"" \
        ".include \"$root/spice/drive_n.spice\"" \
        "vsupply vdd 0 {vdd}" \
        "vcm_source vcm_source 0 {vdd/2}" \
        "rcm vcm_source vcm $readout::vcm_resistance" \
        "ccm vcm 0 $readout::vcm_decoupling" \
        "xbias vdd 0 ib_drp ib_drn ib_tia ib_pd bias"] \n]
}

proc model::array_lines {top code} {
    return [join [list \
        "xarray vdd 0 vcm drv_n $top b0 b1 b2 b3 b4 b5 b6 done array" \
        [readout::bits $code]] \n]
}

# Drive gains from the sine's source, with sine_n its exact inverse, the
# drivers loaded by C0 with the motional branch and by the array, both into
# the TIA's virtual ground.
proc model::drive_parameters {c0 code} {
    set lines [list [block_head "drive gains"] \
        "vsine sine_source 0 dc {vdd/2} ac 1" \
        "rsine sine_source sine 50" \
        "vsine_n sine_n_source 0 dc {vdd/2} ac 1 180" \
        "rsine_n sine_n_source sine_n 50" \
        "xdrive_p vdd 0 ib_drp vcm sine sine_n drv drv drive_p" \
        "xdrive_n vdd 0 ib_drn vcm sine drv_n drv_n drive_n" \
        "vvirtual in 0 {vdd/2}" \
        "c0 drv in $c0" \
        "rmotional drv m1 $readout::rm" \
        "cmotional m1 m2 $readout::cm" \
        "lmotional m2 in $readout::lm" \
        "cpad_drv drv 0 $readout::pad" \
        [array_lines in $code] \
        "xtia vdd 0 ib_tia vcm idle_in idle_out idle_out tia" \
        "xpeakdet vdd 0 ib_pd vcm vcm pd_drain pd_drain pd_det peakdet" \
        ".control"]
    foreach {name frequency} {low 5e6 high 9.88e6} {
        lappend lines "ac lin 1 $frequency $frequency" \
            "let p_${name}_re = real(v(drv) / v(sine_source))" \
            "let p_${name}_im = imag(v(drv) / v(sine_source))" \
            "let n_${name}_re = real(v(drv_n) / v(sine_source))" \
            "let n_${name}_im = imag(v(drv_n) / v(sine_source))" \
            "print p_${name}_re p_${name}_im n_${name}_re n_${name}_im"
    }
    lappend lines ".endc"
    set names {}
    foreach part {p n} {
        foreach name {low high} {
            lappend names ${part}_${name}_re ${part}_${name}_im
        }
    }
    set found [readout::simulate drive_gains [join $lines \n]]
    lassign [measure::pick $found {*}$names] p_low_re p_low_im p_high_re p_high_im n_low_re n_low_im n_high_re n_high_im
    set drive_p [fit_drive $p_high_re $p_high_im 9.88e6]
    dict set drive_p lag_error [lag_error $drive_p $p_low_re $p_low_im 5e6]
    set drive_n [fit_drive $n_high_re $n_high_im 9.88e6]
    dict set drive_n lag_error [lag_error $drive_n $n_low_re $n_low_im 5e6]
    return [dict create drive_p $drive_p drive_n $drive_n]
}

# The fitted pole's lag against the measured lag at another frequency, in
# degrees, as a check of the single pole.
proc model::lag_error {fit gain_re gain_im frequency} {
    set sign [expr {[dict get $fit gain] < 0 ? -1.0 : 1.0}]
    set measured [expr {-atan2($sign * $gain_im, $sign * $gain_re)}]
    set model [expr {atan($frequency / [dict get $fit pole])}]
    return [expr {($model - $measured) * 180.0 / acos(-1)}]
}

# Array capacitance from drv_n to the top plate at codes 0 and 127, and at
# the calibrated code to check the line. The switches and their drivers turn
# the current a little from 90 degrees, and the in-phase part at the code is
# kept, since it adds to the motional current.
proc model::array_parameters {code} {
    set frequency 9.88e6
    set supply [readout::setting SIGNOFF_VDD]
    set lines [list [block_head "array capacitance"] \
        "vdrive drv_n 0 dc {vdd/2} ac 1" \
        "vtop top 0 {vdd/2}" \
        [array_lines top 0] \
        "xdrive_p vdd 0 ib_drp vcm vcm vcm idle_p idle_p drive_p" \
        "xdrive_n vdd 0 ib_drn vcm vcm idle_n idle_n drive_n" \
        "xtia vdd 0 ib_tia vcm idle_in idle_out idle_out tia" \
        "xpeakdet vdd 0 ib_pd vcm vcm pd_drain pd_drain pd_det peakdet" \
        ".control"]
    foreach {name value} [list zero 0 full 127 found $code] {
        for {set bit 0} {$bit < 7} {incr bit} {
            lappend lines "alter vb$bit dc = [expr {($value >> $bit) & 1 ? $supply : 0}]"
        }
        lappend lines "ac lin 1 $frequency $frequency" \
            "let c_$name = abs(imag(i(vtop))) / (2 * pi * $frequency)" \
            "let g_$name = real(i(vtop))" \
            "let b_$name = imag(i(vtop))" \
            "print c_$name g_$name b_$name"
    }
    lappend lines ".endc"
    lassign [measure::pick [readout::simulate array_capacitance [join $lines \n]] c_zero c_full c_found g_found b_found] zero full found conductance susceptance
    # the conductance in the sense of the capacitive current
    if {$susceptance < 0.0} {
        set conductance [expr {-$conductance}]
    }
    set unit [expr {($full - $zero) / 127.0}]
    if {$unit <= 0.0} {
        error "the array's capacitance does not rise from code 0 to 127"
    }
    return [dict create fixed $zero unit $unit at_code $found conductance $conductance]
}

# A current injected at the TIA's input, with C0, the array at the calibrated
# code, the pads, the peak detector and the comparator as in the readout.
proc model::tia_parameters {c0 code external} {
    set lines [list [block_head "TIA transimpedance"] \
        "vsine sine_source 0 {vdd/2}" \
        "rsine sine_source sine 50" \
        "vsine_n sine_n_source 0 {vdd/2}" \
        "rsine_n sine_n_source sine_n 50" \
        "xdrive_p vdd 0 ib_drp vcm sine sine_n drv drv drive_p" \
        "xdrive_n vdd 0 ib_drn vcm sine drv_n drv_n drive_n" \
        "c0 drv in $c0" \
        "cpad_drv drv 0 $readout::pad" \
        "cpad_sense in 0 $readout::pad" \
        [array_lines in $code] \
        "xtia vdd 0 ib_tia vcm in out out tia" \
        "xpeakdet vdd 0 ib_pd vcm out pd_drain pd_drain det peakdet" \
        "vref ref 0 {vdd/2}" \
        "xcmp vdd 0 0 out ref cmp comparator" \
        "xbuf cmp 0 0 vdd vdd cmp_buf sky130_fd_sc_hd__buf_2" \
        "iin 0 in dc 0 ac 1" \
        ".control" \
        "ac lin 1 10e3 10e3" \
        "let z_dc = real(v(out))" \
        "print z_dc" \
        "ac lin 1 9.88e6 9.88e6" \
        "let z_re = real(v(out))" \
        "let z_im = imag(v(out))" \
        "let zin_re = real(v(in))" \
        "let zin_im = imag(v(in))" \
        "print z_re z_im zin_re zin_im" \
        ".endc"]
    set names {z_dc z_re z_im zin_re zin_im}
    lassign [measure::pick [readout::simulate tia_transimpedance [join $lines \n]] {*}$names] {*}$names
    set fit [fit_tia [list $z_re $z_im] [list $zin_re $zin_im] $z_dc 9.88e6 $external]
    return $fit
}

# The block bench's slope and offset at the two amplitudes given, then the
# model's own line at the amplitudes that the block bench prints, to which
# they are matched. Ch and Rb come from the netlist that the block bench
# simulates.
proc model::peakdet_parameters {low high} {
    set parts [measure_parts [detector_parts [readout::setting SIGNOFF_NETLIST]]]
    set deck [readout::block_deck peakdet_gain]
    if {![regsub -line {^\.param amplitude_low=\S+ amplitude_high=\S+$} $deck \
            ".param amplitude_low=$low amplitude_high=$high" deck]} {
        error "bench/peakdet_gain.sp sets no amplitude_low and amplitude_high on one .param line"
    }
    set found [readout::simulate peakdet_block $deck]
    lassign [measure::pick $found gain offset_mv amplitude_low amplitude_high] slope offset_mv low high
    set own [run_peakdet [dict merge $parts {slope 1.0 offset 0.0}] $low $high]
    set fit [dict merge $parts [fit_peakdet $slope [expr {$offset_mv * 1e-3}] {*}$own $low $high]]
    dict set fit block [list $slope [expr {$offset_mv * 1e-3}]]
    return $fit
}

# MODEL DECKS
proc model::osdi {} {
    variable root
    variable modules
    set files {}
    foreach module $modules {
        set compiled [file join $root build model $module.osdi]
        set source [file join $root model $module.va]
        if {![file exists $compiled] || [file mtime $compiled] < [file mtime $source]} {
            error "$compiled is missing or older than its source: run make model"
        }
        lappend files $compiled
    }
    return [join [list ".control" "pre_osdi [join $files]" ".endc"] \n]
}

proc model::middle {} {
    return [expr {[readout::setting SIGNOFF_VDD] / 2.0}]
}

proc model::drive_card {name parameters} {
    return [format ".model ${name}_model drive gain=%.9g pole=%.9g" \
        [dict get $parameters gain] [dict get $parameters pole]]
}

proc model::peakdet_card {parameters} {
    return [format ".model peakdet_model peakdet slope=%.9g offset=%.9g hold=%.9g bleed=%.9g" \
        [dict get $parameters slope] [dict get $parameters offset] [dict get $parameters hold] [dict get $parameters bleed]]
}

# The model's detector alone at two input amplitudes, averaged as
# peakdet_gain averages the transistors'.
proc model::run_peakdet {parameters low high} {
    set middle [middle]
    set lines [list "* model peak detector" [osdi] [peakdet_card $parameters] \
        "vcm vcm 0 $middle" \
        "vlow in_low 0 dc $middle sin($middle $low 9.88meg)" \
        "vhigh in_high 0 dc $middle sin($middle $high 9.88meg)" \
        "npeak_low in_low vcm det_low peakdet_model" \
        "npeak_high in_high vcm det_high peakdet_model" \
        ".control" \
        "save v(det_low) v(det_high) v(vcm)" \
        "tran 0.2n 6u 0 0.2n" \
        "meas tran low_average avg v(det_low) from=3.976u to=6u" \
        "meas tran high_average avg v(det_high) from=3.976u to=6u" \
        "let low_level = low_average - v(vcm)\[0\]" \
        "let high_level = high_average - v(vcm)\[0\]" \
        "print low_level high_level" \
        ".endc"]
    return [measure::pick [readout::simulate model_peakdet [join $lines \n]] low_level high_level]
}

# The whole readout as the model: the sine's source, the two drivers, the
# resonator with C0 and the sense pad, the array at the code, the TIA and
# the peak detector. vcm is fed as in the transistors' fixture. The drivers
# and the detector take the
# clean mid-supply (mid) as their reference, since their block benches
# measured them against it.
proc model::readout_deck {title parameters c0 code} {
    set drive_p [dict get $parameters drive_p]
    set drive_n [dict get $parameters drive_n]
    set array [dict get $parameters array]
    set tia [dict get $parameters tia]
    return [join [list "* $title" [osdi] \
        [drive_card drive_p $drive_p] \
        [drive_card drive_n $drive_n] \
        [format ".model array_model array fixed=%.9g unit=%.9g code=%d conductance=%.9g" \
            [dict get $array fixed] [dict get $array unit] $code [dict get $array conductance]] \
        [format ".model tia_model tia rf=%.9g cf=%.9g gain=%.9g pole=%.9g cin=%.9g" \
            [dict get $tia rf] [dict get $tia cf] [dict get $tia gain] [dict get $tia pole] [dict get $tia cin]] \
        [peakdet_card [dict get $parameters peakdet]] \
        "vmid mid 0 [middle]" \
        "rcm mid vcm $readout::vcm_resistance" \
        "ccm vcm 0 $readout::vcm_decoupling" \
        "vsine sine 0 dc [middle] sin([middle] $readout::amplitude 9.88meg)" \
        "ndrive_p sine mid drv drive_p_model" \
        "ndrive_n sine mid drv_n drive_n_model" \
        "rmotional drv m1 $readout::rm" \
        "cmotional m1 m2 $readout::cm" \
        "lmotional m2 sense $readout::lm" \
        "c0 drv sense $c0" \
        "cpad_sense sense 0 $readout::pad" \
        "narray drv_n vcm sense array_model" \
        "ntia sense out vcm tia_model" \
        "npeakdet out mid det peakdet_model"] \n]
}

# det averaged over the last 20 periods at each frequency, from rest, and
# the level with the drive off.
proc model::sweep {name parameters c0 code frequencies} {
    variable settle
    variable step
    set middle [middle]
    set lines [list [readout_deck "model sweep $name" $parameters $c0 $code] \
        ".control" \
        "save v(det)" \
        "op" \
        "let off_level = v(det)" \
        "print off_level"]
    set index 0
    foreach frequency $frequencies {
        set start [expr {$settle - 20.0 / $frequency}]
        lappend lines \
            "alter @vsine\[sin\] = \[ $middle $readout::amplitude $frequency \]" \
            "tran $step $settle 0 $step" \
            "meas tran det_$index avg v(det) from=$start to=$settle" \
            "destroy all"
        incr index
    }
    lappend lines ".endc"
    set found [readout::simulate model_$name [join $lines \n]]
    set levels {}
    for {set index 0} {$index < [llength $frequencies]} {incr index} {
        lappend levels [lindex [measure::pick $found det_$index] 0]
    }
    return [dict create levels $levels off [lindex [measure::pick $found off_level] 0]]
}

# fr and Q of the sweep on the detector's input amplitude, through the block
# bench's line, with the drive-off level as the detector's floor.
proc model::resonance {frequencies swept block} {
    lassign $block slope offset
    resonance::extract_amplitude $frequencies [dict get $swept levels] [middle] $slope $offset [dict get $swept off]
}

# ALL PARAMETERS AT THIS CORNER
# The detector's line is taken at the TIA output's own amplitudes at
# resonance for Rm of 41 and 37 kOhm at this corner, since it bends near its
# floor and the TIA's gain moves with the corner.
proc model::parameters {c0 code} {
    set parameters [drive_parameters $c0 $code]
    dict set parameters array [array_parameters $code]
    set array_capacitance [expr {[dict get $parameters array fixed] + 127 * [dict get $parameters array unit]}]
    dict set parameters tia [tia_parameters $c0 $code [expr {$c0 + $readout::pad + $array_capacitance}]]
    set amplitudes {}
    foreach rm {41e3 37e3} {
        lappend amplitudes [format %.4g [expr {$readout::amplitude * [lindex [readout::phasors $c0 $rm $code] 2]}]]
    }
    dict set parameters peakdet [peakdet_parameters {*}$amplitudes]
    return $parameters
}
