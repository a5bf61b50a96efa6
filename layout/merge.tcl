if {[llength $argv] != 2 && [llength $argv] != 4} {
    puts stderr "usage: tclsh layout/merge.tcl EXTRACTED MERGED \[OVERLAP WITHOUT_OVERLAP\]"
    exit 2
}
lassign $argv extracted target overlap_file without_target

proc value {text} {
    array set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {[regexp -nocase {^([-+0-9.eE]+)([fpnum]?)$} $text -> number suffix] && [string is double -strict $number]} {
        if {$suffix eq ""} {return [expr {double($number)}]}
        return [expr {$number * $scale([string tolower $suffix])}]
    }
    error "not a number: $text"
}

proc parameter {parameters name line} {
    if {![dict exists $parameters $name]} {
        error "no $name in: $line"
    }
    return [dict get $parameters $name]
}

# READ
set handle [open $extracted]
set lines {}
foreach line [split [read $handle] \n] {
    if {[string match "+*" $line] && [llength $lines]} {
        lset lines end "[lindex $lines end] [string range $line 1 end]"
    } else {
        lappend lines $line
    }
}
close $handle

set header {}
set footer {}
set transistors [dict create]
set capacitors [dict create]
set wiring [dict create]
set order {}
set dropped 0

foreach line $lines {
    set words [regexp -all -inline {\S+} $line]
    if {[llength $words] == 0 || [string match "\\**" $line]} continue
    set first [string tolower [lindex $words 0]]
    if {$first eq ".subckt"} {
        set header $line
        continue
    }
    if {$first eq ".ends" || $first eq ".end"} {
        lappend footer $line
        continue
    }

    # wiring capacitance, summed over each pair of nets
    if {[string match c* $first]} {
        if {[llength $words] != 4} {
            error "unexpected capacitor: $line"
        }
        lassign $words name a b amount
        if {$a eq $b} continue
        set pair [lsort [list $a $b]]
        set held [expr {[dict exists $wiring $pair] ? [dict get $wiring $pair] : 0.0}]
        dict set wiring $pair [expr {$held + [value $amount]}]
        continue
    }

    if {![string match x* $first]} {
        error "unexpected line: $line"
    }
    set parameters [dict create]
    set nodes {}
    foreach word [lrange $words 1 end] {
        if {[regexp {^([^=]+)=(.+)$} $word -> key text]} {
            dict set parameters [string tolower $key] $text
        } else {
            lappend nodes $word
        }
    }
    set model [lindex $nodes end]
    set nodes [lrange $nodes 0 end-1]

    # MIM units in parallel become one device of m units
    if {[string match *cap_mim* $model]} {
        if {[llength $nodes] != 2} {
            error "unexpected capacitor: $line"
        }
        lassign $nodes top bottom
        if {$top eq $bottom} {
            incr dropped
            continue
        }
        set key [list $model $top $bottom [parameter $parameters w $line] [parameter $parameters l $line]]
        dict incr capacitors $key
        continue
    }

    # Fingers in parallel become one device of m fingers, each with its own
    # width and its mean junctions, so the model sees the drawn width and the
    # mismatch the drawn area. Drain and source are swapped freely, as in any
    # parallel merge.
    if {[llength $nodes] != 4} {
        error "unexpected device: $line"
    }
    lassign $nodes drain gate source bulk
    set width [value [parameter $parameters w $line]]
    set key [list $model $gate $bulk [lsort [list $drain $source]] [parameter $parameters l $line] $width]
    if {![dict exists $transistors $key]} {
        lappend order $key
        dict set transistors $key [dict create drain $drain source $source ad 0.0 as 0.0 pd 0.0 ps 0.0 count 0]
    }
    set merged [dict get $transistors $key]
    foreach name {ad as pd ps} {
        dict set merged $name [expr {[dict get $merged $name] + [value [parameter $parameters $name $line]]}]
    }
    dict incr merged count
    dict set transistors $key $merged
}

if {$header eq ""} {
    error "no .subckt in $extracted"
}

# OWN OVERLAP OF EACH MIM SIZE
# Lines "w l capacitance" from the lone units' extraction: the wiring that
# Magic counts between a unit's own plates, on top of the kit's MIM model.
proc read_overlap {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set overlap [dict create]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string match "#*" [lindex $words 0]]} continue
        if {[llength $words] != 3} {
            error "$path: expected 'w l capacitance', got '$line'"
        }
        lassign $words width length amount
        set amount [value $amount]
        if {$amount <= 0.0} {
            error "$path: overlap of $amount F for $width x $length is not positive"
        }
        dict set overlap [list [value $width] [value $length]] $amount
    }
    if {[dict size $overlap] == 0} {
        error "$path holds no overlap"
    }
    return $overlap
}

# The wiring between each MIM's plates less its units' own overlap.
proc without_overlap {wiring capacitors overlap} {
    dict for {key count} $capacitors {
        lassign $key model top bottom width length
        set size [list [value $width] [value $length]]
        if {![dict exists $overlap $size]} {
            error "no own overlap for a $width x $length MIM"
        }
        set pair [lsort [list $top $bottom]]
        set own [expr {$count * [dict get $overlap $size]}]
        set held [expr {[dict exists $wiring $pair] ? [dict get $wiring $pair] : 0.0}]
        if {$held < $own} {
            error [format "the wiring from %s to %s holds %.4g fF, less than the %.4g fF of its %d units' own overlap" \
                $top $bottom [expr {$held * 1e15}] [expr {$own * 1e15}] $count]
        }
        dict set wiring $pair [expr {$held - $own}]
    }
    return $wiring
}

# WRITE
proc write_netlist {target name title header transistors order capacitors wiring footer} {
    set out [open $target w]
    puts $out "* $name, $title"
    puts $out [join [lreplace [regexp -all -inline {\S+} $header] 1 1 $name]]
    set index 0
    foreach key $order {
        lassign $key model gate bulk pair length width
        set merged [dict get $transistors $key]
        set count [dict get $merged count]
        puts $out [format "X%d %s %s %s %s %s w=%.4g l=%s ad=%.4g as=%.4g pd=%.4g ps=%.4g m=%d mult=%d" \
            $index [dict get $merged drain] $gate [dict get $merged source] $bulk $model $width $length \
            [expr {[dict get $merged ad] / $count}] [expr {[dict get $merged as] / $count}] \
            [expr {[dict get $merged pd] / $count}] [expr {[dict get $merged ps] / $count}] $count $count]
        incr index
    }
    dict for {key count} $capacitors {
        lassign $key model top bottom width length
        puts $out [format "X%d %s %s %s w=%s l=%s mf=%d m=%d mult=%d" $index $top $bottom $model $width $length $count $count $count]
        incr index
    }
    set total 0.0
    set number 0
    dict for {pair amount} $wiring {
        lassign $pair a b
        puts $out [format "Cw%d %s %s %.5g" $number $a $b $amount]
        set total [expr {$total + $amount}]
        incr number
    }
    foreach line $footer {
        puts $out $line
    }
    close $out
    return [list $number $total]
}

# The reading without the overlap is formed before either file is written, so
# that a failure leaves neither.
set name [lindex [regexp -all -inline {\S+} $header] 1]
if {$overlap_file ne ""} {
    set reduced [without_overlap $wiring $capacitors [read_overlap $overlap_file]]
}
lassign [write_netlist $target $name "merged from the extraction" $header $transistors $order $capacitors $wiring $footer] number total
puts [format "%s: %d transistors, %d capacitors, %d wiring capacitors (%.1f fF), %d shorted dummies dropped" \
    $target [dict size $transistors] [dict size $capacitors] $number [expr {$total * 1e15}] $dropped]
if {$overlap_file ne ""} {
    lassign [write_netlist $without_target ${name}_no_overlap "merged, without the wiring inside each MIM's own plates" \
        $header $transistors $order $capacitors $reduced $footer] number reduced_total
    puts [format "%s: the same with %.1f fF of the units' own overlap removed" \
        $without_target [expr {($total - $reduced_total) * 1e15}]]
}
