source [file join [file dirname [file normalize [info script]]] readout.tcl]
source [file join [file dirname [file normalize [info script]]] noise_groups.tcl]

# INPUT NOISE BY BLOCK AND DEVICE GROUP
# The noise bench's own circuit and balance, with its control block replaced
# by the same noise point written out device by device. The noise run leaves
# its spectrum plot current, which is the one written.
readout::main {
    set deck [readout::block_deck noise]
    if {![regsub {\n\.control\n.*\n\.endc} $deck {} circuit]} {
        error "bench/noise.sp has no control block to replace"
    }
    set text [join [list $circuit \
        ".control" \
        "alter vsine acmag = 0" \
        "alter iin acmag = 1" \
        "noise v(xdut.tia_out) iin lin 1 9.88meg 9.88meg 1" \
        "set filetype=ascii" \
        "write devices.raw all" \
        "let in_pa = inoise_spectrum * 1e12" \
        "print in_pa" \
        ".endc"] \n]
    set found [readout::simulate noise_breakdown $text]
    set path [file join [readout::setting SIGNOFF_DIR] devices.raw]
    set handle [open $path]
    set raw [read $handle]
    close $handle
    set result [noise_groups::breakdown [noise_groups::read_raw $raw]]
    set total [expr {[dict get $result total] * 1e12}]
    set printed [lindex [measure::pick $found in_pa] 0]
    if {abs($total / $printed - 1.0) > 1e-6} {
        error "the written noise plot holds $total pA/rtHz where ngspice printed $printed"
    }
    readout::report code [lindex [measure::pick $found code] 0]
    readout::report in_pa $total
    dict for {block value} [dict get $result blocks] {
        readout::report ${block}_pa [expr {$value * 1e12}]
    }
    dict for {group value} [dict get $result groups] {
        if {[string first . $group] < 0} {
            continue
        }
        set name [string map {. _} $group]
        readout::report ${name}_pa [expr {$value * 1e12}]
        readout::report ${name}_flicker_pa [expr {[dict get $result flicker $group] * 1e12}]
    }
}
