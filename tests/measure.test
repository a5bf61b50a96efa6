package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. bench measure.tcl]

# Output phasors of an ideal TIA (Rf 18 kOhm, Cf 1.3 pF) for a residual
# capacitance and conductance at its input, without and with the 1 pF
# reference from drv.
proc ideal_phasors {capacitance conductance frequency} {
    set omega [expr {2.0 * acos(-1) * $frequency}]
    set drive 0.5
    set rf 18e3
    set cf 1.3e-12
    set den_re 1.0
    set den_im [expr {$omega * $rf * $cf}]
    set den [expr {$den_re * $den_re + $den_im * $den_im}]
    set z_re [expr {-$rf * $den_re / $den}]
    set z_im [expr {$rf * $den_im / $den}]
    set phasors {}
    foreach extra {0.0 1e-12} {
        set i_re [expr {$conductance * $drive}]
        set i_im [expr {$omega * ($capacitance + $extra) * $drive}]
        lappend phasors [list [expr {$z_re * $i_re - $z_im * $i_im}] [expr {$z_re * $i_im + $z_im * $i_re}]]
    }
    return $phasors
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# RESIDUAL
test residual-positive {+100 fF reads +100 fF} -body {
    lassign [ideal_phasors 100e-15 0.0 9.88e6] va vb
    near [expr {[dict get [measure::residual $va $vb 9.88e6 1e-12] capacitance] * 1e15}] 100.0 0.01
} -result 1

test residual-negative {-100 fF reads -100 fF, so its magnitude is 100} -body {
    lassign [ideal_phasors -100e-15 0.0 9.88e6] va vb
    set value [expr {[dict get [measure::residual $va $vb 9.88e6 1e-12] capacitance] * 1e15}]
    list [near $value -100.0 0.01] [near [expr {abs($value)}] 100.0 0.01]
} -result {1 1}

test residual-conductance {in-phase conductance keeps its sign and size} -body {
    lassign [ideal_phasors 40e-15 5e-6 9.88e6] va vb
    set found [measure::residual $va $vb 9.88e6 1e-12]
    list [near [expr {[dict get $found conductance] * 1e6}] 5.0 0.001] \
         [near [expr {[dict get $found capacitance] * 1e15}] 40.0 0.01]
} -result {1 1}

test residual-conductance-negative {a negative conductance reads negative} -body {
    lassign [ideal_phasors 0.0 -3e-6 9.88e6] va vb
    near [expr {[dict get [measure::residual $va $vb 9.88e6 1e-12] conductance] * 1e6}] -3.0 0.001
} -result 1

test residual-no-reference {an unmoved output is an error} -body {
    measure::residual {0.1 0.2} {0.1 0.2} 9.88e6 1e-12
} -returnCodes error -match glob -result {*does not move*}

# PARSING
test values-read {names and numbers from a log} -body {
    measure::values "Doing analysis\nva_re = 1.5e-03\n  VA_IM   = -2\nnoise line"
} -result {va_re 0.0015 va_im -2.0}

test values-measure {a measure's trailing time is allowed} -body {
    measure::values "tia_max             =  1.249339e+00 at=  1.122013e-06"
} -result {tia_max 1.249339}

test values-failed {a failed measure stops the bench} -body {
    measure::values "t_done = failed"
} -returnCodes error -match glob -result {*t_done failed*}

test values-failed-meas {ngspice's own failure line stops the bench} -body {
    measure::values ".meas tran t_done when v(done)=0.9 rise=1 failed!"
} -returnCodes error -match glob -result {*t_done failed*}

test values-garbled {a garbled number stops the bench} -body {
    measure::values "va_re = 1.2.3"
} -returnCodes error -match glob -result {*not a number*}

test pick-missing {a missing value stops the bench} -body {
    measure::pick [dict create va_re 1.0] va_re va_im
} -returnCodes error -match glob -result {*no value for va_im*}

test number-suffix {SPICE suffixes scale the number} -body {
    lmap text {4.15p 4150f 4.15e-12 2MEG} {format %.4g [measure::spice_number $text]}
} -result {4.15e-12 4.15e-12 4.15e-12 2e+06}

test number-garbled {a garbled number is an error} -body {
    measure::spice_number 4.1.5p
} -returnCodes error -match glob -result {*not a number*}

# CALIBRATION
test code-read {bit levels LSB first} -body {
    measure::code {1.79 0.01 1.8 0.0 0.0 0.02 1.78} 1.8
} -result 69

test code-undecided {a mid-rail bit is an error} -body {
    measure::code {1.79 0.9 1.8 0.0 0.0 0.02 1.78} 1.8
} -returnCodes error -match glob -result {*neither low nor high*}

test bit-levels {one level each side of mid-rail} -body {
    list [measure::bit 1.75 1.8] [measure::bit 0.05 1.8]
} -result {1 0}

test bit-undecided {a level at mid-rail is an error} -body {
    measure::bit 0.9 1.8
} -returnCodes error -match glob -result {*neither low nor high*}

test code-count {six levels are an error} -body {
    measure::code {1.8 0 0 0 0 0} 1.8
} -returnCodes error -match glob -result {*expected 7*}

test clocks-count {edges after the release up to done} -body {
    measure::clocks 1.15e-6 7.45e-6 0.1e-6 0.2e-6
} -result 31

test clocks-on-edge {done just after an edge counts that edge} -body {
    measure::clocks 1.15e-6 1.7001e-6 0.1e-6 0.2e-6
} -result 3

test clocks-order {done before the release is an error} -body {
    measure::clocks 7.45e-6 1.15e-6 0.1e-6 0.2e-6
} -returnCodes error -match glob -result {*not after*}

test delay-ideal {an ideal inverting path samples at the zero crossing} -body {
    near [measure::sample_delay 0.0 1.0 200e-9] 0.0 1e-15
} -result 1

test delay-lag {a 10 degree lag delays the clock by 10/360 of a period} -body {
    set phase [expr {80.0 * acos(-1) / 180.0}]
    near [measure::sample_delay [expr {cos($phase)}] [expr {sin($phase)}] 200e-9] [expr {200e-9 * 10.0 / 360.0}] 1e-15
} -result 1

test delay-inverted {a sign flip moves the sample by half a period} -body {
    set phase [expr {80.0 * acos(-1) / 180.0}]
    near [measure::sample_delay [expr {-cos($phase)}] [expr {-sin($phase)}] 200e-9] [expr {200e-9 * 190.0 / 360.0}] 1e-15
} -result 1

test delay-flat {no response is an error} -body {
    measure::sample_delay 0.0 0.0 200e-9
} -returnCodes error -match glob -result {*does not move*}

# CLOCK PHASE
proc phasor {degrees {magnitude 1.0}} {
    set angle [expr {$degrees * acos(-1) / 180.0}]
    list [expr {$magnitude * cos($angle)}] [expr {$magnitude * sin($angle)}]
}

test lag-known {a phasor at -30 degrees lags its reference by 30} -body {
    near [measure::lag [phasor -30 0.7] [phasor 0 2.0]] 30.0 1e-9
} -result 1

test lag-order {the reference taken as the phasor gives a lead} -body {
    near [measure::lag [phasor 0 2.0] [phasor -30 0.7]] -30.0 1e-9
} -result 1

test lag-wrap {a lag across the negative real axis stays within 180} -body {
    near [measure::lag [phasor -170] [phasor 170]] -20.0 1e-9
} -result 1

test lag-zero {a zero phasor is an error} -body {
    measure::lag {0.0 0.0} {1.0 0.0}
} -returnCodes error -match glob -result {*no phase*}

test lag-garbled {a garbled phasor part is an error} -body {
    measure::lag {0.5 abc} {1.0 0.0}
} -returnCodes error -match glob -result {*not a number*}

test clock-delay-sum {lags of 2, 37 and 4 degrees delay a 200 ns clock by 43/360 of it} -body {
    near [measure::clock_delay {2.0 37.0 4.0} 200e-9] [expr {200e-9 * 43.0 / 360.0}] 1e-15
} -result 1

test clock-delay-lead {a lead takes its part off the delay} -body {
    near [measure::clock_delay {-2.0 37.0 4.0} 200e-9] [expr {200e-9 * 39.0 / 360.0}] 1e-15
} -result 1

test clock-delay-wrap {a net lead wraps into the period} -body {
    near [measure::clock_delay {-10.0 4.0} 200e-9] [expr {200e-9 * 354.0 / 360.0}] 1e-15
} -result 1

test clock-delay-garbled {a garbled lag is an error} -body {
    measure::clock_delay {2.0 3x7 4.0} 200e-9
} -returnCodes error -match glob -result {*not a number*}

test clock-delay-nan {a lag printed as nan is an error} -body {
    measure::clock_delay {2.0 nan 4.0} 200e-9
} -returnCodes error -match glob -result {*not a number*}

test clock-delay-empty {no lags is an error} -body {
    measure::clock_delay {} 200e-9
} -returnCodes error -match glob -result {*no lags*}

test clock-delay-range {a lag beyond half a period is an error} -body {
    measure::clock_delay {2.0 200.0} 200e-9
} -returnCodes error -match glob -result {*outside*}

# STATIC BALANCE
test sample-in-phase {a unit path gives the sine itself: 0 at the crossing, A a quarter period on} -body {
    list [near [measure::sample_level 0.1 {1.0 0.0} 0.5 0.0 200e-9] 0.1 1e-12] \
         [near [measure::sample_level 0.1 {1.0 0.0} 0.5 50e-9 200e-9] 0.6 1e-12]
} -result {1 1}

test sample-quadrature {a response of +j peaks at the rising zero crossing} -body {
    list [near [measure::sample_level 0.0 {0.0 1.0} 0.5 0.0 200e-9] 0.5 1e-12] \
         [near [measure::sample_level 0.0 {0.0 1.0} 0.5 100e-9 200e-9] -0.5 1e-12]
} -result {1 1}

test sample-missing {a phasor with one part is an error} -body {
    measure::sample_level 0.0 {0.3} 0.5 0.0 200e-9
} -returnCodes error -match glob -result {*real and an imaginary*}

test sample-garbled {a garbled DC level is an error} -body {
    measure::sample_level 1.2.3 {0.3 0.1} 0.5 0.0 200e-9
} -returnCodes error -match glob -result {*not a number*}

# Trials of a search on a level that rises by 8 mV a code and crosses zero at
# the balance.
proc linear_trials {codes balance} {
    lmap code $codes {list $code [expr {($code - $balance) * 0.008}]}
}

test balance-last-kept {the search ends on 44 with 45 tried last, balance 44.3} -body {
    set found [measure::balance [linear_trials {64 32 48 40 44 46 45} 44.3] 7]
    list [dict get $found code] [near [dict get $found balance] 44.3 1e-9]
} -result {44 1}

test balance-last-cleared {the search ends on 45 with 46 tried before it, balance 45.6} -body {
    set found [measure::balance [linear_trials {64 32 48 40 44 46 45} 45.6] 7]
    list [dict get $found code] [near [dict get $found balance] 45.6 1e-9]
} -result {45 1}

test balance-bottom {a balance under the range is extrapolated from codes 1 and 2} -body {
    set found [measure::balance [linear_trials {64 32 16 8 4 2 1} -0.5] 7]
    list [dict get $found code] [near [dict get $found balance] -0.5 1e-9]
} -result {0 1}

test balance-top {a balance over the range is extrapolated from codes 126 and 127} -body {
    set found [measure::balance [linear_trials {64 96 112 120 124 126 127} 128.4] 7]
    list [dict get $found code] [near [dict get $found balance] 128.4 1e-9]
} -result {127 1}

test balance-sequence {a trial that the search would not make is an error} -body {
    measure::balance [linear_trials {64 32 48 40 44 46 47} 44.3] 7
} -returnCodes error -match glob -result {*trial 7 is at code 47 where the search tries 45*}

test balance-missing {six trials are an error} -body {
    measure::balance [linear_trials {64 32 48 40 44 46} 44.3] 7
} -returnCodes error -match glob -result {*expected 7 trials, got 6*}

test balance-garbled {a garbled level is an error} -body {
    measure::balance {{64 0.1} {32 -0.1} {48 x} {40 -0.03} {44 -0.002} {46 0.01} {45 0.005}} 7
} -returnCodes error -match glob -result {*not a number*}

test balance-falling {a level that falls at the top of the range cannot be extrapolated} -body {
    measure::balance {{64 -0.5} {96 -0.3} {112 -0.2} {120 -0.1} {124 -0.05} {126 -0.01} {127 -0.02}} 7
} -returnCodes error -match glob -result {*does not rise from code 126 to 127*}

test search-error-floor {a code at the floor of the balance is no error} -body {
    near [measure::search_error 44 44.3] 0.0 1e-12
} -result 1

test search-error-above {a code 1.7 steps over the balance} -body {
    near [measure::search_error 46 44.3] 1.7 1e-9
} -result 1

test search-error-below {a code whose next step is 1.3 under the balance} -body {
    near [measure::search_error 42 44.3] 1.3 1e-9
} -result 1

test search-error-missing {a missing balance is an error} -body {
    measure::search_error 44 {}
} -returnCodes error -match glob -result {*not a number*}

# ARRAY RANGE
# Currents into virtual grounds at 5 MHz with 1 V on drv: C0 of 3 pF, an
# array of 2.9 pF through a driver of gain -1.05 and a phase turn, and a
# motional branch of 11.3 fF.
proc range_currents {degrees} {
    set omega [expr {2.0 * acos(-1) * 5e6}]
    set turn [expr {$degrees * acos(-1) / 180.0}]
    set array [expr {-1.05 * $omega * 2.9e-12}]
    list [list 0.0 [expr {$omega * 3e-12}]] \
         [list [expr {-$array * sin($turn)}] [expr {$array * cos($turn)}]] \
         [list 0.0 [expr {$omega * 11.3e-15}]]
}

test range-balance-known {2.9 pF through -1.05, less the motional 11.3 fF, balances 3.0337 pF} -body {
    lassign [range_currents 0] c0 array motional
    near [measure::balanced_c0 3e-12 $c0 [list $array $motional]] 3.0337e-12 1e-16
} -result 1

test range-balance-scale {the balance does not depend on the C0 that gave the reference current} -body {
    lassign [range_currents 0] c0 array motional
    set doubled [list 0.0 [expr {2.0 * [lindex $c0 1]}]]
    near [measure::balanced_c0 6e-12 $doubled [list $array $motional]] 3.0337e-12 1e-16
} -result 1

test range-balance-turn {an array current turned 2 degrees counts with its cosine} -body {
    lassign [range_currents 2] c0 array motional
    near [measure::balanced_c0 3e-12 $c0 [list $array]] [expr {1.05 * 2.9e-12 * cos(2.0 * acos(-1) / 180.0)}] 1e-16
} -result 1

test range-balance-sign {an array current in phase with C0 is an error} -body {
    lassign [range_currents 0] c0 array motional
    set wrong [list 0.0 [expr {-[lindex $array 1]}]]
    measure::balanced_c0 3e-12 $c0 [list $wrong]
} -returnCodes error -match glob -result {*does not oppose the C0 current*}

test range-balance-zero {a C0 without current is an error} -body {
    lassign [range_currents 0] c0 array motional
    measure::balanced_c0 3e-12 {0.0 0.0} [list $array]
} -returnCodes error -match glob -result {*C0 carries no current*}

test range-balance-garbled {a garbled current part is an error} -body {
    lassign [range_currents 0] c0 array motional
    measure::balanced_c0 3e-12 $c0 [list {0.0 lots}]
} -returnCodes error -match glob -result {*not a number*}

test range-margin-top {a top of 6.3 pF clears 6.0 pF by 5%} -body {
    near [measure::range_margin 6.3e-12 6e-12 top] 5.0 1e-9
} -result 1

test range-margin-bottom {a bottom of 2.85 pF clears 3.0 pF by 5%} -body {
    near [measure::range_margin 2.85e-12 3e-12 bottom] 5.0 1e-9
} -result 1

test range-margin-sides {an end beyond its target reads negative, and the two sides differ} -body {
    list [near [measure::range_margin 5.7e-12 6e-12 top] -5.0 1e-9] \
         [near [measure::range_margin 3.15e-12 3e-12 bottom] -5.0 1e-9] \
         [near [measure::range_margin 2.85e-12 3e-12 top] 5.0 1e-9]
} -result {1 1 0}

test range-margin-side-unknown {a side other than top or bottom is an error} -body {
    measure::range_margin 6.3e-12 6e-12 upper
} -returnCodes error -match glob -result {*top or bottom, not 'upper'*}

test range-margin-garbled {a garbled end is an error} -body {
    measure::range_margin 6.3p 6e-12 top
} -returnCodes error -match glob -result {*not a number*}

# SENSITIVITY
test sensitivity-known {10 mV over 4 kOhm is 2.5 mV/kOhm} -body {
    near [measure::sensitivity 1.100 1.090 37e3 41e3] 2.5 1e-9
} -result 1

test sensitivity-sign {a rising det gives a negative slope} -body {
    near [measure::sensitivity 1.090 1.100 37e3 41e3] -2.5 1e-9
} -result 1

test sensitivity-interval {a reversed interval is an error} -body {
    measure::sensitivity 1.1 1.0 41e3 37e3
} -returnCodes error -match glob -result {*empty or reversed*}

# STEADY START
test steady-resonance {at resonance the sine starts at phase 0 with Cm at its low extreme} -body {
    set current 12.8e-6
    set reactance 1.918e6
    lassign [measure::steady_start $current 0.0 0.0 [expr {-$current * $reactance}] 1.0] phase voltage
    list [near $phase 0.0 1e-9] [near $voltage [expr {-$current * $reactance}] 1e-9]
} -result {1 1}

test steady-lag {a current lagging by 30 degrees advances the sine by 30} -body {
    set angle [expr {-30.0 * acos(-1) / 180.0}]
    lassign [measure::steady_start [expr {cos($angle)}] [expr {sin($angle)}] 1.0 0.0 1.0] phase
    near $phase 30.0 1e-9
} -result 1

# SINE SOURCE
test source-matched {a 50 ohm pin behind 50 ohm needs twice its amplitude} -body {
    near [measure::source_amplitude 0.5 {50.0 0.0} 50.0] 1.0 1e-12
} -result 1

test source-resistive {650 ohm behind 50 ohm needs 700/650 of the amplitude} -body {
    near [measure::source_amplitude 0.5 {650.0 0.0} 50.0] [expr {0.5 * 700.0 / 650.0}] 1e-12
} -result 1

test source-reactive {the reactance adds in quadrature, whatever its sign} -body {
    list [near [measure::source_amplitude 1.0 {0.0 -100.0} 50.0] [expr {hypot(50.0, 100.0) / 100.0}] 1e-12] \
         [near [measure::source_amplitude 1.0 {0.0 100.0} 50.0] [expr {hypot(50.0, 100.0) / 100.0}] 1e-12]
} -result {1 1}

test source-zero {a pin of zero impedance is an error} -body {
    measure::source_amplitude 0.5 {0.0 0.0} 50.0
} -returnCodes error -match glob -result {*zero impedance*}

test source-garbled {a garbled impedance is an error} -body {
    measure::source_amplitude 0.5 {670 nan} 50.0
} -returnCodes error -match glob -result {*not a number*}

# OFFSET COST
# A C0 rise of 20 fF moves the balance by half a code (40 fF a code); the
# offsets of +10 and -10 mV move it by -1 and +1 code, so an offset costs
# 4 fF/mV, with the sign of the array left too small by a positive offset.
test cost-known {2 codes over 20 mV at 40 fF a code is 4 fF/mV} -body {
    near [measure::offset_cost 39.0 41.0 10.0 40.0 40.5 20.0] -4.0 1e-12
} -result 1

test cost-swapped {swapping the two offsets flips the sign alone} -body {
    near [measure::offset_cost 41.0 39.0 10.0 40.0 40.5 20.0] 4.0 1e-12
} -result 1

test cost-step {a step of twice the size halves the codes moved for the same cost} -body {
    list [near [measure::offset_cost 39.5 40.5 10.0 40.0 40.25 20.0] -4.0 1e-12] \
         [near [measure::offset_cost 39.0 41.0 10.0 40.0 40.25 20.0] -8.0 1e-12]
} -result {1 1}

test cost-flat {a balance that does not rise with C0 is an error} -body {
    measure::offset_cost 39.0 41.0 10.0 40.0 40.0 20.0
} -returnCodes error -match glob -result {*does not rise with C0*}

test cost-garbled {a garbled balance is an error} -body {
    measure::offset_cost 39,0 41.0 10.0 40.0 40.5 20.0
} -returnCodes error -match glob -result {*not a number*}

cleanupTests
