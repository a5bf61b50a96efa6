namespace eval resonance {
    namespace export extract extract_amplitude amplitude quality read_pairs
    variable number {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
    variable floor_margin 1e-3          ;# V above the drive-off level still read as the floor
}

# INPUT CHECKS

# A decimal number as a double. Tcl itself would take nan, inf and hex, and
# a huge exponent becomes Inf, so those are refused here.
proc resonance::value {text what} {
    variable number
    set text [string trim $text]
    if {![regexp $number $text]} {
        error "$what '$text' is not a number"
    }
    set value [expr {double($text)}]
    if {abs($value) > 1.7976931348623157e308} {
        error "$what '$text' is not finite"
    }
    return $value
}

# BAND

# Q from the resonance and the two -3 dB frequencies.
proc resonance::quality {fr lower upper} {
    set fr [value $fr "resonance frequency"]
    set lower [value $lower "lower band edge"]
    set upper [value $upper "upper band edge"]
    if {$upper <= $lower} {
        error "band edges in the wrong order or equal: lower $lower Hz, upper $upper Hz"
    }
    if {$fr <= $lower || $fr >= $upper} {
        error "resonance $fr Hz lies outside the band from $lower to $upper Hz"
    }
    return [expr {$fr / ($upper - $lower)}]
}

# EXTRACTION

# fr, Q, the -3 dB frequencies and the refined peak level of a swept
# detector level, as a dict (fr, q, lower, upper, peak, width).
proc resonance::extract {frequencies levels baseline} {
    locate $frequencies $levels [value $baseline "baseline"] {}
}

# The same on the input amplitude behind each detector level, so that the
# -3 dB points lie at 1/sqrt(2) of the peak amplitude. Where offset + slope x
# amplitude falls below the drive-off level (floor), the detector reads its
# floor whatever the amplitude, and such a sample must not set a band edge.
proc resonance::extract_amplitude {frequencies levels reference slope offset floor} {
    variable floor_margin
    set floor [value $floor "drive-off level"]
    set amplitudes [lmap level $levels {amplitude $level $reference $slope $offset}]
    set limit [amplitude [expr {$floor + $floor_margin}] $reference $slope $offset]
    locate $frequencies $amplitudes 0.0 $limit
}

# Input amplitude behind a detector level, through the block bench's line
# det - reference = offset + slope x amplitude.
proc resonance::amplitude {level reference slope offset} {
    set slope [value $slope "detector slope"]
    if {$slope <= 0.0} {
        error "detector slope $slope is not positive"
    }
    set offset [value $offset "detector offset"]
    set reference [value $reference "detector reference"]
    expr {([value $level "detector level"] - $reference - $offset) / $slope}
}

# The extraction itself. Samples at or below limit lie on the detector's
# floor, and an empty limit has none.
proc resonance::locate {frequencies levels baseline limit} {
    set count [llength $frequencies]
    if {$count != [llength $levels]} {
        error "$count frequencies but [llength $levels] levels"
    }
    if {$count < 5} {
        error "$count points in the sweep, at least 5 are needed"
    }

    # Sort by frequency
    set pairs {}
    foreach frequency $frequencies level $levels {
        set frequency [value $frequency "frequency"]
        if {$frequency <= 0.0} {
            error "frequency $frequency Hz is not positive"
        }
        lappend pairs [list $frequency [value $level "level at $frequency Hz"]]
    }
    set pairs [lsort -real -index 0 $pairs]
    set f {}
    set y {}
    foreach pair $pairs {
        lassign $pair frequency level
        if {[llength $f] > 0 && $frequency == [lindex $f end]} {
            error "frequency $frequency Hz appears more than once"
        }
        lappend f $frequency
        lappend y $level
    }

    # Largest sample
    # The first of tied samples is taken, so its lower neighbour is strictly
    # below it and the parabola below always opens downward.
    set top 0
    for {set i 1} {$i < $count} {incr i} {
        if {[lindex $y $i] > [lindex $y $top]} {
            set top $i
        }
    }
    set last [expr {$count - 1}]
    if {$top == 0} {
        error "the peak lies at the sweep's first frequency, [lindex $f 0] Hz"
    }
    if {$top == $last} {
        error "the peak lies at the sweep's last frequency, [lindex $f end] Hz"
    }
    if {[lindex $y $top] <= $baseline} {
        error "the peak [lindex $y $top] V is not above the baseline $baseline V"
    }

    # Parabola through the peak sample and its neighbours
    lassign [lrange $f [expr {$top - 1}] [expr {$top + 1}]] f0 f1 f2
    lassign [lrange $y [expr {$top - 1}] [expr {$top + 1}]] y0 y1 y2
    set h0 [expr {$f0 - $f1}]
    set h2 [expr {$f2 - $f1}]
    set s0 [expr {($y0 - $y1) / $h0}]
    set s2 [expr {($y2 - $y1) / $h2}]
    set curvature [expr {($s2 - $s0) / ($h2 - $h0)}]
    set slope [expr {$s0 - $curvature * $h0}]
    set fr [expr {$f1 - $slope / (2.0 * $curvature)}]
    set peak [expr {$y1 - $slope * $slope / (4.0 * $curvature)}]

    # -3 dB crossings, outward from the peak sample
    set threshold [expr {$baseline + ($peak - $baseline) / sqrt(2.0)}]
    if {$y1 <= $threshold} {
        error "the largest sample lies below the -3 dB level, so the peak is undersampled"
    }
    if {$limit ne "" && $threshold <= $limit} {
        error [format "the -3 dB level of %.4g V lies in the detector's dead zone, which reads its floor up to %.4g V" \
            $threshold $limit]
    }
    set lower {}
    for {set j [expr {$top - 1}]} {$j >= 0} {incr j -1} {
        if {[lindex $y $j] <= $threshold} {
            floor_edge $f $y $j $limit lower
            set lower [crossing $f $y $j $threshold]
            break
        }
    }
    if {$lower eq ""} {
        error "the lower -3 dB point lies below the sweep's first frequency, [lindex $f 0] Hz"
    }
    set upper {}
    for {set j [expr {$top + 1}]} {$j <= $last} {incr j} {
        if {[lindex $y $j] <= $threshold} {
            floor_edge $f $y $j $limit upper
            set upper [crossing $f $y [expr {$j - 1}] $threshold]
            break
        }
    }
    if {$upper eq ""} {
        error "the upper -3 dB point lies above the sweep's last frequency, [lindex $f end] Hz"
    }

    dict create fr $fr q [quality $fr $lower $upper] lower $lower upper $upper \
        peak $peak width [expr {$upper - $lower}]
}

# A sample on the detector's floor bounds its amplitude only from above, so
# no band edge can be interpolated from it.
proc resonance::floor_edge {f y j limit side} {
    if {$limit ne "" && [lindex $y $j] <= $limit} {
        error [format "the %s -3 dB point lies next to %.6g Hz, where the detector reads its floor" \
            $side [lindex $f $j]]
    }
}

# Frequency where the line from sample j to sample j+1 meets the threshold.
proc resonance::crossing {f y j threshold} {
    set fa [lindex $f $j]
    set fb [lindex $f [expr {$j + 1}]]
    set ya [lindex $y $j]
    set yb [lindex $y [expr {$j + 1}]]
    expr {$fa + ($threshold - $ya) * ($fb - $fa) / ($yb - $ya)}
}

# FILES

# Lines "frequency level" from a sweep file, with # comments, as a list of
# the frequencies and the levels.
proc resonance::read_pairs {path} {
    if {![file isfile $path]} {
        error "sweep file '$path' is missing"
    }
    if {[catch {open $path r} handle]} {
        error "sweep file '$path' cannot be read: $handle"
    }
    set text [read $handle]
    close $handle

    set frequencies {}
    set levels {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set content [string trim [lindex [split $line #] 0]]
        if {$content eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $content]
        if {[llength $fields] != 2} {
            error "$path line $number: expected 'frequency level', got '$content'"
        }
        lassign $fields frequency level
        foreach name {frequency level} {
            if {[catch {value [set $name] $name} result]} {
                error "$path line $number: $result"
            }
            set $name $result
        }
        lappend frequencies $frequency
        lappend levels $level
    }
    if {[llength $frequencies] == 0} {
        error "sweep file '$path' holds no frequency-level pairs"
    }
    list $frequencies $levels
}
