source [file join [file dirname [file normalize [info script]]] readout.tcl]

# OFFSET COST
# What an offset at vref costs in residual, from the linear balance at 5 MHz
# and the calibration's clock: the balance at +10 and -10 mV against its move
# for 20 fF more C0. The array's mean step seen through drive_n follows too.
readout::main {
    set c0 [readout::capacitance SIGNOFF_C0]
    set rise 20e-15
    set offset 0.010
    set delay [dict get [readout::clock_delay $c0] delay]
    set balance [dict get [readout::static_balance $c0 $delay] balance]
    set raised [dict get [readout::static_balance [expr {$c0 + $rise}] $delay] balance]
    set plus [dict get [readout::static_balance $c0 $delay $offset] balance]
    set minus [dict get [readout::static_balance $c0 $delay [expr {-$offset}]] balance]
    set cost [measure::offset_cost $plus $minus [expr {$offset * 1e3}] $balance $raised [expr {$rise * 1e15}]]
    readout::report balance_code $balance
    readout::report balance_plus_code $plus
    readout::report balance_minus_code $minus
    readout::report step_ff [expr {$rise * 1e15 / ($raised - $balance)}]
    readout::report cost_signed_ff_per_mv $cost
    readout::report cost_ff_per_mv [expr {abs($cost)}]
}
