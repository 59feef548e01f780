#!/usr/bin/env tclsh
# The counter through the stock OpenROAD flow on ihp-sg13g2, with its route and slack figures.

namespace eval counter_flow {
    variable corners {slow fast}
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

proc counter_flow::read_report {path} {
    if {![file isfile $path]} {
        error "report $path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# The detailed router logs a count after every iteration; the last one is what it leaves.
proc counter_flow::route_violations {log} {
    set last ""
    foreach line [split [read_report $log] \n] {
        if {[string match *DRT-0199* $line]} { set last $line }
    }
    if {$last eq ""} {
        error "$log has no violation count of the detailed router"
    }
    if {![regexp {Number of violations = (\d+)\.\s*$} $last -> count]} {
        error "cannot read the violation count in '$last' of $log"
    }
    return $count
}

# Reads the end-format path tables of corner_slack.tcl into {corner {setup {...} hold {...}}}.
proc counter_flow::corner_slacks {report} {
    set slacks [dict create]
    set corner ""
    set check ""
    foreach line [split [read_report $report] \n] {
        if {[regexp {^Corner: (\S+)\s*$} $line -> corner]} {
            set check ""
            dict set slacks $corner [dict create setup {} hold {}]
            continue
        }
        if {[regexp {^max_delay/setup group } $line]} {
            set check setup
            continue
        }
        if {[regexp {^min_delay/hold group } $line]} {
            set check hold
            continue
        }
        if {![regexp {\((MET|VIOLATED)\)} $line]} { continue }
        if {$corner eq "" || $check eq ""} {
            error "path '$line' of $report stands under no corner or check"
        }
        if {![regexp {\s(-?\d+(\.\d+)?) \((MET|VIOLATED)\)\s*$} $line -> slack]} {
            error "cannot read the slack in '$line' of $report"
        }
        dict with slacks $corner { lappend $check $slack }
    }
    return $slacks
}

# Worst slack of one check over the corners; each corner must report it.
proc counter_flow::worst_slack {report check} {
    variable corners
    set slacks [corner_slacks $report]
    set worst ""
    foreach corner $corners {
        if {![dict exists $slacks $corner]} {
            error "$report has no $corner corner"
        }
        set values [dict get $slacks $corner $check]
        if {[llength $values] == 0} {
            error "$report has no $check path at the $corner corner"
        }
        foreach value $values {
            if {$worst eq "" || $value < $worst} { set worst $value }
        }
    }
    return $worst
}

proc counter_flow::run {} {
    variable root
    foreach name {SIGNOFF_DIR FLOW_HOME} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set"
        }
    }
    set work [file join [file normalize $::env(SIGNOFF_DIR)] orfs]

    # A stale run folder would let make skip steps.
    file delete -force $work
    file mkdir $work
    set log [file join $work flow.log]

    set started [clock seconds]
    set status [catch {
        exec make -C $::env(FLOW_HOME) \
            DESIGN_CONFIG=[file join $root flow counter config.mk] \
            WORK_HOME=$work NUM_CORES=2 finish >& $log
    } message]
    puts stderr "flow took [expr {[clock seconds] - $started}] s, log in $log"
    if {$status} {
        set channel [open $log]
        set lines [split [string trimright [read $channel]] \n]
        close $channel
        puts stderr [join [lrange $lines end-30 end] \n]
        error "the flow failed: $message"
    }

    set logs [file join $work logs ihp-sg13g2 counter base]
    set reports [file join $work reports ihp-sg13g2 counter base]
    set corner_report [file join $reports 6_corner_slack.rpt]

    set violations [route_violations [file join $logs 5_2_route.log]]
    set setup [worst_slack $corner_report setup]
    set hold [worst_slack $corner_report hold]

    puts "route_violations = $violations"
    puts [format "setup_slack_ns = %.3f" $setup]
    puts [format "hold_slack_ns = %.3f" $hold]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch counter_flow::run message]} {
        puts stderr "counter_flow: $message"
        exit 1
    }
}
