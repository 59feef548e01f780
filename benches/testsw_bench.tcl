#!/usr/bin/env tclsh
# The test switches and the INT4/INT5 oscillator at code 14: the decks benches/testsw_loop.sp (the
# loop as the tester starts it, 44 us) and benches/testsw_linear.sp (a copy with a small kick,
# for the linear frequency, and the switches' Ron, 9 us), run one after the other.
#
# The two loops once sat in one deck, so the limiter's fast edges in one set the time steps of
# both for 44 us. Apart, each takes the steps of its own waveform, and the small copy stops once
# its four periods are measured. The loops never shared anything but the supply and test, which
# are the same in both decks.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches bench_lib.tcl]

set folder [bench::setting SIGNOFF_DIR]
set header [bench::setting SIGNOFF_HEADER]
set netlist [bench::setting SIGNOFF_NETLIST]

proc run_deck {name} {
    global root folder header netlist
    lassign [bench::deck_parts [file join $root benches $name.sp] $header] circuit control
    bench::simulate $folder $name "[bench::deck_top "* $name" $header $netlist]
$circuit
$control
.end"
}

set loop [run_deck testsw_loop]
set linear [run_deck testsw_linear]

set figures {}
foreach name {f_loop_mhz f_start_mhz amp_side_v startup_us} {
    dict set figures $name [bench::figure $loop $name]
}
foreach name {ron_r4_ohm ron_rt_ohm ron_f5_ohm ron_r4_pct ron_rt_pct vcm_v f_linear_mhz small_peak_v} {
    dict set figures $name [bench::figure $linear $name]
}
# the limiter's pull: the loop's frequency against the linear one
dict set figures pull_pct [expr {100.0 * ([dict get $figures f_loop_mhz] / [dict get $figures f_linear_mhz] - 1)}]
dict for {name value} $figures {
    puts [format "%s = %.6g" $name $value]
}
