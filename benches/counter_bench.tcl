#!/usr/bin/env tclsh
# The counter's testbench on the real-number model and its reset test, both in Icarus.

namespace eval counter_bench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}
source [file join $counter_bench::root benches bench_lib.tcl]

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

proc counter_bench::run {} {
    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
        error "SIGNOFF_DIR is not set; run this bench through signoff"
    }
    set work [file normalize $::env(SIGNOFF_DIR)]
    file mkdir $work

    variable root
    set model [file join $root model]
    set counter [file join $root rtl counter.sv]
    set bench [bench::icarus $work counter_tb [list [file join $model counter_tb.sv] \
        [file join $model ladder_model.sv] $counter] [list $model]]
    set reset [bench::icarus $work counter_reset_tb [list [file join $model counter_reset_tb.sv] $counter]]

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
