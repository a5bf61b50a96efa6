package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. bench readout.tcl]

set ::env(SIGNOFF_DIR) [makeDirectory balance_runs]
set cases [file join [file dirname [file normalize [info script]]] cases]

# Each case deck includes the noise and power benches' balance and a linear
# stand-in for the readout, made absolute here since the run is in the test
# folder. The real ngspice runs it.
proc run_case {name} {
    global cases
    set handle [open [file join $cases balance_$name.sp]]
    set text [read $handle]
    close $handle
    regsub -all -line {^\.include\s+(\S+)\s*$} $text ".include \"[file normalize [file join $cases \\1]]\"" text
    regsub {\.end\s*$} $text {} text
    catch {readout::simulate balance_$name $text} result
    return $result
}

proc printed {name} {
    set handle [open [file join $::env(SIGNOFF_DIR) balance_$name.log]]
    set text [read $handle]
    close $handle
    regexp -line {^\s*code\s*=} $text
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# KNOWN ANSWERS
# The stand-in's quadrature part is 31 codes' worth, so a balance taken from
# the input's magnitude rather than its projection misses by far.
test balance-known {a crossing at 43.3 gives code 43 on the bits and done high} -body {
    set found [run_case known]
    list [near [dict get $found balance_code] 43.3 0.01] [dict get $found code] \
         [dict get $found set_code] [dict get $found done_level]
} -result {1 43.0 43.0 1.8}

# Codes 43 and 84 have no bit in common, so every bit is seen set and clear.
test balance-floor {a crossing at 84.9 is floored to 84, not rounded} -body {
    set found [run_case floor]
    list [near [dict get $found balance_code] 84.9 0.01] [dict get $found code] [dict get $found set_code]
} -result {1 84.0 84.0}

# OUTSIDE THE ARRAY
test balance-below {a crossing below code 0 fails and sets no code} -body {
    list [string match {*error: the balance lies at code -5.2*outside the array's codes*} [run_case below]] [printed below]
} -result {1 0}

test balance-above {a crossing above code 127 fails and sets no code} -body {
    list [string match {*error: the balance lies at code 140.6*outside the array's codes*} [run_case above]] [printed above]
} -result {1 0}

# BAD INPUTS
test balance-still {an array that does not move the input fails} -body {
    list [string match {*error: the balance lies at code*} [run_case still]] [printed still]
} -result {1 0}

test balance-missing {a deck without the comparator's filtered inputs fails} -body {
    list [string match {*ngspice reported*} [run_case missing]] [printed missing]
} -result {1 0}

cleanupTests
