# celadon-ladder datasheet

celadon-ladder is a fifth-order inverse Chebyshev anti-alias low-pass filter for IHP SG13G2, made to sit ahead of the pixel ADC of an image sensor. Its -3 dB point is 2 MHz and it rejects at least 40 dB from 4 MHz to 40 MHz. With bw10 high it runs the same response five times faster, -3 dB at 10 MHz and at least 40 dB from 20 MHz to 200 MHz, on the same trim code. It is a fully differential active-RC leapfrog of a doubly terminated LC ladder with five two-stage Miller op-amps, rppd resistors and cmim capacitors, and it runs from 1.08 to 1.32 V over -40 to 85 C.

Every integrating and feedforward capacitor is a trim bank on one static 5-bit code. A production tester finds the code without an analog tone: in test mode the fourth and fifth integrators run as an oscillator, a comparator squares it, and the counter counts its edges over 1000 cycles of the tester's 10 MHz clock. The trim script turns that count into the code.

The figures below say where they come from. "Transistors, op-amp extracted" means the whole filter in ngspice with the drawn op-amp's capacitance-only extraction in all five integrators and the other blocks as schematics. "Model" means the real-number SystemVerilog model. Each plot names the make target that recorded it, and the records are in `doc/records` and the run records (`doc/runs.rst`).

## Pins

| pin | direction | function |
|---|---|---|
| vinp, vinn | input | differential input, common mode at vcm |
| voutp, voutn | output | differential output into the ADC |
| vcm | output | common-mode voltage made inside (0.402 V at tt in the `power` bench of the sign-off run named under Performance, op-amp extracted), for the input driver |
| trim4 .. trim0 | input | static trim code, at vdd or vss |
| test | input | high: INT4 and INT5 run as the test oscillator, the comparator is biased |
| bw10 | input | static; high: 10 MHz passband, ignored while test is high |
| iref | input | 20 uA reference current pushed into the pin |
| cmp_out | output | comparator output in test mode, to the counter; parked high in filter mode |
| vdd, vss | supply | analog supply and ground |

The counter (`rtl/counter.sv`) is placed in the digital domain beside the filter.

| pin | direction | function |
|---|---|---|
| clk | input | tester clock, 10 MHz |
| rst_n | input | asynchronous reset, active low |
| start | input | a rising edge clears the count and opens a window of exactly 1000 clock cycles; edge-only, so a start held high through reset opens none |
| comp | input | cmp_out, synchronised in two flops |
| count[9:0] | output | rising plus falling comparator edges in the window, held until the next start |
| ready | output | asserted when the window closes |

## Operating conditions

| quantity | value |
|---|---|
| supply | 1.08 to 1.32 V, 1.2 V typical |
| temperature | -40 to 85 C |
| reference current | 20 uA into iref |
| input | 0.6 V peak-to-peak differential at 500 kHz for the THD figure, from a 200 Ohm driver per side whose common mode is vcm |
| load | 2 pF per side (the ADC's sampling capacitance) |
| supply network in the benches | 1 Ohm and 1 nH, with a 50 mV peak-to-peak 1 MHz square ripple in the supply benches |
| tester clock | 10 MHz with 1 ns edges |

The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C, wcs passives), ss_hot (1.08 V, 85 C, wcs passives) and ff_cold (1.32 V, -40 C, bcs passives).

## Performance

The summary gives the worst figure over the four corners. The full table after it has every row at every corner, with its margin to the limit.

Every figure in the two tables of this section, and in the 10 MHz mode's table, comes from the sign-off run in `.ci/run` on a clean clone of commit e25dd86, at the four corners, which ended SIGNOFF PASS for the filter and for the op-amp.

| quantity | limit | worst figure | where | source |
|---|---|---|---|---|
| -3 dB frequency after trim | 1.84 to 2.16 MHz | 2.033 MHz (range 1.997 to 2.033) | ss_cold | transistors, op-amp extracted |
| attenuation, 4 to 40 MHz | at least 40 dB | 48.45 dB | ff_cold | transistors, op-amp extracted |
| output noise, 10 Hz to 2 MHz | at most 200 uV rms | 167.9 uV | tt, 85 C | transistors, op-amp extracted |
| supply rejection at 1 MHz | at least 40 dB | 54.3 dB | ss_cold, mismatch sample 9 of 10 | transistors, op-amp extracted |
| THD, 500 kHz, 0.6 Vpp | at most -50 dB | -97.0 dB | ss_hot | transistors, op-amp extracted |
| error of f3dB predicted from the count | at most 3 % | 0.91 % | ss_cold | transistors, op-amp extracted |
| power in filter mode | at most 8 mW | 7.04 mW | tt | transistors, op-amp extracted |
| passband gain at 100 kHz after trim | -0.5 to 0.5 dB | -0.114 dB | ff_cold | transistors, op-amp extracted |
| phase margin, worst of five integrators | at least 60 deg (CM 45 deg) | 65.1 deg (CM 54.6 deg) | ff_cold | transistors, op-amp extracted |
| model's f3dB against the transistors', code 14 | at most 3 % | 0.24 % | ss_hot | model against transistors |
| counter testbench failures, unknown outputs after reset | 0 | 0 and 0 | | RTL on the model |
| counter route violations, setup and hold slack | 0, at least 0 ns | 0, 78.6 ns, 0.100 ns | slow and fast libraries, 5 % derate | routed counter, stock flow |
| THD at tt (stretch) | at most -60 dB | -100.6 dB | tt | transistors, op-amp extracted |
| attenuation (stretch) | at least 45 dB | 48.45 dB | ff_cold | transistors, op-amp extracted |

<!-- table written by scripts/datasheet_table.tcl -->
Rows of the sign-off run in .ci/run on a clean clone of commit e25dd86, worst sample of each corner where a row has samples.

| Row | Corner | Value | Unit | Limit | Margin | Source |
|---|---|---|---|---|---|---|
| f3db | tt | 1.997 | MHz | >= 1.84, <= 2.16 | 0.157 | transistors, op-amp extracted |
| f3db | ss_cold | 2.033 | MHz | >= 1.84, <= 2.16 | 0.127 | transistors, op-amp extracted |
| f3db | ss_hot | 2.004 | MHz | >= 1.84, <= 2.16 | 0.156 | transistors, op-amp extracted |
| f3db | ff_cold | 2.002 | MHz | >= 1.84, <= 2.16 | 0.158 | transistors, op-amp extracted |
| attenuation | tt | 48.57 | dB | >= 40 | 8.57 | transistors, op-amp extracted |
| attenuation | ss_cold | 48.6 | dB | >= 40 | 8.6 | transistors, op-amp extracted |
| attenuation | ss_hot | 48.61 | dB | >= 40 | 8.61 | transistors, op-amp extracted |
| attenuation | ff_cold | 48.45 | dB | >= 40 | 8.45 | transistors, op-amp extracted |
| noise | tt temp=85 | 167.9 | uV | <= 200 | 32.1 | transistors, op-amp extracted, .noise |
| psrr | tt | 57.41 | dB | >= 40 | 17.4 | transistors, op-amp extracted, 10 mismatch samples |
| psrr | ss_cold | 54.29 | dB | >= 40 | 14.3 | transistors, op-amp extracted, 10 mismatch samples |
| psrr | ss_hot | 55.32 | dB | >= 40 | 15.3 | transistors, op-amp extracted, 10 mismatch samples |
| psrr | ff_cold | 57.13 | dB | >= 40 | 17.1 | transistors, op-amp extracted, 10 mismatch samples |
| thd | tt | -100.6 | dB | <= -50 | 50.6 | transistors, op-amp extracted |
| thd | ss_cold | -104.1 | dB | <= -50 | 54.1 | transistors, op-amp extracted |
| thd | ss_hot | -97.1 | dB | <= -50 | 47.1 | transistors, op-amp extracted |
| thd | ff_cold | -103.8 | dB | <= -50 | 53.8 | transistors, op-amp extracted |
| prediction | tt | 0.1913 | % | <= 3 | 2.81 | transistors, op-amp extracted |
| prediction | ss_cold | 0.9105 | % | <= 3 | 2.09 | transistors, op-amp extracted |
| prediction | ss_hot | 0.4937 | % | <= 3 | 2.51 | transistors, op-amp extracted |
| prediction | ff_cold | 0.6441 | % | <= 3 | 2.36 | transistors, op-amp extracted |
| power | tt | 7.042 | mW | <= 8 | 0.958 | transistors, op-amp extracted |
| thd_stretch | tt | -100.6 | dB | <= -60 (stretch) | 40.6 | transistors, op-amp extracted |
| attenuation_stretch | tt | 48.57 | dB | >= 45 (stretch) | 3.57 | transistors, op-amp extracted |
| attenuation_stretch | ss_cold | 48.6 | dB | >= 45 (stretch) | 3.6 | transistors, op-amp extracted |
| attenuation_stretch | ss_hot | 48.61 | dB | >= 45 (stretch) | 3.61 | transistors, op-amp extracted |
| attenuation_stretch | ff_cold | 48.45 | dB | >= 45 (stretch) | 3.45 | transistors, op-amp extracted |
| function_typical | tt | -0.1026 | dB | >= -0.5, <= 0.5 | 0.397 | transistors, op-amp extracted |
| function | tt | -0.1026 | dB | >= -0.5, <= 0.5 | 0.397 | transistors, op-amp extracted |
| function | ss_cold | -0.08889 | dB | >= -0.5, <= 0.5 | 0.411 | transistors, op-amp extracted |
| function | ss_hot | -0.09544 | dB | >= -0.5, <= 0.5 | 0.405 | transistors, op-amp extracted |
| function | ff_cold | -0.114 | dB | >= -0.5, <= 0.5 | 0.386 | transistors, op-amp extracted |
| stability_dm | tt | 67.31 | deg | >= 60 | 7.31 | transistors, op-amp extracted |
| stability_dm | ss_cold | 71.05 | deg | >= 60 | 11.1 | transistors, op-amp extracted |
| stability_dm | ss_hot | 68.55 | deg | >= 60 | 8.55 | transistors, op-amp extracted |
| stability_dm | ff_cold | 65.12 | deg | >= 60 | 5.12 | transistors, op-amp extracted |
| stability_cm | tt | 55.63 | deg | >= 45 | 10.6 | transistors, op-amp extracted |
| stability_cm | ss_cold | 58.68 | deg | >= 45 | 13.7 | transistors, op-amp extracted |
| stability_cm | ss_hot | 54.74 | deg | >= 45 | 9.74 | transistors, op-amp extracted |
| stability_cm | ff_cold | 54.62 | deg | >= 45 | 9.62 | transistors, op-amp extracted |
| oscillator_startup | tt | 1 | us | <= 20 | 19 | transistors, op-amp extracted |
| oscillator_startup | ss_cold | 2 | us | <= 20 | 18 | transistors, op-amp extracted |
| oscillator_startup | ss_hot | 2 | us | <= 20 | 18 | transistors, op-amp extracted |
| oscillator_startup | ff_cold | 0 | us | <= 20 | 20 | transistors, op-amp extracted |
| model | tt | 0.09772 | % | <= 3 | 2.9 | model against transistors |
| model | ss_cold | 0.1414 | % | <= 3 | 2.86 | model against transistors |
| model | ss_hot | 0.2408 | % | <= 3 | 2.76 | model against transistors |
| model | ff_cold | 0.003978 | % | <= 3 | 3 | model against transistors |
| counter_bench | tt | 0 |  | <= 0 | 0 | RTL on the model |
| counter_reset | tt | 0 |  | <= 0 | 0 | RTL on the model |
| counter_route | tt | 0 |  | <= 0 | 0 | routed counter, stock flow |
| counter_setup | tt | 78.56 | ns | >= 0 | 78.6 | routed counter, stock flow |
| counter_hold | tt | 0.1 | ns | >= 0 | 0.1 | routed counter, stock flow |
| testsw_ron_int4 | tt | 0.04864 | % | <= 0.5 | 0.451 | transistors, op-amp extracted |
| testsw_ron_int4 | ss_cold | 0.2387 | % | <= 0.5 | 0.261 | transistors, op-amp extracted |
| testsw_ron_int4 | ss_hot | 0.169 | % | <= 0.5 | 0.331 | transistors, op-amp extracted |
| testsw_ron_int4 | ff_cold | 0.02503 | % | <= 0.5 | 0.475 | transistors, op-amp extracted |
| testsw_ron_termination | tt | 0.0438 | % | <= 0.5 | 0.456 | transistors, op-amp extracted |
| testsw_ron_termination | ss_cold | 0.2149 | % | <= 0.5 | 0.285 | transistors, op-amp extracted |
| testsw_ron_termination | ss_hot | 0.1522 | % | <= 0.5 | 0.348 | transistors, op-amp extracted |
| testsw_ron_termination | ff_cold | 0.02255 | % | <= 0.5 | 0.477 | transistors, op-amp extracted |
| testsw_pull | tt | -0.007053 | % | >= -0.3, <= 0.3 | 0.293 | transistors, op-amp extracted |
| testsw_pull | ss_cold | -0.08857 | % | >= -0.3, <= 0.3 | 0.211 | transistors, op-amp extracted |
| testsw_pull | ss_hot | -0.0002723 | % | >= -0.3, <= 0.3 | 0.3 | transistors, op-amp extracted |
| testsw_pull | ff_cold | -0.02332 | % | >= -0.3, <= 0.3 | 0.277 | transistors, op-amp extracted |
| testsw_startup | tt | 0.5 | us | <= 20 | 19.5 | transistors, op-amp extracted |
| testsw_startup | ss_cold | 1.5 | us | <= 20 | 18.5 | transistors, op-amp extracted |
| testsw_startup | ss_hot | 0.5 | us | <= 20 | 19.5 | transistors, op-amp extracted |
| testsw_startup | ff_cold | 0 | us | <= 20 | 20 | transistors, op-amp extracted |
| testsw_amplitude | tt | 0.1273 | V | <= 0.25 | 0.123 | transistors, op-amp extracted |
| testsw_amplitude | ss_cold | 0.1959 | V | <= 0.25 | 0.0541 | transistors, op-amp extracted |
| testsw_amplitude | ss_hot | 0.1276 | V | <= 0.25 | 0.122 | transistors, op-amp extracted |
| testsw_amplitude | ff_cold | 0.1311 | V | <= 0.25 | 0.119 | transistors, op-amp extracted |
| release_high | tt | 1 |  | >= 1 | 0 | transistors, op-amp extracted |
| release_high | ss_cold | 1 |  | >= 1 | 0 | transistors, op-amp extracted |
| release_high | ss_hot | 1 |  | >= 1 | 0 | transistors, op-amp extracted |
| release_high | ff_cold | 1 |  | >= 1 | 0 | transistors, op-amp extracted |
| release_low | tt | 1 |  | >= 1 | 0 | transistors, op-amp extracted |
| release_low | ss_cold | 1 |  | >= 1 | 0 | transistors, op-amp extracted |
| release_low | ss_hot | 1 |  | >= 1 | 0 | transistors, op-amp extracted |
| release_low | ff_cold | 1 |  | >= 1 | 0 | transistors, op-amp extracted |
| release_late_iref | tt | 1 |  | >= 1 | 0 | transistors, op-amp extracted |
| release_late_iref | ss_cold | 1 |  | >= 1 | 0 | transistors, op-amp extracted |
| release_late_iref | ss_hot | 1 |  | >= 1 | 0 | transistors, op-amp extracted |
| release_late_iref | ff_cold | 1 |  | >= 1 | 0 | transistors, op-amp extracted |
| comparator_phase | tt | 176.8 | ns | >= 150 | 26.8 | comparator schematic |
| comparator_phase | ss_cold | 177.9 | ns | >= 150 | 27.9 | comparator schematic |
| comparator_phase | ss_hot | 178.4 | ns | >= 150 | 28.4 | comparator schematic |
| comparator_phase | ff_cold | 177.4 | ns | >= 150 | 27.4 | comparator schematic |
| comparator_edges | tt | 0 |  | >= 0, <= 0 | 0 | comparator schematic |
| comparator_edges | ss_cold | 0 |  | >= 0, <= 0 | 0 | comparator schematic |
| comparator_edges | ss_hot | 0 |  | >= 0, <= 0 | 0 | comparator schematic |
| comparator_edges | ff_cold | 0 |  | >= 0, <= 0 | 0 | comparator schematic |
| comparator_parked | tt | 1 |  | >= 1 | 0 | comparator schematic |
| comparator_parked | ss_cold | 1 |  | >= 1 | 0 | comparator schematic |
| comparator_parked | ss_hot | 1 |  | >= 1 | 0 | comparator schematic |
| comparator_parked | ff_cold | 1 |  | >= 1 | 0 | comparator schematic |
| comparator_idle | tt | 1.069 | nA | <= 100 | 98.9 | comparator schematic |
| comparator_idle | ss_cold | 0.2012 | nA | <= 100 | 99.8 | comparator schematic |
| comparator_idle | ss_hot | 1.008 | nA | <= 100 | 99 | comparator schematic |
| comparator_idle | ff_cold | 1.723 | nA | <= 100 | 98.3 | comparator schematic |
| bank_range | tt | 27.61 | % | >= 25 | 2.61 | trim bank schematic |
| bank_range | ss_cold | 27.58 | % | >= 25 | 2.58 | trim bank schematic |
| bank_range | ss_hot | 27.58 | % | >= 25 | 2.58 | trim bank schematic |
| bank_range | ff_cold | 27.61 | % | >= 25 | 2.61 | trim bank schematic |
| bank_step | tt | 1.781 | % | <= 2 | 0.219 | trim bank schematic |
| bank_step | ss_cold | 1.82 | % | <= 2 | 0.18 | trim bank schematic |
| bank_step | ss_hot | 1.82 | % | <= 2 | 0.18 | trim bank schematic |
| bank_step | ff_cold | 1.792 | % | <= 2 | 0.208 | trim bank schematic |
| bank_monotonic | tt | 1.781 | % | >= 0 | 1.78 | trim bank schematic |
| bank_monotonic | ss_cold | 1.772 | % | >= 0 | 1.77 | trim bank schematic |
| bank_monotonic | ss_hot | 1.772 | % | >= 0 | 1.77 | trim bank schematic |
| bank_monotonic | ff_cold | 1.734 | % | >= 0 | 1.73 | trim bank schematic |
| bank_law | tt | 5.259e-07 | % | <= 0.5 | 0.5 | trim bank schematic |
| bank_law | ss_cold | 0.04707 | % | <= 0.5 | 0.453 | trim bank schematic |
| bank_law | ss_hot | 0.04707 | % | <= 0.5 | 0.453 | trim bank schematic |
| bank_law | ff_cold | 0.05734 | % | <= 0.5 | 0.443 | trim bank schematic |
| model_opamp_ugf | tt | 149.6 | MHz | >= 110 | 39.6 | model against transistors |
| model_opamp_ugf | ss_cold | 198.5 | MHz | >= 110 | 88.5 | model against transistors |
| model_opamp_ugf | ss_hot | 112.5 | MHz | >= 110 | 2.52 | model against transistors |
| model_opamp_ugf | ff_cold | 207.1 | MHz | >= 110 | 97.1 | model against transistors |
| model_opamp_gain | tt | 69.5 | dB | >= 60 | 9.5 | model against transistors |
| model_opamp_gain | ss_cold | 74.15 | dB | >= 60 | 14.2 | model against transistors |
| model_opamp_gain | ss_hot | 67.36 | dB | >= 60 | 7.36 | model against transistors |
| model_opamp_gain | ff_cold | 71.52 | dB | >= 60 | 11.5 | model against transistors |
| dc_gain | tt | 69.5 | dB | >= 60 | 9.5 | op-amp extracted |
| dc_gain | ss_cold | 74.15 | dB | >= 60 | 14.2 | op-amp extracted |
| dc_gain | ss_hot | 67.36 | dB | >= 60 | 7.36 | op-amp extracted |
| dc_gain | ff_cold | 71.52 | dB | >= 60 | 11.5 | op-amp extracted |
| unity_gain | tt | 146.2 | MHz | >= 110 | 36.2 | op-amp extracted |
| unity_gain | ss_cold | 191.4 | MHz | >= 110 | 81.4 | op-amp extracted |
| unity_gain | ss_hot | 110.4 | MHz | >= 110 | 0.418 | op-amp extracted |
| unity_gain | ff_cold | 201 | MHz | >= 110 | 91 | op-amp extracted |
<!-- end of table -->

### Response after trim

![magnitude response at the four corners after trim](plots/response.png)

Each corner was trimmed as a tester would: the count at 27 C and code 14, the trim script, then the filter at the corner with that code (the `trim` bench of the CI run on commit e25dd86, collected as `make record-response` collects it; transistors, op-amp extracted).

| corner | count | code | f3dB | attenuation from 4 MHz | passband gain at 100 kHz |
|---|---|---|---|---|---|
| tt | 444 | 14 | 1.9974 MHz | 48.57 dB | -0.103 dB |
| ss_cold | 367 | 4 | 2.0325 MHz | 48.60 dB | -0.089 dB |
| ss_hot | 367 | 4 | 2.0041 MHz | 48.61 dB | -0.095 dB |
| ff_cold | 547 | 27 | 2.0024 MHz | 48.45 dB | -0.114 dB |

At tt the passband lies within 0.116 dB of the ideal response at 2.000 MHz up to 2 MHz, and the first notch sits at 3.93 MHz against 3.95 MHz in the ideal (`shape_tt.csv`, from the tt response of the CI run on commit 7dde773, transistors, op-amp extracted; the run on e25dd86 gave the same tt figures).

### Noise

![output noise density at tt and 85 C](plots/noise.png)

The integrated differential output noise from 10 Hz to 2 MHz is 167.9 uV rms at tt and 85 C with code 14, and 230.2 uV from 10 Hz to 10 MHz in the 10 MHz mode (the `noise` bench of the CI run on commit e25dd86, collected as `make record-noise` collects it; transistors, op-amp extracted, .noise). The density is 129 nV/rtHz at 100 kHz and 92 to 98 nV/rtHz up to 2 MHz, and flicker noise below a few kHz carries about a third of the noise power. ngspice has no periodic noise analysis, but the filter is not clocked, so .noise applies.

### Distortion

![THD against amplitude and frequency](plots/thd.png)

THD at tt and code 14 (`make record-thd`, transistors, op-amp extracted), amplitudes as peak differential:

| tone | 0.15 V | 0.3 V | 0.45 V | 0.6 V |
|---|---|---|---|---|
| 500 kHz | -113.9 dB | -100.7 dB | -90.7 dB | -76.0 dB |

| tone at 0.3 V peak | 100 kHz | 300 kHz | 500 kHz | 1 MHz | 1.5 MHz | 1.9 MHz |
|---|---|---|---|---|---|---|
| THD | -110.3 dB | -105.6 dB | -100.7 dB | -94.5 dB | -93.1 dB | -94.8 dB |

### DC offset

Operating point of the whole filter at tt, code 14, filter mode, both inputs at vcm through the bench's 200 Ohm drivers, over 30 fixed-seed mismatch samples in each mode (`make record-offset MODE=2m` and `MODE=10m`, run once each on the circuit with the 10 MHz branches and the constant-gm bias; schematic of the filter with the extracted op-amp; `doc/records/offset.csv`):

| mode | quantity | mean | sigma | worst of 30 |
|---|---|---|---|---|
| 2 MHz | differential output offset, voutp - voutn | -0.77 mV | 7.94 mV | 17.2 mV |
| 2 MHz | output common mode | 0.4030 V | 10.3 mV | |
| 10 MHz | differential output offset, voutp - voutn | -0.78 mV | 8.34 mV | 17.9 mV |
| 10 MHz | output common mode | 0.4031 V | 10.3 mV | |

The output common mode follows vcm (mean 0.4024 V over the same samples). The mismatch draws differ from the first record of the 2 MHz mode (sigma 6.68 mV), which was made before the branches and the reference were added, because every added device changes the draws.

## Trim

1. Hold a differential DC input of 0.1 V and raise test, with trim at code 14 (01110) and the part at 27 C.
2. Wait 20 us, then raise start and read count when ready is asserted, 100 us later.
3. Run `make trim COUNT=<count> TARGET=2e6`. It prints the code, or exits with status 2 when the part cannot be trimmed.
4. Drive the code on trim4 .. trim0 and lower test.

The script predicts f3dB(14) = 0.898 count / 200 us and scales it to each code by (bank(14) + X) / (bank(code) + X), where bank(code) = 0.725806 + code/56 is the bank's law, C(code) = Cnom bank(code), and X = -0.020552 is what the op-amps, the lead resistors and the 10 MHz branches' switches add that does not scale with the code, fitted at tt on the transistors over all 32 codes (`make record-trim-law` on commit f7a162f's circuit, `doc/records/trim_law.csv`). With X the law lies within 0.01 % of the transistors' f3dB at every code at tt, where the bank's law alone was 0.74 % off at code 0. The 2 MHz prediction is the law times (count / 444)^0.033: across process and passives the filter's f3dB moves a little more than the count does, and 444 is the tt count at which 0.898 was set, so tt does not move (the paragraph under the plot below says how the exponent was weighed and checked). It picks the code whose prediction lies nearest TARGET. It refuses a count that is not a whole number above 0, a count above the counter's full scale of 1023, and a part whose best prediction lies more than 4.5 % from TARGET (the 8 % limit less the 3 % that the prediction may be off).

| quantity | value |
|---|---|
| bank range around mid-scale | 27.6 % either way, 27.58 % at least (row `bank_range`, trim bank schematic) |
| largest step between codes | 1.82 % of mid-scale (row `bank_step`, trim bank schematic) |
| count at tt, code 14 | 444 (row `f3db`'s run, transistors, op-amp extracted) |

The code from the 2 MHz trim serves the 10 MHz mode as well. `make trim COUNT=<count> TARGET=1e7 MODE=10m` gives the code whose 10 MHz prediction, the law (without the count's exponent, which would have made the 10 MHz prediction worse at ss_cold and ff_cold) times K10 = 5.015 (fitted at tt on the transistors, `trim` bench at tt), lies nearest TARGET, for a part that runs only in the 10 MHz mode. It refuses the same inputs and any MODE other than 2m and 10m. Without MODE the script trims for the 2 MHz mode as above.

The rows named here come from the sign-off run above, which used the law with X and the count term: the ss corners' count of 367 trims to code 4 (code 5 under the law with X alone) and ff_cold's 547 to code 27 (code 26).

![f3dB against code and the count against f3dB, through the model](plots/trim.png)

The plot comes from `make record-trim-range`, which runs the model with the block values of each corner over the whole bank (run on commit 9ff7944, whose trim script has the fixed term X and the count term; the model of commit eb79770). The model counts 445 at tt, 369 at the ss corners (the transistors count 444 and 367) and 547 at ff_cold, and the code that the script picks (14, 5, 5 and 27) puts the model's f3dB at 1.965 to 2.001 MHz. Over the whole bank the prediction stays within 1 % of the model at every corner: -0.23 to +0.01 % at tt, -0.43 to -0.14 % at ss_cold, +0.68 to +0.92 % at ss_hot and -0.79 to -0.57 % at ff_cold (without the count term ss_hot reached +1.53 % and ff_cold -1.47 %). What is left at ss_hot is mostly the temperature: the count is taken at 27 C while the filter runs at 85 C. On the transistors the prediction row's limit of 3 % is met at every corner (0.91 % at worst, ss_cold; CI run on commit e25dd86, op-amp extracted), and at four crossings of process, passives, supply and temperature that were not used to choose the count term the prediction was within 1.04 % (trim bench on commits a07e0a4 and 9ff7944, transistors, op-amp extracted) (see the run records, "Trim over the bank through the model").

## Power-up and modes

The filter needs no power-up sequence. From a supply ramp the bias and the five op-amps start on their own, and the whole filter returns to vcm within 20 us after all ten op-amp outputs were held at either rail or when iref arrives 5 us after vdd (rows `release_high`, `release_low` and `release_late_iref` at the four corners). In filter mode the comparator has no bias current, its output is parked high and it draws under 2 nA at the four corners (row `comparator_idle`, limit 100 nA).

With test high, INT4 loses its input from INT3, INT5 loses its termination and the INT3 feedforward, and a crossed negative resistor and a limiter close across INT5. The loop reaches a steady amplitude within 2 us at every corner. The counter's outputs are 0 while rst_n is low. start is edge-only: a window opens at a clock edge that finds start high after one, since reset, that found it low, so a start that is already high while rst_n is released opens no window until it falls and rises again.

## 10 MHz mode

| test | bw10 | mode |
|---|---|---|
| 0 | 0 | filter, 2 MHz passband |
| 0 | 1 | filter, 10 MHz passband |
| 1 | x | test oscillator on the 2 MHz network |

The ladder top makes en10 = bw10 and not test, so the test loop, the count and the trim code always belong to the 2 MHz network. With en10 high:

- every ladder resistor has a branch in parallel (`circuits/branch.spice`, an rppd and an NMOS switch at the summing-node end) that brings it to R/m_i, where m_i = 5 (1 + eps_i) is predistorted for how far the op-amp slows integrator i at tt (eps_i is 0.25 on INT1, the largest). The input branch also takes up the 200 Ohm source. Each switch has 2 % of its branch's resistance at ss_cold, and the rppd is drawn shorter by the switch's resistance at tt.
- each integrator's lead resistor gains a segment (`circuits/leadseg.spice`) that the 2 MHz mode shorts, because the branch switches load the summing nodes and the lag term grows.
- the five op-amps run from a constant-gm reference on an rppd in the bias block (22 uA a sink at tt against 20 uA from iref), so their unity gain follows the ladder's 1/RC over process and temperature. The reference runs in both modes, so a toggle of bw10 only moves the sinks' gates, and it starts from the supply with a start-up device of its own.

The capacitors and trim banks are the same in both modes. Trim is done once, in the 2 MHz mode (see Trim); the script predicts the 10 MHz f3dB as K10 times the trim law without the 2 MHz prediction's count term, K10 = 5.015 fitted at tt.

![10 MHz mode after the 2 MHz trim at the four corners](plots/response_10m.png)

With the code of the 2 MHz trim the 10 MHz mode's f3dB lies at 9.791 to 10.260 MHz over the four corners, the attenuation from 20 to 200 MHz is at least 42.43 dB (ff_cold, where the op-amps' feedthrough near 200 MHz sets it), and the passband gain at 500 kHz is within 0.111 dB. The mode ratio at code 14 is 4.963 to 5.005, which is what the constant-gm reference buys: with the 2 MHz mode's bias the op-amps' speed relative to the ladder's RC spreads by 0.92 to 1.57 over the corners, and with the reference by 0.93 to 1.06. The 10 MHz mode draws 7.63 mW at tt, and its output noise from 10 Hz to 10 MHz is 230.2 uV rms at tt and 85 C (density 126 nV/rtHz at 100 kHz, 58 to 62 nV/rtHz from 1 to 5 MHz). After bw10 toggles, both outputs are within 0.2 uV of their new values from 5 us on at every corner. Every figure of this paragraph is from the CI run on commit e25dd86 (transistors, op-amp extracted), except the tracking figures, which come from `opamp_ol10` runs of the bias block's design (op-amp extracted).

THD in the 10 MHz mode at tt and code 14, 2.5 MHz, amplitudes as peak differential (`make record-thd-10m`, run once on commit 7dde773's circuit, transistors, op-amp extracted):

| tone | 0.15 V | 0.3 V | 0.45 V | 0.6 V |
|---|---|---|---|---|
| 2.5 MHz | -92.4 dB | -79.9 dB | -70.5 dB | -57.3 dB |

<!-- 10 MHz table written by scripts/datasheet_table.tcl -->
Rows of the sign-off run in .ci/run on a clean clone of commit e25dd86, worst sample of each corner where a row has samples.

| Row | Corner | Value | Unit | Limit | Margin | Source |
|---|---|---|---|---|---|---|
| release_high_10m | tt | 1 |  | >= 1 | 0 | transistors, op-amp extracted |
| release_high_10m | ss_cold | 1 |  | >= 1 | 0 | transistors, op-amp extracted |
| release_high_10m | ss_hot | 1 |  | >= 1 | 0 | transistors, op-amp extracted |
| release_high_10m | ff_cold | 1 |  | >= 1 | 0 | transistors, op-amp extracted |
| release_low_10m | tt | 1 |  | >= 1 | 0 | transistors, op-amp extracted |
| release_low_10m | ss_cold | 1 |  | >= 1 | 0 | transistors, op-amp extracted |
| release_low_10m | ss_hot | 1 |  | >= 1 | 0 | transistors, op-amp extracted |
| release_low_10m | ff_cold | 1 |  | >= 1 | 0 | transistors, op-amp extracted |
| release_late_iref_10m | tt | 1 |  | >= 1 | 0 | transistors, op-amp extracted |
| release_late_iref_10m | ss_cold | 1 |  | >= 1 | 0 | transistors, op-amp extracted |
| release_late_iref_10m | ss_hot | 1 |  | >= 1 | 0 | transistors, op-amp extracted |
| release_late_iref_10m | ff_cold | 1 |  | >= 1 | 0 | transistors, op-amp extracted |
| f3db_10m | tt | 9.998 | MHz | >= 9.2, <= 10.8 | 0.798 | transistors, op-amp extracted |
| f3db_10m | ss_cold | 10.26 | MHz | >= 9.2, <= 10.8 | 0.54 | transistors, op-amp extracted |
| f3db_10m | ss_hot | 10.16 | MHz | >= 9.2, <= 10.8 | 0.641 | transistors, op-amp extracted |
| f3db_10m | ff_cold | 9.791 | MHz | >= 9.2, <= 10.8 | 0.591 | transistors, op-amp extracted |
| prediction_10m | tt | 0.001934 | % | <= 5 | 5 | transistors, op-amp extracted |
| prediction_10m | ss_cold | 0.938 | % | <= 5 | 4.06 | transistors, op-amp extracted |
| prediction_10m | ss_hot | 0.05177 | % | <= 5 | 4.95 | transistors, op-amp extracted |
| prediction_10m | ff_cold | 1.202 | % | <= 5 | 3.8 | transistors, op-amp extracted |
| attenuation_10m | tt | 45.79 | dB | >= 40 | 5.79 | transistors, op-amp extracted |
| attenuation_10m | ss_cold | 48.05 | dB | >= 40 | 8.05 | transistors, op-amp extracted |
| attenuation_10m | ss_hot | 47.95 | dB | >= 40 | 7.95 | transistors, op-amp extracted |
| attenuation_10m | ff_cold | 42.43 | dB | >= 40 | 2.43 | transistors, op-amp extracted |
| function_10m | tt | -0.03609 | dB | >= -0.5, <= 0.5 | 0.464 | transistors, op-amp extracted |
| function_10m | ss_cold | 0.03809 | dB | >= -0.5, <= 0.5 | 0.462 | transistors, op-amp extracted |
| function_10m | ss_hot | 0.02804 | dB | >= -0.5, <= 0.5 | 0.472 | transistors, op-amp extracted |
| function_10m | ff_cold | -0.1104 | dB | >= -0.5, <= 0.5 | 0.39 | transistors, op-amp extracted |
| mode_ratio | tt | 5.005 |  | >= 4.75, <= 5.25 | 0.245 | transistors, op-amp extracted |
| mode_ratio | ss_cold | 4.963 |  | >= 4.75, <= 5.25 | 0.213 | transistors, op-amp extracted |
| mode_ratio | ss_hot | 4.998 |  | >= 4.75, <= 5.25 | 0.248 | transistors, op-amp extracted |
| mode_ratio | ff_cold | 4.992 |  | >= 4.75, <= 5.25 | 0.242 | transistors, op-amp extracted |
| mode_gain_10m | tt | -0.03609 | dB | >= -0.5, <= 0.5 | 0.464 | transistors, op-amp extracted |
| mode_gain_10m | ss_cold | 0.03684 | dB | >= -0.5, <= 0.5 | 0.463 | transistors, op-amp extracted |
| mode_gain_10m | ss_hot | 0.02688 | dB | >= -0.5, <= 0.5 | 0.473 | transistors, op-amp extracted |
| mode_gain_10m | ff_cold | -0.1093 | dB | >= -0.5, <= 0.5 | 0.391 | transistors, op-amp extracted |
| thd_10m | tt | -79.89 | dB | <= -50 | 29.9 | transistors, op-amp extracted |
| thd_10m | ss_cold | -75.02 | dB | <= -50 | 25 | transistors, op-amp extracted |
| thd_10m | ss_hot | -75.11 | dB | <= -50 | 25.1 | transistors, op-amp extracted |
| thd_10m | ff_cold | -83.66 | dB | <= -50 | 33.7 | transistors, op-amp extracted |
| mode_switch_rise | tt | 7.318e-05 | mV | <= 50 | 50 | transistors, op-amp extracted |
| mode_switch_rise | ss_cold | 5.032e-05 | mV | <= 50 | 50 | transistors, op-amp extracted |
| mode_switch_rise | ss_hot | 5.317e-05 | mV | <= 50 | 50 | transistors, op-amp extracted |
| mode_switch_rise | ff_cold | 7.85e-05 | mV | <= 50 | 50 | transistors, op-amp extracted |
| mode_switch_fall | tt | 0.0001149 | mV | <= 50 | 50 | transistors, op-amp extracted |
| mode_switch_fall | ss_cold | 4.115e-05 | mV | <= 50 | 50 | transistors, op-amp extracted |
| mode_switch_fall | ss_hot | 7.583e-05 | mV | <= 50 | 50 | transistors, op-amp extracted |
| mode_switch_fall | ff_cold | 7.092e-05 | mV | <= 50 | 50 | transistors, op-amp extracted |
| psrr_10m | tt | 50.48 | dB | >= 40 | 10.5 | transistors, op-amp extracted, 10 mismatch samples |
| noise_10m | tt temp=85 | 230.2 | uV | <= 400 | 170 | transistors, op-amp extracted, .noise |
| power_10m | tt | 7.633 | mW | <= 12 | 4.37 | transistors, op-amp extracted |
| stability_dm_10m | tt band10=1 | 65.84 | deg | >= 60 | 5.84 | transistors, op-amp extracted |
| stability_dm_10m | ss_cold band10=1 | 68.81 | deg | >= 60 | 8.81 | transistors, op-amp extracted |
| stability_dm_10m | ss_hot band10=1 | 68.86 | deg | >= 60 | 8.86 | transistors, op-amp extracted |
| stability_dm_10m | ff_cold band10=1 | 62.63 | deg | >= 60 | 2.63 | transistors, op-amp extracted |
| stability_cm_10m | tt band10=1 | 58.58 | deg | >= 45 | 13.6 | transistors, op-amp extracted |
| stability_cm_10m | ss_cold band10=1 | 60.22 | deg | >= 45 | 15.2 | transistors, op-amp extracted |
| stability_cm_10m | ss_hot band10=1 | 57.03 | deg | >= 45 | 12 | transistors, op-amp extracted |
| stability_cm_10m | ff_cold band10=1 | 57.14 | deg | >= 45 | 12.1 | transistors, op-amp extracted |
| model_10m | tt | 0.0771 | % | <= 3 | 2.92 | model against transistors |
| model_10m | ss_cold | 0.3142 | % | <= 3 | 2.69 | model against transistors |
| model_10m | ss_hot | 0.2268 | % | <= 3 | 2.77 | model against transistors |
| model_10m | ff_cold | 0.06189 | % | <= 3 | 2.94 | model against transistors |
<!-- end of 10 MHz table -->

## Real-number model

`model/ladder_model.sv` models the filter for system simulation in an event-driven simulator (Icarus Verilog here). Its ports are `vin` and `vout` (differential, real), `trim[4:0]`, `test` and `comp`, and every parameter must be given. The `model` bench fills them from block runs at each corner and compares the model's -3 dB frequency at code 14 with the transistors'.

Figures of the CI run on commit e25dd86 (model against transistors with the op-amp extracted, code 14):

| corner | 2 MHz model | transistors | difference | 10 MHz model | transistors | difference | op-amp DC gain | op-amp unity-gain frequency |
|---|---|---|---|---|---|---|---|---|
| tt | 1.9995 MHz | 1.9975 MHz | 0.10 % | 10.006 MHz | 9.998 MHz | 0.08 % | 69.5 dB | 149.6 MHz |
| ss_cold | 1.6516 MHz | 1.6539 MHz | 0.14 % | 8.235 MHz | 8.210 MHz | 0.31 % | 74.2 dB | 198.5 MHz |
| ss_hot | 1.6331 MHz | 1.6292 MHz | 0.24 % | 8.159 MHz | 8.141 MHz | 0.23 % | 67.4 dB | 112.5 MHz |
| ff_cold | 2.4888 MHz | 2.4889 MHz | 0.004 % | 12.431 MHz | 12.423 MHz | 0.06 % | 71.5 dB | 207.1 MHz |

The op-amp figures are the ones the model took, from the extracted op-amp open loop into the INT5 load with the bias of the bench. The model steps its linear part exactly, so a 5 ns step moves its -3 dB frequency by under 0.01 % against 1 ns (tt, one run each), and the counter's testbench uses 2 ns. In the 2 MHz and test modes it leaves out the test switches' on-resistance and the op-amps' output resistance and second poles, and its limiter is a Van der Pol conductance sized for a 0.26 V differential peak, not the PMOS limiter itself. In the 10 MHz mode (input `bw10`) each op-amp is its open-circuit gain with a zero and a second pole behind its output impedance, fitted to the op-amp run in the 10 MHz mode's bias, every branch takes its resistance with the switch from a block run, and each node between a bank and its lead segment is a state of its own. The bench prints the 10 MHz f3dB of the model and of the transistors at code 14 (row `model_10m`).

## Counter

The counter counts both edges of the comparator, so the count does not depend on its duty cycle. Each comparator phase must outlast one clock period for the two-flop synchroniser; the shortest phase is 176.8 ns on a 2.8 MHz sine (row `comparator_phase`), faster than the fastest loop at code 14 (546 edges, 2.73 MHz, ff_cold). count[9:0] holds up to 1023, and the highest count through the model is 730 (ff_cold, code 0).

| check | figure |
|---|---|
| testbench on the model, codes 0, 14 and 31, reset in a window, second start, comparator edges on clock edges, start held high through reset | 0 failures |
| outputs unknown during or after reset with unknown and toggling inputs | 0 |
| route violations after the stock flow's detailed routing | 0 |
| worst setup slack, slow (1.08 V, 125 C) and fast (1.32 V, -40 C) libraries, 5 % derate, 100 ns clock | 78.3 ns |
| worst hold slack, same corners, 0.1 ns hold margin | 0.102 ns |

The routed counter has 156 cells with 26 flops (a single run of `signoff sim signoff/ladder.toml counter_flow` while it was built).

## Layout

The op-amp, the five integrator networks and the nine trim bank cells are drawn with the kit's PCells by short scripts in `layout/` (no router), and every bench of the filter simulates their extractions. The bias, the test switches and the comparator are schematics, and the wiring between the blocks is estimated (50 fF on each output, 20 fF on each summing node) until the top is drawn.

![op-amp layout](opamp_layout.png)

The op-amp is drawn by `layout/opamp.py` (29,208 um2, 141 fingers with dummies) and placed five times. Its own sign-off (`signoff/opamp.toml`, the sign-off run named under Performance) has zero DRC errors, an LVS match, and its open-loop rows on Magic's extraction.

![network layout](net5_layout.png)

Each network (`layout/network.py`, INT5's above) holds one integrator's input resistors with their 10 MHz branches, its lead resistor and segment, its integrating bank pair and the feedforward banks into it. The p and n halves of each resistor sit side by side between their branches, with a dummy at each end, and each branch switch sits at its summing-node end.

![bank layout](capbank_c5_layout.png)

Each bank cell (`layout/capbank.py`, capbank_c5 above) holds its fixed cmim and five binary units, each unit above its switch, with the code lines and vss as a bus along the bottom edge. The fixed part's bottom plate lies on the driven side a, so its substrate capacitance stays off the summing node.

| block | cells | area (um2) | own configuration |
|---|---|---|---|
| op-amp | 1, placed 5 times | 29,208 | `signoff/opamp.toml` |
| networks | net1 to net5 | 46,248 to 81,370 each, 308,130 in all | `signoff/network.toml` |
| trim banks | 9, placed inside the networks | 1,003 to 15,620 each | `signoff/capbank.toml` |

Each configuration judges the kit's DRC (zero errors), LVS against the netlist and rows on the block alone, and `make layout-rules` measures LU.b and the wide-metal spacing on every GDS with our own script. The sizes of the networks and banks come from one generator (`circuits/network_sizes.tcl`), which types the netlists out from the synthesis, and the layout scripts read them from those netlists.
