namespace eval noise_groups {
    namespace export *
    variable number {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}

    # Roles of a cell's own devices; any device not named is "other".
    variable roles {
        tia {xm1 pair xm2 pair xm3 mirror xm4 mirror xrf feedback}
        drive_amp {xm1 pair xm2 pair xm3 mirror xm4 mirror}
    }

    # Blocks of the readout by instance name, and the cell of each.
    variable blocks {
        xtia {tia tia}
        xdrive_p {drive_p {}}
        xdrive_n {drive_n {}}
        xbias {bias {}}
        xarray {array {}}
        xpeakdet {peakdet {}}
        xcomparator {comparator {}}
    }
}

# RAW FILE
# An ASCII raw file of one noise1 plot at one frequency, as ngspice's
# "write" leaves it with filetype=ascii, read into a dict of name and value.
proc noise_groups::read_raw {text} {
    variable number
    set lines [split $text \n]
    set count -1
    set points -1
    set start -1
    set index 0
    foreach line $lines {
        if {[regexp {^No\. Variables:\s*(\S+)} $line -> count]} {
        } elseif {[regexp {^No\. Points:\s*(\S+)} $line -> points]} {
        } elseif {$line eq "Variables:"} {
            set start [expr {$index + 1}]
            break
        }
        incr index
    }
    if {$start < 0 || ![string is integer -strict $count] || $count < 2} {
        error "the raw file has no variable list"
    }
    if {$points != 1} {
        error "the raw file holds $points points, not one frequency"
    }
    set names {}
    foreach line [lrange $lines $start [expr {$start + $count - 1}]] {
        if {![regexp {^\s*(\d+)\s+(\S+)\s+\S+} $line -> position name] || $position != [llength $names]} {
            error "unreadable variable line '$line'"
        }
        lappend names $name
    }
    set rest [lrange $lines [expr {$start + $count}] end]
    if {[lindex $rest 0] ne "Values:"} {
        error "the raw file has no values after its $count variables"
    }
    set values {}
    foreach line [lrange $rest 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $values] == 0} {
            if {[llength $fields] != 2 || [lindex $fields 0] ne "0"} {
                error "unreadable first value line '$line'"
            }
            set fields [lrange $fields 1 end]
        }
        if {[llength $fields] != 1 || ![regexp $number [lindex $fields 0]]} {
            error "unreadable value line '$line'"
        }
        lappend values [expr {double([lindex $fields 0])}]
    }
    if {[llength $values] != $count} {
        error "the raw file holds [llength $values] values for $count variables"
    }
    set found [dict create]
    foreach name $names value $values {
        dict set found $name $value
    }
    return $found
}

# DEVICES
# Each noise generator's output density summed in power over its device: a
# MOSFET's total is onoise.m.PATH.MMODEL, a resistor's is onoise_r.PATH.rbody
# plus rhead (the kit's resistor is a subcircuit of two elements), and a
# plain resistor's is onoise_NAME. The parts of a total (.id, .1overf,
# _thermal and so on) are skipped, but their flicker is kept apart. Any
# other name stops the reading, and so do devices that do not add up to the
# total output noise.
proc noise_groups::devices {found} {
    foreach name {onoise_spectrum inoise_spectrum} {
        if {![dict exists $found $name]} {
            error "the raw file has no $name"
        }
    }
    set power [dict create]
    set flicker [dict create]
    dict for {name value} $found {
        if {$name in {frequency onoise_spectrum inoise_spectrum}} {
            continue
        }
        if {[regexp {^onoise\.m\.(.+)\.m[^.]+\.1overf$} $name -> device]} {
            add flicker $device [expr {$value * $value}]
        } elseif {[regexp {^onoise\.m\.(.+)\.m[^.]+\.[a-z]+$} $name]} {
            continue
        } elseif {[regexp {^onoise\.m\.(.+)\.m[^.]+$} $name -> device]} {
            add power $device [expr {$value * $value}]
        } elseif {[regexp {^onoise_r\.(.+)\.r(?:body|head)_1overf$} $name -> device]} {
            add flicker $device [expr {$value * $value}]
        } elseif {[regexp {^onoise_r\.(.+)\.r(?:body|head)_thermal$} $name]} {
            continue
        } elseif {[regexp {^onoise_r\.(.+)\.r(?:body|head)$} $name -> device]} {
            add power $device [expr {$value * $value}]
        } elseif {[regexp {^onoise_(r[^._]+)_1overf$} $name -> device]} {
            add flicker $device [expr {$value * $value}]
        } elseif {[regexp {^onoise_(r[^._]+)_thermal$} $name]} {
            continue
        } elseif {[regexp {^onoise_(r[^._]+)$} $name -> device]} {
            add power $device [expr {$value * $value}]
        } else {
            error "unknown noise generator '$name'"
        }
    }
    set total [dict get $found onoise_spectrum]
    set sum 0.0
    dict for {device value} $power {
        set sum [expr {$sum + $value}]
    }
    if {$total <= 0.0 || abs(sqrt($sum) / $total - 1.0) > 1e-3} {
        error "the devices add up to [format %.4g [expr {sqrt($sum)}]] V/rtHz, not the total [format %.4g $total]"
    }
    return [dict create power $power flicker $flicker]
}

proc noise_groups::add {variable key value} {
    upvar 1 $variable table
    if {[dict exists $table $key]} {
        set value [expr {[dict get $table $key] + $value}]
    }
    dict set table $key $value
}

# GROUPS
# The group of a device path such as xdut.xtia.xm3: its block, and within a
# block the role of the device. The drivers' own resistors and capacitors
# are their network, and their amplifier's devices take drive_amp's roles.
# Elements of the bench (vcm's and vref's source resistors) are "bench".
proc noise_groups::group {path} {
    variable roles
    variable blocks
    set parts [split $path .]
    if {[lindex $parts 0] ne "xdut"} {
        return bench
    }
    set instance [lindex $parts 1]
    if {![dict exists $blocks $instance]} {
        error "device '$path' lies in no known block"
    }
    lassign [dict get $blocks $instance] block cell
    if {$block in {drive_p drive_n}} {
        if {[llength $parts] == 3} {
            return $block.network
        }
        if {[lindex $parts 2] eq "xamp" && [llength $parts] == 4} {
            set cell drive_amp
            set parts [lreplace $parts 2 2]
        }
    }
    if {$cell eq "" || [llength $parts] != 3} {
        return $block
    }
    set device [lindex $parts 2]
    if {[dict exists $roles $cell $device]} {
        return $block.[dict get $roles $cell $device]
    }
    return $block.other
}

# Input-referred densities in A/rtHz by block and by group, each the root
# of the summed powers of its devices over the transimpedance, with the
# flicker share of each group beside it.
proc noise_groups::breakdown {found} {
    set parts [devices $found]
    set transimpedance [expr {[dict get $found onoise_spectrum] / [dict get $found inoise_spectrum]}]
    set block_power [dict create]
    set group_power [dict create]
    set group_flicker [dict create]
    dict for {device value} [dict get $parts power] {
        set group [group $device]
        add group_power $group $value
        add block_power [lindex [split $group .] 0] $value
        if {[dict exists $parts flicker $device]} {
            add group_flicker $group [dict get $parts flicker $device]
        } else {
            add group_flicker $group 0.0
        }
    }
    set result [dict create total [dict get $found inoise_spectrum] transimpedance $transimpedance]
    foreach {key table} [list blocks $block_power groups $group_power flicker $group_flicker] {
        set densities [dict create]
        foreach name [lsort [dict keys $table]] {
            dict set densities $name [expr {sqrt([dict get $table $name]) / $transimpedance}]
        }
        dict set result $key $densities
    }
    return $result
}
