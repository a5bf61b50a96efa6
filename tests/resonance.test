package require tcltest
namespace import ::tcltest::*
set folder [file dirname [file normalize [info script]]]
source [file join $folder .. bench resonance.tcl]

# A grid like the model's: 250 kHz steps from 8 to 12 MHz, with 20 kHz steps
# within 300 kHz of the expected peak.
proc model_grid {centre} {
    set grid {}
    for {set step 0} {8e6 + $step * 250e3 < $centre - 300e3} {incr step} {
        lappend grid [expr {8e6 + $step * 250e3}]
    }
    for {set step -15} {$step <= 15} {incr step} {
        lappend grid [expr {$centre + $step * 20e3}]
    }
    for {set step 1} {$centre + 300e3 + $step * 250e3 < 12e6} {incr step} {
        lappend grid [expr {$centre + 300e3 + $step * 250e3}]
    }
    lappend grid 12e6
}

proc even_grid {start step count} {
    set grid {}
    for {set i 0} {$i < $count} {incr i} {
        lappend grid [expr {$start + $i * $step}]
    }
    return $grid
}

# Detector level of a resonance: baseline plus a Lorentzian amplitude, whose
# -3 dB points lie exactly fr/Q apart.
proc lorentzian {grid fr q baseline height} {
    lmap frequency $grid {
        set x [expr {2.0 * $q * ($frequency - $fr) / $fr}]
        expr {$baseline + $height / sqrt(1.0 + $x * $x)}
    }
}

proc near {value expected relative} {
    expr {abs($value - $expected) <= $relative * abs($expected)}
}

proc check {found fr q} {
    list [near [dict get $found fr] $fr 1e-3] [near [dict get $found q] $q 1e-2]
}

# KNOWN RESONANCES
test lorentzian-bench {fr 9.8787 MHz and Q 49 on the model's grid} -body {
    set grid [model_grid 9.88e6]
    check [resonance::extract $grid [lorentzian $grid 9.8787e6 49.0 0.93 0.1] 0.93] 9.8787e6 49.0
} -result {1 1}

test lorentzian-second {fr 10.2 MHz and Q 35, a grid centred off the peak} -body {
    set grid [model_grid 10.17e6]
    check [resonance::extract $grid [lorentzian $grid 10.2e6 35.0 0.61 0.25] 0.61] 10.2e6 35.0
} -result {1 1}

test lorentzian-edges {the -3 dB points lie fr/2Q each side of fr} -body {
    set grid [model_grid 9.88e6]
    set found [resonance::extract $grid [lorentzian $grid 9.8787e6 49.0 0.93 0.1] 0.93]
    set half [expr {9.8787e6 / 98.0}]
    list [near [dict get $found lower] [expr {9.8787e6 - $half}] 1e-3] \
         [near [dict get $found upper] [expr {9.8787e6 + $half}] 1e-3] \
         [near [dict get $found width] [expr {2.0 * $half}] 1e-2] \
         [near [dict get $found peak] 1.03 1e-4]
} -result {1 1 1 1}

test lorentzian-refined {the fit moves fr off the grid, to within 1 kHz} -body {
    set grid [model_grid 9.89e6]
    set found [resonance::extract $grid [lorentzian $grid 9.8787e6 49.0 0.93 0.1] 0.93]
    expr {abs([dict get $found fr] - 9.8787e6) < 1e3}
} -result 1

test parabola-vertex {three uneven samples of a parabola give its vertex exactly} -body {
    set grid {9.0e6 9.4e6 9.7e6 9.9e6 10.05e6 10.3e6 10.6e6 11.0e6}
    set levels [lmap frequency $grid {expr {1.0 - pow(($frequency - 10.013e6) / 0.5e6, 2)}}]
    set found [resonance::extract $grid $levels 0.0]
    list [near [dict get $found fr] 10.013e6 1e-12] [near [dict get $found peak] 1.0 1e-12]
} -result {1 1}

test lorentzian-file {the generated sweep file gives fr 9.8787 MHz and Q 49} -body {
    lassign [resonance::read_pairs [file join $folder cases sweep_lorentzian.txt]] frequencies levels
    list [llength $frequencies] {*}[check [resonance::extract $frequencies $levels 0.93] 9.8787e6 49.0]
} -result {46 1 1}

test larger-peak-low {of two resonances the larger one, below the other, is taken} -body {
    set grid [even_grid 8e6 10e3 401]
    set levels [lmap a [lorentzian $grid 9.0e6 200.0 0.0 0.1] b [lorentzian $grid 11.0e6 200.0 0.0 0.06] {
        expr {0.5 + $a + $b}
    }]
    near [dict get [resonance::extract $grid $levels 0.5] fr] 9.0e6 1e-3
} -result 1

test larger-peak-high {of two resonances the larger one, above the other, is taken} -body {
    set grid [even_grid 8e6 10e3 401]
    set levels [lmap a [lorentzian $grid 9.0e6 200.0 0.0 0.06] b [lorentzian $grid 11.0e6 200.0 0.0 0.1] {
        expr {0.5 + $a + $b}
    }]
    near [dict get [resonance::extract $grid $levels 0.5] fr] 11.0e6 1e-3
} -result 1

# BAND EDGES
test falling-frequency {a sweep given in falling frequency gives the same answer} -body {
    set grid [model_grid 9.88e6]
    set levels [lorentzian $grid 9.8787e6 49.0 0.93 0.1]
    set rising [resonance::extract $grid $levels 0.93]
    set falling [resonance::extract [lreverse $grid] [lreverse $levels] 0.93]
    lmap key {fr q lower upper peak} {expr {[dict get $rising $key] == [dict get $falling $key]}}
} -result {1 1 1 1 1}

test quality-known {a 200 kHz band at 10 MHz is a Q of 50} -body {
    near [resonance::quality 10e6 9.9e6 10.1e6] 50.0 1e-12
} -result 1

test quality-swapped {band edges in the wrong order are an error} -body {
    resonance::quality 10e6 10.1e6 9.9e6
} -returnCodes error -match glob -result {*wrong order*}

test quality-equal {equal band edges are an error} -body {
    resonance::quality 10e6 10e6 10e6
} -returnCodes error -match glob -result {*wrong order or equal*}

test quality-outside {a resonance outside its band is an error} -body {
    resonance::quality 10.2e6 9.9e6 10.1e6
} -returnCodes error -match glob -result {*outside the band*}

test quality-garbled {a garbled band edge is an error} -body {
    resonance::quality 10e6 9.9e6 10.1x6
} -returnCodes error -match glob -result {*upper band edge*not a number*}

# TRUNCATED SWEEPS
test truncated-upper {a sweep that stops before the upper -3 dB point is an error} -body {
    set grid [lmap frequency [model_grid 9.88e6] {expr {$frequency <= 9.94e6 ? $frequency : [continue]}}]
    resonance::extract $grid [lorentzian $grid 9.8787e6 49.0 0.93 0.1] 0.93
} -returnCodes error -result {the upper -3 dB point lies above the sweep's last frequency, 9940000.0 Hz}

test truncated-lower {a sweep that starts after the lower -3 dB point is an error} -body {
    set grid [lmap frequency [model_grid 9.88e6] {expr {$frequency >= 9.82e6 ? $frequency : [continue]}}]
    resonance::extract $grid [lorentzian $grid 9.8787e6 49.0 0.93 0.1] 0.93
} -returnCodes error -result {the lower -3 dB point lies below the sweep's first frequency, 9820000.0 Hz}

test peak-first {a peak on the first sample is an error} -body {
    set grid [lmap frequency [model_grid 9.88e6] {expr {$frequency >= 9.88e6 ? $frequency : [continue]}}]
    resonance::extract $grid [lorentzian $grid 9.8787e6 49.0 0.93 0.1] 0.93
} -returnCodes error -match glob -result {*peak lies at the sweep's first frequency*}

test peak-last {a peak on the last sample is an error} -body {
    set grid [lmap frequency [model_grid 9.88e6] {expr {$frequency <= 9.88e6 ? $frequency : [continue]}}]
    resonance::extract $grid [lorentzian $grid 9.8787e6 49.0 0.93 0.1] 0.93
} -returnCodes error -match glob -result {*peak lies at the sweep's last frequency*}

# GARBLED INPUT
test too-few {four points are an error} -body {
    resonance::extract {9.8e6 9.85e6 9.9e6 9.95e6} {0.95 1.0 0.99 0.94} 0.93
} -returnCodes error -match glob -result {*4 points*at least 5*}

test unequal-lengths {lists of unequal length are an error} -body {
    resonance::extract {9.7e6 9.8e6 9.85e6 9.9e6 9.95e6 10e6} {0.94 0.95 1.0 0.99 0.94} 0.93
} -returnCodes error -match glob -result {*6 frequencies but 5 levels*}

test level-garbled {a non-numeric level is an error} -body {
    resonance::extract {9.7e6 9.8e6 9.85e6 9.9e6 9.95e6} {0.94 0.95 1.0x 0.99 0.94} 0.93
} -returnCodes error -match glob -result {*level at 9850000.0 Hz '1.0x' is not a number*}

test level-nan {a level of nan is an error} -body {
    resonance::extract {9.7e6 9.8e6 9.85e6 9.9e6 9.95e6} {0.94 nan 1.0 0.99 0.94} 0.93
} -returnCodes error -match glob -result {*'nan' is not a number*}

test frequency-infinite {an infinite frequency is an error} -body {
    resonance::extract {9.7e6 9.8e6 9.85e6 9.9e6 1e999} {0.94 0.95 1.0 0.99 0.94} 0.93
} -returnCodes error -match glob -result {*frequency '1e999' is not finite*}

test frequency-negative {a negative frequency is an error} -body {
    resonance::extract {-9.7e6 9.8e6 9.85e6 9.9e6 9.95e6} {0.94 0.95 1.0 0.99 0.94} 0.93
} -returnCodes error -match glob -result {*-9700000.0 Hz is not positive*}

test frequency-repeated {a repeated frequency is an error} -body {
    resonance::extract {9.7e6 9.8e6 9.85e6 9.8e6 9.95e6} {0.94 0.95 1.0 0.99 0.94} 0.93
} -returnCodes error -match glob -result {*9800000.0 Hz appears more than once*}

test baseline-garbled {a missing baseline is an error} -body {
    resonance::extract {9.7e6 9.8e6 9.85e6 9.9e6 9.95e6} {0.94 0.95 1.0 0.99 0.94} {}
} -returnCodes error -match glob -result {*baseline '' is not a number*}

test peak-below-baseline {a peak not above the baseline is an error} -body {
    set grid [model_grid 9.88e6]
    resonance::extract $grid [lorentzian $grid 9.8787e6 49.0 0.93 0.1] 1.2
} -returnCodes error -match glob -result {*not above the baseline*}

test peak-tied {two equal top samples put fr halfway between them} -body {
    set found [resonance::extract {9.8e6 9.85e6 9.9e6 9.95e6 10.0e6 10.05e6} {0.94 0.97 1.0 1.0 0.97 0.94} 0.93]
    near [dict get $found fr] 9.925e6 1e-12
} -result 1

test peak-undersampled {a fitted peak far above its sample is an error} -body {
    resonance::extract {9.8e6 9.99e6 10.0e6 10.1e6 10.2e6} {0.1 0.5 1.0 0.999 0.1} 0.0
} -returnCodes error -match glob -result {*undersampled*}

# DETECTOR LINE
# Levels of a detector det = reference + max(0, offset + slope x amplitude)
# driven by a Lorentzian amplitude, with its floor at the reference.
proc detector_levels {grid fr q reference slope offset height} {
    lmap amplitude [lorentzian $grid $fr $q 0.0 $height] {
        expr {$reference + max(0.0, $offset + $slope * $amplitude)}
    }
}

test amplitude-known {a level maps back through the line} -body {
    near [resonance::amplitude 0.9 0.81 0.73 -0.01483] [expr {(0.09 + 0.01483) / 0.73}] 1e-12
} -result 1

test amplitude-negative-offset {fr and Q on the amplitude with a -14.83 mV offset and the far points on the floor} -body {
    set grid [model_grid 9.88e6]
    set levels [detector_levels $grid 9.8787e6 49.0 0.81 0.73 -0.01483 0.14]
    set floor [llength [lsearch -all -exact -real $levels 0.81]]
    list [expr {$floor >= 4}] {*}[check [resonance::extract_amplitude $grid $levels 0.81 0.73 -0.01483 0.81] 9.8787e6 49.0]
} -result {1 1 1}

test amplitude-positive-offset {fr and Q on the amplitude with a +3.7 mV offset} -body {
    set grid [model_grid 10.17e6]
    set levels [detector_levels $grid 10.2e6 35.0 0.9 0.78 0.0037 0.12]
    check [resonance::extract_amplitude $grid $levels 0.9 0.78 0.0037 0.9037] 10.2e6 35.0
} -result {1 1}

test amplitude-peak {the peak comes back as an amplitude} -body {
    set grid [model_grid 9.88e6]
    set levels [detector_levels $grid 9.8787e6 49.0 0.81 0.73 -0.01483 0.14]
    near [dict get [resonance::extract_amplitude $grid $levels 0.81 0.73 -0.01483 0.81] peak] 0.14 1e-3
} -result 1

test amplitude-falling {a sweep in falling frequency gives the same answer} -body {
    set grid [model_grid 9.88e6]
    set levels [detector_levels $grid 9.8787e6 49.0 0.81 0.73 -0.01483 0.14]
    set rising [resonance::extract_amplitude $grid $levels 0.81 0.73 -0.01483 0.81]
    set falling [resonance::extract_amplitude [lreverse $grid] [lreverse $levels] 0.81 0.73 -0.01483 0.81]
    lmap key {fr q lower upper} {expr {[dict get $rising $key] == [dict get $falling $key]}}
} -result {1 1 1 1}

test level-above-floor-misses {the same levels taken above the floor read Q over 5% high} -body {
    set grid [model_grid 9.88e6]
    set levels [detector_levels $grid 9.8787e6 49.0 0.81 0.73 -0.01483 0.14]
    set q [dict get [resonance::extract $grid $levels 0.81] q]
    list [expr {$q > 1.05 * 49.0}] [expr {$q < 1.25 * 49.0}]
} -result {1 1}

test level-above-intercept {the level above the line's intercept gives the amplitude's Q} -body {
    set grid [model_grid 9.88e6]
    set levels [detector_levels $grid 9.8787e6 49.0 0.81 0.73 -0.01483 0.14]
    near [dict get [resonance::extract $grid $levels [expr {0.81 - 0.01483}]] q] \
        [dict get [resonance::extract_amplitude $grid $levels 0.81 0.73 -0.01483 0.81] q] 1e-9
} -result 1

test dead-zone-threshold {a -3 dB level inside the dead zone is an error} -body {
    set grid [model_grid 9.88e6]
    set levels [detector_levels $grid 9.8787e6 49.0 0.81 0.73 -0.08 0.15]
    resonance::extract_amplitude $grid $levels 0.81 0.73 -0.08 0.81
} -returnCodes error -match glob -result {the -3 dB level of * V lies in the detector's dead zone*}

test dead-zone-edge {a band edge next to a floor sample is an error} -body {
    set grid [even_grid 9.0e6 250e3 9]
    set levels [detector_levels $grid 10.0e6 200.0 0.81 0.73 -0.01483 0.14]
    resonance::extract_amplitude $grid $levels 0.81 0.73 -0.01483 0.81
} -returnCodes error -result {the lower -3 dB point lies next to 9.75e+06 Hz, where the detector reads its floor}

test dead-zone-upper {an upper band edge next to a floor sample is an error} -body {
    set grid {9.5e6 9.96e6 9.97e6 9.98e6 9.99e6 10.0e6 10.25e6 10.5e6}
    set levels [detector_levels $grid 10.0e6 200.0 0.81 0.73 -0.01483 0.14]
    resonance::extract_amplitude $grid $levels 0.81 0.73 -0.01483 0.81
} -returnCodes error -result {the upper -3 dB point lies next to 1.025e+07 Hz, where the detector reads its floor}

test line-zero-slope {a zero slope is an error} -body {
    set grid [model_grid 9.88e6]
    resonance::extract_amplitude $grid [detector_levels $grid 9.8787e6 49.0 0.81 0.73 -0.01483 0.14] 0.81 0.0 -0.01483 0.81
} -returnCodes error -result {detector slope 0.0 is not positive}

test line-negative-slope {a negative slope is an error} -body {
    set grid [model_grid 9.88e6]
    resonance::extract_amplitude $grid [detector_levels $grid 9.8787e6 49.0 0.81 0.73 -0.01483 0.14] 0.81 -0.73 -0.01483 0.81
} -returnCodes error -result {detector slope -0.73 is not positive}

test line-swapped-negative {slope and offset swapped at a negative offset are an error} -body {
    set grid [model_grid 9.88e6]
    resonance::extract_amplitude $grid [detector_levels $grid 9.8787e6 49.0 0.81 0.73 -0.01483 0.14] 0.81 -0.01483 0.73 0.81
} -returnCodes error -result {detector slope -0.01483 is not positive}

test line-swapped-positive {slope and offset swapped at a positive offset are an error} -body {
    set grid [model_grid 10.17e6]
    resonance::extract_amplitude $grid [detector_levels $grid 10.2e6 35.0 0.9 0.78 0.0037 0.12] 0.9 0.0037 0.78 0.9037
} -returnCodes error -match glob -result {*not above the baseline*}

test line-missing-offset {a missing offset is an error} -body {
    set grid [model_grid 9.88e6]
    resonance::extract_amplitude $grid [detector_levels $grid 9.8787e6 49.0 0.81 0.73 -0.01483 0.14] 0.81 0.73 {} 0.81
} -returnCodes error -result {detector offset '' is not a number}

test line-missing-slope {a missing slope is an error} -body {
    set grid [model_grid 9.88e6]
    resonance::extract_amplitude $grid [detector_levels $grid 9.8787e6 49.0 0.81 0.73 -0.01483 0.14] 0.81 {} -0.01483 0.81
} -returnCodes error -result {detector slope '' is not a number}

test line-garbled-reference {a garbled reference is an error} -body {
    set grid [model_grid 9.88e6]
    resonance::extract_amplitude $grid [detector_levels $grid 9.8787e6 49.0 0.81 0.73 -0.01483 0.14] 0.8l 0.73 -0.01483 0.81
} -returnCodes error -result {detector reference '0.8l' is not a number}

test line-missing-floor {a missing drive-off level is an error} -body {
    set grid [model_grid 9.88e6]
    resonance::extract_amplitude $grid [detector_levels $grid 9.8787e6 49.0 0.81 0.73 -0.01483 0.14] 0.81 0.73 -0.01483 {}
} -returnCodes error -result {drive-off level '' is not a number}

test line-garbled-level {a garbled detector level is an error} -body {
    resonance::extract_amplitude {9.7e6 9.8e6 9.85e6 9.9e6 9.95e6} {0.84 0.85 0.9x 0.89 0.84} 0.81 0.73 -0.01483 0.81
} -returnCodes error -result {detector level '0.9x' is not a number}

# FILES
test file-missing {a missing sweep file is an error} -body {
    resonance::read_pairs [file join $folder cases sweep_absent.txt]
} -returnCodes error -match glob -result {*sweep_absent.txt' is missing}

test file-empty {an empty sweep file is an error} -body {
    resonance::read_pairs [file join $folder cases sweep_empty.txt]
} -returnCodes error -match glob -result {*holds no frequency-level pairs}

test file-comments-only {a sweep file of comments alone is an error} -body {
    resonance::read_pairs [file join $folder cases sweep_comments_only.txt]
} -returnCodes error -match glob -result {*holds no frequency-level pairs}

test file-odd-line {a line of three fields is an error, with its number} -body {
    resonance::read_pairs [file join $folder cases sweep_odd_line.txt]
} -returnCodes error -match glob -result {*sweep_odd_line.txt line 8: expected 'frequency level', got '9900000 0.99 0.98'}

test file-garbled-level {a garbled level in a file is an error, with its number} -body {
    resonance::read_pairs [file join $folder cases sweep_garbled_level.txt]
} -returnCodes error -match glob -result {*sweep_garbled_level.txt line 5: level '1,02' is not a number}

cleanupTests
