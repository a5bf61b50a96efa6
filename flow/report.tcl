namespace eval flow_report {
    namespace export *
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

# SECTIONS

# Sections of an ORFS report as a dict of title and body lines. A section is a
# rule of '=', its title, a rule of '-' and the lines up to the next rule of '='.
proc flow_report::sections {text} {
    set found [dict create]
    set lines [split $text \n]
    set title ""
    for {set index 0} {$index < [llength $lines]} {incr index} {
        set line [lindex $lines $index]
        if {[regexp {^={10,}\s*$} $line]} {
            set title [string trim [lindex $lines [incr index]]]
            if {![regexp {^-{10,}\s*$} [lindex $lines [incr index]]]} {
                error "report section '$title' has no rule under its title"
            }
            if {[dict exists $found $title]} {
                error "report section '$title' appears twice"
            }
            dict set found $title {}
        } elseif {$title ne ""} {
            dict lappend found $title $line
        }
    }
    return $found
}

# SLACK

# The worst slack of one corner and check (setup or hold) in 6_corner_slack.rpt,
# over every path group of its endpoint tables.
proc flow_report::worst_slack {text corner check} {
    variable number
    if {![dict exists {setup max hold min} $check]} {
        error "unknown check '$check'"
    }
    set side [dict get {setup max hold min} $check]
    set title "finish $corner $check endpoints"
    set sections [sections $text]
    if {![dict exists $sections $title]} {
        error "the report has no section '$title'"
    }

    set worst ""
    set state outside
    foreach line [dict get $sections $title] {
        set trimmed [string trim $line]
        switch $state {
            outside {
                if {$trimmed eq ""} {
                    continue
                }
                if {[string match -nocase "no paths found*" $trimmed]} {
                    error "section '$title' has no paths"
                }
                if {![regexp {^(max|min)_delay/(setup|hold) group \S.*$} $trimmed -> found_side found_check]} {
                    error "section '$title': cannot read line '$trimmed'"
                }
                if {$found_side ne $side || $found_check ne $check} {
                    error "section '$title' holds a ${found_side}_delay/$found_check group"
                }
                set state heading
            }
            heading {
                if {[regexp {^-+$} $trimmed]} {
                    set state rows
                }
            }
            rows {
                if {$trimmed eq ""} {
                    set state outside
                    continue
                }
                if {![regexp "^\\S.*\\s($number)\\s+($number)\\s+($number)\\s+\\((MET|VIOLATED)\\)\$" $trimmed -> required actual slack verdict]} {
                    error "section '$title': cannot read line '$trimmed'"
                }
                # A violation can round to a printed slack of zero, which
                # would read as met.
                if {($verdict eq "MET" && $slack < 0) || ($verdict eq "VIOLATED" && $slack >= 0)} {
                    error "section '$title': slack $slack is marked $verdict"
                }
                if {$worst eq "" || $slack < $worst} {
                    set worst $slack
                }
            }
        }
    }
    if {$worst eq ""} {
        error "section '$title' lists no endpoint"
    }
    return [expr {double($worst)}]
}

# ROUTING

# Violations left by the detailed router in its metrics (5_2_route.json): DRC
# errors plus nets that break the antenna rule. A key written more than once
# counts at its largest.
proc flow_report::route_violations {text} {
    set keys {detailedroute__route__drc_errors detailedroute__antenna__violating__nets}
    set found [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*"([^"]+)"\s*:(.*)$} $line -> key value] || $key ni $keys} {
            continue
        }
        set value [string trim [string trimright $value ", \t"]]
        if {![string is entier -strict $value] || $value < 0} {
            error "route metric $key is not a count: $value"
        }
        if {![dict exists $found $key] || $value > [dict get $found $key]} {
            dict set found $key $value
        }
    }
    set total 0
    foreach key $keys {
        if {![dict exists $found $key]} {
            error "the route metrics have no $key"
        }
        incr total [dict get $found $key]
    }
    return $total
}
