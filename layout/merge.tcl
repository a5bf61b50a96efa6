if {[llength $argv] != 2} {
    puts stderr "usage: tclsh layout/merge.tcl EXTRACTED MERGED"
    exit 2
}
lassign $argv extracted target

proc value {text} {
    array set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {[regexp -nocase {^([-+0-9.eE]+)([fpnum]?)$} $text -> number suffix]} {
        if {$suffix eq ""} {return [expr {double($number)}]}
        return [expr {$number * $scale([string tolower $suffix])}]
    }
    error "not a number: $text"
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
        lassign $words name a b amount
        if {$a eq $b} continue
        set pair [lsort [list $a $b]]
        if {![dict exists $wiring $pair]} {
            dict set wiring $pair 0.0
        }
        dict set wiring $pair [expr {[dict get $wiring $pair] + [value $amount]}]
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

    # MIM units in parallel become one device with m units
    if {[string match *cap_mim* $model]} {
        lassign $nodes top bottom
        if {$top eq $bottom} {
            incr dropped
            continue
        }
        set key [list $model $top $bottom [dict get $parameters w] [dict get $parameters l]]
        dict incr capacitors $key
        continue
    }

    # Fingers in parallel become one device with the summed width and junctions.
    # Drain and source are swapped freely, as in any parallel merge.
    if {[llength $nodes] != 4} {
        error "unexpected device: $line"
    }
    lassign $nodes drain gate source bulk
    set key [list $model $gate $bulk [lsort [list $drain $source]] [dict get $parameters l]]
    if {![dict exists $transistors $key]} {
        lappend order $key
        dict set transistors $key [dict create drain $drain source $source w 0.0 ad 0.0 as 0.0 pd 0.0 ps 0.0 count 0]
    }
    set merged [dict get $transistors $key]
    foreach name {w ad as pd ps} {
        dict set merged $name [expr {[dict get $merged $name] + [value [dict get $parameters $name]]}]
    }
    dict incr merged count
    dict set transistors $key $merged
}

if {$header eq ""} {
    error "no .subckt in $extracted"
}

# WRITE
set out [open $target w]
puts $out "* [lindex [regexp -all -inline {\S+} $header] 1], merged from [file tail $extracted]"
puts $out $header
set index 0
foreach key $order {
    lassign $key model gate bulk pair length
    set merged [dict get $transistors $key]
    puts $out [format "X%d %s %s %s %s %s w=%.4g l=%s ad=%.4g as=%.4g pd=%.4g ps=%.4g" \
        $index [dict get $merged drain] $gate [dict get $merged source] $bulk $model \
        [dict get $merged w] $length [dict get $merged ad] [dict get $merged as] \
        [dict get $merged pd] [dict get $merged ps]]
    incr index
}
dict for {key count} $capacitors {
    lassign $key model top bottom width length
    puts $out [format "X%d %s %s %s w=%s l=%s mf=%d m=%d" $index $top $bottom $model $width $length $count $count]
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
puts [format "%s: %d transistors, %d capacitors, %d wiring capacitors (%.1f fF), %d shorted dummies dropped" \
    $target $index [dict size $capacitors] $number [expr {$total * 1e15}] $dropped]
