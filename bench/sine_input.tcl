source [file join [file dirname [file normalize [info script]]] readout.tcl]

# SINE PIN IMPEDANCES
# Each pin's voltage over the current that its 50 ohm source delivers, at
# both ends of the array, with C0 of 4.15 pF and the motional branch in. sine
# feeds drive_n and sine_n drive_p; the figures of sine_n carry an n_ prefix.
readout::main {
    set c0 4.15e-12
    set source 50.0
    set pin 0.5                             ;# wanted at the pin, V peak
    set frequencies {5e6 9.88e6}
    set worst_emf 0.0

    foreach code {0 127} {
        set lines {}
        foreach frequency $frequencies {
            set label [string map {. p} [format %g [expr {$frequency / 1e6}]]]
            lappend lines "ac lin 1 $frequency $frequency"
            foreach {node prefix} {sine {} sine_n n_} {
                lappend lines \
                    "let z = v($node) / (-i(v$node))" \
                    "let ${prefix}re_$label = real(z)" \
                    "let ${prefix}im_$label = imag(z)" \
                    "print ${prefix}re_$label ${prefix}im_$label"
            }
        }
        set text [join [list [readout::head "sine pin impedances at code $code"] \
            [readout::fixture $c0 9.88e6] [readout::bits $code] "vclock clk 0 0" \
            ".control" {*}$lines ".endc"] \n]
        set found [readout::simulate sine_$code $text]

        foreach frequency $frequencies {
            set label [string map {. p} [format %g [expr {$frequency / 1e6}]]]
            foreach {node prefix} {sine {} sine_n n_} {
                lassign [measure::pick $found ${prefix}re_$label ${prefix}im_$label] re im
                if {$re <= 0.0} {
                    error "the $node pin reads $re ohm at [expr {$frequency / 1e6}] MHz, code $code, and takes no power"
                }
                set magnitude [expr {hypot($re, $im)}]
                set emf [measure::source_amplitude $pin [list $re $im] $source]
                set worst_emf [expr {max($worst_emf, $emf)}]
                readout::report ${prefix}re_${label}mhz_code${code}_ohm $re
                readout::report ${prefix}mag_${label}mhz_code${code}_ohm $magnitude
                readout::report ${prefix}host_${label}mhz_code${code}_mv [expr {$emf * 1e3}]
            }
        }
    }
    readout::report host_mv [expr {$worst_emf * 1e3}]
}
