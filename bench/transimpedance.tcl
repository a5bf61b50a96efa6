source [file join [file dirname [file normalize [info script]]] readout.tcl]

# TIA TRANSIMPEDANCE FROM 1 TO 30 MHZ
# The tia bench's own circuit and loads, with its control block replaced by a
# sweep that is written to transimpedance.txt for the datasheet plot.
readout::main {
    set deck [readout::block_deck tia]
    if {![regsub {\n\.control\n.*\n\.endc} $deck {} circuit]} {
        error "bench/tia.sp has no control block to replace"
    }
    set text [join [list $circuit \
        ".control" \
        "save v(out)" \
        "ac dec 50 1e6 30e6" \
        "let zt_kohm = mag(v(out)) / 1000" \
        "wrdata transimpedance.txt zt_kohm" \
        "ac lin 1 9.88e6 9.88e6" \
        "let zt_kohm = mag(v(out)) / 1000" \
        "print zt_kohm" \
        ".endc"] \n]
    set found [readout::simulate transimpedance $text]
    readout::report zt_kohm [lindex [measure::pick $found zt_kohm] 0]
}
