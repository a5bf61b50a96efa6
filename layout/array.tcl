drc off
load array -force
units microns

# DRAWING HELPERS
proc on_grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc draw_rect {layer x1 y1 x2 y2} {
    box values [on_grid [expr {min($x1, $x2)}]] [on_grid [expr {min($y1, $y2)}]] \
        [on_grid [expr {max($x1, $x2)}]] [on_grid [expr {max($y1, $y2)}]]
    paint $layer
}

# A contact with its two metals. The metals reach past the contact by the
# margins given (x and y), which Magic's rules ask for in one direction.
array set contact_metals {
    via1 {metal1 metal2}
    via2 {metal2 metal3}
    via3 {metal3 metal4}
    via4 {metal4 metal5}
}

proc draw_via {layer x y {width 0.4} {height 0.4} {lower {0.05 0}} {upper {0.05 0.05}}} {
    global contact_metals
    foreach metal $contact_metals($layer) margin [list $lower $upper] {
        lassign $margin mx my
        draw_rect $metal [expr {$x - $width / 2 - $mx}] [expr {$y - $height / 2 - $my}] \
            [expr {$x + $width / 2 + $mx}] [expr {$y + $height / 2 + $my}]
    }
    draw_rect $layer [expr {$x - $width / 2}] [expr {$y - $height / 2}] \
        [expr {$x + $width / 2}] [expr {$y + $height / 2}]
}

proc place_cell {cell x y} {
    getcell $cell child 0 0 parent [on_grid $x] [on_grid $y]
}

proc port_label {name layer x1 y1 x2 y2 index} {
    draw_rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# The kit's generators expect Magic's default units.
proc generate {args} {
    units default
    set cell [magic::gencell_makecell {*}$args]
    units microns
    return $cell
}

# UNIT CAPACITORS
set unit_size 4.03
set unit [generate sky130::sky130_fd_pr__cap_mim_m3_1 w $unit_size l $unit_size]
set centre_size 2.0
set centre_unit [generate sky130::sky130_fd_pr__cap_mim_m3_1 w $centre_size l $centre_size]

# The centring cell is placed with its left edge, and so its top-plate landing,
# where a unit's is. Its contact strip and its bottom-plate drop then sit
# 2.03 um further left than a unit's.
set centre_shift [expr {($unit_size - $centre_size) / 2}]

# The bottom plate reaches 2.945 um either side of a unit's origin, and its
# contact strip sits on the right. The pitch keeps every capacitor 1.34 um
# from its neighbours' bottom plates (capm.11).
set pitch_x 7.4
set pitch_y 5.6

# Via4 may not sit on the capacitor's own top contacts, so the top plate
# reaches out to a landing on its left, over nothing but its own plate edge.
set landing_x -3.3
set grid 16

# Bits in a common-centroid pattern. Each unit of the inner 14 x 14 pairs with
# its mirror through the centre. The two central pairs hold b1 and b0, the
# latter sharing its pair with a fixed unit, and three pairs on the edge are
# spares on vss; the rest go out in bit-reversed order, so every bit spreads
# over the whole array. The spares keep every active unit's neighbours alike
# while the fixed part holds 63 units, which keeps the bottom of the range
# under 3.0 pF at ss with the wiring.
proc reversed {value bits} {
    set result 0
    for {set i 0} {$i < $bits} {incr i} {
        set result [expr {($result << 1) | (($value >> $i) & 1)}]
    }
    return $result
}

set pairs {}
for {set row 0} {$row < 7} {incr row} {
    for {set column 0} {$column < 14} {incr column} {
        if {($row == 6 && $column == 6) || ($row == 6 && $column == 7)} continue
        if {$row == 0 && $column in {0 6 13}} continue
        lappend pairs [list [reversed [llength $pairs] 7] $row $column]
    }
}
set order [lsort -integer -index 0 $pairs]
set groups {b6 32 b5 16 b4 8 b3 4 b2 2 fixed 31}
set next 0
foreach {net count} $groups {
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $order $next] key row column
        set owner([expr {$row + 1}],[expr {$column + 1}]) $net
        set owner([expr {14 - $row}],[expr {14 - $column}]) $net
        incr next
    }
}
set owner(7,8) b1
set owner(8,7) b1
set owner(7,7) b0
set owner(8,8) fixed
set spares {1 1 0 1  14 14 15 14  1 14 0 14  14 1 15 1  1 7 0 7  14 8 15 8}
foreach {row column ring_row ring_column} $spares {
    set owner($row,$column) spare
}

# Track places under each inner column, in this order. The vss track keeps
# b0's track off the fixed part's, which carries drv_n.
set track_nets {fixed vss b0 b1 b2 b3 b4 b5 b6}
set track_pitch 0.6

proc column_x {column} {
    global pitch_x
    return [expr {$column * $pitch_x}]
}

proc row_y {row} {
    global pitch_y
    return [expr {$row * $pitch_y}]
}

# PLACEMENT
for {set row 0} {$row < $grid} {incr row} {
    for {set column 0} {$column < $grid} {incr column} {
        set x [column_x $column]
        set y [row_y $row]
        if {$row == 0 && $column == 0} {
            place_cell $centre_unit [expr {$x - $centre_shift}] $y
            continue
        }
        place_cell $unit $x $y
        if {[info exists owner($row,$column)]} continue

        # dummy: top plate shorted to its own bottom-plate strip
        draw_rect metal4 [expr {$x + 1.0}] [expr {$y - 0.4}] [expr {$x + 2.5}] [expr {$y + 0.4}]
    }
}

# DUMMY RING
# The dummies' bottom plates join in metal 3 and go to vss.
set ring {}
for {set column 0} {$column < $grid} {incr column} {
    lappend ring [list 0 $column] [list [expr {$grid - 1}] $column]
}
for {set row 1} {$row < $grid - 1} {incr row} {
    lappend ring [list $row 0] [list $row [expr {$grid - 1}]]
}
foreach place $ring {
    lassign $place row column
    set x [column_x $column]
    set y [row_y $row]
    if {$column + 1 < $grid && ($row == 0 || $row == $grid - 1) && !($row == 0 && $column == 0)} {
        draw_rect metal3 [expr {$x + 2.9}] [expr {$y - 2.215}] [expr {[column_x [expr {$column + 1}]] - 2.9}] [expr {$y + 2.215}]
    }
    if {$row + 1 < $grid && ($column == 0 || $column == $grid - 1) && !($row == 0 && $column == 0)} {
        draw_rect metal3 [expr {$x - 2.945}] [expr {$y + 2.2}] [expr {$x + 2.945}] [expr {[row_y [expr {$row + 1}]] - 2.2}]
    }
}

# spares to the ring
foreach {row column ring_row ring_column} $spares {
    set x [column_x $column]
    draw_rect metal3 [expr {$x - 2.945}] [expr {[row_y [expr {min($row, $ring_row)}]] + 2.2}] \
        [expr {$x + 2.945}] [expr {[row_y [expr {max($row, $ring_row)}]] - 2.2}]
}

# ROW GAP SHIELDS
# Between the rows the bottom-plate tracks see the edges of the top plates, so
# a metal 2 strip on vss covers every gap.
for {set row 0} {$row < $grid - 2} {incr row} {
    set low [expr {[row_y $row] + 2.015}]
    set high [expr {[row_y [expr {$row + 1}]] - 2.015}]
    draw_rect metal2 [column_x 0] $low [column_x [expr {$grid - 1}]] $high
    set middle [expr {($low + $high) / 2}]
    if {$row > 0} {
        draw_via via2 [column_x 0] $middle
    }
    draw_via via2 [column_x [expr {$grid - 1}]] $middle
}

# TOP PLATES
# Every unit's top plate goes up through via4 to a metal 5 strap over its
# column, and the straps meet in a bus north of the ring. Only the top net uses
# metal 5, and no bottom-plate route runs north of the array.
proc landing {x y} {
    global landing_x
    draw_rect metal4 [expr {$x + $landing_x - 0.7}] [expr {$y - 0.75}] [expr {$x - 2.4}] [expr {$y + 0.75}]
    draw_via via4 [expr {$x + $landing_x}] $y 1.18 1.18 {0.06 0.06} {0.06 0.06}
}

set north_y [expr {[row_y [expr {$grid - 1}]] + 4.5}]
for {set column 1} {$column < $grid - 1} {incr column} {
    set x [expr {[column_x $column] + $landing_x}]
    set south [expr {[row_y 1] - 0.8}]
    if {$column == 1} {
        set south [expr {[row_y 0] - 0.8}]
    }
    draw_rect metal5 [expr {$x - 0.8}] $south [expr {$x + 0.8}] [expr {$north_y + 3.0}]
    for {set row 1} {$row < $grid - 1} {incr row} {
        landing [column_x $column] [row_y $row]
    }
}
set top_west [expr {[column_x 1] + $landing_x - 0.8}]
set top_east [expr {[column_x [expr {$grid - 2}]] + $landing_x + 0.8}]
port_label top metal5 $top_west $north_y $top_east [expr {$north_y + 3.0}] 5

# centring cell, reached from the strap of column 1
landing [column_x 0] [row_y 0]
draw_rect metal5 [expr {[column_x 0] + $landing_x - 0.8}] [expr {[row_y 0] - 0.8}] \
    [expr {[column_x 1] + $landing_x}] [expr {[row_y 0] + 0.8}]

# BOTTOM-PLATE TRACKS
# A column carries a metal 1 track for each net with units under its plates,
# from the net's bus up to its last unit there, and the plates above shield
# the tracks from the top net. The vss track runs beside the fixed track and
# meets the metal 2 shields in the row gaps. Via2 may not sit under a
# capacitor (capm.8), so each plate drops beside it, right of the capacitor,
# and a metal 2 stub crosses to its track.
set bus_nets {fixed b6 b5 b4 b3 b2 b1 b0 centre}
set bus_pitch 1.6
set bus_top [expr {[row_y 0] - 4.0}]
foreach net $bus_nets {
    set bus_y($net) [expr {$bus_top - [lsearch $bus_nets $net] * $bus_pitch}]
}
set bus_bottom [expr {$bus_y(centre) - 0.4}]
set drop_x 2.0

proc bus_stack {x y} {
    draw_via via1 $x $y 0.26 0.26 {0 0.05} {0.05 0.05}
    draw_via via2 $x $y
}

for {set column 1} {$column < $grid - 1} {incr column} {
    # last row of each net in this column
    array unset last
    for {set row 1} {$row < $grid - 1} {incr row} {
        set last($owner($row,$column)) $row
    }
    foreach net $track_nets {
        set x [expr {[column_x $column] + ([lsearch $track_nets $net] - 4) * $track_pitch}]
        set track_x($column,$net) $x
    }
    foreach net [array names last] {
        if {$net eq "spare"} continue
        set x $track_x($column,$net)
        draw_rect metal1 [expr {$x - 0.15}] [expr {$bus_y($net) - 0.2}] [expr {$x + 0.15}] [expr {[row_y $last($net)] + 0.3}]
        bus_stack $x $bus_y($net)
    }
    if {[info exists last(fixed)]} {
        set x $track_x($column,vss)
        draw_rect metal1 [expr {$x - 0.15}] [expr {$bus_y(fixed) - 0.2}] [expr {$x + 0.15}] [expr {[row_y $last(fixed)] + 0.3}]
        for {set row 0} {$row < $last(fixed)} {incr row} {
            draw_via via1 $x [expr {([row_y $row] + [row_y [expr {$row + 1}]]) / 2}] 0.26 0.26 {0 0.05} {0.05 0.05}
        }
    }
    for {set row 1} {$row < $grid - 1} {incr row} {
        set net $owner($row,$column)
        if {$net eq "spare"} continue
        set x [column_x $column]
        set y [row_y $row]
        draw_via via2 [expr {$x + $drop_x}] $y
        draw_rect metal2 $track_x($column,$net) [expr {$y - 0.2}] [expr {$x + $drop_x}] [expr {$y + 0.2}]
        draw_via via1 $track_x($column,$net) $y 0.26 0.26 {0 0.05} {0.05 0}
    }
}
set x [expr {[column_x 0] + $drop_x - 2 * $centre_shift}]
draw_via via2 $x [row_y 0]
draw_via via1 $x [row_y 0] 0.26 0.26 {0 0.05} {0.05 0.05}
draw_rect metal1 [expr {$x - 0.15}] [expr {$bus_y(centre) - 0.2}] [expr {$x + 0.15}] [row_y 0]
bus_stack $x $bus_y(centre)

# SWITCH CELLS
# Device kinds: name, model, length, pitch of the fingers, offset of the gate pads.
array set model {
    n_lvt {sky130_fd_pr__nfet_01v8_lvt 0.15 0.48 0.275}
    p_lvt {sky130_fd_pr__pfet_01v8_lvt 0.35 0.64 0.32}
    n {sky130_fd_pr__nfet_01v8 0.15 0.48 0.275}
    p {sky130_fd_pr__pfet_01v8 0.15 0.48 0.275}
}

# finger width and count of a total width: full fingers of `finger` um, or one
# finger of the total when it is smaller
proc fingers {total finger} {
    if {$total <= $finger} {
        return [list $total 1]
    }
    return [list $finger [expr {int(round($total / $finger))}]]
}

# Lines of a cell, as offsets from its left edge. Gates come in from the left
# lane, sources, drains and taps go out to the right lane.
set left_lines {bp bn b}
set right_lines {bot drv_n vcm bn bp vdd vss}
set line_pitch 0.8

proc line_x {lane net} {
    global left_lines right_lines line_pitch cell_left cell_right
    if {$lane eq "left"} {
        return [expr {$cell_left + 0.4 + [lsearch $left_lines $net] * $line_pitch}]
    }
    return [expr {$cell_right + 0.4 + [lsearch $right_lines $net] * $line_pitch}]
}

# Places one device with its center at (x, y) and wires its gate, its two sets
# of strips and its guard ring to the lines of the cell.
proc place_device {kind width finger x y gate even odd} {
    global model
    lassign $model($kind) name length pitch pad
    lassign [fingers $width $finger] fw nf
    global generated
    set key "$name $fw $length $nf"
    if {![info exists generated($key)]} {
        set generated($key) [generate sky130::$name w $fw l $length nf $nf guard 1 viagl 0 viagr 100]
    }
    set cell $generated($key)
    place_cell $cell $x $y

    # gate pads in a top and a bottom row
    set top {}
    set bottom {}
    for {set k 0} {$k < $nf} {incr k} {
        set fx [expr {$x + ($k - ($nf - 1) / 2.0) * $pitch}]
        if {$length > 0.2 || $nf == 1 || $k % 2 == 1} {lappend top $fx}
        if {$length > 0.2 || $nf == 1 || $k % 2 == 0} {lappend bottom $fx}
    }
    foreach pads [list $top $bottom] side {1 -1} {
        if {[llength $pads] == 0} continue
        set py [expr {$y + $side * ($fw / 2.0 + $pad)}]
        set first [lindex $pads 0]
        set last [lindex $pads end]
        draw_rect metal1 [expr {$first - 0.4}] [expr {$py - 0.115}] [expr {$last + 0.145}] [expr {$py + 0.115}]
        draw_via via1 [expr {$first - 0.2}] $py 0.26 0.26 {0.04 0} {0.04 0}
        set to [line_x left $gate]
        draw_rect metal2 [expr {$to - 0.2}] [expr {$py - 0.13}] [expr {$first - 0.2}] [expr {$py + 0.13}]
        draw_via via2 $to $py
    }

    # strips: even ones on the upper strap, odd ones on the lower
    foreach net [list $even $odd] parity {0 1} side {1 -1} {
        set sy [expr {$y + $side * ($fw / 2.0 - 0.2)}]
        set first [expr {$x + ($parity - $nf / 2.0) * $pitch}]
        set to [line_x right $net]
        draw_rect metal2 [expr {$first - 0.13}] [expr {$sy - 0.17}] [expr {$to + 0.2}] [expr {$sy + 0.17}]
        for {set i $parity} {$i <= $nf} {incr i 2} {
            draw_via via1 [expr {$x + ($i - $nf / 2.0) * $pitch}] $sy 0.26 0.26 {0 0.04} {0.04 0}
        }
        draw_via via2 $to $sy
    }

    # guard ring to vss or vdd, at the bottom pad row where no strap of the same
    # line comes close
    set ring_x [expr {$x + $nf * $pitch / 2.0 + 0.145 + 0.425}]
    set ty [expr {$y - $fw / 2.0 - $pad - 0.1}]
    set body [expr {[string index $kind 0] eq "n" ? "vss" : "vdd"}]
    set to [line_x right $body]
    draw_via via1 $ring_x $ty 0.26 0.26 {0 0.04} {0.04 0}
    draw_rect metal2 [expr {$ring_x - 0.13}] [expr {$ty - 0.13}] [expr {$to + 0.2}] [expr {$ty + 0.13}]
    draw_via via2 $to $ty
    return $cell
}

# Weights and widths of each cell, as in the schematic.
set cells {
    centre 1 3 6 1 2 1 2 1 2
    b0 1 3 6 1 2 1 2 1 2
    b1 2 6 12 1 2 1 2 1 2
    b2 4 12 24 1.5 3 1.5 3 1 2
    b3 8 24 48 3 6 3 6 1 2
    b4 16 48 96 6 12 6 12 2 4
    b5 32 96 192 12 24 12 24 4 8
    b6 64 192 384 24 48 24 48 8 16
}

set row_top [expr {$bus_bottom - 4.0}]
set gap 1.4
set cursor [expr {[column_x 0] - 2.945}]
set rail_nets {drv_n vcm vdd vss}
set lowest $row_top

foreach {net weight wn wp wvn wvp first_n first_p second_n second_p} $cells {
    set stack [list \
        [list p_lvt $wp 6 bn drv_n bot] \
        [list n_lvt $wn 3 bp drv_n bot] \
        [list p_lvt $wvp 6 bp vcm bot] \
        [list n_lvt $wvn 3 bn vcm bot] \
        [list p $second_p 4 bn vdd bp] \
        [list n $second_n 2 bn vss bp] \
        [list p $first_p 6 b vdd bn] \
        [list n $first_n 3 b vss bn]]

    # widest device of the cell
    set widest 0
    foreach entry $stack {
        lassign $entry kind width finger
        lassign $model($kind) name length pitch
        lassign [fingers $width $finger] fw nf
        set widest [expr {max($widest, $nf * $pitch + 3.4)}]
    }
    set cell_left $cursor
    set device_left [expr {$cell_left + 2.8}]
    set cell_right [expr {$device_left + $widest + 0.6}]

    # devices top down, each left-aligned
    set y $row_top
    set gaps {}
    foreach entry $stack {
        lassign $entry kind width finger gate even odd
        lassign $model($kind) name length pitch
        lassign [fingers $width $finger] fw nf
        set half_height [expr {$fw / 2.0 + 1.2}]
        set half_width [expr {$nf * $pitch / 2.0 + 1.2}]
        set center_y [expr {$y - $half_height}]
        place_device $kind $width $finger [expr {$device_left + $half_width}] $center_y $gate $even $odd
        set y [expr {$center_y - $half_height - $gap}]
        lappend gaps [expr {$y + $gap / 2.0}]
    }
    set cell_bottom [expr {$y + $gap}]
    set lowest [expr {min($lowest, $cell_bottom)}]

    # joins between the lanes, in the gaps below the first two devices
    foreach jumper {bn bp} gap_y [lrange $gaps 0 1] {
        draw_rect metal2 [expr {[line_x left $jumper] - 0.2}] [expr {$gap_y - 0.2}] [expr {[line_x right $jumper] + 0.2}] [expr {$gap_y + 0.2}]
        draw_via via2 [line_x left $jumper] $gap_y
        draw_via via2 [line_x right $jumper] $gap_y
    }

    set lines($net) [list $cell_left $cell_right $cell_bottom]
    set cursor [expr {$cell_right + 0.4 + [llength $right_lines] * $line_pitch + 1.0}]
}

# RAILS
set rail_top [expr {$lowest - 2.0}]
foreach rail $rail_nets {
    set rail_y($rail) [expr {$rail_top - 1.0 - [lsearch $rail_nets $rail] * 3.0}]
}
set west [expr {[column_x 0] - 2.945 - 4.0}]
set east [expr {max($cursor, [column_x [expr {$grid - 1}]] + 2.945) + 4.0}]
set port_bottom [expr {$rail_y(vss) - 3.0}]

foreach {net weight wn wp wvn wvp first_n first_p second_n second_p} $cells {
    lassign $lines($net) cell_left cell_right cell_bottom
    foreach line $left_lines {
        set x [line_x left $line]
        set bottom [expr {$line eq "b" ? $port_bottom : $cell_bottom}]
        draw_rect metal3 [expr {$x - 0.2}] $bottom [expr {$x + 0.2}] $row_top
    }
    foreach line $right_lines {
        set x [line_x right $line]
        set bottom $cell_bottom
        if {[info exists rail_y($line)]} {
            set bottom [expr {$rail_y($line) - 0.2}]
            draw_via via3 $x $rail_y($line)
        }
        set top [expr {$line eq "bot" ? $row_top + 1.0 : $row_top}]
        draw_rect metal3 [expr {$x - 0.2}] $bottom [expr {$x + 0.2}] $top
    }

    # bottom plate: metal 4 from the cell up to the bus
    set x [line_x right bot]
    draw_via via3 $x [expr {$row_top + 0.8}]
    draw_rect metal4 [expr {$x - 0.2}] [expr {$row_top + 0.6}] [expr {$x + 0.2}] [expr {$bus_y($net) + 0.2}]
    draw_via via3 $x $bus_y($net)

    # bit input
    set x [line_x left b]
    port_label $net metal3 [expr {$x - 0.2}] $port_bottom [expr {$x + 0.2}] [expr {$port_bottom + 1.0}] \
        [expr {$net eq "centre" ? 13 : 6 + [string index $net 1]}]
}

# BUSES
foreach net $bus_nets {
    draw_rect metal3 $west [expr {$bus_y($net) - 0.4}] $east [expr {$bus_y($net) + 0.4}]
}

# fixed part to the drv_n rail at the west end
set x [expr {$west + 0.4}]
draw_via via3 $x $bus_y(fixed)
draw_rect metal4 [expr {$x - 0.3}] $rail_y(drv_n) [expr {$x + 0.3}] [expr {$bus_y(fixed) + 0.2}]

foreach rail $rail_nets index {4 3 1 2} {
    port_label $rail metal4 $west [expr {$rail_y($rail) - 1.0}] $east [expr {$rail_y($rail) + 1.0}] $index
}

# dummy ring to the vss rail at the east end, under the other rails in metal 3
set x [expr {$east - 0.6}]
set ring_y [row_y 0]
draw_rect metal3 [expr {[column_x [expr {$grid - 1}]] + 2.9}] [expr {$ring_y - 1.0}] [expr {$x + 0.3}] [expr {$ring_y + 1.0}]
draw_via via3 $x $ring_y
draw_rect metal4 [expr {$x - 0.3}] [expr {$bus_bottom - 1.0}] [expr {$x + 0.3}] $ring_y
draw_via via3 $x [expr {$bus_bottom - 0.8}]
draw_rect metal3 [expr {$x - 0.3}] $rail_y(vss) [expr {$x + 0.3}] [expr {$bus_bottom - 0.6}]
draw_via via3 $x $rail_y(vss)

# OUTPUT
select top cell
puts "array: [box values] um"
file mkdir build/layout
gds write build/layout/array.gds
quit -noprompt
