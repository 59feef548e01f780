counter through d_cosim with a square wave on comp

* Expects counter.vvp from make rtl in the folder ngspice runs in. ngspice lowers
* the case of the path in sim_args, so the name must stay lower case.

.param vdd = 1.2
.param fcomp = 2.5meg

* tester sources
vclk clk_a 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
vrst rst_a 0 pwl(0 0 1.02u 0 1.021u {vdd})
vstart start_a 0 pwl(0 0 2.03u 0 2.031u {vdd})

* The comparator edges start 33 ns off the clock grid, and the high time is
* half a period measured at mid-swing.
vcomp comp_a 0 pulse(0 {vdd} 33n 1n 1n {0.5 / fcomp - 1n} {1 / fcomp})

* bridges and counter
aadc [clk_a rst_a start_a comp_a] [clk rst_n start comp] adc
.model adc adc_bridge(in_low=0.6 in_high=0.6 rise_delay=0.1n fall_delay=0.1n)

acounter [clk rst_n start comp] [ready c9 c8 c7 c6 c5 c4 c3 c2 c1 c0] counter_model
.model counter_model d_cosim simulation="ivlng" sim_args=["counter.vvp"]

adac [ready c9 c8 c7 c6 c5 c4 c3 c2 c1 c0] [qready q9 q8 q7 q6 q5 q4 q3 q2 q1 q0] dac
.model dac dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=0.1n t_fall=0.1n)

.save v(qready) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9)

.control
set num_threads=1
tran 5n 106u

meas tran ready_mid find v(qready) at=60u
meas tran ready_time when v(qready)=0.5 rise=1

* read the count bits at the end
let last = length(time) - 1
let count = 0
let unknown = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6 7 8 9
  let level = v(q$bit)[last]
  let count = count + weight * (level gt 0.75)
  let unknown = unknown + ((level gt 0.25) and (level lt 0.75))
  let weight = 2 * weight
end
let level = v(qready)[last]
let ready_end = level gt 0.75
let unknown = unknown + ((level gt 0.25) and (level lt 0.75))

echo "count = $&count"
echo "ready = $&ready_end"
echo "ready_mid = $&ready_mid"
let ready_us = ready_time * 1e6
echo "ready_time_us = $&ready_us"
echo "unknown_outputs = $&unknown"
.endc

.end
