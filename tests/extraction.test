package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
set runs [makeDirectory extraction_runs]

# Runs a Magic script with the kit's set-up in the runs folder.
proc magic_run {script} {
    global runs
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set here [pwd]
    cd $runs
    set status [catch {exec magic -dnull -noconsole -rcfile $rc $script < /dev/null 2>@1} output]
    cd $here
    if {$status || [regexp -nocase {error} $output]} {
        error "magic failed on $script: $output"
    }
    return $output
}

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Capacitance in farads of the one C line between two nets.
proc coupling {text a b} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^C\S*\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)f} $line -> x y value] && [lsort [list $x $y]] eq [lsort [list $a $b]]} {
            lappend found [expr {$value * 1e-15}]
        }
    }
    if {[llength $found] != 1} {
        error "[llength $found] couplings from $a to $b"
    }
    return [lindex $found 0]
}

# THE DOUBLE COUNT
test extraction-plates {Magic extracts the same metal 3 to metal 4 coupling with or without capm between the plates} -body {
    magic_run [file join $root tests cases mim_plates.tcl]
    set bare [coupling [read_text [file join $runs bare.spice]] top bottom]
    set capm [read_text [file join $runs capm.spice]]
    list [expr {$bare > 8e-15 && $bare < 9e-15}] \
         [expr {abs([coupling $capm top bottom] / $bare - 1.0) < 1e-3}] \
         [regexp -line {^X\S*\s.*sky130_fd_pr__cap_mim_m3_1} $capm]
} -result {1 1 1}

test extraction-lone-unit {a lone 4.03 um unit carries about 5% of its capacitance as wiring between its own plates} -body {
    magic_run [file join $root layout mim_overlap.tcl]
    set overlap [dict create]
    foreach line [split [read_text [file join $runs build layout mim_overlap.txt]] \n] {
        if {[regexp {^([0-9.]+)\s+([0-9.]+)\s+(\S+)$} $line -> width length amount]} {
            dict set overlap $width $amount
        }
    }
    set unit [dict get $overlap 4.03]
    set centre [dict get $overlap 2.0]
    # the kit's unit is about 35 fF at typical
    list [expr {$unit > 1.5e-15 && $unit < 2.1e-15}] [expr {$unit / 35e-15 > 0.04 && $unit / 35e-15 < 0.06}] \
         [expr {$centre > 0.2e-15 && $centre < $unit / 2}]
} -result {1 1 1}

cleanupTests
