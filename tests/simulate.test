package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. bench readout.tcl]

set ::env(SIGNOFF_DIR) [makeDirectory simulate_runs]

# Each deck is run by the real ngspice, so the messages are its own.
proc run_deck {name lines} {
    catch {readout::simulate $name [join $lines \n]} result
    return $result
}

set good {"* divider" "r1 a b 1k" "r2 b 0 1k" "v1 a 0 1" ".control" "op" "let middle = v(b)" "print middle" ".endc"}

# CLEAN RUN
test simulate-clean {a clean deck returns its value} -body {
    set found [run_deck clean $good]
    expr {abs([dict get $found middle] - 0.5) < 1e-6}
} -result 1

# ERRORS THAT VOID A RUN
test simulate-bad-alter {an alter of a missing device stops the bench} -body {
    run_deck bad_alter [linsert $good 5 "alter creferense 1p"]
} -match glob -result {*no such device or model name creferense*}

test simulate-bad-command {an unknown command stops the bench} -body {
    run_deck bad_command [linsert $good 5 "foo bar"]
} -match glob -result {*no such command*}

test simulate-dropped-line {a device line that ngspice drops stops the bench} -body {
    run_deck dropped_line [linsert $good 4 "c2 a"]
} -match glob -result {*is not a valid capacitor*}

test simulate-undefined-parameter {an undefined parameter stops the bench} -body {
    run_deck undefined [lreplace $good 1 1 "r1 a b {rr}"]
} -match glob -result {*ngspice*}

test simulate-subcircuit-ports {a subcircuit with too few ports stops the bench} -body {
    run_deck few_ports [linsert $good 4 ".subckt pair a b c" "r1 a b 1k" "r2 b c 1k" ".ends" "x1 a 0 pair"]
} -match glob -result {*ngspice*}

test simulate-missing-value {a value that ngspice did not print stops the bench} -body {
    catch {measure::pick [run_deck clean_again $good] edge} message
    set message
} -result {ngspice printed no value for edge}

cleanupTests
