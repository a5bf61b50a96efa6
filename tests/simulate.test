package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. bench readout.tcl]

set ::env(SIGNOFF_DIR) [makeDirectory simulate_runs]

# Each deck is run by the real ngspice, so the messages are its own.
proc run_deck {name} {
    set handle [open [file join [file dirname [info script]] cases $name.sp]]
    set text [read $handle]
    close $handle
    catch {readout::simulate $name $text} result
    return $result
}

# CLEAN RUN
test simulate-clean {a clean deck returns its value} -body {
    set found [run_deck divider]
    expr {abs([dict get $found middle] - 0.5) < 1e-6}
} -result 1

# SINE PHASE
# An RC of 45 degrees at 5 MHz: the transient at the sine's rising zero
# crossing and a quarter period later must match the AC phasor's projection.
test simulate-sine-phase {the sampled level from the AC phasor matches the transient} -body {
    set found [run_deck sine_phase]
    set phasor [measure::pick $found out_re out_im]
    list [expr {abs([measure::sample_level 0.0 $phasor 0.5 0.0 200e-9] - [dict get $found at_crossing]) < 2e-3}] \
         [expr {abs([measure::sample_level 0.0 $phasor 0.5 50e-9 200e-9] - [dict get $found at_quarter]) < 2e-3}] \
         [expr {[dict get $found at_crossing] < -0.1}]
} -result {1 1 1}

# ERRORS THAT VOID A RUN
test simulate-bad-alter {an alter of a missing device stops the bench} -body {
    run_deck bad_alter
} -match glob -result {*no such device or model name creferense*}

test simulate-bad-command {an unknown command stops the bench} -body {
    run_deck bad_command
} -match glob -result {*no such command*}

test simulate-dropped-line {a device line that ngspice drops stops the bench} -body {
    run_deck dropped_line
} -match glob -result {*is not a valid capacitor*}

test simulate-undefined-parameter {an undefined parameter stops the bench} -body {
    run_deck undefined_parameter
} -match glob -result {*ngspice*}

test simulate-subcircuit-ports {a subcircuit with too few ports stops the bench} -body {
    run_deck few_ports
} -match glob -result {*ngspice*}

test simulate-missing-value {a value that ngspice did not print stops the bench} -body {
    catch {measure::pick [run_deck divider] edge} message
    set message
} -result {ngspice printed no value for edge}

cleanupTests
