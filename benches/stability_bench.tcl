#!/usr/bin/env tclsh
# Loop margins of the five integrators: the deck benches/stability.sp, run in two passes.
#
# Every ac command of ngspice solves the operating point anew. From the deck's nodesets direct
# Newton iteration fails on the whole filter, and gmin stepping took about 13 s of each of the
# deck's twelve sweeps at tt (the sweeps themselves under 2 s). So a first pass solves the
# operating point once, as the deck alone would, and writes every node voltage as a nodeset; the
# second pass is the deck itself with those nodesets in place of its own, and each of its sweeps
# starts at that point. A nodeset is only a first guess, released before the iteration ends, so
# every sweep still solves its own operating point to the deck's tolerances.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches bench_lib.tcl]

namespace eval stability {
    variable deck [file join $::root benches stability.sp]
}

# 'name = value' lines of ngspice's print of an operating point, as nodesets. Branch currents
# and the nodes that devices keep inside themselves (names with #) are no node voltages.
proc stability::nodesets {output} {
    set lines {}
    foreach {- name value} [regexp -all -inline -line {^(\S+) = (\S+)$} $output] {
        if {[string first # $name] >= 0 || ![string is double -strict $value]} { continue }
        lappend lines ".nodeset v($name)=$value"
    }
    if {[llength $lines] == 0} { bench::fail "the first pass printed no node voltage" }
    join $lines \n
}

set folder [bench::setting SIGNOFF_DIR]
set header [bench::setting SIGNOFF_HEADER]
set netlist [bench::setting SIGNOFF_NETLIST]
lassign [bench::deck_parts $stability::deck $header] circuit control

# first pass: the operating point alone, from the deck's own nodesets
set output [bench::simulate $folder operating_point "[bench::deck_top {* stability: operating point} $header $netlist]
$circuit
.control
set num_threads=1
set width=400
op
print all
.endc
.end"]
set file [open [file join $folder nodesets.spice] w]
puts $file [stability::nodesets $output]
close $file

# second pass: the deck's sweeps from that point
set own_nodesets {^\s*\.nodeset\s}
set circuit [join [lsearch -all -inline -not -regexp [split $circuit \n] $own_nodesets] \n]
set output [bench::simulate $folder sweeps "[bench::deck_top {* stability: loop sweeps} $header $netlist]
$circuit
.include nodesets.spice
$control
.end"]

# the deck's figures, as it prints them
set figures [regexp -all -inline -line {^\w+\s*=\s*\S+$} $output]
if {[llength $figures] == 0} { bench::fail "the sweeps printed no figure" }
foreach line $figures {
    regexp {^(\w+)\s*=\s*(\S+)$} $line -> name value
    if {![string is double -strict $value]} { bench::fail "the sweeps printed '$line'" }
    puts "$name = $value"
}
