set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set jobs 6
set plan [lindex $argv 0]
set out build/$plan
file mkdir $out

# RUN LISTS
# crossings: each block's shortest bench and the calibration at the range
# crossings. centring: calibrations at tt across one array step near 4.15 pF,
# which show where the centring cell puts the quantisation error.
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
            lappend runs [list cal tt c0=[format %.4g [expr {4.15e-12 + $step * 4.6e-15}]]]
        }
    }
    default {
        error "unknown plan '$plan': crossings or centring"
    }
}

# Runs go in batches of $jobs, each in its own folder, one ngspice thread each.
proc start {run} {
    global out config
    lassign $run bench corner at
    set folder $out/[join [list $bench $corner {*}[string map {= _} $at]] _]
    set command [list signoff sim $config $bench --corner $corner --samples 0 --out $folder]
    if {$at ne ""} {
        lappend command --at $at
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

# TABLE
set titles {crossings {Range crossings} centring {Centring of the quantisation error}}
set intros {
    crossings {The corners are ss_cold (ss, 1.62 V, 0 C, res and cap high), ff_hot_low (ff, 1.62 V, 85 C, res and cap low), ss_passive_low (ss, 1.62 V, 0 C, res and cap low) and ff_passive_high (ff, 1.98 V, 85 C, res and cap high).}
    centring {C0 steps by 4.6 fF, an eighth of one array step seen through drive_n at tt, so the residuals span one step of the search.}
}
set when [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
set commit [string trim [exec git rev-parse --short HEAD]]
set handle [open doc/$plan.md w]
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
