source [file join [file dirname [file normalize [info script]]] readout.tcl]

# SUPPLY POWER BY BLOCK
# The power bench's own deck and window, with the readout replaced by a copy
# whose blocks draw through their own sources, and each block's current
# measured beside the deck's. The blocks must add up to the whole supply
# current, which ngspice gives with the opposite sign.
readout::main {
    set handle [open [file join $readout::root spice readout.spice]]
    lassign [readout::supply_branches [read $handle]] readout blocks
    close $handle
    set copy [file join [readout::setting SIGNOFF_DIR] readout_by_block.spice]
    set handle [open $copy w]
    puts $handle $readout
    close $handle

    set deck [readout::block_deck power]
    set include ".include \"[file join $readout::root spice readout.spice]\""
    set saved "save i(vdd) i(vcm_source)"
    set window {meas tran supply_current avg i\(vdd\) from=(\S+) to=(\S+)}
    if {[string first $include $deck] < 0 || [string first $saved $deck] < 0 ||
        ![regexp $window $deck -> from to]} {
        error "bench/power.sp no longer has the include, save and measure that this bench extends"
    }
    set measures {}
    foreach block $blocks {
        append saved " i(v.xdut.vsupply_$block)"
        lappend measures "meas tran ${block}_current avg i(v.xdut.vsupply_$block) from=$from to=$to"
    }
    set deck [string map [list $include ".include \"$copy\"" "save i(vdd) i(vcm_source)" $saved] $deck]
    set deck [string map [list "\n.endc" "\n[join $measures \n]\n.endc"] $deck]
    set found [readout::simulate power_blocks $deck]

    set supply [readout::setting SIGNOFF_VDD]
    lassign [measure::pick $found supply_current vcm_current power_mw] whole vcm power
    set sum 0.0
    foreach block $blocks {
        set current [lindex [measure::pick $found [string tolower ${block}_current]] 0]
        set sum [expr {$sum + $current}]
        readout::report [string range $block 1 end]_mw [expr {$current * $supply * 1e3}]
    }
    if {abs($sum + $whole) > 1e-3 * abs($whole)} {
        error "the blocks draw [format %.4g $sum] A where the supply gives [format %.4g [expr {-$whole}]] A"
    }
    readout::report vcm_mw [expr {-$vcm * $supply / 2 * 1e3}]
    readout::report power_mw $power
}
