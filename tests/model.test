package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. model model.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= abs($tolerance)}
}

# COMPLEX HELPERS
proc multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set den [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $den}] [expr {($ai * $br - $ar * $bi) / $den}]
}

# One-pole amplifier's complex gain.
proc one_pole {gain pole frequency} {
    divide [list $gain 0.0] [list 1.0 [expr {$frequency / $pole}]]
}

# Output and input voltages for 1 A into the input of Rf parallel Cf around
# A = A0 / (1 + jf/fp), with Ct the whole capacitance at the input.
proc tia_response {rf cf gain pole total frequency} {
    set omega [expr {2.0 * acos(-1) * $frequency}]
    set a [divide [list $gain 0.0] [list 1.0 [expr {$frequency / $pole}]]]
    set feedback [multiply [list [expr {1.0 / $rf}] [expr {$omega * $cf}]] [list [expr {1.0 + [lindex $a 0]}] [lindex $a 1]]]
    set admittance [list [lindex $feedback 0] [expr {[lindex $feedback 1] + $omega * $total}]]
    set input [divide {1.0 0.0} $admittance]
    set output [multiply $a $input]
    list [list [expr {-[lindex $output 0]}] [expr {-[lindex $output 1]}]] $input
}

proc tia_case {rf cf gain pole total} {
    lassign [tia_response $rf $cf $gain $pole $total 9.88e6] zt zin
    lassign [tia_response $rf $cf $gain $pole $total 10e3] low
    list $zt $zin [lindex $low 0]
}

# DRIVE FIT
test drive-known {gain 0.93 and a 45 MHz pole come back} -body {
    set fit [model::fit_drive {*}[one_pole 0.93 45e6 9.88e6] 9.88e6]
    list [near [dict get $fit gain] 0.93 1e-6] [near [dict get $fit pole] 45e6 1e3]
} -result {1 1}

test drive-inverting {an inverting driver gets a negative gain and the same pole} -body {
    set fit [model::fit_drive {*}[one_pole -0.91 30e6 9.88e6] 9.88e6]
    list [near [dict get $fit gain] -0.91 1e-6] [near [dict get $fit pole] 30e6 1e3]
} -result {1 1}

test drive-lead {a response that leads fits no pole} -body {
    lassign [one_pole 0.93 45e6 9.88e6] re im
    model::fit_drive $re [expr {-$im}] 9.88e6
} -returnCodes error -match glob -result {*fits no single pole}

test drive-frequency {the frequency enters the pole: a wrong one misses by its ratio} -body {
    set fit [model::fit_drive {*}[one_pole 0.93 45e6 9.88e6] 5e6]
    near [dict get $fit pole] [expr {45e6 * 5e6 / 9.88e6}] 1e3
} -result 1

test drive-lag-check {the lag error at 5 MHz is zero for a one-pole driver and catches a wrong pole} -body {
    set fit [model::fit_drive {*}[one_pole -0.95 40e6 9.88e6] 9.88e6]
    set exact [model::lag_error $fit {*}[one_pole -0.95 40e6 5e6] 5e6]
    set faster [model::lag_error $fit {*}[one_pole -0.95 80e6 5e6] 5e6]
    list [near $exact 0.0 1e-9] [near $faster [expr {(atan(5.0 / 40) - atan(5.0 / 80)) * 180 / acos(-1)}] 1e-9]
} -result {1 1}

# TIA FIT
test tia-known {Rf, Cf, the op-amp's gain and pole and the input capacitance come back} -body {
    lassign [tia_case 18e3 1.1e-12 146 3.6e6 10.6e-12] zt zin low
    set fit [model::fit_tia $zt $zin $low 9.88e6 10.1e-12]
    list [near [dict get $fit rf] 18e3 20] [near [dict get $fit cf] 1.1e-12 1e-15] \
        [near [dict get $fit gain] 146 0.1] [near [dict get $fit pole] 3.6e6 1e3] \
        [near [dict get $fit cin] 0.5e-12 1e-15]
} -result {1 1 1 1 1}

test tia-other {a second TIA with a faster op-amp and less capacitance} -body {
    lassign [tia_case 22e3 0.8e-12 300 1.5e6 7.3e-12] zt zin low
    set fit [model::fit_tia $zt $zin $low 9.88e6 7.0e-12]
    list [near [dict get $fit cf] 0.8e-12 1e-15] [near [dict get $fit gain] 300 0.3] \
        [near [dict get $fit pole] 1.5e6 1e3] [near [dict get $fit cin] 0.3e-12 1e-15]
} -result {1 1 1 1}

test tia-outside {capacitance outside the TIA is not counted as its own} -body {
    lassign [tia_case 18e3 1.1e-12 146 3.6e6 10.6e-12] zt zin low
    set fit [model::fit_tia $zt $zin $low 9.88e6 9.1e-12]
    near [dict get $fit cin] 1.5e-12 1e-15
} -result 1

test tia-too-much-outside {more capacitance outside than the input holds is refused} -body {
    lassign [tia_case 18e3 1.1e-12 146 3.6e6 10.6e-12] zt zin low
    model::fit_tia $zt $zin $low 9.88e6 12e-12
} -returnCodes error -match glob -result {*input capacitance of -*}

test tia-non-inverting {a low-frequency transimpedance of the wrong sign is refused} -body {
    lassign [tia_case 18e3 1.1e-12 146 3.6e6 10.6e-12] zt zin low
    model::fit_tia $zt $zin [expr {-$low}] 9.88e6 10.1e-12
} -returnCodes error -match glob -result {*does not invert}

test tia-extra-pole {an op-amp past 90 degrees of lag fits no single pole} -body {
    lassign [tia_case 18e3 1.1e-12 146 3.6e6 10.6e-12] zt zin low
    lassign $zin re im
    model::fit_tia $zt [list [expr {-$re}] [expr {-$im}]] $low 9.88e6 10.1e-12
} -returnCodes error -match glob -result {*fits no single pole}

test tia-zero {a zero input voltage is refused} -body {
    lassign [tia_case 18e3 1.1e-12 146 3.6e6 10.6e-12] zt zin low
    model::fit_tia $zt {0.0 0.0} $low 9.88e6 10.1e-12
} -returnCodes error -match glob -result {*is zero}

# PEAK DETECTOR FIT
test peakdet-known {the fitted line through the model's own line meets the block's at both amplitudes} -body {
    # model alone at slope 1: average = 0.97 * amplitude - 2 mV
    set low 0.122
    set high 0.135
    set fit [model::fit_peakdet 0.95 -0.010 [expr {0.97 * $low - 0.002}] [expr {0.97 * $high - 0.002}] $low $high]
    set slope [dict get $fit slope]
    set offset [dict get $fit offset]
    set results {}
    foreach amplitude [list $low $high] {
        set model [expr {0.97 * ($offset + $slope * $amplitude) - 0.002}]
        lappend results [near $model [expr {-0.010 + 0.95 * $amplitude}] 1e-9]
    }
    lappend results [near $slope [expr {0.95 / 0.97}] 1e-9]
} -result {1 1 1}

test peakdet-order {amplitudes that do not rise are refused} -body {
    model::fit_peakdet 0.95 -0.010 0.13 0.118 0.135 0.122
} -returnCodes error -match glob -result {*not rising}

test peakdet-own-slope {a model detector with half its slope is refused} -body {
    model::fit_peakdet 0.95 -0.010 0.061 0.0675 0.122 0.135
} -returnCodes error -match glob -result {*out of reason}

# DETECTOR ERROR
test error-high {a model 10 mV high on a 120 mV signal reads +8.33%} -body {
    near [model::detector_error 1.030 1.020 0.900] 8.3333 1e-3
} -result 1

test error-low {a model 10 mV low reads -8.33%, on the transistors' signal} -body {
    near [model::detector_error 1.010 1.020 0.900] -8.3333 1e-3
} -result 1

test error-swapped {model and transistors swapped give a different figure} -body {
    near [model::detector_error 1.020 1.030 0.900] -7.6923 1e-3
} -result 1

test error-no-signal {a detector not above its drive-off level is refused} -body {
    model::detector_error 1.0 0.9 0.95
} -returnCodes error -match glob -result {*not above its level*}

# PEAK DETECTOR CONSTANTS
# The peak detector's subcircuit as the bench's netlist holds it, after a
# subcircuit whose own hold capacitor must not be read.
set detector_netlist {* other
.subckt other a b
XCh a b sky130_fd_pr__cap_mim_m3_1 w=10 l=10 mf=1 m=1
.ends other
* peakdet
.subckt peakdet vdd vss ibias vcm in out fb det
XRz det out vss sky130_fd_pr__res_high_po w=0.35 l=10.5 mult=1 m=1
XCh det vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 mf=1 m=1
XRb vcm det vss sky130_fd_pr__res_high_po w=0.35
+ l=430 mult=1 m=1
.ends peakdet
}

proc detector_file {changes} {
    makeFile [string map $changes $::detector_netlist] detector.spice
}

test parts-known {Ch and Rb come back as drawn, on their own nodes} -body {
    model::detector_parts [detector_file {}]
} -result {{XCh hold 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50 mf=1 m=1} {XRb bleed 0 0 sky130_fd_pr__res_high_po w=0.35 l=430 mult=1 m=1}}

test parts-sizes {other sizes, in upper case, spaced and in parallel, are kept} -body {
    model::detector_parts [detector_file {"w=50 l=50 mf=1 m=1" "W=40 L=25 MF=1 m=2" "w=0.35\n+ l=430" "W = 0.7\n+ L = 430"}]
} -result {{XCh hold 0 sky130_fd_pr__cap_mim_m3_1 W=40 L=25 MF=1 m=2} {XRb bleed 0 0 sky130_fd_pr__res_high_po W=0.7 L=430 mult=1 m=1}}

test parts-missing-bleed {a peak detector without Rb is refused} -body {
    model::detector_parts [detector_file {XRb XRbleed}]
} -returnCodes error -match glob -result {*holds no xrb in the peakdet subcircuit}

test parts-outside {a hold capacitor outside the peak detector is not taken} -body {
    model::detector_parts [detector_file {"XCh det vss" "XChold det vss"}]
} -returnCodes error -match glob -result {*holds no xch in the peakdet subcircuit}

test parts-missing-length {a hold capacitor without its length is refused} -body {
    model::detector_parts [detector_file {"w=50 l=50" "w=50"}]
} -returnCodes error -match glob -result {xch in * has no w or l*}

test parts-nodes {a bleed with a node missing is refused} -body {
    model::detector_parts [detector_file {"XRb vcm det vss" "XRb vcm det"}]
} -returnCodes error -match glob -result {xrb in * has 2 nodes, not 3*}

test parts-device {a bleed of another resistor type is refused} -body {
    model::detector_parts [detector_file {"vcm det vss sky130_fd_pr__res_high_po" "vcm det vss sky130_fd_pr__res_xhigh_po"}]
} -returnCodes error -match glob -result {xrb in * is not a sky130_fd_pr__res_high_po*}

test parts-file {a missing netlist is refused} -body {
    model::detector_parts [file join [temporaryDirectory] absent.spice]
} -returnCodes error -match glob -result {*absent.spice' is missing}

# Ch and Rb in the kit's typical models: 50 um square of MIM near 5 pF, and
# 430 um of res_high_po near 1229 squares of 325 ohm plus its heads.
test parts-kit {the drawn parts measure near 5 pF and 400 to 440 kOhm at typical} -setup {
    set header [makeFile ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt\n" header.spice]
    set saved [array get ::env]
    set ::env(SIGNOFF_HEADER) $header
    set ::env(SIGNOFF_DIR) [makeDirectory parts_runs]
} -body {
    set measured [model::measure_parts [model::detector_parts [detector_file {}]]]
    list [near [dict get $measured hold] 5.0e-12 0.1e-12] \
         [expr {[dict get $measured bleed] > 400e3 && [dict get $measured bleed] < 440e3}]
} -cleanup {
    unset -nocomplain ::env(SIGNOFF_HEADER) ::env(SIGNOFF_DIR)
    array set ::env $saved
} -result {1 1}

test card-parts {the model card carries Ch and Rb} -body {
    set card [model::peakdet_card {slope 0.8 offset -0.002 hold 5e-12 bleed 399285.714}]
    list [string match "* hold=5e-12 *" $card] [string match "* bleed=399285.714" $card]
} -result {1 1}

# PEAKDET_GAIN AMPLITUDES
# peakdet_parameters with ngspice stood in for: each deck is kept under its
# name and answered with the values given for it.
proc stand_in_parameters {block {amplitudes {0.11 0.15}}} {
    set saved_env [array get ::env]
    set ::env(SIGNOFF_HEADER) /signoff/header.spice
    set ::env(SIGNOFF_NETLIST) [detector_file {}]
    set ::env(SIGNOFF_VDD) 1.8
    rename readout::simulate real_simulate
    proc readout::simulate {name text} {
        set ::decks($name) $text
        dict get [dict create \
            peakdet_parts {hold 5e-12 bleed 4.3e5} \
            peakdet_block $::block_answer \
            model_peakdet {low_level 0.085 high_level 0.117}] $name
    }
    set ::block_answer $block
    set failed [catch {model::peakdet_parameters {*}$amplitudes} result]
    rename readout::simulate {}
    rename real_simulate readout::simulate
    array set ::env $saved_env
    if {$failed} {
        error $result
    }
    return $result
}

test amplitudes-printed {the model's own detector runs at the amplitudes that the block bench prints} -body {
    stand_in_parameters {gain 0.78 offset_mv -1.9 amplitude_low 0.11 amplitude_high 0.15}
    list [string match "*sin(0.9 0.11 9.88meg)*" $::decks(model_peakdet)] \
         [string match "*sin(0.9 0.15 9.88meg)*" $::decks(model_peakdet)]
} -result {1 1}

test amplitudes-fit {the fit maps the model's line at those amplitudes onto the block bench's} -body {
    set fit [stand_in_parameters {gain 0.78 offset_mv -1.9 amplitude_low 0.11 amplitude_high 0.15}]
    # the model's own line: slope 0.8, shift -3 mV
    list [near [dict get $fit slope] [expr {0.78 / 0.8}] 1e-9] \
         [near [dict get $fit offset] [expr {(-1.9e-3 + 3e-3) / 0.8}] 1e-9]
} -result {1 1}

test amplitudes-given {the block bench runs at the amplitudes given, in place of its own} -body {
    stand_in_parameters {gain 0.78 offset_mv -1.9 amplitude_low 0.12 amplitude_high 0.16} {0.12 0.16}
    set lines [lsearch -all -inline -regexp [split $::decks(peakdet_block) \n] {^\.param amplitude_low=}]
    list $lines [llength [lsearch -all -regexp [split $::decks(peakdet_block) \n] {amplitude_low=0\.167}]]
} -result {{{.param amplitude_low=0.12 amplitude_high=0.16}} 0}

test amplitudes-missing {a block bench that prints no high amplitude is refused} -body {
    stand_in_parameters {gain 0.78 offset_mv -1.9 amplitude_low 0.11}
} -returnCodes error -match glob -result {*printed no value for amplitude_high*}

# SWEEP RESONANCE
# A Lorentzian amplitude through det = mid + max(0, offset + slope x amplitude),
# at 1.62 V with the block line of ss_cold.
proc sweep_case {} {
    set frequencies {}
    for {set step 0} {$step <= 200} {incr step} {
        lappend frequencies [expr {8e6 + $step * 20e3}]
    }
    set levels [lmap frequency $frequencies {
        set x [expr {2.0 * 49.0 * ($frequency - 9.8787e6) / 9.8787e6}]
        expr {0.81 + max(0.0, -0.01483 + 0.7346 * 0.14 / sqrt(1.0 + $x * $x))}
    }]
    list $frequencies [dict create levels $levels off 0.81]
}

test sweep-known {the sweep's fr and Q come from the amplitude} -setup {
    set ::env(SIGNOFF_VDD) 1.62
} -body {
    lassign [sweep_case] frequencies swept
    set found [model::resonance $frequencies $swept {0.7346 -0.01483}]
    list [near [dict get $found fr] 9.8787e6 9.8787e3] [near [dict get $found q] 49.0 0.49]
} -result {1 1}

test sweep-swapped {the block's slope and offset swapped are refused} -setup {
    set ::env(SIGNOFF_VDD) 1.62
} -body {
    lassign [sweep_case] frequencies swept
    model::resonance $frequencies $swept {-0.01483 0.7346}
} -returnCodes error -result {detector slope -0.01483 is not positive}

test sweep-no-offset {a block line without its offset is refused} -setup {
    set ::env(SIGNOFF_VDD) 1.62
} -body {
    lassign [sweep_case] frequencies swept
    model::resonance $frequencies $swept {0.7346}
} -returnCodes error -result {detector offset '' is not a number}

test sweep-no-supply {a bench without its supply setting is refused} -setup {
    unset -nocomplain ::env(SIGNOFF_VDD)
} -body {
    lassign [sweep_case] frequencies swept
    model::resonance $frequencies $swept {0.7346 -0.01483}
} -returnCodes error -match glob -result {SIGNOFF_VDD is not set*}

cleanupTests
