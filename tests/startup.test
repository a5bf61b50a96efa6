package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. bench readout.tcl]

set ::env(SIGNOFF_DIR) [makeDirectory startup_runs]
set cases [file join [file dirname [file normalize [info script]]] cases]

# Each case deck includes the bench's own measurement, made absolute here
# since the run is in the test folder. The real ngspice runs it.
proc run_case {name} {
    global cases
    set handle [open [file join $cases startup_$name.sp]]
    set text [read $handle]
    close $handle
    regsub -all -line {^\.include\s+(\S+)\s*$} $text ".include \"[file normalize [file join $cases \\1]]\"" text
    regsub {\.end\s*$} $text {} text
    catch {readout::simulate startup_$name $text} result
    return $result
}

proc printed {name} {
    set handle [open [file join $::env(SIGNOFF_DIR) startup_$name.log]]
    set text [read $handle]
    close $handle
    regexp -line {^\s*time_us\s*=} $text
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# KNOWN ANSWERS
# The supply reaches 90% at 9.0 us in every case.
test startup-known {20 uA reached at 14 us reads 20 uA and 4.8 us} -body {
    set found [run_case known]
    list [near [dict get $found ibias_ua] 20.0 0.01] [near [dict get $found time_us] 4.8 0.05]
} -result {1 1}

test startup-early {a current up before the supply keeps its negative time} -body {
    set found [run_case early]
    list [near [dict get $found ibias_ua] 10.0 0.01] [near [dict get $found time_us] -3.2 0.05]
} -result {1 1}

test startup-dip {a current that dips and recovers is timed from its last rise} -body {
    near [dict get [run_case dip] time_us] 12.73 0.05
} -result 1

test startup-low {a bias that ends at 6 uA has started and gets a time} -body {
    set found [run_case low]
    list [near [dict get $found ibias_ua] 6.0 0.01] [near [dict get $found time_us] 4.8 0.05]
} -result {1 1}

# A BIAS THAT HAS NOT STARTED
test startup-never {2.8 pA after the ramp fails and prints no time} -body {
    list [string match {*error: the bias ended at 2.8E-06 uA, under the 5 uA*} [run_case never]] [printed never]
} -result {1 0}

test startup-weak {a bias that ends at 4 uA fails and prints no time} -body {
    list [string match {*error: the bias ended at 4 uA*} [run_case weak]] [printed weak]
} -result {1 0}

# BAD INPUTS
test startup-reversed {a current of the wrong sign fails} -body {
    list [string match {*error: the bias ended at -20 uA*} [run_case reversed]] [printed reversed]
} -result {1 0}

test startup-missing {a deck without vmeas fails} -body {
    list [string match {*ngspice reported*no such vector*} [run_case missing]] [printed missing]
} -result {1 0}

cleanupTests
