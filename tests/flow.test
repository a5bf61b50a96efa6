package require tcltest
namespace import ::tcltest::*
set folder [file dirname [file normalize [info script]]]
source [file join $folder .. flow report.tcl]

proc case_text {name} {
    set channel [open [file join $::folder cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

set slack_report [case_text corner_slack.rpt]
set route_metrics [case_text route_metrics.json]

# Row, group and section lines of the excerpt, for reordering.
set slow_worst_row {busy$_DFFE_NN0P_/RESET_B (sky130_fd_sc_hd__dfrtn_1)   20.400    1.029   19.371 (MET)}
set slow_other_row {sat$_DFFE_NN0P_/RESET_B (sky130_fd_sc_hd__dfrtn_1)   20.400    0.988   19.412 (MET)}
set hold_worst_row {code[0]$_DFFE_NN0P_/D (sky130_fd_sc_hd__dfrtn_1)  100.361  100.559    0.198 (MET)}
set hold_other_row {trial[1]$_DFFE_NN0P_/D (sky130_fd_sc_hd__dfrtn_1)  100.368  100.571    0.203 (MET)}

# The section of one title, from its rule of '=' to the next.
proc section_text {text title} {
    set start [string last "=====" $text [string first $title $text]]
    set start [string last "\n" $text $start]
    set end [string first "\n=====" $text [string first $title $text]]
    if {$end < 0} {
        set end [string length $text]
    }
    return [string range $text $start [expr {$end - 1}]]
}

proc without_section {text title} {
    string map [list [section_text $text $title] ""] $text
}

# SLACK
test slack-known {each corner and check reads its own worst slack} -body {
    lmap {corner check} {slow setup slow hold fast setup fast hold} {
        flow_report::worst_slack $slack_report $corner $check
    }
} -result {19.371 0.822 19.731 0.198}

test slack-section-order {fast sections ahead of slow ones read the same} -body {
    set slow [section_text $slack_report "finish slow setup endpoints"][section_text $slack_report "finish slow hold endpoints"]
    set fast [section_text $slack_report "finish fast setup endpoints"][section_text $slack_report "finish fast hold endpoints"]
    set text $fast$slow
    lmap {corner check} {slow setup slow hold fast setup fast hold} {
        flow_report::worst_slack $text $corner $check
    }
} -result {19.371 0.822 19.731 0.198}

test slack-rows-both-orders {the worst row counts first or last} -body {
    set swapped [string map [list $slow_worst_row $slow_other_row $slow_other_row $slow_worst_row \
        $hold_worst_row $hold_other_row $hold_other_row $hold_worst_row] $slack_report]
    list [flow_report::worst_slack $slack_report slow setup] [flow_report::worst_slack $swapped slow setup] \
         [flow_report::worst_slack $slack_report fast hold] [flow_report::worst_slack $swapped fast hold]
} -result {19.371 19.371 0.198 0.198}

test slack-groups-both-orders {the worst group counts first or last} -body {
    set lower [string map {47.778 12.500 {150.344  102.566} {150.344  137.844}} $slack_report]
    set section [section_text $lower "finish slow setup endpoints"]
    set delay_start [string first "\nmax_delay/setup group path delay" $section]
    set clock_start [string first "\nmax_delay/setup group clk" $section]
    set first_group [string range $section $delay_start [expr {$clock_start - 1}]]
    set second_group [string range $section $clock_start end]
    set reordered [string map [list $first_group$second_group "$second_group\n$first_group"] $lower]
    list [flow_report::worst_slack $slack_report slow setup] [flow_report::worst_slack $lower slow setup] \
         [flow_report::worst_slack $reordered slow setup]
} -result {19.371 12.5 12.5}

test slack-negative {a violated slack keeps its sign} -body {
    set text [string map {{100.559    0.198 (MET)} {100.163   -0.198 (VIOLATED)}} $slack_report]
    flow_report::worst_slack $text fast hold
} -result -0.198

test slack-missing-section {a missing section is an error} -body {
    flow_report::worst_slack [without_section $slack_report "finish fast hold endpoints"] fast hold
} -returnCodes error -match glob -result {*no section 'finish fast hold endpoints'*}

test slack-garbled-row {a garbled row is an error} -body {
    flow_report::worst_slack [string map {{101.623    0.822} {101.623    0.8.22}} $slack_report] slow hold
} -returnCodes error -match glob -result {*cannot read line*}

test slack-garbled-group {a garbled group line is an error} -body {
    flow_report::worst_slack [string map {{min_delay/hold group clk} {min_delay/hold grp clk}} $slack_report] slow hold
} -returnCodes error -match glob -result {*cannot read line*}

test slack-swapped-table {a hold table under a setup title is an error} -body {
    set text [string map {{finish slow setup endpoints} {finish slow hold endpoints} {finish slow hold endpoints} {finish slow setup endpoints}} $slack_report]
    flow_report::worst_slack $text slow setup
} -returnCodes error -match glob -result {*holds a min_delay/hold group*}

test slack-verdict {a negative slack marked met is an error} -body {
    flow_report::worst_slack [string map {{0.198 (MET)} {-0.198 (MET)}} $slack_report] fast hold
} -returnCodes error -match glob -result {*is marked MET*}

test slack-rounded-violation {a violation printed as zero slack is an error} -body {
    flow_report::worst_slack [string map {{0.198 (MET)} {-0.000 (VIOLATED)}} $slack_report] fast hold
} -returnCodes error -match glob -result {*is marked VIOLATED*}

test slack-no-paths {a table with no paths is an error} -body {
    set section [section_text $slack_report "finish fast hold endpoints"]
    set empty "\n==========================================================================\nfinish fast hold endpoints\n--------------------------------------------------------------------------\nNo paths found.\n"
    flow_report::worst_slack [string map [list $section $empty] $slack_report] fast hold
} -returnCodes error -match glob -result {*has no paths*}

test slack-no-rows {a table without rows is an error} -body {
    set text [string map [list "$hold_worst_row\n" "" "$hold_other_row\n" ""] $slack_report]
    flow_report::worst_slack $text fast hold
} -returnCodes error -match glob -result {*lists no endpoint*}

test slack-twice {a section written twice is an error} -body {
    set section [section_text $slack_report "finish slow hold endpoints"]
    flow_report::worst_slack $slack_report$section slow hold
} -returnCodes error -match glob -result {*appears twice*}

# ROUTING
test route-known {DRC errors and antenna nets add up, iterations aside} -body {
    flow_report::route_violations $route_metrics
} -result 5

test route-repeated-both-orders {a repeated key counts at its largest} -body {
    set line {    "detailedroute__antenna__violating__nets": 2,}
    set later [string map [list $line "$line\n    \"detailedroute__antenna__violating__nets\": 7,"] $route_metrics]
    set earlier [string map [list $line "    \"detailedroute__antenna__violating__nets\": 7,\n$line"] $route_metrics]
    list [flow_report::route_violations $later] [flow_report::route_violations $earlier]
} -result {10 10}

test route-clean {a clean route reads zero} -body {
    flow_report::route_violations [string map {{"detailedroute__route__drc_errors": 3} {"detailedroute__route__drc_errors": 0} {"detailedroute__antenna__violating__nets": 2} {"detailedroute__antenna__violating__nets": 0}} $route_metrics]
} -result 0

test route-missing {a missing count is an error} -body {
    flow_report::route_violations [string map {{"detailedroute__route__drc_errors": 3,} {}} $route_metrics]
} -returnCodes error -match glob -result {*no detailedroute__route__drc_errors*}

test route-garbled {a garbled count is an error} -body {
    flow_report::route_violations [string map {{"detailedroute__route__drc_errors": 3,} {"detailedroute__route__drc_errors": 3x,}} $route_metrics]
} -returnCodes error -match glob -result {*not a count: 3x*}

test route-unknown {the flow's -1 for a count it did not take is an error} -body {
    flow_report::route_violations [string map {{"detailedroute__antenna__violating__nets": 2} {"detailedroute__antenna__violating__nets": -1}} $route_metrics]
} -returnCodes error -match glob -result {*not a count: -1*}

cleanupTests
