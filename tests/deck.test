package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. bench readout.tcl]

# SETTINGS AND A STAND-IN FOR NGSPICE
# Each deck is kept under its name and answered with the values set for it,
# so the tests read the decks that the benches would run.
set ::env(SIGNOFF_VDD) 1.8
set ::env(SIGNOFF_HEADER) /signoff/header.spice
set ::env(SIGNOFF_NETLIST) /signoff/cells.spice
set ::env(SIGNOFF_DIR) [makeDirectory deck_runs]
set answers [dict create]

proc readout::simulate {name text} {
    set ::decks($name) $text
    if {![dict exists $::answers $name]} {
        error "no answer for $name"
    }
    return [dict get $::answers $name]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc phasor {degrees {magnitude 1.0}} {
    set angle [expr {$degrees * acos(-1) / 180.0}]
    list [expr {$magnitude * cos($angle)}] [expr {$magnitude * sin($angle)}]
}

# The one line of a deck that matches a pattern.
proc deck_line {text pattern} {
    set lines [lsearch -all -inline -regexp [split $text \n] $pattern]
    if {[llength $lines] != 1} {
        error "[llength $lines] lines match '$pattern'"
    }
    return [lindex $lines 0]
}

# Fields of a source's pulse(...) or sin(...).
proc source_fields {line} {
    if {![regexp {(?:pulse|sin)\(([^)]*)\)} $line -> fields]} {
        error "no source function in '$line'"
    }
    return $fields
}

# BIT LINES
proc bit_levels {text} {
    lmap bit {0 1 2 3 4 5 6 done} {
        set name [expr {$bit eq "done" ? "done" : "b$bit"}]
        lindex [deck_line $text "^v$name $name 0 "] 3
    }
}

test bits-code {code 45 drives b0, b2, b3 and b5 high, and done high by default} -body {
    bit_levels [readout::bits 45]
} -result {1.8 0 1.8 1.8 0 1.8 0 1.8}

test bits-msb {code 64 drives b6 alone} -body {
    bit_levels [readout::bits 64]
} -result {0 0 0 0 0 0 1.8 1.8}

test bits-done-low {done low keeps the centring cell out} -body {
    bit_levels [readout::bits 45 0]
} -result {1.8 0 1.8 1.8 0 1.8 0 0}

# CLOCK PHASE
# drive_p lags the sine by 2 degrees, the TIA lags 37 beyond its inversion
# and the comparator's filter 4, so the clock is 43 degrees late.
proc clock_answers {} {
    lassign [phasor -2.0 0.98] drv_re drv_im
    lassign [phasor 50.0 0.02] low_out_re low_out_im
    lassign [phasor 46.0 0.019] low_re low_im
    lassign [phasor 50.0 0.32] step_out_re step_out_im
    lassign [phasor 46.0 0.30] step_re step_im
    dict set ::answers clock_phase [dict create \
        sine_re 1.0 sine_im 0.0 drv_re $drv_re drv_im $drv_im \
        low_out_re $low_out_re low_out_im $low_out_im low_re $low_re low_im $low_im \
        high_out_re [expr {$low_out_re + $step_out_re}] high_out_im [expr {$low_out_im + $step_out_im}] \
        high_re [expr {$low_re + $step_re}] high_im [expr {$low_im + $step_im}]]
    dict set ::answers tia_block [dict create itia_ma 2.2 zt5_kohm 15.8 lag5_deg 37.0 zt_kohm 12.0]
}

test clock-delay-parts {the clock is delayed by the sum of the three lags} -body {
    clock_answers
    set parts [readout::clock_delay 4.15e-12]
    list [near [dict get $parts drive_lag] 2.0 1e-9] \
         [near [dict get $parts tia_lag] 37.0 1e-9] \
         [near [dict get $parts filter_lag] 4.0 1e-9] \
         [near [dict get $parts delay] [expr {43.0 / 360.0 * 200e-9}] 1e-15] \
         [near [dict get $parts readout_lag] 44.0 1e-9]
} -result {1 1 1 1 1}

test clock-phase-deck {the phase run holds done low, codes 0 then 127} -body {
    clock_answers
    readout::clock_delay 4.15e-12
    set text $::decks(clock_phase)
    list [bit_levels $text] [llength [lsearch -all -regexp [split $text \n] {^alter vb[0-6] dc=1.8$}]]
} -result {{0 0 0 0 0 0 0 0} 7}

test tia-block-deck {the TIA's own deck runs with the header, absolute includes and one .end} -body {
    set text [readout::block_deck tia]
    set lines [split $text \n]
    list [string match "TIA transimpedance*" [lindex $lines 0]] \
         [lindex $lines 1] [lindex $lines 2] \
         [llength [lsearch -all -regexp $lines {^\.include "/.*/spice/drive_[pn]\.spice"$}]] \
         [llength [lsearch -all -regexp $lines {\.\./}]] \
         [llength [lsearch -all -regexp $lines {^\.end\s*$}]] \
         [llength [lsearch -all -regexp $lines {lag5_deg}]]
} -result {1 {.include "/signoff/header.spice"} {.include "/signoff/cells.spice"} 2 0 0 2}

# CALIBRATION DECK
proc calibration_answers {code} {
    set levels [dict create]
    for {set bit 0} {$bit < 7} {incr bit} {
        dict set levels level_b$bit [expr {($code >> $bit) & 1 ? 1.8 : 0.0}]
    }
    dict set ::answers calibration [dict merge $levels \
        [dict create t_done 5.9e-6 level_sat 0.0 tia_max 1.3 tia_min 0.5]]
}

test clock-source-delay {the calibration clock's source falls at the computed delay} -body {
    clock_answers
    calibration_answers 45
    set delay [dict get [readout::clock_delay 4.15e-12] delay]
    set found [readout::calibrate calibration 4.15e-12 $delay 0]
    lassign [source_fields [deck_line $::decks(calibration) {^vclock_source }]] high low start rise fall width period
    list [near [measure::spice_number $start] [expr {43.0 / 360.0 * 200e-9}] 1e-15] \
         [near [measure::spice_number $period] 200e-9 1e-15] \
         [expr {$high > $low}] [dict get $found code]
} -result {1 1 1 45}

test calibration-logic-bits {the logic drives the bits and done, so no bench source does} -body {
    calibration_answers 45
    set text [readout::calibration_deck calibration 4.15e-12 24e-9 0]
    list [llength [lsearch -all -regexp [split $text \n] {^v(b[0-6]|done) }]] \
         [string match "* done sat sar_logic" [deck_line $text {^xlogic }]]
} -result {0 1}

# HOST'S TWO PHASES
# sine_n is the exact inverse of sine unless the fixture is told otherwise:
# its AC phasor sits at 180 degrees, and its transient sine has the opposite
# amplitude and the same phase.
test fixture-inverse {sine_n is the inverse of sine, in AC and in the transient} -body {
    set text [readout::fixture 4.15e-12 5e6 -phase 30]
    set sine [deck_line $text {^vsine }]
    set inverse [deck_line $text {^vsine_n }]
    regexp {ac (\S+) (\S+) sin} $inverse -> magnitude angle
    set forward [split [source_fields $sine]]
    set backward [split [source_fields $inverse]]
    list [lindex $forward 1] [lindex $backward 1] [lindex $backward 5] $magnitude $angle \
         [string match "* sine sine_n drv *" [deck_line $text {^xdut }]]
} -result {0.5 -0.5 30 1 180 1}

test fixture-host-mismatch {a ratio and a skew scale sine_n and turn it from antiphase} -body {
    set text [readout::fixture 4.15e-12 5e6 -phase 30 -ratio 0.9 -skew 10]
    set inverse [deck_line $text {^vsine_n }]
    regexp {ac (\S+) (\S+) sin} $inverse -> magnitude angle
    set fields [split [source_fields $inverse]]
    list $magnitude $angle [near [lindex $fields 1] -0.45 1e-12] [lindex $fields 5]
} -result {0.9 190 1 40}

test host-settings {a row's host settings are numbers, and default when absent} -body {
    set ::env(SIGNOFF_HOST_SKEW) 10
    unset -nocomplain ::env(SIGNOFF_HOST_RATIO)
    set found [list [readout::optional SIGNOFF_HOST_SKEW 0] [readout::optional SIGNOFF_HOST_RATIO 1]]
    set ::env(SIGNOFF_HOST_RATIO) 0,9
    lappend found [catch {readout::optional SIGNOFF_HOST_RATIO 1} message] $message
    unset ::env(SIGNOFF_HOST_SKEW) ::env(SIGNOFF_HOST_RATIO)
    set found
} -result {10 1 1 {HOST_RATIO = 0,9 is not a number}}

test residual-host-deck {the residual run takes the host's phases it is given} -body {
    dict set ::answers residual_host [dict create without_re 0.1 without_im 0.0 with_re 0.2 with_im 0.0]
    readout::residual residual_host 6e-12 89 {-ratio 1.001 -skew 0.25}
    regexp {ac (\S+) (\S+) sin} [deck_line $::decks(residual_host) {^vsine_n }] -> magnitude angle
    list $magnitude $angle
} -result {1.001 180.25}

# SENSE
# A Cm voltage at -120 degrees puts the motional current at -30 degrees, so
# the sine starts 30 degrees on and the Cm voltage at its negative peak.
proc sense_answers {rm} {
    lassign [phasor -120.0] cm_re cm_im
    dict set ::answers phasors_$rm [dict create cm_re $cm_re cm_im $cm_im tia_mag 0.25]
    dict set ::answers detector_$rm [dict create det_average 1.05]
}

test sense-sine-phase {the detector run starts the sine at the motional current's zero} -body {
    sense_answers 37e3
    readout::detector 4.15e-12 37e3 45
    set fields [source_fields [deck_line $::decks(detector_37e3) {^vsine }]]
    list [near [lindex $fields 5] 30.0 1e-9] [lindex $fields 1] [near [lindex $fields 2] 9.88e6 1e-3]
} -result {1 0.5 1}

test sense-initial-state {Cm starts at its negative peak and Ch under the expected peak} -body {
    sense_answers 37e3
    readout::detector 4.15e-12 37e3 45
    set line [deck_line $::decks(detector_37e3) {^\.ic }]
    regexp {v\(m1\)=\{vdd/2 \+ (\S+)\} v\(det\)=\{vdd/2 \+ (\S+)\}} $line -> cm det
    list [near $cm -0.5 1e-9] [near $det [expr {0.8 * 0.5 * 0.25}] 1e-9]
} -result {1 1}

test sense-window {det is averaged over the last 20 periods at 9.88 MHz} -body {
    sense_answers 41e3
    readout::detector 4.15e-12 41e3 45
    set line [deck_line $::decks(detector_41e3) {^\.meas tran det_average }]
    regexp {from=(\S+) to=(\S+)} $line -> from to
    set stop [lindex [deck_line $::decks(detector_41e3) {^\.tran }] 2]
    list [near [expr {($to - $from) * 9.88e6}] 20.0 1e-9] [near $to [measure::spice_number $stop] 1e-15]
} -result {1 1}

test sense-bits {the detector run holds the calibrated code with done high} -body {
    sense_answers 41e3
    readout::detector 4.15e-12 41e3 45
    bit_levels $::decks(detector_41e3)
} -result {1.8 0 1.8 1.8 0 1.8 0 1.8}

# STATIC BALANCE
# At a delay of a quarter period the level is the DC level plus A times the
# real part, so DC levels of 8 mV a code around 44.3 give that balance.
proc balance_answers {codes balance} {
    set values [dict create]
    set index 1
    foreach code $codes {
        dict set values trial$index $code
        dict set values dc$index [expr {($code - $balance) * 0.008}]
        dict set values re$index 0.0
        dict set values im$index 0.3
        incr index
    }
    dict set ::answers static_balance $values
}

test balance-result {the printed trials give the code and the balance} -body {
    balance_answers {64 32 48 40 44 46 45} 44.3
    set found [readout::static_balance 4.15e-12 50e-9]
    list [dict get $found code] [near [dict get $found balance] 44.3 1e-9]
} -result {44 1}

test balance-deck {the search runs with done low, seven trials from code 64} -body {
    balance_answers {64 32 48 40 44 46 45} 44.3
    readout::static_balance 4.15e-12 50e-9
    set lines [split $::decks(static_balance) \n]
    list [bit_levels $::decks(static_balance)] \
         [lindex [lsearch -all -inline -regexp $lines {^repeat }] 0] \
         [llength [lsearch -all -regexp $lines {^\s*alter vb[0-6] dc = }]]
} -result {{0 0 0 0 0 0 1.8 0} {repeat 7} 7}

test balance-weights {at the sine's zero crossing the level weighs the imaginary part by +A} -body {
    balance_answers {64 32 48 40 44 46 45} 44.3
    catch {readout::static_balance 4.15e-12 0.0}
    set line [deck_line $::decks(static_balance) {let sampled = }]
    regexp {\$dc_level \+ (\S+) \* re \+ (\S+) \* im} $line -> weight_re weight_im
    list [near $weight_re 0.0 1e-12] [near $weight_im 0.5 1e-12]
} -result {1 1}

test balance-missing {a trial that ngspice did not print stops the bench} -body {
    balance_answers {64 32 48 40 44 46} 44.3
    readout::static_balance 4.15e-12 50e-9
} -returnCodes error -match glob -result {*no value for trial7*}

cleanupTests
