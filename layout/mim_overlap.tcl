drc off
units microns

# Magic counts the metal 4 over metal 3 inside a MIM's own capm as wiring, on
# top of the kit's model, which already holds the whole capacitor. Each MIM
# size of the array is extracted alone here, as the array is, and the wiring
# between its own plates is written to build/layout/mim_overlap.txt.
set sizes {4.03 2.0}                    ;# the array's unit and centring cell
source [file join [file dirname [file normalize [info script]]] .. bench measure.tcl]
set folder [file normalize build/layout/overlap]
file mkdir $folder
cd $folder

set lines {}
foreach size $sizes {
    set name lone_[string map {. _} $size]
    load $name -force
    units default
    set unit [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $size l $size]
    units microns
    load $name
    getcell $unit child 0 0 parent 0 0
    flatten ${name}_flat
    load ${name}_flat
    select top cell
    extract do local
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    extract no resistance
    extract all
    ext2spice -o ${name}.spice

    # the device's two plates, then the wiring between them
    set handle [open ${name}.spice]
    set text [read $handle]
    close $handle
    if {![regexp -line {^X\S*\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1\s} $text -> top bottom]} {
        error "no MIM device in ${name}.spice"
    }
    set own 0.0
    foreach {line a b amount} [regexp -all -inline -line {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)} $text] {
        if {[lsort [list $a $b]] eq [lsort [list $top $bottom]]} {
            set own [expr {$own + [measure::spice_number $amount]}]
        }
    }
    if {$own <= 0.0} {
        error "no wiring between the plates of the $size um MIM"
    }
    lappend lines [format "%s %s %.6g" $size $size $own]
}

set handle [open [file join $folder .. mim_overlap.txt] w]
puts $handle "# w l capacitance (F): Magic's wiring between a lone MIM's own plates"
puts $handle [join $lines \n]
close $handle
puts "mim_overlap: [join $lines {, }]"
quit -noprompt
