#!/usr/bin/env tclsh
# Whole-circuit trim bench: count at 27 C and code 14, make trim, then the filter at the corner.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts trim.tcl]
source [file join $root benches waveform.tcl]
source [file join $root benches bench_lib.tcl]

namespace eval bench {
    variable test_rise 4e-6
    variable count_delay 20e-6
    variable window 100e-6
    variable target 2e6
    variable tone_frequency 500e3
    variable tone_amplitude 0.3
}

proc bench::deck_head {title header netlist} {
    return "$title
.include $header
.include $netlist
.include $::root/circuits/ladder.spice
.options method=gear reltol=1e-4"
}

# tester's clock, reset and start as a d_source file, one line per event in whole picoseconds
# The edges sit where analog sources with 1 ns edges would cross vdd / 2: the 10 MHz clock rises
# at 50.5 ns and every 100 ns after, rst_n at 1.0005 us, and start 0.5 ns after START.
proc bench::tester_file {path start stop} {
    set reset_ps 1000500
    set start_ps [expr {round($start * 1e12) + 500}]
    set stop_ps [expr {round($stop * 1e12)}]
    set times [list 0 $reset_ps $start_ps]
    for {set edge 50500} {$edge <= $stop_ps} {incr edge 50000} { lappend times $edge }
    set channel [open $path w]
    puts $channel "* time clock rst_n start"
    foreach time [lsort -integer -unique $times] {
        set clock [expr {$time >= 50500 && ($time - 50500) / 50000 % 2 == 0}]
        puts $channel [format "%de-12 %ds %ds %ds" $time $clock [expr {$time >= $reset_ps}] [expr {$time >= $start_ps}]]
    }
    close $channel
}

# test mode at 27 C: the loop, the comparator and the counter
proc bench::count_deck {header netlist} {
    variable test_rise
    variable count_delay
    variable window
    set start [expr {$test_rise + $count_delay}]
    set stop [expr {$start + $window + 2e-6}]
    tester_file tester.txt $start $stop
    return "[deck_head {* trim bench: count at 27 C and code 14} $header $netlist]
* KLU factors the matrix about seven times faster than ngspice's default solver here, which was
* a third of the deck's time. At tt it gave the same count and loop amplitude, time points within
* 0.01 % and the loop's last zero crossing within 0.1 ps. Its operating point passes through gmin
* stepping after a singular first matrix, to the same state. The filter deck keeps the default
* solver, since with KLU the 10 MHz mode's operating point after the reset settled in another state.
.options klu
.temp 27
.param code=14 ttest=$test_rise vkick=0.1 ripple=0 tramp=1u tone=0
.include $::root/benches/ip_frame.spice

* tester clock, reset and start as digital events, which set no analog breakpoints
atester \[clock rst_n start\] tester
.model tester d_source(input_file=\"tester.txt\")

* comparator into the counter in Icarus
acomp \[cmp_out\] \[comp\] comp_bridge
.model comp_bridge adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=0.1n fall_delay=0.1n)
* The counter's outputs are read only at the end. d_cosim cuts the analog step back to each
* new count unless the output delay covers the step, so the delay is longer than any step
* (ready still comes 1.9 us before the end).
acounter \[clock rst_n start comp\] \[ready c9 c8 c7 c6 c5 c4 c3 c2 c1 c0\] counter_model
.model counter_model d_cosim simulation=\"ivlng\" sim_args=\[\"counter.vvp\"\] delay=100n

.save v(voutp) v(voutn)

.control
set num_threads=1
* The frame's ripple source is zero here, but its 1 ns edges would still be breakpoints.
alter @vripple\[pulse\] = \[ 0 0 1 1n 1n 0.499u 1u \]
* Gear-2 slows a sampled oscillation by about (2/9) (2 pi f h)^2, and the count rests on the
* loop's phase 120 us after test rises. A 4 ns step (90 to 140 a period) keeps the loop within
* 0.9e-3 of a converged run at tt. rusage puts the time points and iterations in the log.
tran 5n $stop 0 4n
rusage all
let count = 0
let unknown = 0
let weight = 1
* the counter's digital nodes, each through a vector, since c\$bit followed by an index would
* index the variable bit
foreach bit 0 1 2 3 4 5 6 7 8 9
  let bits = c\$bit
  let level = bits\[length(bits) - 1\]
  let count = count + weight * (level gt 0.75)
  let unknown = unknown + ((level gt 0.25) and (level lt 0.75))
  let weight = 2 * weight
end
let bits = ready
let ready_end = bits\[length(bits) - 1\] gt 0.75
echo \"count = \$&count\"
echo \"ready_end = \$&ready_end\"
echo \"unknown_outputs = \$&unknown\"
let loop = v(voutp) - v(voutn)
wrdata loop.txt loop
.endc
.end"
}

# filter mode at the corner with the code: AC figures and a 500 kHz tone, then the 10 MHz mode's AC
proc bench::filter_deck {header netlist code} {
    variable tone_frequency
    variable tone_amplitude
    # 2.5 ns divides the tone's period, so the record holds whole periods
    return "[deck_head "* trim bench: filter at code $code" $header $netlist]
* At ss_cold and code 4 (code 5 with bit 0 off) the 2 MHz operating point failed gmin and source
* stepping and fell back to a transient one in a wrong state (gain -24.6 dB), with the default
* solver, KLU or pivrel = 0.1 alike, and with the banks' switched plates set near vcm by nodeset.
* Nodes held only by leakage, such as those plates behind off switches, are the likely cause.
* 1 TOhm from every node to ground (1 pA at 1 V, against microamps of bias) lets source stepping
* find the operating point; at code 5 it moved f3dB by 0.0005 % and the 10 MHz f3dB by 0.0012 %.
.options rshunt=1e12
.param code=$code ttest=1 vkick=0 ripple=0 tramp=1u tone=$tone_amplitude
.include $::root/benches/ip_frame.spice
.save v(voutp) v(voutn)

.control
set num_threads=1
op
ac dec 100 10k 40meg
let response = db(v(voutp) - v(voutn))
wrdata response.txt response
meas ac gain_db find response at=100k
let relative = response - gain_db
meas ac f3db when relative=-3.0103 fall=1
meas ac peak_db max relative from=4meg to=40meg
let f3db_mhz = f3db / 1e6
let atten_db = -peak_db
echo \"gain_db = \$&gain_db\"
echo \"f3db_mhz = \$&f3db_mhz\"
echo \"atten_db = \$&atten_db\"
tran 2.5n 14u 0 2.5n
linearize v(voutp) v(voutn)
let tone = v(voutp) - v(voutn)
wrdata tone.txt tone

* 10 MHz mode at the same code
alterparam bw10mode=1
reset
op
ac dec 100 100k 400meg
let response = db(v(voutp) - v(voutn))
wrdata response_10m.txt response
meas ac gain_100k_10m find response at=100k
meas ac gain_10m_db find response at=500k
let relative = response - gain_100k_10m
meas ac f3db_10m when relative=-3.0103 fall=1
meas ac peak_10m_db max relative from=20meg to=200meg
let f3db_10m_mhz = f3db_10m / 1e6
let atten_10m_db = -peak_10m_db
echo \"gain_10m_db = \$&gain_10m_db\"
echo \"f3db_10m_mhz = \$&f3db_10m_mhz\"
echo \"atten_10m_db = \$&atten_10m_db\"
.endc
.end"
}

# run folder and inputs
set folder [bench::setting SIGNOFF_DIR]
set header [bench::setting SIGNOFF_HEADER]
set netlist [bench::setting SIGNOFF_NETLIST]
set vvp [file join $root build rtl counter.vvp]
if {![file exists $vvp]} { bench::fail "no $vvp; run make rtl first" }
file delete -force [file join $folder counter.vvp]
file link -symbolic [file join $folder counter.vvp] $vvp
cd $folder

# count at 27 C
set output [bench::simulate $folder count [bench::count_deck $header $netlist]]
set count [expr {int([bench::figure $output count])}]
if {[bench::figure $output ready_end] != 1 || [bench::figure $output unknown_outputs] != 0} {
    bench::fail "the counter did not finish its window with known outputs"
}
lassign [waveform::read loop.txt] times values
set test_rise $bench::test_rise
lassign [waveform::settling_time $times $values $test_rise [expr {$test_rise + $bench::count_delay + $bench::window}] 1e-6 0.05] startup swing

# trim code from the product script, as the tester runs it
if {[catch {exec make -s -C $root trim COUNT=$count TARGET=$bench::target 2>@1} code]} {
    bench::fail "make trim refused count $count: $code"
}
set code [lindex [split [string trim $code] \n] end]
if {![string is integer -strict $code]} { bench::fail "make trim printed '$code'" }

# filter at the corner
set output [bench::simulate $folder filter [bench::filter_deck $header $netlist $code]]
if {[string match -nocase "*transient op*" $output]} {
    bench::fail "the filter's operating point converged only through the transient fallback"
}
set f3db_mhz [bench::figure $output f3db_mhz]
set atten_db [bench::figure $output atten_db]
set gain_db [bench::figure $output gain_db]
lassign [waveform::read tone.txt] times values
set thd_db [waveform::thd_db $times $values $bench::tone_frequency 6e-6 4]

set predicted_mhz [expr {[trim::predict $count $code] / 1e6}]
set error_pct [expr {abs($predicted_mhz - $f3db_mhz) / $f3db_mhz * 100.0}]

# 10 MHz mode with the same code
set f3db_10m_mhz [bench::figure $output f3db_10m_mhz]
set atten_10m_db [bench::figure $output atten_10m_db]
set gain_10m_db [bench::figure $output gain_10m_db]
set predicted_10m_mhz [expr {[trim::predict_mode $count $code 10m] / 1e6}]
set error_10m_pct [expr {abs($predicted_10m_mhz - $f3db_10m_mhz) / $f3db_10m_mhz * 100.0}]

foreach {name value} [list count $count code $code startup_us [expr {$startup * 1e6}] \
        loop_amplitude_mv [expr {$swing / 2.0 * 1e3}] predicted_mhz $predicted_mhz f3db_mhz $f3db_mhz \
        atten_db $atten_db gain_db $gain_db prediction_error_pct $error_pct thd_db $thd_db \
        f3db_10m_mhz $f3db_10m_mhz predicted_10m_mhz $predicted_10m_mhz \
        prediction_10m_error_pct $error_10m_pct atten_10m_db $atten_10m_db gain_10m_db $gain_10m_db] {
    puts [format "%s = %.6g" $name $value]
}
