#!/usr/bin/env tclsh
# Whole-circuit trim bench: count at 27 C and code 14, make trim, then the filter at the corner.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts trim.tcl]
source [file join $root scripts waveform.tcl]
source [file join $root scripts bench_lib.tcl]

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

# test mode at 27 C: the loop, the comparator and the counter
proc bench::count_deck {header netlist} {
    variable test_rise
    variable count_delay
    variable window
    set start [expr {$test_rise + $count_delay}]
    set stop [expr {$start + $window + 2e-6}]
    return "[deck_head {* trim bench: count at 27 C and code 14} $header $netlist]
.temp 27
.param code=14 ttest=$test_rise vkick=0.1 ripple=0 tramp=1u tone=0
.include $::root/benches/ip_frame.spice

* tester clock, reset and start with 1 ns edges
vclock clock_a 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
vreset reset_a 0 pwl(0 0 1u 0 1.001u {vdd})
vstart start_a 0 pwl(0 0 $start 0 [expr {$start + 1e-9}] {vdd})

* counter in Icarus
aadc \[clock_a reset_a start_a cmp_out\] \[clock rst_n start comp\] adc
.model adc adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=0.1n fall_delay=0.1n)
acounter \[clock rst_n start comp\] \[ready c9 c8 c7 c6 c5 c4 c3 c2 c1 c0\] counter_model
.model counter_model d_cosim simulation=\"ivlng\" sim_args=\[\"counter.vvp\"\]
adac \[ready c9 c8 c7 c6 c5 c4 c3 c2 c1 c0\] \[qready q9 q8 q7 q6 q5 q4 q3 q2 q1 q0\] dac
.model dac dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=0.1n t_fall=0.1n)

.save v(voutp) v(voutn) v(cmp_out) v(qready) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9)

.control
set num_threads=1
tran 5n $stop 0 10n
let last = length(time) - 1
let count = 0
let unknown = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6 7 8 9
  let level = v(q\$bit)\[last\]
  let count = count + weight * (level gt 0.75)
  let unknown = unknown + ((level gt 0.25) and (level lt 0.75))
  let weight = 2 * weight
end
let ready_end = v(qready)\[last\] gt 0.75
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
