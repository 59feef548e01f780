# celadon-ladder datasheet

celadon-ladder is a fifth-order inverse Chebyshev anti-alias low-pass filter for IHP SG13G2, made to sit ahead of the pixel ADC of an image sensor. Its -3 dB point is 2 MHz and it rejects at least 40 dB from 4 MHz to 40 MHz. With bw10 high it runs the same response five times faster, -3 dB at 10 MHz and at least 40 dB from 20 MHz to 200 MHz, on the same trim code. It is a fully differential active-RC leapfrog of a doubly terminated LC ladder with five two-stage Miller op-amps, rppd resistors and cmim capacitors, and it runs from 1.08 to 1.32 V over -40 to 85 C.

Every integrating and feedforward capacitor is a trim bank on one static 5-bit code. A production tester finds the code without an analog tone: in test mode the fourth and fifth integrators run as an oscillator, a comparator squares it, and the counter counts its edges over 1000 cycles of the tester's 10 MHz clock. The trim script turns that count into the code.

The figures below say where they come from. "Transistors, every leaf block extracted" means the whole filter in ngspice with the capacitance-only extractions of every drawn block: the op-amp in all five integrators, the five integrator networks with their trim banks, the bias, the comparator and the test switches. Some paragraphs name earlier runs with "op-amp and networks extracted", where the bias, test switches and comparator were schematics. "Transistors, op-amp extracted" marks the long records and plots that were made before the networks were drawn; each names its run, and they have not been rerun on the drawn networks. "Model" means the real-number SystemVerilog model. Each plot names the make target that recorded it, and the records are in `doc/records` and the run records (`doc/runs.rst`).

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

Every figure in the two tables of this section, and in the 10 MHz mode's table, comes from the sign-off run in `.ci/run` on a clean clone of commit 66e24b5, at the four corners, which ended SIGNOFF PASS for the filter, the op-amp, the trim banks, the networks, the bias, the comparator and the test switches.

| quantity | limit | worst figure | where | source |
|---|---|---|---|---|
| -3 dB frequency after trim | 1.84 to 2.16 MHz | 2.016 MHz (range 1.986 to 2.016) | tt | transistors, every leaf block extracted |
| attenuation, 4 to 40 MHz | at least 40 dB | 48.39 dB | ff_cold | transistors, every leaf block extracted |
| output noise, 10 Hz to 2 MHz | at most 200 uV rms | 167.3 uV | tt, 85 C | transistors, every leaf block extracted |
| supply rejection at 1 MHz | at least 40 dB | 52.5 dB | ss_hot, mismatch sample 1 of 10 | transistors, every leaf block extracted |
| THD, 500 kHz, 0.6 Vpp | at most -50 dB | -96.0 dB | ss_hot | transistors, every leaf block extracted |
| error of f3dB predicted from the count | at most 3 % | 0.88 % | ff_cold | transistors, every leaf block extracted |
| power in filter mode | at most 8 mW | 7.04 mW | tt | transistors, every leaf block extracted |
| passband gain at 100 kHz after trim | -0.5 to 0.5 dB | -0.114 dB | ff_cold | transistors, every leaf block extracted |
| phase margin at code 14, worst of five integrators | at least 60 deg (CM 45 deg) | 62.1 deg at ff_cold (CM 53.9 deg at ff_cold); 59.10 deg (failing) at code 26, which ff_cold trims to | | transistors, every leaf block extracted; code 26 from one `stability` run outside CI with the trim pins moved in a copy of its deck (ff_cold, commit 3bfe1af) |
| model's f3dB against the transistors', code 14 | at most 3 % | 1.16 % | ss_hot | model against transistors |
| counter testbench failures, unknown outputs after reset | 0 | 0 and 0 | | RTL on the model |
| counter route violations, setup and hold slack | 0, at least 0 ns | 0, 78.6 ns, 0.100 ns | slow and fast libraries, 5 % derate | routed counter, stock flow |
| THD at tt (stretch) | at most -60 dB | -99.3 dB | tt | transistors, every leaf block extracted |
| attenuation (stretch) | at least 45 dB | 48.39 dB | ff_cold | transistors, every leaf block extracted |

<!-- table written by doc/datasheet_table.tcl -->
Rows of the sign-off run in .ci/run on a clean clone of commit 66e24b5, worst sample of each corner where a row has samples.

| Row | Corner | Value | Unit | Limit | Margin | Source |
|---|---|---|---|---|---|---|
| f3db | tt | 2.016 | MHz | >= 1.84, <= 2.16 | 0.144 | transistors, every leaf block extracted |
| f3db | ss_cold | 2.013 | MHz | >= 1.84, <= 2.16 | 0.147 | transistors, every leaf block extracted |
| f3db | ss_hot | 1.986 | MHz | >= 1.84, <= 2.16 | 0.146 | transistors, every leaf block extracted |
| f3db | ff_cold | 2.014 | MHz | >= 1.84, <= 2.16 | 0.146 | transistors, every leaf block extracted |
| attenuation | tt | 48.5 | dB | >= 40 | 8.5 | transistors, every leaf block extracted |
| attenuation | ss_cold | 48.62 | dB | >= 40 | 8.62 | transistors, every leaf block extracted |
| attenuation | ss_hot | 48.65 | dB | >= 40 | 8.65 | transistors, every leaf block extracted |
| attenuation | ff_cold | 48.39 | dB | >= 40 | 8.39 | transistors, every leaf block extracted |
| noise | tt temp=85 | 167.3 | uV | <= 200 | 32.7 | transistors, every leaf block extracted, .noise |
| psrr | tt | 53.94 | dB | >= 40 | 13.9 | transistors, every leaf block extracted, 10 mismatch samples |
| psrr | ss_cold | 53.4 | dB | >= 40 | 13.4 | transistors, every leaf block extracted, 10 mismatch samples |
| psrr | ss_hot | 52.5 | dB | >= 40 | 12.5 | transistors, every leaf block extracted, 10 mismatch samples |
| psrr | ff_cold | 53.75 | dB | >= 40 | 13.7 | transistors, every leaf block extracted, 10 mismatch samples |
| thd | tt | -99.25 | dB | <= -50 | 49.3 | transistors, every leaf block extracted |
| thd | ss_cold | -103.9 | dB | <= -50 | 53.9 | transistors, every leaf block extracted |
| thd | ss_hot | -96 | dB | <= -50 | 46 | transistors, every leaf block extracted |
| thd | ff_cold | -102 | dB | <= -50 | 52 | transistors, every leaf block extracted |
| prediction | tt | 0.4382 | % | <= 3 | 2.56 | transistors, every leaf block extracted |
| prediction | ss_cold | 0.8201 | % | <= 3 | 2.18 | transistors, every leaf block extracted |
| prediction | ss_hot | 0.564 | % | <= 3 | 2.44 | transistors, every leaf block extracted |
| prediction | ff_cold | 0.8758 | % | <= 3 | 2.12 | transistors, every leaf block extracted |
| power | tt | 7.042 | mW | <= 8 | 0.958 | transistors, every leaf block extracted |
| thd_stretch | tt | -99.25 | dB | <= -60 (stretch) | 39.3 | transistors, every leaf block extracted |
| attenuation_stretch | tt | 48.5 | dB | >= 45 (stretch) | 3.5 | transistors, every leaf block extracted |
| attenuation_stretch | ss_cold | 48.62 | dB | >= 45 (stretch) | 3.62 | transistors, every leaf block extracted |
| attenuation_stretch | ss_hot | 48.65 | dB | >= 45 (stretch) | 3.65 | transistors, every leaf block extracted |
| attenuation_stretch | ff_cold | 48.39 | dB | >= 45 (stretch) | 3.39 | transistors, every leaf block extracted |
| function_typical | tt | -0.1029 | dB | >= -0.5, <= 0.5 | 0.397 | transistors, every leaf block extracted |
| function | tt | -0.1029 | dB | >= -0.5, <= 0.5 | 0.397 | transistors, every leaf block extracted |
| function | ss_cold | -0.08924 | dB | >= -0.5, <= 0.5 | 0.411 | transistors, every leaf block extracted |
| function | ss_hot | -0.0958 | dB | >= -0.5, <= 0.5 | 0.404 | transistors, every leaf block extracted |
| function | ff_cold | -0.1143 | dB | >= -0.5, <= 0.5 | 0.386 | transistors, every leaf block extracted |
| stability_dm | tt | 65.34 | deg | >= 60 | 5.34 | transistors, every leaf block extracted |
| stability_dm | ss_cold | 68.96 | deg | >= 60 | 8.96 | transistors, every leaf block extracted |
| stability_dm | ss_hot | 66.74 | deg | >= 60 | 6.74 | transistors, every leaf block extracted |
| stability_dm | ff_cold | 62.08 | deg | >= 60 | 2.08 | transistors, every leaf block extracted |
| stability_cm | tt | 54.92 | deg | >= 45 | 9.92 | transistors, every leaf block extracted |
| stability_cm | ss_cold | 57.72 | deg | >= 45 | 12.7 | transistors, every leaf block extracted |
| stability_cm | ss_hot | 53.92 | deg | >= 45 | 8.92 | transistors, every leaf block extracted |
| stability_cm | ff_cold | 53.89 | deg | >= 45 | 8.89 | transistors, every leaf block extracted |
| oscillator_startup | tt | 1 | us | <= 20 | 19 | transistors, every leaf block extracted |
| oscillator_startup | ss_cold | 2 | us | <= 20 | 18 | transistors, every leaf block extracted |
| oscillator_startup | ss_hot | 2 | us | <= 20 | 18 | transistors, every leaf block extracted |
| oscillator_startup | ff_cold | 0 | us | <= 20 | 20 | transistors, every leaf block extracted |
| model | tt | 1.107 | % | <= 3 | 1.89 | model against transistors |
| model | ss_cold | 0.7531 | % | <= 3 | 2.25 | model against transistors |
| model | ss_hot | 1.156 | % | <= 3 | 1.84 | model against transistors |
| model | ff_cold | 1.113 | % | <= 3 | 1.89 | model against transistors |
| counter_bench | tt | 0 |  | <= 0 | 0 | RTL on the model |
| counter_reset | tt | 0 |  | <= 0 | 0 | RTL on the model |
| counter_route | tt | 0 |  | <= 0 | 0 | routed counter, stock flow |
| counter_setup | tt | 78.56 | ns | >= 0 | 78.6 | routed counter, stock flow |
| counter_hold | tt | 0.1 | ns | >= 0 | 0.1 | routed counter, stock flow |
| testsw_ron_int4 | tt | 0.04816 | % | <= 0.5 | 0.452 | transistors, every leaf block extracted |
| testsw_ron_int4 | ss_cold | 0.2319 | % | <= 0.5 | 0.268 | transistors, every leaf block extracted |
| testsw_ron_int4 | ss_hot | 0.1656 | % | <= 0.5 | 0.334 | transistors, every leaf block extracted |
| testsw_ron_int4 | ff_cold | 0.02489 | % | <= 0.5 | 0.475 | transistors, every leaf block extracted |
| testsw_ron_termination | tt | 0.04336 | % | <= 0.5 | 0.457 | transistors, every leaf block extracted |
| testsw_ron_termination | ss_cold | 0.2088 | % | <= 0.5 | 0.291 | transistors, every leaf block extracted |
| testsw_ron_termination | ss_hot | 0.149 | % | <= 0.5 | 0.351 | transistors, every leaf block extracted |
| testsw_ron_termination | ff_cold | 0.02242 | % | <= 0.5 | 0.478 | transistors, every leaf block extracted |
| testsw_pull | tt | 0.005529 | % | >= -0.3, <= 0.3 | 0.294 | transistors, every leaf block extracted |
| testsw_pull | ss_cold | -0.05383 | % | >= -0.3, <= 0.3 | 0.246 | transistors, every leaf block extracted |
| testsw_pull | ss_hot | 0.009231 | % | >= -0.3, <= 0.3 | 0.291 | transistors, every leaf block extracted |
| testsw_pull | ff_cold | -0.006122 | % | >= -0.3, <= 0.3 | 0.294 | transistors, every leaf block extracted |
| testsw_startup | tt | 0.5 | us | <= 20 | 19.5 | transistors, every leaf block extracted |
| testsw_startup | ss_cold | 2 | us | <= 20 | 18 | transistors, every leaf block extracted |
| testsw_startup | ss_hot | 0.5 | us | <= 20 | 19.5 | transistors, every leaf block extracted |
| testsw_startup | ff_cold | 0 | us | <= 20 | 20 | transistors, every leaf block extracted |
| testsw_amplitude | tt | 0.1247 | V | <= 0.25 | 0.125 | transistors, every leaf block extracted |
| testsw_amplitude | ss_cold | 0.1926 | V | <= 0.25 | 0.0574 | transistors, every leaf block extracted |
| testsw_amplitude | ss_hot | 0.1267 | V | <= 0.25 | 0.123 | transistors, every leaf block extracted |
| testsw_amplitude | ff_cold | 0.1287 | V | <= 0.25 | 0.121 | transistors, every leaf block extracted |
| release_high | tt | 1 |  | >= 1 | 0 | transistors, every leaf block extracted |
| release_high | ss_cold | 1 |  | >= 1 | 0 | transistors, every leaf block extracted |
| release_high | ss_hot | 1 |  | >= 1 | 0 | transistors, every leaf block extracted |
| release_high | ff_cold | 1 |  | >= 1 | 0 | transistors, every leaf block extracted |
| release_low | tt | 1 |  | >= 1 | 0 | transistors, every leaf block extracted |
| release_low | ss_cold | 1 |  | >= 1 | 0 | transistors, every leaf block extracted |
| release_low | ss_hot | 1 |  | >= 1 | 0 | transistors, every leaf block extracted |
| release_low | ff_cold | 1 |  | >= 1 | 0 | transistors, every leaf block extracted |
| release_late_iref | tt | 1 |  | >= 1 | 0 | transistors, every leaf block extracted |
| release_late_iref | ss_cold | 1 |  | >= 1 | 0 | transistors, every leaf block extracted |
| release_late_iref | ss_hot | 1 |  | >= 1 | 0 | transistors, every leaf block extracted |
| release_late_iref | ff_cold | 1 |  | >= 1 | 0 | transistors, every leaf block extracted |
| comparator_phase | tt | 176.6 | ns | >= 150 | 26.6 | comparator extracted |
| comparator_phase | ss_cold | 177.3 | ns | >= 150 | 27.3 | comparator extracted |
| comparator_phase | ss_hot | 178 | ns | >= 150 | 28 | comparator extracted |
| comparator_phase | ff_cold | 176.7 | ns | >= 150 | 26.7 | comparator extracted |
| comparator_edges | tt | 0 |  | >= 0, <= 0 | 0 | comparator extracted |
| comparator_edges | ss_cold | 0 |  | >= 0, <= 0 | 0 | comparator extracted |
| comparator_edges | ss_hot | 0 |  | >= 0, <= 0 | 0 | comparator extracted |
| comparator_edges | ff_cold | 0 |  | >= 0, <= 0 | 0 | comparator extracted |
| comparator_parked | tt | 1 |  | >= 1 | 0 | comparator extracted |
| comparator_parked | ss_cold | 1 |  | >= 1 | 0 | comparator extracted |
| comparator_parked | ss_hot | 1 |  | >= 1 | 0 | comparator extracted |
| comparator_parked | ff_cold | 1 |  | >= 1 | 0 | comparator extracted |
| comparator_idle | tt | 1.525 | nA | <= 100 | 98.5 | comparator extracted |
| comparator_idle | ss_cold | 0.3879 | nA | <= 100 | 99.6 | comparator extracted |
| comparator_idle | ss_hot | 1.721 | nA | <= 100 | 98.3 | comparator extracted |
| comparator_idle | ff_cold | 1.867 | nA | <= 100 | 98.1 | comparator extracted |
| model_opamp_ugf | tt | 149.6 | MHz | >= 110 | 39.6 | op-amp extracted in the INT5 load, the model's block deck |
| model_opamp_ugf | ss_cold | 198.5 | MHz | >= 110 | 88.5 | op-amp extracted in the INT5 load, the model's block deck |
| model_opamp_ugf | ss_hot | 112.5 | MHz | >= 110 | 2.52 | op-amp extracted in the INT5 load, the model's block deck |
| model_opamp_ugf | ff_cold | 207.1 | MHz | >= 110 | 97.1 | op-amp extracted in the INT5 load, the model's block deck |
| model_opamp_gain | tt | 69.5 | dB | >= 60 | 9.5 | op-amp extracted in the INT5 load, the model's block deck |
| model_opamp_gain | ss_cold | 74.15 | dB | >= 60 | 14.2 | op-amp extracted in the INT5 load, the model's block deck |
| model_opamp_gain | ss_hot | 67.36 | dB | >= 60 | 7.36 | op-amp extracted in the INT5 load, the model's block deck |
| model_opamp_gain | ff_cold | 71.52 | dB | >= 60 | 11.5 | op-amp extracted in the INT5 load, the model's block deck |
| dc_gain | tt | 69.5 | dB | >= 60 | 9.5 | op-amp extracted |
| dc_gain | ss_cold | 74.15 | dB | >= 60 | 14.2 | op-amp extracted |
| dc_gain | ss_hot | 67.36 | dB | >= 60 | 7.36 | op-amp extracted |
| dc_gain | ff_cold | 71.52 | dB | >= 60 | 11.5 | op-amp extracted |
| unity_gain | tt | 146.2 | MHz | >= 110 | 36.2 | op-amp extracted |
| unity_gain | ss_cold | 191.4 | MHz | >= 110 | 81.4 | op-amp extracted |
| unity_gain | ss_hot | 110.4 | MHz | >= 110 | 0.418 | op-amp extracted |
| unity_gain | ff_cold | 201 | MHz | >= 110 | 91 | op-amp extracted |
| bank_range | tt | 27.53 | % | >= 25 | 2.53 | trim banks extracted |
| bank_range | ss_cold | 27.55 | % | >= 25 | 2.55 | trim banks extracted |
| bank_range | ss_hot | 27.55 | % | >= 25 | 2.55 | trim banks extracted |
| bank_range | ff_cold | 27.51 | % | >= 25 | 2.51 | trim banks extracted |
| bank_step | tt | 1.895 | % | <= 2 | 0.105 | trim banks extracted |
| bank_step | ss_cold | 1.891 | % | <= 2 | 0.109 | trim banks extracted |
| bank_step | ss_hot | 1.891 | % | <= 2 | 0.109 | trim banks extracted |
| bank_step | ff_cold | 1.915 | % | <= 2 | 0.085 | trim banks extracted |
| bank_monotonic | tt | 1.63 | % | >= 0 | 1.63 | trim banks extracted |
| bank_monotonic | ss_cold | 1.659 | % | >= 0 | 1.66 | trim banks extracted |
| bank_monotonic | ss_hot | 1.659 | % | >= 0 | 1.66 | trim banks extracted |
| bank_monotonic | ff_cold | 1.581 | % | >= 0 | 1.58 | trim banks extracted |
| bank_law | tt | 0.3823 | % | <= 0.5 | 0.118 | trim banks extracted |
| bank_law | ss_cold | 0.3936 | % | <= 0.5 | 0.106 | trim banks extracted |
| bank_law | ss_hot | 0.3935 | % | <= 0.5 | 0.106 | trim banks extracted |
| bank_law | ff_cold | 0.3694 | % | <= 0.5 | 0.131 | trim banks extracted |
| network_resistance | tt | 0.07363 | % | <= 0.5 | 0.426 | networks extracted |
| network_bank | tt | 0.34 | % | <= 0.5 | 0.16 | networks extracted |
| network_pn | tt | 0.01861 | % | <= 0.5 | 0.481 | networks extracted |
| network_pn | ss_cold | 0.01696 | % | <= 0.5 | 0.483 | networks extracted |
| network_pn | ss_hot | 0.01695 | % | <= 0.5 | 0.483 | networks extracted |
| network_pn | ff_cold | 0.02064 | % | <= 0.5 | 0.479 | networks extracted |
| network_branch_ratio | tt | 0.07289 | % | <= 2 | 1.93 | networks extracted |
| network_branch_ratio | ss_cold | 1.082 | % | <= 2 | 0.918 | networks extracted |
| network_branch_ratio | ss_hot | 0.4234 | % | <= 2 | 1.58 | networks extracted |
| network_branch_ratio | ff_cold | 0.2396 | % | <= 2 | 1.76 | networks extracted |
| bias_sink_2m | tt | 20.22 | uA | >= 19.65, <= 20.69 | 0.467 | bias extracted, op-amps and comparator schematics |
| bias_sink_2m | ss_cold | 20.06 | uA | >= 19.65, <= 20.69 | 0.41 | bias extracted, op-amps and comparator schematics |
| bias_sink_2m | ss_hot | 20.14 | uA | >= 19.65, <= 20.69 | 0.493 | bias extracted, op-amps and comparator schematics |
| bias_sink_2m | ff_cold | 20.28 | uA | >= 19.65, <= 20.69 | 0.41 | bias extracted, op-amps and comparator schematics |
| bias_sink_test | tt | 20.22 | uA | >= 19.65, <= 20.69 | 0.467 | bias extracted, op-amps and comparator schematics |
| bias_sink_test | ss_cold | 20.06 | uA | >= 19.65, <= 20.69 | 0.41 | bias extracted, op-amps and comparator schematics |
| bias_sink_test | ss_hot | 20.14 | uA | >= 19.65, <= 20.69 | 0.493 | bias extracted, op-amps and comparator schematics |
| bias_sink_test | ff_cold | 20.28 | uA | >= 19.65, <= 20.69 | 0.41 | bias extracted, op-amps and comparator schematics |
| bias_comparator_sink | tt | 19.82 | uA | >= 19.13, <= 20.29 | 0.467 | bias extracted, op-amps and comparator schematics |
| bias_comparator_sink | ss_cold | 19.53 | uA | >= 19.13, <= 20.29 | 0.397 | bias extracted, op-amps and comparator schematics |
| bias_comparator_sink | ss_hot | 19.68 | uA | >= 19.13, <= 20.29 | 0.546 | bias extracted, op-amps and comparator schematics |
| bias_comparator_sink | ff_cold | 19.89 | uA | >= 19.13, <= 20.29 | 0.399 | bias extracted, op-amps and comparator schematics |
| bias_comparator_sink_off | tt | 0.2765 | nA | <= 1 | 0.724 | bias extracted, op-amps and comparator schematics |
| bias_comparator_sink_off | ss_cold | 0.1494 | nA | <= 1 | 0.851 | bias extracted, op-amps and comparator schematics |
| bias_comparator_sink_off | ss_hot | 0.3581 | nA | <= 1 | 0.642 | bias extracted, op-amps and comparator schematics |
| bias_comparator_sink_off | ff_cold | 0.1619 | nA | <= 1 | 0.838 | bias extracted, op-amps and comparator schematics |
| bias_vcm | tt | 0.4021 | V | >= 0.354, <= 0.453 | 0.0481 | bias extracted, op-amps and comparator schematics |
| bias_vcm | ss_cold | 0.4327 | V | >= 0.354, <= 0.453 | 0.0203 | bias extracted, op-amps and comparator schematics |
| bias_vcm | ss_hot | 0.4434 | V | >= 0.354, <= 0.453 | 0.00956 | bias extracted, op-amps and comparator schematics |
| bias_vcm | ff_cold | 0.3612 | V | >= 0.354, <= 0.453 | 0.00721 | bias extracted, op-amps and comparator schematics |
| bias_en10_level | tt | 0.06096 | uV | <= 1 | 0.939 | bias extracted, op-amps and comparator schematics |
| bias_en10_level | ss_cold | 0.001772 | uV | <= 1 | 0.998 | bias extracted, op-amps and comparator schematics |
| bias_en10_level | ss_hot | 0.09987 | uV | <= 1 | 0.9 | bias extracted, op-amps and comparator schematics |
| bias_en10_level | ff_cold | 0.05613 | uV | <= 1 | 0.944 | bias extracted, op-amps and comparator schematics |
| bias_en10b_level | tt | 0.06113 | uV | <= 1 | 0.939 | bias extracted, op-amps and comparator schematics |
| bias_en10b_level | ss_cold | 0.00151 | uV | <= 1 | 0.998 | bias extracted, op-amps and comparator schematics |
| bias_en10b_level | ss_hot | 0.1001 | uV | <= 1 | 0.9 | bias extracted, op-amps and comparator schematics |
| bias_en10b_level | ff_cold | 0.05614 | uV | <= 1 | 0.944 | bias extracted, op-amps and comparator schematics |
| bias_reference_start | tt | 6.137 | us | <= 7.5 | 1.36 | bias extracted, op-amps and comparator schematics |
| bias_reference_start | ss_cold | 6.679 | us | <= 7.5 | 0.821 | bias extracted, op-amps and comparator schematics |
| bias_reference_start | ss_hot | 7.205 | us | <= 7.5 | 0.295 | bias extracted, op-amps and comparator schematics |
| bias_reference_start | ff_cold | 5.666 | us | <= 7.5 | 1.83 | bias extracted, op-amps and comparator schematics |
| bias_reference_settle | tt | 9.258 | us | <= 10 | 0.742 | bias extracted, op-amps and comparator schematics |
| bias_reference_settle | ss_cold | 9.405 | us | <= 10 | 0.595 | bias extracted, op-amps and comparator schematics |
| bias_reference_settle | ss_hot | 9.335 | us | <= 10 | 0.665 | bias extracted, op-amps and comparator schematics |
| bias_reference_settle | ff_cold | 9.273 | us | <= 10 | 0.727 | bias extracted, op-amps and comparator schematics |
| bias_mode_switch | tt | 35.38 | ns | <= 70 | 34.6 | bias extracted, op-amps and comparator schematics |
| bias_mode_switch | ss_cold | 63.49 | ns | <= 70 | 6.51 | bias extracted, op-amps and comparator schematics |
| bias_mode_switch | ss_hot | 43.61 | ns | <= 70 | 26.4 | bias extracted, op-amps and comparator schematics |
| bias_mode_switch | ff_cold | 21.83 | ns | <= 70 | 48.2 | bias extracted, op-amps and comparator schematics |
| comparator_alone_phase | tt | 176.6 | ns | >= 150 | 26.6 | comparator extracted |
| comparator_alone_phase | ss_cold | 177.3 | ns | >= 150 | 27.3 | comparator extracted |
| comparator_alone_phase | ss_hot | 178 | ns | >= 150 | 28 | comparator extracted |
| comparator_alone_phase | ff_cold | 176.7 | ns | >= 150 | 26.7 | comparator extracted |
| comparator_alone_edges | tt | 0 |  | >= 0, <= 0 | 0 | comparator extracted |
| comparator_alone_edges | ss_cold | 0 |  | >= 0, <= 0 | 0 | comparator extracted |
| comparator_alone_edges | ss_hot | 0 |  | >= 0, <= 0 | 0 | comparator extracted |
| comparator_alone_edges | ff_cold | 0 |  | >= 0, <= 0 | 0 | comparator extracted |
| comparator_alone_parked | tt | 1 |  | >= 1 | 0 | comparator extracted |
| comparator_alone_parked | ss_cold | 1 |  | >= 1 | 0 | comparator extracted |
| comparator_alone_parked | ss_hot | 1 |  | >= 1 | 0 | comparator extracted |
| comparator_alone_parked | ff_cold | 1 |  | >= 1 | 0 | comparator extracted |
| comparator_alone_idle | tt | 1.21 | nA | <= 100 | 98.8 | comparator extracted |
| comparator_alone_idle | ss_cold | 0.2462 | nA | <= 100 | 99.8 | comparator extracted |
| comparator_alone_idle | ss_hot | 1.191 | nA | <= 100 | 98.8 | comparator extracted |
| comparator_alone_idle | ff_cold | 1.784 | nA | <= 100 | 98.2 | comparator extracted |
| testsw_alone_ron_int4 | tt | 0.06095 | % | <= 0.5 | 0.439 | test switches extracted, vcm 0.45 V |
| testsw_alone_ron_int4 | ss_cold | 0.2669 | % | <= 0.5 | 0.233 | test switches extracted, vcm 0.45 V |
| testsw_alone_ron_int4 | ss_hot | 0.1564 | % | <= 0.5 | 0.344 | test switches extracted, vcm 0.45 V |
| testsw_alone_ron_int4 | ff_cold | 0.03628 | % | <= 0.5 | 0.464 | test switches extracted, vcm 0.45 V |
| testsw_alone_ron_termination | tt | 0.05489 | % | <= 0.5 | 0.445 | test switches extracted, vcm 0.45 V |
| testsw_alone_ron_termination | ss_cold | 0.2404 | % | <= 0.5 | 0.26 | test switches extracted, vcm 0.45 V |
| testsw_alone_ron_termination | ss_hot | 0.1408 | % | <= 0.5 | 0.359 | test switches extracted, vcm 0.45 V |
| testsw_alone_ron_termination | ff_cold | 0.03268 | % | <= 0.5 | 0.467 | test switches extracted, vcm 0.45 V |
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

The script predicts f3dB(14) = 0.8917 count / 200 us and scales it to each code by (bank(14) + X) / (bank(code) + X), where bank(code) = 0.725806 + code/56 is the bank's law, C(code) = Cnom bank(code), and X = -0.014133 is what the op-amps, the lead resistors and the 10 MHz branches' switches add that does not scale with the code, fitted at tt on the transistors over all 32 codes (`make record-trim-law` on the drawn networks with the widened branch switches of commit 3dc65ea, `doc/records/trim_law.csv`). With X the law lies within 0.04 % of the transistors' f3dB at every code at tt, where the bank's law alone was up to 0.53 % off. The 2 MHz prediction is the law times (count / 444)^0.033: across process and passives the filter's f3dB moves a little more than the count does, and 444 is the tt count at which 0.8917 was set, so tt does not move (the paragraph under the plot below says how the exponent was weighed and checked). It picks the code whose prediction lies nearest TARGET. It refuses a count that is not a whole number above 0, a count above the counter's full scale of 1023, and a part whose best prediction lies more than 4.5 % from TARGET (the 8 % limit less the 3 % that the prediction may be off).

| quantity | value |
|---|---|
| bank range around mid-scale | 27.6 % either way, 27.51 % at least (row `bank_range`, nine extracted banks) |
| largest step between codes | 1.92 % of mid-scale (row `bank_step`, nine extracted banks) |
| count at tt, code 14 | 442, which trims to code 13 (row `f3db`'s run, every leaf block extracted) |

The code from the 2 MHz trim serves the 10 MHz mode as well. `make trim COUNT=<count> TARGET=1e7 MODE=10m` gives the code whose 10 MHz prediction, the law (without the count's exponent, which would have made the 10 MHz prediction worse at ss_cold and ff_cold) times K10 = 5.000 (fitted at tt on the transistors, `trim` bench at tt), lies nearest TARGET, for a part that runs only in the 10 MHz mode. It refuses the same inputs and any MODE other than 2m and 10m. Without MODE the script trims for the 2 MHz mode as above.

The rows named here come from the sign-off run above, which used the law refitted on the drawn networks with the widened branch switches (and the support blocks as schematics, where tt counted 444): the tt count of 442 trims to code 13, the ss corners' count of 367 to code 4 and ff_cold's 544 to code 26.

![f3dB against code and the count against f3dB, through the model](plots/trim.png)

The plot comes from `make record-trim-range`, which runs the model with the block values of each corner over the whole bank (run on commit 9ff7944 before the networks were drawn, and not rerun since, whose trim script has the fixed term X and the count term; the model of commit eb79770). The model counts 445 at tt, 369 at the ss corners (the transistors count 444 and 367) and 547 at ff_cold, and the code that the script picks (14, 5, 5 and 27) puts the model's f3dB at 1.965 to 2.001 MHz. Over the whole bank the prediction stays within 1 % of the model at every corner: -0.23 to +0.01 % at tt, -0.43 to -0.14 % at ss_cold, +0.68 to +0.92 % at ss_hot and -0.79 to -0.57 % at ff_cold (without the count term ss_hot reached +1.53 % and ff_cold -1.47 %). What is left at ss_hot is mostly the temperature: the count is taken at 27 C while the filter runs at 85 C. On the transistors the prediction row's limit of 3 % is met at every corner (0.91 % at worst, ss_cold; CI run on commit e25dd86, op-amp extracted), and at four crossings of process, passives, supply and temperature that were not used to choose the count term the prediction was within 1.04 % (trim bench on commits a07e0a4 and 9ff7944, transistors, op-amp extracted) (see the run records, "Trim over the bank through the model").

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

- every ladder resistor has a branch in parallel (an rppd and an NMOS switch at the summing-node end, in the integrator's network) that brings it to R/m_i, where m_i = 5 (1 + eps_i) is predistorted for how far the op-amp slows integrator i at tt (eps_i is 0.25 on INT1, the largest). The input branch also takes up the 200 Ohm source. Each switch has 1.5 % of its branch's resistance at ss_cold, and the rppd is drawn shorter by the switch's resistance at tt.
- each integrator's lead resistor gains a segment (in its network) that the 2 MHz mode shorts, because the branch switches load the summing nodes and the lag term grows.
- the five op-amps run from a constant-gm reference on an rppd in the bias block (22 uA a sink at tt against 20 uA from iref), so their unity gain follows the ladder's 1/RC over process and temperature. The reference runs in both modes, so a toggle of bw10 only moves the sinks' gates, and it starts from the supply with a start-up device of its own.

The capacitors and trim banks are the same in both modes. Trim is done once, in the 2 MHz mode (see Trim); the script predicts the 10 MHz f3dB as K10 times the trim law without the 2 MHz prediction's count term, K10 = 5.000 fitted at tt.

![10 MHz mode after the 2 MHz trim at the four corners](plots/response_10m.png)

With the code of the 2 MHz trim the 10 MHz mode's f3dB lies at 9.820 to 10.228 MHz over the four corners, the attenuation from 20 to 200 MHz is at least 41.51 dB (ff_cold, where the op-amps' feedthrough near 200 MHz sets it), and the passband gain at 500 kHz is within 0.106 dB. The mode ratio at code 14 is 4.978 to 5.003, which is what the constant-gm reference buys: with the 2 MHz mode's bias the op-amps' speed relative to the ladder's RC spreads by 0.92 to 1.57 over the corners, and with the reference by 0.93 to 1.06. The 10 MHz mode draws 7.63 mW at tt, and its output noise from 10 Hz to 10 MHz is 230.0 uV rms at tt and 85 C. After bw10 toggles, both outputs are within 0.2 uV of their new values from 5 us on at every corner. Every figure of this paragraph is from the CI run on commit 9b3b2cd (transistors, every leaf block extracted), except the tracking figures, which come from the `tracking_10m` row of the op-amp's configuration in the same run (op-amp extracted, bias schematic), and the noise density, which the noise record (op-amp extracted, commit e25dd86) gives as 126 nV/rtHz at 100 kHz and 58 to 62 nV/rtHz from 1 to 5 MHz.

THD in the 10 MHz mode at tt and code 14, 2.5 MHz, amplitudes as peak differential (`make record-thd-10m`, run once on commit 7dde773's circuit, transistors, op-amp extracted):

| tone | 0.15 V | 0.3 V | 0.45 V | 0.6 V |
|---|---|---|---|---|
| 2.5 MHz | -92.4 dB | -79.9 dB | -70.5 dB | -57.3 dB |

The phase margins below (stability_dm_10m, stability_cm_10m) are at code 14 at every corner. At code 26, which ff_cold trims to, INT5's differential margin falls below 60 deg (failing; one `stability` run outside CI with the trim pins moved in a copy of its deck (ff_cold, commit 3bfe1af), extracted).

<!-- 10 MHz table written by doc/datasheet_table.tcl -->
Rows of the sign-off run in .ci/run on a clean clone of commit 66e24b5, worst sample of each corner where a row has samples.

| Row | Corner | Value | Unit | Limit | Margin | Source |
|---|---|---|---|---|---|---|
| psrr_10m | tt | 50.34 | dB | >= 40 | 10.3 | transistors, every leaf block extracted, 10 mismatch samples |
| stability_dm_10m | tt band10=1 | 64.05 | deg | >= 60 | 4.05 | transistors, every leaf block extracted |
| stability_dm_10m | ss_cold band10=1 | 67.02 | deg | >= 60 | 7.02 | transistors, every leaf block extracted |
| stability_dm_10m | ss_hot band10=1 | 67.09 | deg | >= 60 | 7.09 | transistors, every leaf block extracted |
| stability_dm_10m | ff_cold band10=1 | 60.79 | deg | >= 60 | 0.789 | transistors, every leaf block extracted |
| stability_cm_10m | tt band10=1 | 58.02 | deg | >= 45 | 13 | transistors, every leaf block extracted |
| stability_cm_10m | ss_cold band10=1 | 59.71 | deg | >= 45 | 14.7 | transistors, every leaf block extracted |
| stability_cm_10m | ss_hot band10=1 | 56.56 | deg | >= 45 | 11.6 | transistors, every leaf block extracted |
| stability_cm_10m | ff_cold band10=1 | 56.56 | deg | >= 45 | 11.6 | transistors, every leaf block extracted |
| release_high_10m | tt | 1 |  | >= 1 | 0 | transistors, every leaf block extracted |
| release_high_10m | ss_cold | 1 |  | >= 1 | 0 | transistors, every leaf block extracted |
| release_high_10m | ss_hot | 1 |  | >= 1 | 0 | transistors, every leaf block extracted |
| release_high_10m | ff_cold | 1 |  | >= 1 | 0 | transistors, every leaf block extracted |
| release_low_10m | tt | 1 |  | >= 1 | 0 | transistors, every leaf block extracted |
| release_low_10m | ss_cold | 1 |  | >= 1 | 0 | transistors, every leaf block extracted |
| release_low_10m | ss_hot | 1 |  | >= 1 | 0 | transistors, every leaf block extracted |
| release_low_10m | ff_cold | 1 |  | >= 1 | 0 | transistors, every leaf block extracted |
| release_late_iref_10m | tt | 1 |  | >= 1 | 0 | transistors, every leaf block extracted |
| release_late_iref_10m | ss_cold | 1 |  | >= 1 | 0 | transistors, every leaf block extracted |
| release_late_iref_10m | ss_hot | 1 |  | >= 1 | 0 | transistors, every leaf block extracted |
| release_late_iref_10m | ff_cold | 1 |  | >= 1 | 0 | transistors, every leaf block extracted |
| f3db_10m | tt | 10.1 | MHz | >= 9.2, <= 10.8 | 0.702 | transistors, every leaf block extracted |
| f3db_10m | ss_cold | 10.23 | MHz | >= 9.2, <= 10.8 | 0.572 | transistors, every leaf block extracted |
| f3db_10m | ss_hot | 10.12 | MHz | >= 9.2, <= 10.8 | 0.682 | transistors, every leaf block extracted |
| f3db_10m | ff_cold | 9.82 | MHz | >= 9.2, <= 10.8 | 0.62 | transistors, every leaf block extracted |
| prediction_10m | tt | 0.5753 | % | <= 5 | 4.42 | transistors, every leaf block extracted |
| prediction_10m | ss_cold | 1.774 | % | <= 5 | 3.23 | transistors, every leaf block extracted |
| prediction_10m | ss_hot | 0.6983 | % | <= 5 | 4.3 | transistors, every leaf block extracted |
| prediction_10m | ff_cold | 0.9957 | % | <= 5 | 4 | transistors, every leaf block extracted |
| attenuation_10m | tt | 45.77 | dB | >= 40 | 5.77 | transistors, every leaf block extracted |
| attenuation_10m | ss_cold | 48.06 | dB | >= 40 | 8.06 | transistors, every leaf block extracted |
| attenuation_10m | ss_hot | 48.27 | dB | >= 40 | 8.27 | transistors, every leaf block extracted |
| attenuation_10m | ff_cold | 41.51 | dB | >= 40 | 1.51 | transistors, every leaf block extracted |
| function_10m | tt | -0.03331 | dB | >= -0.5, <= 0.5 | 0.467 | transistors, every leaf block extracted |
| function_10m | ss_cold | 0.03626 | dB | >= -0.5, <= 0.5 | 0.464 | transistors, every leaf block extracted |
| function_10m | ss_hot | 0.02738 | dB | >= -0.5, <= 0.5 | 0.473 | transistors, every leaf block extracted |
| function_10m | ff_cold | -0.1055 | dB | >= -0.5, <= 0.5 | 0.394 | transistors, every leaf block extracted |
| mode_ratio | tt | 4.998 |  | >= 4.75, <= 5.25 | 0.248 | transistors, every leaf block extracted |
| mode_ratio | ss_cold | 4.978 |  | >= 4.75, <= 5.25 | 0.228 | transistors, every leaf block extracted |
| mode_ratio | ss_hot | 5.003 |  | >= 4.75, <= 5.25 | 0.247 | transistors, every leaf block extracted |
| mode_ratio | ff_cold | 4.984 |  | >= 4.75, <= 5.25 | 0.234 | transistors, every leaf block extracted |
| mode_gain_10m | tt | -0.03342 | dB | >= -0.5, <= 0.5 | 0.467 | transistors, every leaf block extracted |
| mode_gain_10m | ss_cold | 0.03483 | dB | >= -0.5, <= 0.5 | 0.465 | transistors, every leaf block extracted |
| mode_gain_10m | ss_hot | 0.02605 | dB | >= -0.5, <= 0.5 | 0.474 | transistors, every leaf block extracted |
| mode_gain_10m | ff_cold | -0.1044 | dB | >= -0.5, <= 0.5 | 0.396 | transistors, every leaf block extracted |
| thd_10m | tt | -79.86 | dB | <= -50 | 29.9 | transistors, every leaf block extracted |
| thd_10m | ss_cold | -75.83 | dB | <= -50 | 25.8 | transistors, every leaf block extracted |
| thd_10m | ss_hot | -75.26 | dB | <= -50 | 25.3 | transistors, every leaf block extracted |
| thd_10m | ff_cold | -83.67 | dB | <= -50 | 33.7 | transistors, every leaf block extracted |
| mode_switch_rise | tt | 0.0001908 | mV | <= 50 | 50 | transistors, every leaf block extracted |
| mode_switch_rise | ss_cold | 9.957e-05 | mV | <= 50 | 50 | transistors, every leaf block extracted |
| mode_switch_rise | ss_hot | 0.000339 | mV | <= 50 | 50 | transistors, every leaf block extracted |
| mode_switch_rise | ff_cold | 8.853e-05 | mV | <= 50 | 50 | transistors, every leaf block extracted |
| mode_switch_fall | tt | 0.000192 | mV | <= 50 | 50 | transistors, every leaf block extracted |
| mode_switch_fall | ss_cold | 0.0001125 | mV | <= 50 | 50 | transistors, every leaf block extracted |
| mode_switch_fall | ss_hot | 0.0003086 | mV | <= 50 | 50 | transistors, every leaf block extracted |
| mode_switch_fall | ff_cold | 9.916e-05 | mV | <= 50 | 50 | transistors, every leaf block extracted |
| noise_10m | tt temp=85 | 230.3 | uV | <= 400 | 170 | transistors, every leaf block extracted, .noise |
| power_10m | tt | 7.633 | mW | <= 12 | 4.37 | transistors, every leaf block extracted |
| model_10m | tt | 0.7129 | % | <= 3 | 2.29 | model against transistors |
| model_10m | ss_cold | 0.8309 | % | <= 3 | 2.17 | model against transistors |
| model_10m | ss_hot | 0.7158 | % | <= 3 | 2.28 | model against transistors |
| model_10m | ff_cold | 0.8145 | % | <= 3 | 2.19 | model against transistors |
| tracking_10m | tt | 21.82 |  | >= 19.64, <= 24.01 | 2.18 | op-amp extracted, bias schematic |
| tracking_10m | ss_cold | 21.86 |  | >= 19.64, <= 24.01 | 2.15 | op-amp extracted, bias schematic |
| tracking_10m | ss_hot | 20.34 |  | >= 19.64, <= 24.01 | 0.7 | op-amp extracted, bias schematic |
| tracking_10m | ff_cold | 23.06 |  | >= 19.64, <= 24.01 | 0.951 | op-amp extracted, bias schematic |
| bias_sink_10m | tt | 21.99 | uA | >= 14.26, <= 22.78 | 0.791 | bias extracted, op-amps and comparator schematics |
| bias_sink_10m | ss_cold | 14.55 | uA | >= 14.26, <= 22.78 | 0.293 | bias extracted, op-amps and comparator schematics |
| bias_sink_10m | ss_hot | 22.32 | uA | >= 14.26, <= 22.78 | 0.456 | bias extracted, op-amps and comparator schematics |
| bias_sink_10m | ff_cold | 20.65 | uA | >= 14.26, <= 22.78 | 2.13 | bias extracted, op-amps and comparator schematics |
<!-- end of 10 MHz table -->

## Real-number model

`model/ladder_model.sv` models the filter for system simulation in an event-driven simulator (Icarus Verilog here). Its ports are `vin` and `vout` (differential, real), `trim[4:0]`, `test` and `comp`, and every parameter must be given. The `model` bench fills them from block runs at each corner and compares the model's -3 dB frequency at code 14 with the transistors'.

Figures of the CI run on commit 66e24b5 (model against transistors with every leaf block extracted, code 14):

| corner | 2 MHz model | transistors | difference | 10 MHz model | transistors | difference | op-amp DC gain | op-amp unity-gain frequency |
|---|---|---|---|---|---|---|---|---|
| tt | 2.0017 MHz | 1.9798 MHz | 1.11 % | 9.965 MHz | 9.895 MHz | 0.71 % | 69.5 dB | 149.6 MHz |
| ss_cold | 1.6531 MHz | 1.6407 MHz | 0.75 % | 8.234 MHz | 8.166 MHz | 0.83 % | 74.2 dB | 198.5 MHz |
| ss_hot | 1.6353 MHz | 1.6166 MHz | 1.16 % | 8.147 MHz | 8.089 MHz | 0.72 % | 67.4 dB | 112.5 MHz |
| ff_cold | 2.4903 MHz | 2.4629 MHz | 1.11 % | 12.376 MHz | 12.276 MHz | 0.81 % | 71.5 dB | 207.1 MHz |

The model takes each bank as the drawn network holds it (a run of the networks in the netlist that signoff hands the bench) and the wiring of the labelled summing and bank nodes from the extraction. It runs 0.75 to 1.16 % fast against the drawn circuit (0.4 to 0.8 % before the branch switches were widened), where it came within 0.24 % of the circuit with schematic networks; the rest of the drawn networks' capacitance (the lead nodes, and the off branches' couplings from other outputs into each summing node, which grew with the switches) is not in the model.

The op-amp figures are the ones the model takes, from the extracted op-amp open loop into the INT5 load with the bias of the bench; the rows `model_opamp_ugf` and `model_opamp_gain` run that block deck on its own (bench `model_opamp`). The model steps its linear part exactly, so a 5 ns step moves its -3 dB frequency by under 0.01 % against 1 ns (tt, one run each), and the counter's testbench uses 2 ns. In the 2 MHz and test modes it leaves out the test switches' on-resistance and the op-amps' output resistance and second poles, and its limiter is a Van der Pol conductance sized for a 0.26 V differential peak, not the PMOS limiter itself. In the 10 MHz mode (input `bw10`) each op-amp is its open-circuit gain with a zero and a second pole behind its output impedance, fitted to the op-amp run in the 10 MHz mode's bias, every branch takes its resistance with the switch from a block run, and each node between a bank and its lead segment is a state of its own. The bench prints the 10 MHz f3dB of the model and of the transistors at code 14 (row `model_10m`).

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

Every leaf block is drawn with the kit's PCells by a short script of its own in `layout/` (no router): the op-amp, the five integrator networks with their nine trim bank cells, the bias, the comparator and the test switches. Every bench of the filter simulates their extractions, and only the wiring between the blocks is estimated (50 fF on each output, 20 fF on each summing node) until the top is drawn.

![op-amp layout](opamp_layout.png)

The op-amp is drawn by `layout/opamp.py` (29,208 um2, 141 fingers with dummies) and placed five times. Its own sign-off (`signoff/opamp.toml`, the sign-off run named under Performance) has zero DRC errors, an LVS match, and its open-loop rows on Magic's extraction.

![network layout](net5_layout.png)

Each network (`layout/network.py`, INT5's above) holds one integrator's input resistors with their 10 MHz branches, its lead resistor and segment, its integrating bank pair and the feedforward banks into it. The p and n halves of each resistor sit side by side between their branches, with a dummy at each end, and each branch switch sits at its summing-node end.

![bank layout](capbank_c5_layout.png)

Each bank cell (`layout/capbank.py`, capbank_c5 above) holds its fixed cmim and five binary units, each unit above its switch, with the code lines and vss as a bus along the bottom edge. The fixed part's bottom plate lies on the driven side a, so its substrate capacitance stays off the summing node.

![bias layout](bias_layout.png)

The bias block (`layout/bias.py`) places the mirror devices as single 4 um fingers in one row, mirrored about its middle with dummies at the ends (the five op-amp sinks, the comparator sink and the two references interleaved, the constant-gm reference's NMOS side in the centre), with each cascode directly above its mirror device. The constant-gm pair sits side by side in the same orientation, xmr1 in a well on vdd and xmr2 in a well on its source. vcm's 5 pF cmim sits above the rows.

![comparator layout](comparator_layout.png)

The comparator (`layout/comparator.py`) has its input pair interdigitated as dummy, A, B, B, A, dummy in a well of its own on the tail, its tail and bias diode matched in the supply's well, and its mirror between dummies. The enable resistor lies along the bus above the row.

![test-switch layout](testsw_layout.png)

The test switches (`layout/testsw.py`) place each series switch with its drain strips on the summing-node side, R4 and RT with their p and n halves side by side, the sixteen -Rneg segments p and n interleaved, and each limiter PMOS in a well of its own on the opposite output.

The views the IP delivers:

| view | where | made by |
|---|---|---|
| netlists of every block (schematic) | `circuits/` | written by hand; the networks and banks by `circuits/network_sizes.tcl` |
| layout of every drawn block | `build/gds/` | `make gds` |
| extracted netlists, reduced for simulation | `build/extracted/` | `make extracted` |
| LEF of every drawn block | `build/lef/` | `make lef` (Magic's `lef write`), judged by signoff's lef check |
| real-number model | `model/ladder_model.sv` | written by hand; its parameters from the model bench |
| counter RTL | `rtl/counter.sv` | written by hand; routed by the stock OpenROAD flow |

Areas are those that signoff's LVS prints in the sign-off run named under Performance (CI run of 66e24b5).

| block | cells | area (um2) | own configuration |
|---|---|---|---|
| op-amp | 1, placed 5 times | 29,208 | `signoff/opamp.toml` |
| networks | net1 to net5 | 51,477 to 84,640 each, 318,662 in all | `signoff/network.toml` |
| trim banks | 9, placed inside the networks | 1,003 to 15,620 each | `signoff/capbank.toml` |
| bias | 1 | 25,788 | `signoff/bias.toml` |
| comparator | 1 | 5,305 | `signoff/comparator.toml` |
| test switches | 1 | 34,929 | `signoff/testsw.toml` |

Each configuration judges the kit's DRC (zero errors), LVS against the netlist and rows on the block alone, and `make layout-rules` measures LU.b and the wide-metal spacing on every GDS with our own script. The sizes of the networks and banks come from one generator (`circuits/network_sizes.tcl`), which types the netlists out from the synthesis, and the layout scripts read them from those netlists.
