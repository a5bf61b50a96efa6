source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval readout {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable period 200e-9                  ;# comparator clock, 5 MHz
    variable measure_frequency 9.88e6
    variable amplitude 0.5                  ;# sine source behind 50 ohm, V peak
    variable rm 39e3
    variable lm 30.9e-3
    variable cm 8.4e-15
    variable reference 1e-12                ;# residual ratio capacitor
    variable pad 2e-12                      ;# pad and ESD on drv and sense, off chip
    variable vcm_resistance 200             ;# host's vcm source
    variable vcm_decoupling 10e-9
    variable release 1.0e-6                 ;# reset release after the analog settles
    variable search_clocks 28               ;# done by 26 clocks, the logic bench holds 32
}

# SETTINGS
proc readout::setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set: run this bench through signoff (see make cal)"
    }
    return $::env($name)
}

# A setting that a row may give, or its default; a given one must be a number.
proc readout::optional {name default} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        return $default
    }
    if {![string is double -strict $::env($name)]} {
        error "[string map {SIGNOFF_ {}} $name] = $::env($name) is not a number"
    }
    return $::env($name)
}

# A C0 outside the array's range is calibrated and flagged by sat; one that
# is no capacitance at all stops the bench.
proc readout::capacitance {name} {
    set text [setting $name]
    if {[catch {measure::spice_number $text} value] || $value <= 0.0 || $value > 20e-12} {
        error "[string map {SIGNOFF_ {}} $name] = $text is not a capacitance between 0 and 20 pF (for example 4.15p)"
    }
    return $value
}

# DECKS
proc readout::head {title} {
    variable root
    set lines [list "* $title" \
        ".include \"[setting SIGNOFF_HEADER]\"" \
        ".include \"[setting SIGNOFF_NETLIST]\""]
    foreach part {drive_p drive_n readout} {
        lappend lines ".include \"$root/spice/$part.spice\""
    }
    return [join $lines \n]
}

# Supplies, references, the sine's two phases and the resonator around the
# readout. vcm comes from the host through 200 ohm with its own decoupling,
# and vref is tied to it as in use, plus the offset under test. sine_n is the
# exact inverse of sine unless -ratio (its amplitude over sine's) or -skew
# (degrees from antiphase) say otherwise. With -rm 0 the motional branch is
# left out. The branch is ordered Rm, Cm, Lm so that .ic on the node between
# Rm and Cm sets the Cm voltage alone.
proc readout::fixture {c0 frequency args} {
    variable amplitude
    variable rm
    variable lm
    variable cm
    variable pad
    variable vcm_resistance
    variable vcm_decoupling
    array set option [list -offset 0 -phase 0 -rm $rm -ratio 1 -skew 0]
    array set option $args
    set inverse [expr {-$amplitude * $option(-ratio)}]
    set inverse_phase [expr {$option(-phase) + $option(-skew)}]
    set lines [list \
        "vsupply vdd 0 {vdd}" \
        "vcm_source vcm_source 0 {vdd/2}" \
        "rcm vcm_source vcm $vcm_resistance" \
        "ccm vcm 0 $vcm_decoupling" \
        "vref_offset vref_source vcm $option(-offset)" \
        "rref vref_source vref 1k" \
        "vsine sine_source 0 dc {vdd/2} ac 1 sin({vdd/2} $amplitude $frequency 0 0 $option(-phase))" \
        "rsine sine_source sine 50 noisy=0" \
        "vsine_n sine_n_source 0 dc {vdd/2} ac $option(-ratio) [expr {180 + $option(-skew)}] sin({vdd/2} $inverse $frequency 0 0 $inverse_phase)" \
        "rsine_n sine_n_source sine_n 50 noisy=0" \
        "c0 drv sense $c0" \
        "cpad_drv drv 0 $pad" \
        "cpad_sense sense 0 $pad"]
    if {$option(-rm) > 0} {
        lappend lines \
            "rmotional drv m1 $option(-rm) noisy=0" \
            "cmotional m1 m2 $cm" \
            "lmotional m2 sense $lm"
    }
    lappend lines "xdut vdd 0 vcm vref sine sine_n drv sense clk cmp b0 b1 b2 b3 b4 b5 b6 done det readout"
    return [join $lines \n]
}

# Bit lines held at a code, for the AC and measurement runs. done is high
# once the search has ended, which switches the array's centring cell in.
proc readout::bits {code {done 1}} {
    set supply [setting SIGNOFF_VDD]
    set lines {}
    for {set bit 0} {$bit < 7} {incr bit} {
        lappend lines "vb$bit b$bit 0 [expr {($code >> $bit) & 1 ? $supply : 0}]"
    }
    lappend lines "vdone done 0 [expr {$done ? $supply : 0}]"
    return [join $lines \n]
}

# RUNS
# One ngspice run in the bench folder, with its CPU time kept in seconds().
# Any error line, a non-zero exit or a missing value stops the bench.
proc readout::simulate {name text} {
    set folder [setting SIGNOFF_DIR]
    set deck [file join $folder $name.sp]
    set handle [open $deck w]
    puts $handle "$text\n.end"
    close $handle
    set log [file join $folder $name.log]
    set times [file join $folder $name.cpu]
    set here [pwd]
    cd $folder
    set failed [catch {exec bash -c {TIMEFORMAT='%3U %3S'; { time ngspice -b "$1" > "$2" 2>&1; } 2> "$3"} bash $deck $log $times} message]
    cd $here
    if {$failed} {
        error "ngspice failed on $name ($message); see $log"
    }
    set handle [open $log]
    set output [read $handle]
    close $handle
    check_log $name $output $log
    variable seconds
    set handle [open $times]
    lassign [read $handle] user system
    close $handle
    set seconds($name) [expr {$user + $system}]
    return [measure::values $output]
}

# ngspice goes on after many errors that void a run (a bad alter, an
# unknown command, a dropped device line), so any such line stops the bench.
proc readout::check_log {name output log} {
    set voiding {^\s*(error|fatal)\y|\yerror:|timestep too small|simulation\(s\) aborted|interrupted due to error|unable to open|no such vector|no such command|no such device|unknown subckt|is not a valid|could not find a valid|undefined parameter|too few parameters|too many parameters}
    foreach line [split $output \n] {
        if {[regexp -nocase $voiding $line]} {
            error "ngspice reported '[string trim $line]' in $name; see $log"
        }
    }
}

# BLOCK DECKS
# A block bench's own deck, run at this corner through the header and netlist.
# Its includes of spice/ are made absolute, since the run is in the bench folder.
proc readout::block_deck {name} {
    variable root
    set path [file join $root bench $name.sp]
    set handle [open $path]
    set lines [split [string trimright [read $handle]] \n]
    close $handle
    set body {}
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\s*\.end\s*$} $line]} {
            continue
        }
        regsub {^\.include\s+\.\./(\S+)\s*$} $line ".include \"$root/\\1\"" line
        lappend body $line
    }
    return [join [list [lindex $lines 0] \
        ".include \"[setting SIGNOFF_HEADER]\"" \
        ".include \"[setting SIGNOFF_NETLIST]\"" \
        {*}$body] \n]
}

# CLOCK PHASE
# The clock rises at the sine's rising zero crossing plus three lags at 5 MHz,
# each at this corner: drive_p from the sine to drv with its real load, the TIA
# beyond its inversion from its block bench, and the comparator's input filter.
# The lag of the whole readout's response to the array, from codes 0 and 127,
# is returned as a cross-check. The clock buffers' 0.1 to 0.2 ns are left in.
proc readout::clock_delay {c0} {
    variable period
    set frequency [expr {1.0 / $period}]
    set supply [setting SIGNOFF_VDD]
    set filtered xdut.xcomparator.inp_f
    set text [join [list [head "clock phase at 5 MHz"] \
        [fixture $c0 $frequency] [bits 0 0] "vclock clk 0 0" \
        ".control" \
        "ac lin 1 $frequency $frequency" \
        "let sine_re = real(v(sine_source))" \
        "let sine_im = imag(v(sine_source))" \
        "let drv_re = real(v(drv))" \
        "let drv_im = imag(v(drv))" \
        "let low_out_re = real(v(xdut.tia_out))" \
        "let low_out_im = imag(v(xdut.tia_out))" \
        "let low_re = real(v($filtered))" \
        "let low_im = imag(v($filtered))" \
        "print sine_re sine_im drv_re drv_im low_out_re low_out_im low_re low_im" \
        [join [lmap bit {0 1 2 3 4 5 6} {string cat "alter vb$bit dc=" $supply}] \n] \
        "ac lin 1 $frequency $frequency" \
        "let high_out_re = real(v(xdut.tia_out))" \
        "let high_out_im = imag(v(xdut.tia_out))" \
        "let high_re = real(v($filtered))" \
        "let high_im = imag(v($filtered))" \
        "print high_out_re high_out_im high_re high_im" \
        ".endc"] \n]
    set names {sine_re sine_im drv_re drv_im low_out_re low_out_im low_re low_im high_out_re high_out_im high_re high_im}
    lassign [measure::pick [simulate clock_phase $text] {*}$names] {*}$names
    set tia [lindex [measure::pick [simulate tia_block [block_deck tia]] lag5_deg] 0]

    set response [list [expr {$high_re - $low_re}] [expr {$high_im - $low_im}]]
    set output [list [expr {$high_out_re - $low_out_re}] [expr {$high_out_im - $low_out_im}]]
    set drive [measure::lag [list $drv_re $drv_im] [list $sine_re $sine_im]]
    set filter [measure::lag $response $output]
    set whole [measure::sample_delay {*}$response $period]
    return [dict create \
        delay [measure::clock_delay [list $drive $tia $filter] $period] \
        drive_lag $drive tia_lag $tia filter_lag $filter \
        readout_lag [expr {$whole / $period * 360.0}]]
}

proc readout::report_clock {parts} {
    report clock_delay_ns [expr {[dict get $parts delay] * 1e9}]
    report drive_lag_deg [dict get $parts drive_lag]
    report tia_lag_deg [dict get $parts tia_lag]
    report filter_lag_deg [dict get $parts filter_lag]
    report readout_lag_deg [dict get $parts readout_lag]
}

# CALIBRATION
# Reset is released midway between a rising and a falling clock edge.
proc readout::release_time {delay} {
    variable period
    variable release
    return [expr {$delay + $release + $period / 4.0}]
}

# The logic loads Icarus's image from a local link, because ngspice lowers
# the case of sim_args. The decisions need the comparator's input to about
# 1 mV, an eighth of a step, so the search runs at reltol 1e-3 and a 2 ns step
# limit. Against the benches' 1e-4 and 1 ns it gave the same codes in 29 to 32
# CPU-s for 76 to 81 (cal at tt, ss_cold and ff with 4.15, 3.0 and 6.0 pF),
# and the search_balance row holds every code to the linear circuit's balance.
# A search that is not done within its clocks fails on the missing done.
proc readout::calibration_deck {name c0 delay offset {host {}}} {
    variable root
    variable period
    variable search_clocks
    set supply [setting SIGNOFF_VDD]
    set handle [open [file join $root spice sar_logic.spice]]
    set logic [string map [list {$ROOT/build/rtl/sar_cosim.vvp} ./sar_cosim.vvp] [read $handle]]
    close $handle

    set start [release_time $delay]
    set stop [expr {$start + ($search_clocks + 2) * $period}]
    set high [expr {$period / 2.0 - 0.2e-9}]
    return [join [list [head "calibration $name"] $logic \
        [fixture $c0 [expr {1.0 / $period}] -offset $offset {*}$host] \
        "vclock_source clock_source 0 pulse($supply 0 $delay 0.2n 0.2n $high $period)" \
        "xclock clock_source 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2" \
        "vreset rst_n 0 pwl(0 0 $start 0 [expr {$start + 0.2e-9}] $supply)" \
        "xlogic vdd 0 clk rst_n cmp b0 b1 b2 b3 b4 b5 b6 done sat sar_logic" \
        ".save v(b0) v(b1) v(b2) v(b3) v(b4) v(b5) v(b6) v(done) v(sat) v(xdut.tia_out)" \
        ".option reltol=1e-3" \
        ".tran 0.2n $stop 0 2n" \
        ".meas tran t_done when v(done)=[expr {$supply / 2}] rise=1" \
        ".meas tran tia_max max v(xdut.tia_out) from=$start to=$stop" \
        ".meas tran tia_min min v(xdut.tia_out) from=$start to=$stop" \
        [join [lmap signal {b0 b1 b2 b3 b4 b5 b6 sat} {string cat ".meas tran level_$signal find v($signal) at=[expr {$stop - 2e-9}]"}] \n]] \n]
}

# One calibration transient on transistors with the logic under d_cosim, with
# the host's phases as the fixture options in host give them. Returns a dict
# of code, done, sat, clocks and the TIA output's extremes.
proc readout::calibrate {name c0 delay offset {host {}}} {
    variable root
    variable period
    set folder [setting SIGNOFF_DIR]
    set supply [setting SIGNOFF_VDD]

    set compiled [file join $root build rtl sar_cosim.vvp]
    if {![file exists $compiled]} {
        error "$compiled is missing: run make rtl"
    }
    file delete [file join $folder sar_cosim.vvp]
    file link -symbolic [file join $folder sar_cosim.vvp] $compiled

    set found [simulate $name [calibration_deck $name $c0 $delay $offset $host]]
    set levels [measure::pick $found level_b0 level_b1 level_b2 level_b3 level_b4 level_b5 level_b6]
    lassign [measure::pick $found t_done level_sat tia_max tia_min] done sat_level tia_max tia_min
    # the clock rises at the inverter output just after the source's falling edge
    return [dict create \
        code [measure::code $levels $supply] \
        sat [measure::bit $sat_level $supply] \
        clocks [measure::clocks [release_time $delay] $done $delay $period] \
        tia_max $tia_max tia_min $tia_min]
}

# STATIC BALANCE
# The same search on the linear circuit, with done low as while searching. At
# each trial code an operating point and an AC point at 5 MHz give the
# comparator's filtered input at the clock instant, and a level above zero
# clears the trial bit. The deck decides, so that one run covers the search,
# and the bench repeats every decision from the printed values. An offset
# is added at vref as in the calibration.
proc readout::static_balance {c0 delay {offset 0}} {
    variable period
    variable amplitude
    set frequency [expr {1.0 / $period}]
    set supply [setting SIGNOFF_VDD]
    set positive v(xdut.xcomparator.inp_f)
    set negative v(xdut.xcomparator.inn_f)

    # The level is linear in the phasor, so the deck takes its two weights.
    # Vectors do not carry over from one analysis to the next, so the loop
    # keeps its state in variables.
    set weight_re [measure::sample_level 0.0 {1.0 0.0} $amplitude $delay $period]
    set weight_im [measure::sample_level 0.0 {0.0 1.0} $amplitude $delay $period]
    set levels {}
    for {set bit 0} {$bit < 7} {incr bit} {
        lappend levels \
            "  let level = $supply * (floor(\$trial_code / [expr {1 << $bit}]) - 2 * floor(\$trial_code / [expr {2 << $bit}]))" \
            "  alter vb$bit dc = \$&level"
    }
    set text [join [list [head "static balance at 5 MHz"] \
        [fixture $c0 $frequency -offset $offset] [bits 64 0] "vclock clk 0 0" \
        ".control" \
        "set code = 0" \
        "set weight = 64" \
        "set index = 1" \
        "repeat 7" \
        "  let trial = \$code + \$weight" \
        "  set trial_code = \"\$&trial\"" \
        {*}$levels \
        "  op" \
        "  let dc = $positive - $negative" \
        "  set dc_level = \"\$&dc\"" \
        "  ac lin 1 $frequency $frequency" \
        "  let re = real($positive - $negative)" \
        "  let im = imag($positive - $negative)" \
        "  let sampled = \$dc_level + $weight_re * re + $weight_im * im" \
        "  echo \"trial\$index = \$trial_code\"" \
        "  echo \"dc\$index = \$dc_level\"" \
        "  echo \"re\$index = \$&re\"" \
        "  echo \"im\$index = \$&im\"" \
        "  if sampled <= 0" \
        "    set code = \"\$trial_code\"" \
        "  end" \
        "  let next = \$weight / 2" \
        "  set weight = \"\$&next\"" \
        "  let next = \$index + 1" \
        "  set index = \"\$&next\"" \
        "end" \
        ".endc"] \n]
    set found [simulate static_balance $text]
    set trials {}
    for {set index 1} {$index <= 7} {incr index} {
        lassign [measure::pick $found trial$index dc$index re$index im$index] trial dc re im
        lappend trials [list [expr {int(round($trial))}] \
            [measure::sample_level $dc [list $re $im] $amplitude $delay $period]]
    }
    return [measure::balance $trials 7]
}

# PHASORS AT RESONANCE
# The Cm voltage and the TIA output's magnitude at 9.88 MHz per volt of the
# sine's source, at an Rm and a code with done high.
proc readout::phasors {c0 rm code} {
    variable measure_frequency
    set f $measure_frequency
    set text [join [list [head "motional phasors at $rm ohm"] \
        [fixture $c0 $f -rm $rm] [bits $code] "vclock clk 0 0" \
        ".control" \
        "ac lin 1 $f $f" \
        "let cm_re = real(v(m1) - v(m2))" \
        "let cm_im = imag(v(m1) - v(m2))" \
        "let tia_mag = abs(v(xdut.tia_out))" \
        "print cm_re cm_im tia_mag" \
        ".endc"] \n]
    return [measure::pick [simulate phasors_$rm $text] cm_re cm_im tia_mag]
}

# DETECTOR
# det averaged over the last 20 periods of a 10 us run at 9.88 MHz at a code.
# An AC run first gives the Cm voltage, the sine's phase then starts the
# motional current at zero, and .ic sets Cm and the hold capacitor. That start
# still leaves the motional branch and vcm a few mV off at the slow corners,
# where det moved by 4 mV after 3 us, so the run waits out 10 us.
proc readout::detector {c0 rm code} {
    variable measure_frequency
    variable cm
    variable amplitude
    set f $measure_frequency
    set omega [expr {2.0 * acos(-1) * $f}]
    set stop 10e-6
    set window [expr {$stop - 20.0 / $f}]

    # STEADY STATE OF THE MOTIONAL BRANCH
    lassign [phasors $c0 $rm $code] cm_re cm_im tia_mag
    set current_re [expr {-$omega * $cm * $cm_im}]
    set current_im [expr {$omega * $cm * $cm_re}]
    lassign [measure::steady_start $current_re $current_im $cm_re $cm_im $amplitude] phase voltage

    # DETECTOR OUTPUT
    # Ch starts a little under the expected peak, since the detector charges
    # fast and bleeds slowly.
    set det_start [expr {0.8 * $amplitude * $tia_mag}]
    set text [join [list [head "detector at $rm ohm"] \
        [fixture $c0 $f -rm $rm -phase $phase] [bits $code] "vclock clk 0 0" \
        ".ic v(m1)={vdd/2 + $voltage} v(det)={vdd/2 + $det_start}" \
        ".save v(det)" \
        ".tran 0.2n $stop 0 1n" \
        ".meas tran det_average avg v(det) from=$window to=$stop"] \n]
    return [lindex [measure::pick [simulate detector_$rm $text] det_average] 0]
}

# det with the drive off, from the operating point, where the hold capacitor
# sits at the detector's own offset above the TIA's output.
proc readout::drive_off {c0 code} {
    variable measure_frequency
    set text [join [list [head "detector with the drive off"] \
        [fixture $c0 $measure_frequency] [bits $code] "vclock clk 0 0" \
        ".control" \
        "op" \
        "let det_off = v(det)" \
        "print det_off" \
        ".endc"] \n]
    return [lindex [measure::pick [simulate drive_off $text] det_off] 0]
}

# RESIDUAL
# Residual capacitance and in-phase conductance at 9.88 MHz with the motional
# branch removed, by the ratio against the 1 pF reference from drv, with the
# host's phases as the fixture options in host give them.
proc readout::residual {name c0 code {host {}}} {
    variable measure_frequency
    variable reference
    set f $measure_frequency
    set text [join [list [head "residual $name"] \
        [fixture $c0 $f -rm 0 {*}$host] [bits $code] "vclock clk 0 0" \
        "creference drv sense 1e-18" \
        ".control" \
        "ac lin 1 $f $f" \
        "let without_re = real(v(xdut.tia_out))" \
        "let without_im = imag(v(xdut.tia_out))" \
        "print without_re without_im" \
        "alter creference $reference" \
        "ac lin 1 $f $f" \
        "let with_re = real(v(xdut.tia_out))" \
        "let with_im = imag(v(xdut.tia_out))" \
        "print with_re with_im" \
        ".endc"] \n]
    lassign [measure::pick [simulate $name $text] without_re without_im with_re with_im] ar ai br bi
    return [measure::residual [list $ar $ai] [list $br $bi] $f $reference]
}

# Each block instance of the readout that sits on vdd gets its own branch of
# vdd through a 0 V source, so its current can be read; returns the text and
# the instances.
proc readout::supply_branches {text} {
    set lines {}
    set blocks {}
    foreach line [split $text \n] {
        if {[regexp {^(x\w+)\s+vdd\s+(.*)$} $line -> instance rest]} {
            lappend blocks $instance
            lappend lines "vsupply_$instance vdd vdd_$instance 0" "$instance vdd_$instance $rest"
        } else {
            lappend lines $line
        }
    }
    if {[llength $blocks] == 0} {
        error "the readout has no block on vdd"
    }
    return [list [join $lines \n] $blocks]
}

# REPORT
# Runs a bench body; any error ends the bench with its message alone, so
# that signoff and make show the cause rather than a Tcl trace.
proc readout::main {body} {
    if {[catch {uplevel #0 $body} message]} {
        puts stderr "error: $message"
        exit 1
    }
}

proc readout::report {name value} {
    puts [format "%s = %.6g" $name $value]
}
