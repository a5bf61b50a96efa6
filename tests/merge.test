package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
set runs [makeDirectory merge_runs]

# Runs layout/merge.tcl on a case; returns its exit code and output.
proc merge {case args} {
    global root cases
    set status [catch {exec tclsh [file join $root layout merge.tcl] [file join $cases $case] {*}$args 2>@1} output options]
    list [expr {$status ? [lindex [dict get $options -errorcode] end] : 0}] $output
}

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Parameters of the one line that matches a pattern, as a dict.
proc line_parameters {text pattern} {
    set lines [lsearch -all -inline -regexp [split $text \n] $pattern]
    if {[llength $lines] != 1} {
        error "[llength $lines] lines match '$pattern'"
    }
    set found [dict create]
    foreach {all key value} [regexp -all -inline {(\w+)=(\S+)} [lindex $lines 0]] {
        dict set found $key $value
    }
    return $found
}

proc wiring {text a b} {
    foreach line [split $text \n] {
        if {[regexp {^Cw\d+\s+(\S+)\s+(\S+)\s+(\S+)} $line -> x y value] && [lsort [list $x $y]] eq [lsort [list $a $b]]} {
            return $value
        }
    }
    error "no wiring from $a to $b"
}

# FINGERS AND UNITS
test merge-fingers {eight 3 um fingers become one device of 3 um with m and mult of 8 and the mean junctions} -body {
    lassign [merge merge_switch.spice [file join $runs fingers.spice]] code output
    set device [line_parameters [read_text [file join $runs fingers.spice]] {nfet_01v8_lvt}]
    list $code [dict get $device w] [dict get $device m] [dict get $device mult] \
        [expr {abs([dict get $device ad] - 0.50625) < 1e-3}] [expr {abs([dict get $device pd] - 3.7125) < 1e-3}]
} -result {0 3 8 8 1 1}

test merge-units {two MIM units become one device with m and mult of 2, the shorted dummy is dropped} -body {
    lassign [merge merge_switch.spice [file join $runs units.spice]] code output
    set text [read_text [file join $runs units.spice]]
    set capacitor [line_parameters $text {cap_mim_m3_1}]
    list [dict get $capacitor m] [dict get $capacitor mult] [regexp {1 transistors, 1 capacitors} $output] \
        [regexp {1 shorted dummies dropped} $output]
} -result {2 2 1 1}

test merge-wiring {wiring between two nets is summed in either order, and a net's wiring to itself is dropped} -body {
    merge merge_switch.spice [file join $runs wiring.spice]
    set text [read_text [file join $runs wiring.spice]]
    list [expr {abs([wiring $text top d] - 4.8e-15) < 1e-20}] [expr {abs([wiring $text top b] - 1.0e-15) < 1e-20}] \
        [regexp -line {^Cw\d+\s+d\s+d\s} $text]
} -result {1 1 0}

# WITHOUT THE OWN OVERLAP
test merge-overlap {the second netlist holds the wiring less 1.75 fF for each of the two units} -body {
    lassign [merge merge_switch.spice [file join $runs with.spice] [file join $cases merge_overlap.txt] [file join $runs without.spice]] code output
    set text [read_text [file join $runs without.spice]]
    list $code [regexp -line {^\.subckt switch_no_overlap } $text] \
        [expr {abs([wiring $text top d] - 1.3e-15) < 1e-20}] [expr {abs([wiring $text top b] - 1.0e-15) < 1e-20}]
} -result {0 1 1 1}

test merge-overlap-too-large {an overlap larger than the wiring stops the merge and writes neither netlist} -body {
    file delete [file join $runs large.spice] [file join $runs large_without.spice]
    lassign [merge merge_switch.spice [file join $runs large.spice] [file join $cases merge_overlap_large.txt] [file join $runs large_without.spice]] code output
    list [expr {$code != 0}] [string match "*less than the 5 fF of its 2 units' own overlap*" $output] \
        [file exists [file join $runs large.spice]] [file exists [file join $runs large_without.spice]]
} -result {1 1 0 0}

test merge-overlap-missing-size {a MIM size without an overlap figure stops the merge} -body {
    set path [makeFile "# w l capacitance\n2.0 2.0 5e-16\n" other_size.txt $runs]
    lassign [merge merge_switch.spice [file join $runs size.spice] $path [file join $runs size_without.spice]] code output
    list [expr {$code != 0}] [string match "*no own overlap for a 4.03 x 4.03 MIM*" $output]
} -result {1 1}

test merge-overlap-garbled {a garbled overlap line stops the merge} -body {
    set path [makeFile "4.03 4.03 lots\n" garbled.txt $runs]
    lassign [merge merge_switch.spice [file join $runs garbled.spice] $path [file join $runs garbled_without.spice]] code output
    list [expr {$code != 0}] [string match "*not a number: lots*" $output]
} -result {1 1}

test merge-garbled-device {a device without its width stops the merge} -body {
    set path [makeFile ".subckt broken d g s b\nX0 d g s b sky130_fd_pr__nfet_01v8_lvt ad=0.45 pd=3.3 as=0.45 ps=3.3 l=0.15\n.ends\n" broken.spice $runs]
    set status [catch {exec tclsh [file join $root layout merge.tcl] $path [file join $runs broken_out.spice] 2>@1} output]
    list $status [string match "*no w in*" $output]
} -result {1 1}

# THE MERGED DEVICE IN THE KIT'S MODELS
# Drawn fingers and the merged device, 24 of each, in triode at ss, 1.62 V
# and 0 C as the array's switches conduct, with the kit's mismatch:
# each instance draws its own deviation, so the spread of the 24 currents is
# the spread of one switch. The same deck also holds the two merges that the
# test must tell apart: one device of the summed width, and m without mult.
proc switch_currents {} {
    global root cases runs
    if {[info exists ::switch_currents]} {
        return $::switch_currents
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    exec tclsh [file join $root layout merge.tcl] [file join $cases merge_switch.spice] [file join $runs kit.spice]
    set drawn [read_text [file join $cases merge_switch.spice]]
    set merged [string map {".subckt switch " ".subckt merged "} [read_text [file join $runs kit.spice]]]
    set summed [string map {".subckt merged " ".subckt summed " "w=3 " "w=24 " "m=8 mult=8" "m=1 mult=1"} $merged]
    set shared [string map {".subckt merged " ".subckt shared " "mult=8" "mult=1"} $merged]
    set lines [list "* merged against drawn fingers" \
        ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice ss_mm" \
        $drawn $merged $summed $shared \
        "vgate g 0 1.62" "vdrain d 0 0.1" ".temp 0"]
    set count 24
    foreach kind {switch merged summed shared} {
        for {set i 0} {$i < $count} {incr i} {
            lappend lines "v${kind}_$i d ${kind}_$i 0" "x${kind}_$i ${kind}_$i g 0 0 0 $kind"
        }
    }
    lappend lines ".option seed=7" ".control" "op"
    foreach kind {switch merged summed shared} {
        for {set i 0} {$i < $count} {incr i} {
            lappend lines "print i(v${kind}_$i)"
        }
    }
    lappend lines ".endc" ".end"
    set deck [file join $runs kit.sp]
    set handle [open $deck w]
    puts $handle [join $lines \n]
    close $handle
    set output [exec ngspice -b $deck 2>@1]
    set currents [dict create]
    foreach {all kind value} [regexp -all -inline -line {^i\(v([a-z]+)_\d+\)\s*=\s*(\S+)} $output] {
        dict lappend currents $kind $value
    }
    foreach kind {switch merged summed shared} {
        if {![dict exists $currents $kind] || [llength [dict get $currents $kind]] != $count} {
            error "ngspice printed no $count currents for $kind"
        }
    }
    set ::switch_currents $currents
    return $currents
}

proc mean {values} {
    expr {[tcl::mathop::+ {*}$values] / double([llength $values])}
}

proc spread {values} {
    set average [mean $values]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $average) ** 2}]
    }
    expr {sqrt($sum / ([llength $values] - 1)) / abs($average)}
}

test merge-kit-current {the merged device conducts as the drawn fingers, the summed width does not} -body {
    set currents [switch_currents]
    set drawn [mean [dict get $currents switch]]
    list [expr {abs([mean [dict get $currents merged]] / $drawn - 1.0) < 0.01}] \
         [expr {abs([mean [dict get $currents summed]] / $drawn - 1.0) > 0.03}]
} -result {1 1}

test merge-kit-mismatch {the merged device spreads as the drawn fingers, m without mult about three times more} -body {
    set currents [switch_currents]
    set drawn [spread [dict get $currents switch]]
    set merged [expr {[spread [dict get $currents merged]] / $drawn}]
    set shared [expr {[spread [dict get $currents shared]] / $drawn}]
    list [expr {$merged > 0.6 && $merged < 1.6}] [expr {$shared > 2.0}]
} -result {1 1}

cleanupTests
