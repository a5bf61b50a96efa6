set flow_dir [file dirname [file normalize [info script]]]
source [file join $flow_dir report.tcl]

proc read_text {path} {
    if {![file exists $path]} {
        error "the flow wrote no [file tail $path]"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# RUN FOLDER
if {$argc == 1} {
    set work [file normalize [lindex $argv 0]]
} elseif {$argc == 0 && [info exists env(SIGNOFF_DIR)]} {
    set work [file normalize $env(SIGNOFF_DIR)]
} else {
    puts stderr "usage: tclsh flow/run.tcl FOLDER, or with SIGNOFF_DIR set"
    exit 2
}
if {![info exists env(FLOW_HOME)] || ![file exists [file join $env(FLOW_HOME) Makefile]]} {
    puts stderr "flow: FLOW_HOME does not hold OpenROAD-flow-scripts"
    exit 1
}

# The stock flow does not see edits to config.mk, so every run starts afresh.
foreach folder {logs objects reports results} {
    file delete -force [file join $work $folder]
}
file mkdir $work
cd $work

# STOCK FLOW
set cores 2
set log [file join $work flow.log]
set start [clock seconds]
set failed [catch {
    exec make -f [file join $env(FLOW_HOME) Makefile] DESIGN_CONFIG=[file join $flow_dir config.mk] \
        WORK_HOME=$work NUM_CORES=$cores >& $log
}]
set seconds [expr {[clock seconds] - $start}]
if {$failed} {
    puts stderr "flow: the OpenROAD flow failed after $seconds s; the end of $log:"
    puts stderr [exec tail -n 20 $log]
    exit 1
}

# FIGURES
set stage sky130hd/sar_cal/base
if {[catch {
    set slack_text [read_text [file join $work reports $stage 6_corner_slack.rpt]]
    set route_text [read_text [file join $work logs $stage 5_2_route.json]]
    set figures [list route_violations [flow_report::route_violations $route_text]]
    foreach corner {slow fast} {
        foreach check {setup hold} {
            set slack [flow_report::worst_slack $slack_text $corner $check]
            lappend figures ${check}_slack_${corner}_ns [format %.3f $slack]
        }
    }
} message]} {
    puts stderr "flow: $message"
    exit 1
}

puts "flow: $seconds s on $cores cores in $work"
foreach {name value} $figures {
    puts "$name = $value"
}
