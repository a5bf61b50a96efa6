package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]

proc make_cal {args} {
    global root
    catch {exec make -s -C $root cal {*}$args 2>@1} output options
    list [dict get $options -code] $output
}

# BAD INPUTS
test cal-unknown-corner {an unknown corner stops with the list of corners} -body {
    lassign [make_cal CORNER=nocorner] code output
    list $code [string match "*unknown CORNER 'nocorner'*tt ss ss_cold ff*" $output]
} -result {1 1}

test cal-garbled-c0 {a garbled C0 stops with a clear error} -body {
    lassign [make_cal C0=4.1.5p CORNER=tt] code output
    string match "*error: C0 = 4.1.5p is not a capacitance*" $output
} -result 1

test model-unknown-corner {make model and make sweep stop on an unknown corner before any run} -body {
    set results {}
    foreach target {model sweep} {
        catch {exec make -s -C $root $target CORNER=nocorner 2>@1} output options
        lappend results [dict get $options -code] [string match "*make $target: unknown CORNER 'nocorner'*tt ss ss_cold ff*" $output]
    }
    set results
} -result {1 1 1 1}

# IN RANGE
# The search ends at 40 on the extracted array through drive_n's gain of
# 27/25, and two steps either way are allowed for changes in the drivers.
test cal-in-range {a calibration at tt with C0 of 4.15 pF ends near code 40 with sat clear} -body {
    lassign [make_cal C0=4.15p CORNER=tt] code output
    set line [lsearch -inline -regexp [split $output \n] {^cal tt c0=4\.15p: }]
    list $code [regexp {\mcode=(\d+)\M} $line -> found] \
         [expr {[info exists found] && $found >= 38 && $found <= 42}] [regexp {\msat=0\M} $line]
} -result {0 1 1 1}

# A FAILED RUN AFTER A GOOD ONE
# Every file of the last good calibration (cal-in-range's run at tt) with its
# size and time, read through the link that make cal keeps.
proc calibration_files {folder} {
    set files {}
    foreach path [lsort [exec find -L $folder -type f]] {
        lappend files [string range $path [string length $folder] end] [file size $path] [file mtime $path]
    }
    return $files
}

test cal-garbled-keeps-last {a garbled C0 after a good run leaves that run's folder as it was} -body {
    set folder [file join $root build cal tt]
    set deck [file join $folder spec cal tt_c0_4.15p calibration.sp]
    if {![file exists $deck]} {
        error "no good calibration at tt with C0 of 4.15 pF in $folder"
    }
    set before [calibration_files $folder]
    lassign [make_cal C0=abc CORNER=tt] code output
    list $code [string match "*error: C0 = abc is not a capacitance*" $output] \
         [file exists $deck] [string equal $before [calibration_files $folder]]
} -result {1 1 1 1}

# OUT OF RANGE
test cal-above-range {a C0 above the array finishes and reports sat} -body {
    lassign [make_cal C0=9p CORNER=tt] code output
    list [regexp {sat=1\M} $output] [regexp {code=127\M} $output]
} -result {1 1}

cleanupTests
