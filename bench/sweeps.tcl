set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set jobs 6
set plan [lindex $argv 0]
set out build/$plan
file mkdir $out

# RUN LISTS
# crossings: each block's shortest bench and the calibration at the range
# crossings. centring: calibrations at tt across one array step near 4.15 pF,
# which show where the centring cell puts the quantisation error. noise: the
# input noise by block and device group at the noise rows' corners. power:
# the supply power by block at every corner and at ff, 1.62 V, 85 C. margins:
# calibrations with the comparator clock 5 ns early and late (10 ns at
# 4.15 pF), and the sine pin's impedance at the four corners.
set runs {}
switch -- $plan {
    crossings {
        set config bench/crossings.toml
        foreach corner {ss_cold ff_hot_low ss_passive_low ff_passive_high} {
            foreach bench {startup drive_loop drive_match array_steps tia tia_loop peakdet_loop peakdet_gain comparator} {
                lappend runs [list $bench $corner {}]
            }
            foreach c0 {3.0e-12 4.15e-12 6.0e-12} {
                lappend runs [list cal $corner c0=$c0]
            }
        }
    }
    centring {
        set config signoff/readout.toml
        for {set step 0} {$step < 8} {incr step} {
            lappend runs [list cal tt c0=[format %.4g [expr {4.15e-12 + $step * 5.0e-15}]]]
        }
    }
    margins {
        set config signoff/readout.toml
        set jobs 4
        foreach corner {tt ss ss_cold ff} {
            lappend runs [list sine_input $corner {}]
            lappend runs [list offset_cost $corner {c0=4.15e-12}]
        }
        lappend runs [list offset_cost ff {c0=4.15e-12 vdd=1.62 temp=85}]
        foreach corner {tt ss_cold} {
            foreach c0 {3.0e-12 4.15e-12 6.0e-12} {
                foreach shift {-5e-9 0 5e-9} {
                    lappend runs [list clock_margin $corner [list c0=$c0 shift=$shift]]
                }
            }
            foreach shift {-10e-9 10e-9} {
                lappend runs [list clock_margin $corner [list c0=4.15e-12 shift=$shift]]
            }
            foreach offset {0.010 -0.010} {
                foreach shift {-5e-9 0 5e-9} {
                    lappend runs [list clock_margin $corner [list c0=4.15e-12 shift=$shift offset=$offset]]
                }
            }
        }
    }
    noise {
        set config signoff/readout.toml
        foreach corner {tt ss} {
            lappend runs [list noise_breakdown $corner {}]
        }
    }
    power {
        set config signoff/readout.toml
        foreach corner {tt ss ss_cold ff} {
            lappend runs [list power_blocks $corner {}]
        }
        lappend runs [list power_blocks ff {vdd=1.62 temp=85}]
    }
    default {
        error "unknown plan '$plan': crossings, centring, margins, noise or power"
    }
}

# Runs go in batches of $jobs, each in its own folder, one ngspice thread each.
proc start {run} {
    global out config
    lassign $run bench corner at
    set folder $out/[join [list $bench $corner {*}[string map {= _} $at]] _]
    set command [list signoff sim $config $bench --corner $corner --samples 0 --out $folder]
    foreach setting $at {
        lappend command --at $setting
    }
    return [open "|$command 2>@1" r]
}

set results {}
for {set first 0} {$first < [llength $runs]} {incr first $jobs} {
    set batch [lrange $runs $first [expr {$first + $jobs - 1}]]
    set pipes [lmap run $batch {start $run}]
    foreach run $batch pipe $pipes {
        set text [read $pipe]
        set failed [catch {close $pipe}]
        lappend results [list {*}$run $failed $text]
        puts "[lrange $run 0 2]: [expr {$failed ? {failed} : {done}}]"
    }
}

# MARGINS TABLES
# The figures of one run from the line that signoff prints for it, as a dict,
# or an empty dict when that line holds anything but figures.
proc figures {bench corner text} {
    foreach line [split $text \n] {
        if {[regexp "^$bench $corner\[^:\]*: (.*)\$" $line -> pairs]} {
            set found [dict create]
            foreach pair [split $pairs ,] {
                if {![regexp {^\s*(\w+)=(\S+)\s*$} $pair -> name value] || ![string is double -strict $value]} {
                    return {}
                }
                dict set found $name $value
            }
            return $found
        }
    }
    return {}
}

# One setting of a run's --at list, or its default.
proc setting {at name default} {
    foreach item $at {
        if {[regexp "^$name=(.*)\$" $item -> value]} {
            return $value
        }
    }
    return $default
}

# A signed whole number, with zero left bare.
proc signed {value} {
    if {round($value) == 0} {
        return 0
    }
    return [format %+.0f $value]
}

# Writes both tables and returns the runs that failed.
proc margins_table {handle results when commit} {
    set margins {}
    set sines {}
    set costs {}
    set failures {}
    foreach result $results {
        lassign $result bench corner at failed text
        set found [expr {$failed ? {} : [figures $bench $corner $text]}]
        if {[dict size $found] == 0} {
            lappend failures [string trim "$bench $corner [join $at { }]"]
            continue
        }
        if {$bench eq "clock_margin"} {
            set key [list $corner [setting $at c0 {}] [setting $at offset 0]]
            lappend margins [list $key $found]
            if {[dict get $found shift_ns] == 0} {
                set nominal($key) $found
            }
        } elseif {$bench eq "offset_cost"} {
            lappend costs [list [corner_label [list $bench $corner [lrange $at 1 end]]] $found]
        } else {
            lappend sines [list $corner $found]
        }
    }

    puts $handle "# Clock margin and sine input\n"
    puts $handle "Written by `make margins` (bench/sweeps.tcl) on $when at commit $commit, from\
`signoff sim signoff/readout.toml` with the clock_margin and sine_input benches. Both simulate\
the whole readout on transistors, every block from its schematic and the array from its merged\
extraction. The corners are tt (1.8 V, 27 C), ss (1.62 V, 85 C, res and cap high), ss_cold\
(1.62 V, 0 C, res and cap high) and ff (1.98 V, 0 C, res and cap low).\n"

    # CLOCK MARGIN
    puts $handle "## Clock margin\n"
    puts $handle "The comparator clock, reset release included, is moved by the shift from the delay\
that the calibration computes at each corner and C0 from the drive_p, TIA and filter lags at 5 MHz.\
The residual is then measured as in the residual bench, at 9.88 MHz with the motional branch\
removed. No offset is added at vref, except in the rows that add the offset row's bound of 10 mV\
with each sign. The balance is the fractional code at which the linear circuit's sampled level\
crosses zero at the same clock instant (operating point and AC at 5 MHz, as in the cal bench), so\
its move shows how far the shift is from changing the code. Changes are taken against the computed\
delay at the same corner, C0 and offset.\n"
    puts $handle "| Corner | C0 (pF) | Offset (mV) | Shift (ns) | Clock delay (ns) | Code | Code change | Balance (code) | Balance move (steps) | Clocks | Residual (fF) | In-phase (uS) |"
    puts $handle "|---|---|---|---|---|---|---|---|---|---|---|---|"
    set worst [dict create]
    foreach margin $margins {
        lassign $margin key found
        lassign $key corner c0
        set shift [dict get $found shift_ns]
        set offset [dict get $found offset_mv]
        set code [expr {int([dict get $found code])}]
        set balance [dict get $found balance_code]
        set residual [dict get $found residual_signed_ff]
        set change "no reference"
        set move "no reference"
        set size [expr {abs(round($shift))}]
        if {[info exists nominal($key)]} {
            set steps [expr {$code - int([dict get $nominal($key) code])}]
            set moved [expr {$balance - [dict get $nominal($key) balance_code]}]
            set change [signed $steps]
            set move [format %+.3f $moved]
            foreach {name value} [list steps [expr {abs($steps)}] moved [expr {abs($moved)}]] {
                if {![dict exists $worst $size $name] || $value > [dict get $worst $size $name]} {
                    dict set worst $size $name $value
                }
            }
        }
        set name [expr {$offset == 0 ? "plain" : "bound"}]
        if {![dict exists $worst $size $name] || abs($residual) > [dict get $worst $size $name]} {
            dict set worst $size $name [expr {abs($residual)}]
        }
        puts $handle [format "| %s | %.2f | %s | %s | %.2f | %d | %s | %.3f | %s | %d | %+.1f | %+.2f |" \
            $corner [expr {$c0 * 1e12}] [signed $offset] [signed $shift] [dict get $found sampled_delay_ns] \
            $code $change $balance $move [expr {int([dict get $found clocks])}] $residual \
            [dict get $found conductance_us]]
    }
    puts $handle ""
    foreach size [lsort -integer [dict keys $worst]] {
        set found [dict get $worst $size]
        if {$size == 0} {
            set sentence "With the computed delay,"
        } else {
            set steps [dict get $found steps]
            set codes [expr {$steps == 0 ? "no code changes" : "the code changes by at most $steps"}]
            set sentence "With the clock $size ns early or late, $codes, the balance moves by at most\
[format %.3f [dict get $found moved]] step,\
and"
        }
        set parts {}
        foreach {name words} {plain {with no offset} bound {with the 10 mV bound at vref}} {
            if {[dict exists $found $name]} {
                lappend parts "[format %.1f [dict get $found $name]] fF $words"
            }
        }
        puts $handle "- $sentence the largest residual is [join $parts { and }]."
    }
    puts $handle ""

    # SINE INPUT
    puts $handle "## Sine inputs\n"
    puts $handle "The sine pin feeds drive_p's input divider and drive_n's R1 to its virtual ground in\
parallel, and sine_n is the far end of drive_p's divider and of its R1. Each pin's voltage is taken\
over the current that the fixture's 50 ohm source delivers into it, at codes 0 and 127 with C0 of\
4.15 pF and the resonator connected, with sine_n the exact inverse of sine. The table gives the lower\
of the two codes' figures and the higher source voltage. The fixture holds no pad capacitance on\
either pin.\n"
    puts $handle "| Corner | Pin | Re Z at 5 MHz (ohm) | Magnitude at 5 MHz (ohm) | Re Z at 9.88 MHz (ohm) | Magnitude at 9.88 MHz (ohm) | Source for 0.5 V at the pin (mV peak) | Pin from 0.5 V at the source (mV peak) |"
    puts $handle "|---|---|---|---|---|---|---|---|"
    set spread 0.0
    set highest 0.0
    set pins {}
    foreach sine $sines {
        lassign $sine corner found
        foreach {pin prefix} {sine {} sine_n n_} {
            set cells {}
            set host 0.0
            set lowest Inf
            foreach label {5 9p88} {
                foreach part {re mag} {
                    set code0 [dict get $found ${prefix}${part}_${label}mhz_code0_ohm]
                    set code127 [dict get $found ${prefix}${part}_${label}mhz_code127_ohm]
                    set spread [expr {max($spread, abs($code0 - $code127))}]
                    lappend cells [format %.1f [expr {min($code0, $code127)}]]
                    if {$part eq "mag"} {
                        set lowest [expr {min($lowest, $code0, $code127)}]
                    }
                }
                foreach code {0 127} {
                    set host [expr {max($host, [dict get $found ${prefix}host_${label}mhz_code${code}_mv])}]
                }
            }
            if {$host > $highest} {
                set highest $host
                set where "$pin at $corner"
                set current [expr {0.5 / $lowest * 1e3}]
            }
            lappend pins [expr {250e3 / $host}]
            puts $handle "| $corner | $pin | [join $cells { | }] | [format %.1f $host] | [format %.1f [expr {250e3 / $host}]] |"
        }
    }
    puts $handle ""
    if {[llength $sines] > 0} {
        puts $handle "Codes 0 and 127 differ by at most [format %.2f $spread] ohm. For 0.5 V peak at a\
pin, the host must supply up to [format %.0f $highest] mV peak (open circuit) behind 50 ohm ($where),\
where about [format %.2f $current] mA peak flows into the pin. The project's benches put 0.5 V peak\
at the sources, so their pins see [format %.0f [tcl::mathfunc::min {*}$pins]] to\
[format %.0f [tcl::mathfunc::max {*}$pins]] mV peak.\n"
    }

    # OFFSET COST
    puts $handle "## Offset cost\n"
    puts $handle "An offset at vref moves the linear circuit's balance at 5 MHz, and with it the code that\
the search finds. The offset_cost bench takes the balance at +10 and -10 mV at the calibration's\
clock and divides its move by the move for 20 fF more C0, at C0 of 4.15 pF. The step is the array's\
mean step seen through drive_n. The residual bench adds the offset row's bound, 10 mV, at both signs.\n"
    puts $handle "| Corner | Cost (fF/mV) | The 10 mV bound (fF) | Step (fF) |"
    puts $handle "|---|---|---|---|"
    foreach cost $costs {
        lassign $cost label found
        set value [dict get $found cost_ff_per_mv]
        puts $handle "| $label | [format %.2f $value] | [format %.1f [expr {10.0 * $value}]] | [format %.1f [dict get $found step_ff]] |"
    }
    puts $handle ""

    if {[llength $failures] > 0} {
        puts $handle "These runs failed or printed no figures, and are missing above:\n"
        foreach failure $failures {
            puts $handle "- $failure"
        }
    }
    return $failures
}

# NOISE AND POWER TABLES
# Each run's figures as the bench wrote them to its command log, which holds
# every figure where signoff's own line is cut short.
proc bench_figures {run} {
    global out
    lassign $run bench corner at
    set folder $out/[join [list $bench $corner {*}[string map {= _} $at]] _]
    set logs [glob -nocomplain $folder/spec/$bench/*/command.log]
    if {[llength $logs] != 1} {
        return {}
    }
    set handle [open [lindex $logs 0]]
    set found [dict create]
    foreach line [split [read $handle] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value] && [string is double -strict $value]} {
            dict set found $name $value
        }
    }
    close $handle
    return $found
}

proc corner_label {run} {
    lassign $run bench corner at
    if {$at eq ""} {
        return $corner
    }
    set parts {}
    foreach setting $at {
        regexp {^(\w+)=(.*)$} $setting -> name value
        lappend parts [expr {$name eq "vdd" ? "$value V" : $name eq "temp" ? "$value C" : $setting}]
    }
    return "$corner, [join $parts {, }]"
}

# Closes a plan's document and fails when a run did.
proc finish {handle failures} {
    global plan
    close $handle
    puts "wrote doc/$plan.md"
    if {[llength $failures] > 0} {
        puts stderr "[llength $failures] runs failed: [join $failures {; }]"
        exit 1
    }
    exit 0
}

# One column for each run that printed figures, as {label figures}, and the
# runs that printed none.
proc result_columns {results} {
    set columns {}
    set failures {}
    foreach result $results {
        lassign $result bench corner at failed text
        set found [expr {$failed ? {} : [bench_figures [list $bench $corner $at]]}]
        if {[dict size $found] == 0} {
            lappend failures [string trim "$bench $corner [join $at { }]"]
            continue
        }
        lappend columns [list [corner_label [list $bench $corner $at]] $found]
    }
    return [list $columns $failures]
}

# Rows are the figures named in order; each column is one run.
proc figures_table {handle results rows unit digits} {
    lassign [result_columns $results] columns failures
    puts $handle "| | [join [lmap column $columns {lindex $column 0}] { | }] |"
    puts $handle "|---|[string repeat ---| [llength $columns]]"
    foreach {name label} $rows {
        set cells {}
        foreach column $columns {
            set found [lindex $column 1]
            if {[dict exists $found $name]} {
                lappend cells [string map {-0.00 0.00} [format %.${digits}f [dict get $found $name]]]
            } else {
                lappend cells none
            }
        }
        puts $handle "| $label ($unit) | [join $cells { | }] |"
    }
    puts $handle ""
    return $failures
}

# Blocks in signal order, each followed by its groups, then the total; the
# flicker of each group is a column of its own.
proc noise_table {handle results} {
    lassign [result_columns $results] columns failures
    set labels [lmap column $columns {lindex $column 0}]
    puts $handle "| Block or group | [join [lmap label $labels {set label "$label (pA/rtHz)"}] { | }] | [join [lmap label $labels {set label "flicker at $label"}] { | }] |"
    puts $handle "|---|[string repeat ---| [expr {2 * [llength $columns]}]]"
    set rows {}
    foreach block {drive_p drive_n array tia bias peakdet comparator bench} {
        lappend rows $block
        foreach group {network pair mirror feedback other} {
            lappend rows ${block}_$group
        }
    }
    lappend rows in
    foreach row $rows {
        set cells {}
        set flickers {}
        set present 0
        foreach column $columns {
            set found [lindex $column 1]
            if {[dict exists $found ${row}_pa]} {
                set present 1
                lappend cells [format %.2f [dict get $found ${row}_pa]]
            } else {
                lappend cells none
            }
            if {[dict exists $found ${row}_flicker_pa]} {
                lappend flickers [format %.2f [dict get $found ${row}_flicker_pa]]
            } else {
                lappend flickers ""
            }
        }
        if {!$present} {
            continue
        }
        if {$row eq "in"} {
            set label "**total**"
        } elseif {[string first _ [string map {drive_ drive-} $row]] < 0} {
            set label "**$row**"
        } else {
            regexp {^(drive_.|\w+?)_(\w+)$} $row -> block group
            set label "$block $group"
        }
        puts $handle "| $label | [join $cells { | }] | [join $flickers { | }] |"
    }
    puts $handle ""
    return $failures
}

# TABLE
set titles {crossings {Range crossings} centring {Centring of the quantisation error}}
set intros {
    crossings {The corners are ss_cold (ss, 1.62 V, 0 C, res and cap high), ff_hot_low (ff, 1.62 V, 85 C, res and cap low), ss_passive_low (ss, 1.62 V, 0 C, res and cap low) and ff_passive_high (ff, 1.98 V, 85 C, res and cap high).}
    centring {C0 steps by 5.0 fF, an eighth of one array step seen through drive_n at tt (40.1 fF), so the residuals span one step of the search.}
}
set when [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
set commit [string trim [exec git rev-parse --short HEAD]]
set handle [open doc/$plan.md w]

# The noise and power plans write their own tables and fail when a run did.
if {$plan in {noise power}} {
    set runs_text "`signoff sim signoff/readout.toml` with the $plan[expr {$plan eq {noise} ? {_breakdown} : {_blocks}}] bench"
    if {$plan eq "noise"} {
        puts $handle "# Input noise by block\n"
        puts $handle "Written by `make noise` (bench/sweeps.tcl) on $when at commit $commit, from $runs_text,\
which runs the noise bench's circuit (the whole readout on transistors with C0 of 4.15 pF, the pads,\
the code of the linear balance at 5 MHz, and the array's merged extraction) and writes ngspice's\
contribution of every device at 9.88 MHz. Each figure is referred to the TIA input and is the root of\
the summed powers of its devices. In each driver and in the TIA, pair is M1 and M2 of the op-amp,\
mirror M3 and M4, network the driver's own resistors and capacitors and feedback the TIA's Rf; other\
is the rest of the block. Flicker is the 1/f part of the same devices. Bench is the host's vcm source\
resistance, which the noise row counts too.\n"
        set failures [noise_table $handle $results]
    } else {
        puts $handle "# Supply power by block\n"
        puts $handle "Written by `make power` (bench/sweeps.tcl) on $when at commit $commit, from $runs_text,\
which runs the power bench's transient (the whole readout on transistors at 9.88 MHz, C0 of 4.15 pF,\
the code of the linear balance at 5 MHz, the array's merged extraction) with each block on its own\
branch of vdd. vcm is the share drawn from the host's vcm pin at vdd/2, and the total is the power\
row's figure.\n"
        set rows {bias_mw bias drive_p_mw drive_p drive_n_mw drive_n array_mw array tia_mw tia peakdet_mw peakdet comparator_mw comparator vcm_mw {vcm pin} power_mw Total}
        set failures [figures_table $handle $results $rows mW 2]
    }
    if {[llength $failures] > 0} {
        puts $handle "These runs failed or printed no figures, and are missing above:\n"
        foreach failure $failures {
            puts $handle "- $failure"
        }
    }
    finish $handle $failures
}

# The margins plan writes its own tables and fails when a run did.
if {$plan eq "margins"} {
    set failures [margins_table $handle $results $when $commit]
    finish $handle $failures
}

puts $handle "# [dict get $titles $plan]\n"
puts $handle "Written by `make $plan` (bench/sweeps.tcl) on $when at commit $commit, from\
`signoff sim $config` on the schematics of every block but the array, whose extracted layout\
is simulated where signoff/readout.toml names it. Each line is the bench's output as signoff\
printed it. [dict get $intros $plan]\n"
puts $handle "| Bench | Corner | Condition | Printed |"
puts $handle "|---|---|---|---|"
foreach result $results {
    lassign $result bench corner at failed text
    set printed {}
    foreach line [split $text \n] {
        if {[regexp "^$bench $corner" $line] || [string match row* $line] || [string match -nocase *error* $line]} {
            lappend printed [string map {| /} [string trim $line]]
        }
    }
    if {$failed} {
        lappend printed "signoff sim exited non-zero, for a missed row or a failed run"
    }
    puts $handle "| $bench | $corner | $at | [join $printed {<br>}] |"
}
close $handle
puts "wrote doc/$plan.md"
