package require tcltest
namespace import ::tcltest::*
set folder [file dirname [file normalize [info script]]]
source [file join $folder .. bench noise_groups.tcl]

proc case_text {name} {
    set handle [open [file join $::folder cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

proc near {value expected} {
    expr {abs($value - $expected) <= 1e-6 * abs($expected)}
}

# KNOWN BREAKDOWN
# Output densities chosen so that the transimpedance is 10 kOhm and the
# powers add up to the 5 nV/rtHz total: the TIA mirror 3, its pair 2, a
# drive_p resistor 1 and 1 in its two parts, drive_p's mirror sqrt(6) and
# the bench's vcm resistor 2 (nV/rtHz).
test noise-known-groups {groups are the roots of summed powers over the transimpedance} -body {
    set result [noise_groups::breakdown [noise_groups::read_raw [case_text noise_known.txt]]]
    set groups [dict get $result groups]
    list [near [dict get $result transimpedance] 1e4] \
         [near [dict get $groups tia.mirror] 3e-13] \
         [near [dict get $groups tia.pair] 2e-13] \
         [near [dict get $groups drive_p.network] [expr {sqrt(2) * 1e-13}]] \
         [near [dict get $groups drive_p.mirror] [expr {sqrt(6) * 1e-13}]] \
         [near [dict get $groups bench] 2e-13]
} -result {1 1 1 1 1 1}

test noise-known-blocks {a block is the root of its groups' summed powers, not their sum} -body {
    set blocks [dict get [noise_groups::breakdown [noise_groups::read_raw [case_text noise_known.txt]]] blocks]
    list [near [dict get $blocks tia] [expr {sqrt(13) * 1e-13}]] \
         [near [dict get $blocks drive_p] [expr {sqrt(8) * 1e-13}]] \
         [lsort [dict keys $blocks]]
} -result {1 1 {bench drive_p tia}}

test noise-known-flicker {flicker is kept apart from each total} -body {
    set flicker [dict get [noise_groups::breakdown [noise_groups::read_raw [case_text noise_known.txt]]] flicker]
    list [near [dict get $flicker tia.mirror] 2e-13] [near [dict get $flicker tia.pair] 1e-13] \
         [near [dict get $flicker drive_p.mirror] 5e-14] [dict get $flicker drive_p.network]
} -result {1 1 1 0.0}

# GROUPS
test noise-group-paths {paths fall in their block and role} -body {
    lmap path {xdut.xtia.xm3 xdut.xtia.xm2 xdut.xtia.xrf xdut.xtia.xm7 xdut.xdrive_p.xrd1 xdut.xdrive_n.xamp.xm4
               xdut.xdrive_n.xamp.xm1 xdut.xdrive_p.xamp.xm7 xdut.xbias.xmn1 xdut.xarray.x33 rcm} {
        noise_groups::group $path
    }
} -result {tia.mirror tia.pair tia.feedback tia.other drive_p.network drive_n.mirror drive_n.pair drive_p.other bias array bench}

test noise-group-unknown-block {a device in no known block stops the reading} -body {
    noise_groups::group xdut.xfilter.xm1
} -returnCodes error -match glob -result {*lies in no known block*}

# REAL NGSPICE OUTPUT
# 1 kOhm and 3 kOhm in parallel at 27 C: each resistor's current noise
# sqrt(4kT/R), 4.07 and 2.35 pA/rtHz, reaches the node through 750 ohm.
test noise-ngspice-resistors {ngspice's own raw file reads into its two resistors} -body {
    set runs [makeDirectory noise_runs]
    file copy -force [file join $::folder cases noise_parallel.sp] $runs
    exec bash -c "cd '$runs' && ngspice -b noise_parallel.sp > noise_parallel.log 2>&1"
    set handle [open [file join $runs noise_parallel.raw]]
    set found [noise_groups::read_raw [read $handle]]
    close $handle
    set power [dict get [noise_groups::devices $found] power]
    set four_k_t [expr {4 * 1.380649e-23 * 300.15}]
    list [lsort [dict keys $power]] \
         [expr {abs(sqrt([dict get $power r1]) / 750.0 / sqrt($four_k_t / 1e3) - 1) < 1e-3}] \
         [expr {abs(sqrt([dict get $power r2]) / 750.0 / sqrt($four_k_t / 3e3) - 1) < 1e-3}]
} -result {{r1 r2} 1 1}

# GARBLED AND MISSING INPUT
test noise-missing-file-content {an empty file stops the reading} -body {
    noise_groups::read_raw ""
} -returnCodes error -match glob -result {*no variable list*}

test noise-decimal-comma {a value with a decimal comma stops the reading} -body {
    noise_groups::read_raw [string map {"\t2.000000000000000e-09\n\t1.000000000000000e-09" "\t2,000000000000000e-09\n\t1.000000000000000e-09"} [case_text noise_known.txt]]
} -returnCodes error -match glob -result {*unreadable value line*}

test noise-dropped-value {a missing value stops the reading} -body {
    set text [case_text noise_known.txt]
    set lines [split [string trimright $text] \n]
    noise_groups::read_raw [join [lrange $lines 0 end-1] \n]
} -returnCodes error -match glob -result {*18 values for 19 variables*}

test noise-two-points {a sweep of two frequencies is refused} -body {
    noise_groups::read_raw [string map {"No. Points: 1" "No. Points: 2"} [case_text noise_known.txt]]
} -returnCodes error -match glob -result {*2 points*}

test noise-unknown-generator {a generator of an unknown kind stops the reading} -body {
    noise_groups::devices [noise_groups::read_raw [string map {onoise_rcm_thermal onoise.q.xdut.xtia.q1} [case_text noise_known.txt]]]
} -returnCodes error -match glob -result {*unknown noise generator*}

test noise-missing-device {devices that do not add up to the total stop the reading} -body {
    noise_groups::devices [noise_groups::read_raw [string map {"onoise_rcm\t" "onoise_rcm_1overf\t"} [case_text noise_known.txt]]]
} -returnCodes error -match glob -result {*not the total*}

test noise-no-input-density {a plot without the input density is refused} -body {
    noise_groups::devices [noise_groups::read_raw [string map {inoise_spectrum onoise_rx} [case_text noise_known.txt]]]
} -returnCodes error -match glob -result {*no inoise_spectrum*}

cleanupTests
