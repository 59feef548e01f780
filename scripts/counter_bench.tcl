#!/usr/bin/env tclsh
# The counter's testbench on the real-number model and its reset test, both in Icarus.

namespace eval counter_bench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# Reads one 'name = count' line from a log. The figure must stand exactly once and be a
# whole number, so a garbled or repeated line never reads as a pass.
proc counter_bench::figure {text name} {
    set lines [regexp -all -inline -line "^\\s*$name\\s*=.*\$" $text]
    if {[llength $lines] == 0} {
        error "the log has no figure '$name'"
    }
    if {[llength $lines] > 1} {
        error "the log has [llength $lines] lines for '$name'"
    }
    set line [string trim [lindex $lines 0]]
    if {![regexp "^$name\\s*=\\s*(\\d+)\$" $line -> value]} {
        error "cannot read '$line'"
    }
    return [scan $value %d]
}

proc counter_bench::read_log {path name} {
    if {![file isfile $path]} {
        error "log $path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return [figure $text $name]
}

# vvp exits 0 after $error and after running out of events, so the log must also hold no
# FATAL or ERROR line and must end with the bench's own $finish.
proc counter_bench::check_log {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set bad [regexp -all -inline -line {^(?:FATAL|ERROR|Error|VVP error).*$} $text]
    if {[llength $bad] > 0} {
        error "[lindex $bad 0] (see $path)"
    }
    if {![regexp -line {\$finish called} $text]} {
        error "the simulation stopped before its end (see $path)"
    }
}

# Compiles one testbench with the counter and runs it; returns the path of its log.
proc counter_bench::simulate {work name sources} {
    variable root
    set image [file join $work $name.vvp]
    set log [file join $work $name.log]
    set here [pwd]
    cd $root
    set compile_log [file join $work $name.compile.log]
    set status [catch {exec iverilog -g2012 -I model -o $image {*}$sources >& $compile_log} message]
    cd $here
    if {$status} {
        error "iverilog failed on $name: $message (see $compile_log)"
    }
    set started [clock seconds]
    set status [catch {exec vvp -n $image >& $log} message]
    puts stderr "$name took [expr {[clock seconds] - $started}] s, log in $log"
    if {$status} {
        error "vvp failed on $name: $message (see $log)"
    }
    check_log $log
    return $log
}

proc counter_bench::run {} {
    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
        error "SIGNOFF_DIR is not set; run this bench through signoff"
    }
    set work [file normalize $::env(SIGNOFF_DIR)]
    file mkdir $work

    set bench [simulate $work counter_tb {model/counter_tb.sv model/ladder_model.sv rtl/counter.sv}]
    set reset [simulate $work counter_reset_tb {model/counter_reset_tb.sv rtl/counter.sv}]

    set failures [read_log $bench failures]
    set unknown [read_log $reset unknown_outputs]

    set channel [open $bench]
    foreach line [split [read $channel] \n] {
        if {[string match "failed check:*" $line]} { puts stderr $line }
    }
    close $channel

    puts "failures = $failures"
    puts "unknown_outputs = $unknown"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch counter_bench::run message]} {
        puts stderr "counter_bench: $message"
        exit 1
    }
}
