drc off
units microns

# Two 10 um plates of metal 3 and metal 4, extracted as the array is, once
# bare and once with capm between them. Each writes NAME.spice here.
proc plates {name capm} {
    load $name -force
    box values 0 0 10 10
    paint metal3
    paint metal4
    if {$capm} {
        box values 1 1 9 9
        paint mimcap
    }
    box values 0 0 1 10
    label bottom c metal3
    port make 1
    box values 9 0 10 10
    label top c metal4
    port make 2
    extract do local
    ext2spice lvs
    ext2spice subcircuit top on
    ext2spice cthresh 0
    extract no resistance
    extract all
    ext2spice -o $name.spice
}

plates bare 0
plates capm 1
quit -noprompt
