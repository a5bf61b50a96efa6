namespace eval measure {
    namespace export *
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

# PARSING

# Lines "name = number" from an ngspice log, as a dict; a measure's trailing
# "at=" or "from= to=" is allowed. A failed measure or
# a value that is not a number stops the bench, because ngspice would
# otherwise leave an older value under the same name.
proc measure::values {text} {
    variable number
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(\S+)\s*=\s*failed} $line -> name] ||
            [regexp -nocase {^\s*\.?meas\w*\s+\w+\s+(\S+).*failed} $line -> name]} {
            error "measure $name failed"
        }
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)(?:\s+(?:at|from|to|targ|trig)\s*=.*)?\s*$} $line -> name value]} {
            if {![regexp "^$number\$" $value]} {
                error "value of $name is not a number: $value"
            }
            dict set found [string tolower $name] [expr {double($value)}]
        }
    }
    return $found
}

# The named values, in order; a missing one is an error.
proc measure::pick {found args} {
    set picked {}
    foreach name $args {
        if {![dict exists $found $name]} {
            error "ngspice printed no value for $name"
        }
        lappend picked [dict get $found $name]
    }
    return $picked
}

# A SPICE number such as 4.15p, 4150f or 4.15e-12; anything else is an error.
proc measure::spice_number {text} {
    variable number
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 {} 1}
    if {![regexp -nocase "^($number)(meg|\[tgkmunpf\]?)\[a-z\]*\$" [string trim $text] -> mantissa suffix]} {
        error "'$text' is not a number"
    }
    return [expr {$mantissa * [dict get $scales [string tolower $suffix]]}]
}

# CALIBRATION

# One logic level. A level between 20% and 80% of the supply is undecided and
# stops the bench.
proc measure::bit {level supply} {
    if {$level > 0.8 * $supply} {
        return 1
    }
    if {$level < 0.2 * $supply} {
        return 0
    }
    error "bit level $level V is neither low nor high at a $supply V supply"
}

# The code held on the bit lines b0..b6 (levels in volts, LSB first).
proc measure::code {levels supply} {
    if {[llength $levels] != 7} {
        error "expected 7 bit levels, got [llength $levels]"
    }
    set code 0
    set weight 1
    foreach level $levels {
        incr code [expr {[bit $level $supply] * $weight}]
        set weight [expr {$weight * 2}]
    }
    return $code
}

# Comparator clocks from reset release to done: the rising clock edges at
# first_edge + k * period that fall in (release, done].
proc measure::clocks {release done first_edge period} {
    if {$done <= $release} {
        error "done rose at $done s, not after the reset release at $release s"
    }
    set first [expr {int(floor(($release - $first_edge) / $period)) + 1}]
    set last [expr {int(floor(($done - $first_edge) / $period))}]
    return [expr {$last - $first + 1}]
}

# CLOCK PHASE

# A number, or an error naming what it stands for.
proc measure::number {value what} {
    if {![string is double -strict $value] || [catch {expr {abs(double($value)) < Inf}} finite] || !$finite} {
        error "$what '$value' is not a number"
    }
    return [expr {double($value)}]
}

# Lag of a phasor behind a reference phasor, in degrees within (-180, 180].
proc measure::lag {phasor reference} {
    if {[llength $phasor] != 2 || [llength $reference] != 2} {
        error "a phasor is a real and an imaginary part: got '$phasor' against '$reference'"
    }
    lassign [lmap value [concat $phasor $reference] {number $value "phasor part"}] re im ref_re ref_im
    if {($re == 0.0 && $im == 0.0) || ($ref_re == 0.0 && $ref_im == 0.0)} {
        error "a phasor of zero has no phase"
    }
    set degrees [expr {(atan2($ref_im, $ref_re) - atan2($im, $re)) * 180.0 / acos(-1)}]
    while {$degrees > 180.0} {
        set degrees [expr {$degrees - 360.0}]
    }
    while {$degrees <= -180.0} {
        set degrees [expr {$degrees + 360.0}]
    }
    return $degrees
}

# Delay of the comparator clock after the sine's rising zero crossing for a
# list of lags in degrees along the path, within one period.
proc measure::clock_delay {lags period} {
    if {[llength $lags] == 0} {
        error "no lags to add up"
    }
    set total 0.0
    foreach lag $lags {
        set lag [number $lag lag]
        if {abs($lag) >= 180.0} {
            error "a lag of $lag degrees is outside -180 to 180"
        }
        set total [expr {$total + $lag}]
    }
    set angle [expr {fmod($total + 720.0, 360.0)}]
    return [expr {$angle / 360.0 * [number $period period]}]
}

# Delay of the comparator clock after the sine's rising zero crossing, so that
# it samples the peak of the TIA's response to a larger array. The response
# phasor is taken against an AC source of phase 0 (a cosine), and the bench
# sine is sin(wt), so the peak lies at wt = 90 deg - phase.
proc measure::sample_delay {response_re response_im period} {
    if {$response_re == 0.0 && $response_im == 0.0} {
        error "the TIA output does not move with the array code"
    }
    set phase [expr {atan2($response_im, $response_re) * 180.0 / acos(-1)}]
    set angle [expr {fmod(90.0 - $phase + 720.0, 360.0)}]
    return [expr {$angle / 360.0 * $period}]
}

# STATIC BALANCE

# Comparator input at a time after the sine's rising zero crossing, from its
# DC level and its phasor against the AC source. The source has phase 0 (a
# cosine) and the bench sine is A sin(wt), so the sample is
# dc + A Re(H exp(j(wt - 90 deg))).
proc measure::sample_level {dc phasor amplitude time period} {
    if {[llength $phasor] != 2} {
        error "a phasor is a real and an imaginary part: got '$phasor'"
    }
    lassign $phasor re im
    set re [number $re "phasor part"]
    set im [number $im "phasor part"]
    set angle [expr {2.0 * acos(-1) * [number $time time] / [number $period period] - acos(-1) / 2.0}]
    return [expr {[number $dc "DC level"] + [number $amplitude amplitude] * ($re * cos($angle) - $im * sin($angle))}]
}

# Successive approximation over the sampled levels at its trial codes, given
# in trial order as {code level}. A level above zero clears the trial bit.
# Returns the code that the search reaches and the balance, the fractional
# code where the level crosses zero between that code and the next. Inside the
# range both codes are among the trials, and at either end the balance is
# extrapolated from the two end codes.
proc measure::balance {trials bits} {
    if {[llength $trials] != $bits} {
        error "expected $bits trials, got [llength $trials]"
    }
    set code 0
    set index 0
    foreach trial $trials {
        if {[llength $trial] != 2} {
            error "trial '$trial' is not a code and a level"
        }
        lassign $trial tried level
        set expected [expr {$code + (1 << ($bits - 1 - $index))}]
        if {$tried != $expected} {
            error "trial [expr {$index + 1}] is at code $tried where the search tries $expected"
        }
        set levels($tried) [number $level "level at code $tried"]
        if {$levels($tried) <= 0.0} {
            set code $tried
        }
        incr index
    }

    set top [expr {(1 << $bits) - 1}]
    set low [expr {$code == 0 ? 1 : ($code == $top ? $top - 1 : $code)}]
    set high [expr {$low + 1}]
    set rise [expr {$levels($high) - $levels($low)}]
    if {$rise <= 0.0} {
        error "the level does not rise from code $low to $high"
    }
    return [dict create code $code balance [expr {$low - $levels($low) / $rise}]]
}

# Steps by which a search's code misses the floor of the balance, 0 when the
# code is the floor.
proc measure::search_error {code balance} {
    set code [number $code code]
    set balance [number $balance balance]
    return [expr {max(0.0, $code - $balance, $balance - ($code + 1.0))}]
}

# RESIDUAL

# Residual capacitance and in-phase conductance at the TIA input, from the
# output phasors without (va) and with (vb) the reference capacitor from drv
# to the TIA input. Ceq = Cref * Re(va / (vb - va)), G = -w * Cref * Im(...).
proc measure::residual {va vb frequency reference} {
    lassign $va ar ai
    lassign $vb br bi
    set dr [expr {$br - $ar}]
    set di [expr {$bi - $ai}]
    set norm [expr {$dr * $dr + $di * $di}]
    if {$norm == 0.0} {
        error "the reference capacitor does not move the TIA output"
    }
    set ratio_re [expr {($ar * $dr + $ai * $di) / $norm}]
    set ratio_im [expr {($ai * $dr - $ar * $di) / $norm}]
    set omega [expr {2.0 * acos(-1) * $frequency}]
    return [dict create \
        capacitance [expr {$reference * $ratio_re}] \
        conductance [expr {-$omega * $reference * $ratio_im}]]
}

# OFFSET COST

# Residual capacitance per mV of offset at vref, in fF/mV, from the linear
# balance: its move between the offsets +offset and -offset (mV), over its
# move for a known rise of C0 (fF). Positive when a positive offset leaves
# the array larger than C0 needs.
proc measure::offset_cost {balance_plus balance_minus offset_mv balance balance_raised rise_ff} {
    set balance_plus [number $balance_plus "balance at the positive offset"]
    set balance_minus [number $balance_minus "balance at the negative offset"]
    set offset_mv [number $offset_mv offset]
    set balance [number $balance balance]
    set balance_raised [number $balance_raised "balance with C0 raised"]
    set rise_ff [number $rise_ff "C0 rise"]
    if {$offset_mv <= 0.0 || $rise_ff <= 0.0} {
        error "the offset ($offset_mv mV) and the C0 rise ($rise_ff fF) must be positive"
    }
    set codes_per_ff [expr {($balance_raised - $balance) / $rise_ff}]
    if {$codes_per_ff <= 0.0} {
        error "the balance does not rise with C0 ($balance to $balance_raised)"
    }
    return [expr {($balance_plus - $balance_minus) / (2.0 * $offset_mv) / $codes_per_ff}]
}

# ARRAY RANGE

# C0 that the array balances: the C0 whose current, scaled from that of a
# known c0, cancels the other currents (array and motional branch) along the
# C0 current's own phase, as the search's sample does. Currents are phasors.
proc measure::balanced_c0 {c0 c0_current others} {
    if {[llength $c0_current] != 2} {
        error "a current is a real and an imaginary part: got '$c0_current'"
    }
    lassign [lmap value $c0_current {number $value "current part"}] cr ci
    set norm [expr {$cr * $cr + $ci * $ci}]
    if {$norm == 0.0} {
        error "C0 carries no current"
    }
    set along 0.0
    foreach current $others {
        if {[llength $current] != 2} {
            error "a current is a real and an imaginary part: got '$current'"
        }
        lassign [lmap value $current {number $value "current part"}] re im
        set along [expr {$along + ($re * $cr + $im * $ci) / $norm}]
    }
    set balanced [expr {-[number $c0 C0] * $along}]
    if {$balanced <= 0.0} {
        error "the array current does not oppose the C0 current"
    }
    return $balanced
}

# Margin in percent by which a range end clears its target: a top above it,
# a bottom below it.
proc measure::range_margin {end target side} {
    set end [number $end "range end"]
    set target [number $target "target"]
    if {$target <= 0.0} {
        error "a target of $target F is not a capacitance"
    }
    switch -- $side {
        top {return [expr {100.0 * ($end / $target - 1.0)}]}
        bottom {return [expr {100.0 * (1.0 - $end / $target)}]}
    }
    error "a range end is top or bottom, not '$side'"
}

# SENSITIVITY

# Detector slope in mV/kOhm over the Rm interval, sign kept: positive when det
# falls as Rm grows.
proc measure::sensitivity {det_low det_high rm_low rm_high} {
    if {$rm_high <= $rm_low} {
        error "Rm interval $rm_low to $rm_high ohm is empty or reversed"
    }
    return [expr {($det_low - $det_high) * 1e3 / (($rm_high - $rm_low) / 1e3)}]
}

# Sine phase (degrees, for ngspice's SIN) that starts the motional branch at
# its steady state with zero current, and the voltage across Cm at that
# instant. The phasors are the AC response to a source of phase 0 and the
# transient sine's amplitude.
proc measure::steady_start {current_re current_im capacitor_re capacitor_im amplitude} {
    set degrees [expr {180.0 / acos(-1)}]
    set alpha [expr {atan2($current_im, $current_re)}]
    set phase [expr {-$alpha}]
    set shift [expr {$phase - acos(-1) / 2.0}]
    set voltage [expr {$amplitude * ($capacitor_re * cos($shift) - $capacitor_im * sin($shift))}]
    return [list [expr {fmod($phase * $degrees + 720.0, 360.0)}] $voltage]
}

# SINE SOURCE

# Amplitude that a source must have behind its series resistance to put the
# given amplitude on a pin of impedance {re im} in ohm.
proc measure::source_amplitude {pin impedance source} {
    if {[llength $impedance] != 2} {
        error "an impedance is a real and an imaginary part: got '$impedance'"
    }
    lassign [lmap value $impedance {number $value "impedance part"}] re im
    if {$re == 0.0 && $im == 0.0} {
        error "a pin of zero impedance takes no voltage"
    }
    set source [number $source "source resistance"]
    return [expr {[number $pin amplitude] * hypot($re + $source, $im) / hypot($re, $im)}]
}
