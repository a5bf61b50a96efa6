source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval readout {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable period 200e-9                  ;# comparator clock, 5 MHz
    variable measure_frequency 9.88e6
    variable amplitude 0.5                  ;# sine at the driver inputs, V peak
    variable rm 39e3
    variable lm 30.9e-3
    variable cm 8.4e-15
    variable reference 1e-12                ;# residual ratio capacitor
    variable release 1.0e-6                 ;# reset release after the analog settles
    variable search_clocks 34
}

# SETTINGS
proc readout::setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set: run this bench through signoff (see make cal)"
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

# Supplies, references, the sine and the resonator around the readout. vcm
# comes from the host through 200 ohm with its own decoupling, and vref is
# tied to it as in use, plus the offset under test. With -rm 0 the motional
# branch is left out. The branch is ordered Rm, Cm, Lm so that .ic on the
# node between Rm and Cm sets the Cm voltage alone.
proc readout::fixture {c0 frequency args} {
    variable amplitude
    variable rm
    variable lm
    variable cm
    array set option [list -offset 0 -phase 0 -rm $rm]
    array set option $args
    set lines [list \
        "vsupply vdd 0 {vdd}" \
        "vcm_source vcm_source 0 {vdd/2}" \
        "rcm vcm_source vcm 200" \
        "ccm vcm 0 10n" \
        "vref_offset vref_source vcm $option(-offset)" \
        "rref vref_source vref 1k" \
        "vsine sine_source 0 dc {vdd/2} ac 1 sin({vdd/2} $amplitude $frequency 0 0 $option(-phase))" \
        "rsine sine_source sine 50 noisy=0" \
        "c0 drv sense $c0"]
    if {$option(-rm) > 0} {
        lappend lines \
            "rmotional drv m1 $option(-rm) noisy=0" \
            "cmotional m1 m2 $cm" \
            "lmotional m2 sense $lm"
    }
    lappend lines "xdut vdd 0 vcm vref sine drv sense clk cmp b0 b1 b2 b3 b4 b5 b6 done det readout"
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

# CLOCK PHASE
# Delay of the comparator clock after the sine's rising zero crossing: the
# peak of the response to the array at the comparator's filtered input, from
# two AC points at 5 MHz (codes 0 and 127) with the whole readout at this
# corner. It holds the TIA's lag and the comparator's input filter; the clock
# buffers' 0.1 to 0.2 ns are left in.
proc readout::clock_delay {c0} {
    variable period
    set frequency [expr {1.0 / $period}]
    set supply [setting SIGNOFF_VDD]
    set text [join [list [head "clock phase at 5 MHz"] \
        [fixture $c0 $frequency] [bits 0 0] "vclock clk 0 0" \
        ".control" \
        "ac lin 1 $frequency $frequency" \
        "let low_re = real(v(xdut.xcomparator.inp_f))" \
        "let low_im = imag(v(xdut.xcomparator.inp_f))" \
        "print low_re low_im" \
        [join [lmap bit {0 1 2 3 4 5 6} {string cat "alter vb$bit dc=" $supply}] \n] \
        "ac lin 1 $frequency $frequency" \
        "let high_re = real(v(xdut.xcomparator.inp_f))" \
        "let high_im = imag(v(xdut.xcomparator.inp_f))" \
        "print high_re high_im" \
        ".endc"] \n]
    lassign [measure::pick [simulate clock_phase $text] low_re low_im high_re high_im] low_re low_im high_re high_im
    return [measure::sample_delay [expr {$high_re - $low_re}] [expr {$high_im - $low_im}] $period]
}

# CALIBRATION
# One calibration transient on transistors with the logic under d_cosim.
# Returns a dict of code, done, sat, clocks and the TIA output's extremes.
proc readout::calibrate {name c0 delay offset} {
    variable root
    variable period
    variable release
    variable search_clocks
    set folder [setting SIGNOFF_DIR]
    set supply [setting SIGNOFF_VDD]

    # Icarus is given a local link, since ngspice lowers the case of sim_args.
    set compiled [file join $root build rtl sar_cosim.vvp]
    if {![file exists $compiled]} {
        error "$compiled is missing: run make rtl"
    }
    file delete [file join $folder sar_cosim.vvp]
    file link -symbolic [file join $folder sar_cosim.vvp] $compiled
    set handle [open [file join $root spice sar_logic.spice]]
    set logic [string map [list {$ROOT/build/rtl/sar_cosim.vvp} ./sar_cosim.vvp] [read $handle]]
    close $handle

    # The release falls midway between a rising and a falling clock edge.
    set start [expr {$delay + $release + $period / 4.0}]
    set stop [expr {$start + ($search_clocks + 2) * $period}]
    set high [expr {$period / 2.0 - 0.2e-9}]
    set text [join [list [head "calibration $name"] $logic \
        [fixture $c0 [expr {1.0 / $period}] -offset $offset] \
        "vclock_source clock_source 0 pulse($supply 0 $delay 0.2n 0.2n $high $period)" \
        "xclock clock_source 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2" \
        "vreset rst_n 0 pwl(0 0 $start 0 [expr {$start + 0.2e-9}] $supply)" \
        "xlogic vdd 0 clk rst_n cmp b0 b1 b2 b3 b4 b5 b6 done sat sar_logic" \
        ".save v(b0) v(b1) v(b2) v(b3) v(b4) v(b5) v(b6) v(done) v(sat) v(xdut.tia_out)" \
        ".tran 0.2n $stop 0 1n" \
        ".meas tran t_done when v(done)=[expr {$supply / 2}] rise=1" \
        ".meas tran tia_max max v(xdut.tia_out) from=$start to=$stop" \
        ".meas tran tia_min min v(xdut.tia_out) from=$start to=$stop" \
        [join [lmap signal {b0 b1 b2 b3 b4 b5 b6 sat} {string cat ".meas tran level_$signal find v($signal) at=[expr {$stop - 2e-9}]"}] \n]] \n]
    set found [simulate $name $text]
    set levels [measure::pick $found level_b0 level_b1 level_b2 level_b3 level_b4 level_b5 level_b6]
    lassign [measure::pick $found t_done level_sat tia_max tia_min] done sat_level tia_max tia_min
    # the clock rises at the inverter output just after the source's falling edge
    return [dict create \
        code [measure::code $levels $supply] \
        sat [measure::bit $sat_level $supply] \
        clocks [measure::clocks $start $done $delay $period] \
        tia_max $tia_max tia_min $tia_min]
}

# RESIDUAL
# Residual capacitance and in-phase conductance at 9.88 MHz with the motional
# branch removed, by the ratio against the 1 pF reference from drv.
proc readout::residual {name c0 code} {
    variable measure_frequency
    variable reference
    set f $measure_frequency
    set text [join [list [head "residual $name"] \
        [fixture $c0 $f -rm 0] [bits $code] "vclock clk 0 0" \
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
