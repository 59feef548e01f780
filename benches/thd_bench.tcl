#!/usr/bin/env tclsh
# THD of the filter at a fixed trim code for one tone: tclsh benches/thd_bench.tcl FREQUENCY AMPLITUDE

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches waveform.tcl]
source [file join $root benches bench_lib.tcl]

namespace eval thd {
    variable code 14
    variable settle 6e-6
    variable window 8e-6
    variable max_step 2.5e-9
    variable points_per_period 800
}

# Whole periods throughout: the settling time and the window are rounded up to whole periods,
# and the step divides the period, so the record's grid lands on both ends of the window.
proc thd::timing {frequency} {
    variable settle
    variable window
    variable max_step
    variable points_per_period
    set period [expr {1.0 / $frequency}]
    set start_periods [expr {int(ceil($settle / $period - 1e-9))}]
    set periods [expr {max(2, int(ceil($window / $period - 1e-9)))}]
    set points [expr {max($points_per_period, int(ceil($period / $max_step - 1e-9)))}]
    set step [expr {$period / $points}]
    list $step [expr {$start_periods * $period}] $periods [expr {($start_periods + $periods) * $period}]
}

proc thd::deck {header netlist frequency amplitude step stop} {
    variable code
    return "* thd bench: filter at code $code, [format %g $frequency] Hz, [format %g $amplitude] V peak
.include $header
.include $netlist
.include $::root/circuits/ladder.spice
.options method=gear reltol=1e-4
.param code=$code ttest=1 vkick=0 ripple=0 tramp=1u tone=$amplitude
.include $::root/benches/ip_frame.spice
.param tone_frequency=$frequency
.save v(voutp) v(voutn)

.control
set num_threads=1
op
tran $step $stop 0 $step
linearize v(voutp) v(voutn)
let tone = v(voutp) - v(voutn)
wrdata tone.txt tone
.endc
.end"
}

if {[llength $argv] != 2 || ![string is double -strict [lindex $argv 0]] || ![string is double -strict [lindex $argv 1]]} {
    bench::fail "usage: thd_bench.tcl FREQUENCY AMPLITUDE"
}
lassign $argv frequency amplitude

set folder [bench::setting SIGNOFF_DIR]
set header [bench::setting SIGNOFF_HEADER]
set netlist [bench::setting SIGNOFF_NETLIST]
cd $folder

lassign [thd::timing $frequency] step start periods stop
set output [bench::simulate $folder tone [thd::deck $header $netlist $frequency $amplitude $step $stop]]
if {[string match -nocase "*transient op*" $output]} {
    bench::fail "the operating point converged only through the transient fallback"
}
lassign [waveform::read tone.txt] times values
set thd_db [waveform::thd_db $times $values $frequency $start $periods]
set fundamental [waveform::harmonic $times $values $frequency 1 $start $periods]

foreach {name value} [list code $thd::code frequency_khz [expr {$frequency / 1e3}] amplitude_v $amplitude \
        step_ns [expr {$step * 1e9}] start_us [expr {$start * 1e6}] periods $periods \
        fundamental_v $fundamental gain_db [expr {20.0 * log10($fundamental / $amplitude)}] thd_db $thd_db] {
    puts [format "%s = %.6g" $name $value]
}
