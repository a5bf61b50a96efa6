package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. bench readout.tcl]

# SUPPLY BRANCHES
test power-branches {each block on vdd draws through its own source, nothing else moves} -body {
    set text [join {
        ".subckt readout vdd vss vcm sine drv"
        "xbias vdd vss ib_a ib_b bias"
        "xdrive_p vdd vss ib_a vcm sine drv drv drive_p"
        "xvref_decouple vref vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40"
        ".ends readout"} \n]
    lassign [readout::supply_branches $text] copy blocks
    list $blocks [split $copy \n]
} -result {{xbias xdrive_p} {{.subckt readout vdd vss vcm sine drv} {vsupply_xbias vdd vdd_xbias 0} {xbias vdd_xbias vss ib_a ib_b bias} {vsupply_xdrive_p vdd vdd_xdrive_p 0} {xdrive_p vdd_xdrive_p vss ib_a vcm sine drv drv drive_p} {xvref_decouple vref vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40} {.ends readout}}}

test power-branches-none {a readout with no block on vdd is refused} -body {
    readout::supply_branches ".subckt readout a b\nxcap a b cap\n.ends readout"
} -returnCodes error -match glob -result {*no block on vdd*}

cleanupTests
