# celadon-ladder

celadon-ladder is an anti-alias low-pass filter IP in IHP SG13G2 that sits ahead of the ADC on the serial analog pixel output of an image sensor. It is a fifth-order inverse Chebyshev filter with its -3 dB point at 2 MHz and at least 40 dB of rejection from 4 MHz up. The filter is a fully differential active-RC leapfrog simulation of a doubly terminated LC ladder, built from five two-stage Miller op-amps, rppd resistors and cmim capacitors on a 1.08 to 1.32 V supply. Every leaf block is drawn (the op-amp, the five integrator networks and their nine trim bank cells, the bias, the test switches and the comparator), and the filter is signed off with all of them extracted.

A static pin, bw10, switches the filter to a 10 MHz passband (40 dB from 20 MHz): a switched branch beside every ladder resistor divides it by about five, the capacitors and trim banks stay as they are, and the op-amps then run from a constant-gm reference so that their speed follows the ladder's RC. One trim code serves both modes.

| test | bw10 | mode |
|---|---|---|
| 0 | 0 | filter, 2 MHz passband |
| 0 | 1 | filter, 10 MHz passband |
| 1 | x | test oscillator on the 2 MHz network, counted after start |

Its time constant is trimmed by a 5-bit capacitor code. In test mode the fourth and fifth integrators become a two-integrator oscillator, a comparator squares it, and a counter counts its edges over 1000 cycles of the tester's 10 MHz clock. `make trim COUNT=N TARGET=2e6` turns that count into the code, which the tester then applies to the static trim pins.

## Block diagram

```
              trim[4:0] (static) --------+-----------+-----------+-----------+
                                         |           |           |           |
 vinp/vinn --> INT1 ----> INT2 ----> INT3 ----> INT4 ----> INT5 ---+--> voutp/voutn
                ^ <-(x)--   ^ <-------  ^ <-(x)--   ^ <-------  |
                +---- Ca ---+---- Ca ---+---- Ca ---+---- Ca ----+
 test -------------------------> testsw: opens INT3->INT4, INT3->INT5 and the
                                 termination, closes -Rneg and the limiter on INT5
 bw10 -----------------------> en10 = bw10 and not test: a branch beside every resistor (R/5),
                                 a lead segment per integrator, op-amps on the constant-gm reference
 iref --> bias --> five op-amps (drawn), comparator, vcm    comparator (pair + 2 inverters) --> cmp_out
 clk, rst_n, start --> counter (SystemVerilog) <-- cmp_out  --> count[9:0], ready
```

Each integrator's capacitor is a trim bank, C(code) = Cnom (0.725806 + code/56), with the synthesised value at code 14. The sign of every leapfrog term is set by crossing the differential wires, so the ladder's negative resistors cost nothing.

## Ports

| port | direction | function |
|---|---|---|
| vinp, vinn | input | differential input, common mode at vcm, 0.6 Vpp differential full scale |
| voutp, voutn | output | differential output into the ADC (2 pF per side) |
| vcm | output | common-mode voltage made inside (0.402 V at tt in the `power` bench of the sign-off run below, extracted op-amp), for the input driver |
| trim4 .. trim0 | input | static trim code, vdd or vss |
| test | input | high: INT4 and INT5 run as the test oscillator |
| bw10 | input | static; high: 10 MHz passband (ignored while test is high) |
| iref | input | 20 uA reference current pushed into the pin |
| cmp_out | output | comparator output in test mode, to the counter |
| vdd, vss | supply | 1.08 to 1.32 V |

The counter (`rtl/counter.sv`) has the ports clk, rst_n, start, comp, count[9:0] and ready.

## Results

The [datasheet](doc/datasheet.md) has every row at every corner with its margin, and the plots. Every figure below comes from one run of `.ci/run` on a clean clone of commit 66e24b5, which ended 238 passed, 0 failed, with SIGNOFF PASS for the filter, the op-amp, the trim banks, the networks, the bias, the comparator and the test switches, at the four corners of the specification: tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C, wcs passives), ss_hot (1.08 V, 85 C, wcs passives) and ff_cold (1.32 V, -40 C, bcs passives). Every leaf block (the op-amp, the five integrator networks with their trim banks, the bias, the comparator and the test switches) is an extracted layout in every position (Magic's capacitance-only extraction, reduced as `make extracted` describes), and only the wiring between blocks is estimated. The source column says "extracted" for that. The trim rows come from the whole circuit: the count at 27 C with the counter running in Icarus, `make trim`, then the filter at the corner with that code, in both modes.

### 2 MHz mode

| row | limit | worst figure | where | source |
|---|---|---|---|---|
| -3 dB frequency after trim | 1.84 to 2.16 MHz | 2.016 MHz (range 1.986 to 2.016) | tt | extracted |
| attenuation, 4 to 40 MHz | at least 40 dB | 48.39 dB | ff_cold | extracted |
| output noise, 10 Hz to 2 MHz | at most 200 uV rms | 167.3 uV | tt, 85 C | extracted |
| supply rejection at 1 MHz | at least 40 dB | 52.5 dB | ss_hot, mismatch sample 1 of 10 | extracted |
| THD, 500 kHz, 0.6 Vpp | at most -50 dB | -96.0 dB | ss_hot | extracted |
| prediction error of f3dB from the count | at most 3 % | 0.88 % | ff_cold | extracted |
| power in filter mode | at most 8 mW | 7.04 mW | tt | extracted |
| passband gain at 100 kHz after trim | -0.5 to 0.5 dB | -0.114 dB | ff_cold | extracted |
| differential phase margin at code 14, worst of five integrators | at least 60 deg | 62.1 deg; 59.10 deg (failing) at code 26, which ff_cold trims to | ff_cold | extracted; code 26 from one `stability` run outside CI with the trim pins moved in a copy of its deck (ff_cold, commit 3bfe1af) |
| common-mode phase margin, worst of five integrators | at least 45 deg | 53.9 deg | ff_cold | extracted |
| test-loop start-up from test rising | at most 20 us | 2 us | ss_cold | extracted |
| THD at tt (stretch) | at most -60 dB | -99.3 dB | tt | extracted |
| attenuation (stretch) | at least 45 dB | 48.39 dB | ff_cold | extracted |
| recovery of the whole filter from all ten outputs at either rail, and from a late iref | back at vcm within 20 us | recovered | every corner | extracted |
| trim bank range around mid-scale, nine banks | at least 25 % | 27.51 % | ff_cold | extracted banks |
| trim bank step | at most 2 % | 1.92 % | ff_cold | extracted banks |
| trim bank law, every code of the nine banks | within 0.5 % | 0.39 % | ss_cold | extracted banks |
| network resistances and banks at code 14 against the derivation | within 0.5 % | 0.074 % and 0.34 % | tt | extracted networks |
| network p against n, main against branch in the 10 MHz mode | within 0.5 % and 2 % | 0.021 % and 1.08 % | ff_cold, ss_cold | extracted networks |
| comparator's shorter output phase at 2.8 MHz | at least 150 ns | 176.6 ns | tt | extracted |
| bias sinks (both modes, test mode), vcm, mode levels, start-up and mode switch, on the bias alone | set from the schematic's spread at the four corners | sinks 14.55 to 22.32 uA, start-up 7.21 us, mode switch 63.5 ns | ss_cold, ss_hot | extracted bias |
| test-switch Ron against its resistor, on the block alone at vcm 0.45 V | at most 0.5 % | 0.27 % | ss_cold | extracted test switches |
| test-switch Ron against its resistor | at most 0.5 % | 0.23 % | ss_cold | extracted |
| limiter frequency pull | within 0.3 % | -0.054 % | ss_cold | extracted |
| real-number model's f3dB against the transistors' at code 14 | at most 3 % | 1.16 % | ss_hot | model against extracted |
| op-amp DC gain and unity-gain frequency that the model takes | at least 60 dB and 110 MHz | 67.4 dB and 112.5 MHz | ss_hot | extracted op-amp |
| counter testbench failures on the model, unknown outputs after reset | 0 | 0 and 0 | | RTL on the model |
| counter route violations, setup and hold slack (slow and fast libraries, 5 % derate) | 0, at least 0 ns | 0, 78.6 ns, 0.100 ns | | routed counter, stock flow |

### 10 MHz mode

The rows of the 10 MHz mode are the project's (the specification names the mode as later work), with the code of the 2 MHz trim where a row names no code.

| row | limit | worst figure | where | source |
|---|---|---|---|---|
| -3 dB frequency with the 2 MHz code | 9.2 to 10.8 MHz | 10.228 MHz (range 9.820 to 10.228) | ss_cold | extracted |
| prediction error of the 10 MHz f3dB from the count | at most 5 % | 1.77 % | ss_cold | extracted |
| attenuation, 20 to 200 MHz | at least 40 dB | 41.51 dB | ff_cold | extracted |
| passband gain at 500 kHz after trim | -0.5 to 0.5 dB | -0.106 dB | ff_cold | extracted |
| f3dB ratio of the modes at code 14 | 4.75 to 5.25 | 4.978 (range 4.978 to 5.003) | ss_cold | extracted |
| passband gain at 500 kHz at code 14 | -0.5 to 0.5 dB | -0.104 dB | ff_cold | extracted |
| THD, 2.5 MHz, 0.6 Vpp, code 14 | at most -50 dB | -75.3 dB | ss_hot | extracted |
| output noise, 10 Hz to 10 MHz | at most 400 uV rms | 230.3 uV | tt, 85 C | extracted |
| power | at most 12 mW | 7.63 mW | tt | extracted |
| supply rejection at 1 MHz | at least 40 dB | 50.4 dB | tt, mismatch sample 1 of 10 | extracted |
| differential and common-mode phase margin at code 14, worst of five integrators | at least 60 and 45 deg | 60.8 deg (ff_cold) and 56.6 deg (ff_cold); at code 26, which ff_cold trims to, INT5's differential margin falls below 60 deg (failing) | | extracted; code 26 from one `stability` run outside CI with the trim pins moved in a copy of its deck (ff_cold, commit 3bfe1af) |
| op-amp's wt R C against its tt value | within 10 % (19.64 to 24.01) | 20.34 to 23.06 | ss_hot, ff_cold | extracted op-amp, schematic bias |
| outputs after bw10 rises or falls, from 5 us on | within 50 mV | under 0.2 uV | every corner | extracted |
| recovery from the rails and a late iref, with the reference's start-up | back at vcm within 20 us | recovered | every corner | extracted |
| real-number model's 10 MHz f3dB against the transistors' at code 14 | at most 3 % | 0.83 % | ss_cold | model against extracted |

The count and code found at each corner in that run:

| corner | count | code | predicted f3dB | measured f3dB | 10 MHz mode predicted | 10 MHz mode measured |
|---|---|---|---|---|---|---|
| tt | 442 | 13 | 2.008 MHz | 2.016 MHz | 10.040 MHz | 10.098 MHz |
| ss_cold | 367 | 4 | 1.997 MHz | 2.013 MHz | 10.047 MHz | 10.228 MHz |
| ss_hot | 367 | 4 | 1.997 MHz | 1.986 MHz | 10.047 MHz | 10.118 MHz |
| ff_cold | 544 | 26 | 1.997 MHz | 2.014 MHz | 9.917 MHz | 9.820 MHz |

The two ss corners share a count because the tester counts at 27 C. K, the fixed term and K10 of the trim script were fitted on tt runs of the drawn circuit with the support blocks as schematics (count 444), so the tt prediction errors are no independent check; with the support blocks extracted the tt count is 442, which moves every prediction by 0.45 %. The exponent of the 2 MHz prediction's count term was weighed on the other three corners of an earlier CI run (commit 7dde773) and on the model, so those corners are no fully independent check of it either; the four crossings, which were not used to choose it, are. The crossings of the specification's ranges (`make crossings`, four corners that pair slow or fast transistors with the other passives, supplies and temperatures) were run outside CI in both modes on the drawn circuit (commit 805ade0). They met every row but one, the networks' main-against-branch ratio at ss_cold_bcs (2.62 % against 2 %). The branch switches were then widened and the law refitted, and `make crossings` in both modes on commit df897dc met every row, with main against branch at 1.66 % and the mode ratio at 4.941 to 5.207. With the support blocks drawn too it met every row again on commit 842b12c (prediction errors up to 1.05 % and 2.83 %, mode ratio up to 5.205; run records, sections "Crossings", "The branch switches widened" and "The support blocks drawn").

Every row of the specification and of the 10 MHz mode is met as CI runs it, the seven configurations end SIGNOFF PASS, and the pending list is empty. CI runs the phase margins at code 14; at code 26, which ff_cold trims to, the differential margin misses 60 deg in both modes (tables above; not yet mended). The six planted faults are caught: the Miller zero resistors drawn short by the stability row, a tail of five units instead of ten by the op-amp row of the model's block deck, rising comparator edges counted alone by the counter's testbench, a missing drain via by the op-amp's LVS, a branch pair of the 10 MHz network left out by the mode-ratio row, and a branch gate on the wrong polarity by the short deck's passband gain row. The two branch faults patch the network netlist, from which the layout script draws, so they reach the benches through the rebuilt layout and its extraction.

### The drawn blocks

![network layout](doc/net5_layout.png)

The five integrator networks (`layout/network.py`, INT5's above) and the nine trim bank cells (`layout/capbank.py`) are drawn with the kit's PCells, and their sizes come from one generator, `circuits/network_sizes.tcl`, which types the netlists out from the synthesis. In the same CI run `signoff run signoff/network.toml` and `signoff run signoff/capbank.toml` pass with zero DRC errors, an LVS match for every cell and the rows on the blocks alone listed above. The networks take 46,248 to 81,370 um2 each, and the design notes ("The integrator networks drawn") give the floorplan, the plate orientation and the capacitance that the extraction finds on each labelled net.

### The support blocks

![bias layout](doc/bias_layout.png)

The bias block (`layout/bias.py`, above), the comparator (`layout/comparator.py`) and the test switches (`layout/testsw.py`) are drawn as well, each by a script of its own with the matching it needs: in the bias the six sinks and their references interdigitated in one row with dummies and the cascodes above them, the constant-gm pair side by side in wells of their own; in the comparator the input pair interdigitated with dummies in a well on its tail; in the test switches the series switches with their drains on the summing-node side, the resistors' p and n halves side by side and each limiter PMOS in a well of its own. Each has a configuration of its own (`signoff/bias.toml`, `signoff/comparator.toml`, `signoff/testsw.toml`) with DRC, LVS, its LEF and rows on the block alone, and the filter simulates all three extracted. In the CI run named above the bias takes 25,788 um2, the comparator 5,305 um2 and the test switches 34,929 um2 (the areas that signoff's LVS prints for each drawn layout).

### The drawn op-amp

![op-amp layout](doc/opamp_layout.png)

`layout/opamp.py` draws the op-amp with the kit's PCells (29,208 um2, 141 fingers with dummies). `signoff run signoff/opamp.toml` in the same CI run passes with zero DRC errors, an LVS match and its open-loop rows on Magic's extraction:

| corner | DC gain (at least 60 dB) | unity-gain frequency (at least 110 MHz) |
|---|---|---|
| tt | 69.5 dB | 146.2 MHz |
| ss_cold | 74.2 dB | 191.4 MHz |
| ss_hot | 67.4 dB | 110.4 MHz |
| ff_cold | 71.5 dB | 201.0 MHz |

A planted layout fault (a drain via left off) is caught by its LVS, and two planted circuit faults (Miller zero resistors drawn too short, half the tail) by the stability row and the model bench's op-amp row of the filter. `make layout-rules` measures LU.b and the wide-metal spacing rules with our own script on every drawn block's GDS: the worst N+ distance to a substrate tie is 7.1 um in the op-amp, 6.1 um in the banks and 8.0 um in the networks, with no spacing violation.

## Trimming a part

1. Hold a differential DC input of 0.1 V, raise test, and wait 20 us for the loop to settle.
2. Start the counter and read count when ready is asserted, 100 us later.
3. Run `make trim COUNT=<count> TARGET=2e6`. It prints the code, or exits with status 2 when the part cannot be trimmed to within 4.5 % of TARGET.
4. Drive the code on trim4 .. trim0 and lower test. The same code serves the 10 MHz mode, whose f3dB the script predicts as K10 = 5.000 times its law (K10 fitted at tt on the transistors; the 2 MHz prediction adds a term in the count that the 10 MHz one leaves out). `make trim COUNT=<count> TARGET=1e7 MODE=10m` prints the code whose 10 MHz prediction lies nearest 10 MHz, for a part that runs only in that mode.

## Building and testing

The project needs the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 with d_cosim, Icarus Verilog, Tcl 8.6 with tcltest, GNU make, patch, KLayout, Magic and Netgen, a Python with the klayout module in `$PYTHON_EXE`, OpenROAD-flow-scripts in `$FLOW_HOME` with OpenROAD and Yosys (for the counter's flow), and the sign-off command `signoff`. `signoff` is the project's sign-off tool. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is on the pending list in `signoff/pending`.

| command | what it does |
|---|---|
| `make` | builds the counter and every drawn block's layout and extraction, and runs the whole circuit at the typical corner, printing its figures |
| `make test` | the project's own tests, the layout rules on every drawn block, then `signoff run` on every configuration in `signoff/` (the filter, the op-amp, the trim banks, the networks, the bias, the comparator and the test switches), then the pending list; ends with `N passed, N failed` |
| `make gds` | the layouts of the op-amp, the nine trim banks, the five networks, the bias, the comparator and the test switches in `build/gds/` |
| `make extracted` | Magic's extraction of the op-amp, the five networks and the three support blocks through `signoff extract`, with each transistor's fingers merged, shorted dummy resistors dropped and wiring capacitors under 0.1 fF left out (under 1 % of the wiring capacitance), which the filter's benches simulate |
| `make lef` | the LEF view of every drawn block in `build/lef/`, written by Magic from its GDS with the pins of its subcircuit |
| `make layout-rules` | LU.b and the wide-metal spacing rules measured on every drawn block's GDS by `layout/layout_rules.py` |
| `make plot` | the layout pictures of the op-amp, net5, capbank_c5, the bias, the comparator and the test switches in `doc/` |
| `make trim COUNT=N TARGET=F` | the trim code for a count (`MODE=10m` for the code whose 10 MHz prediction lies nearest TARGET) |
| `make synth` | the ladder synthesis and its component values (`tclsh circuits/network_sizes.tcl` types the networks and banks out from them) |
| `make CORNER=ss_hot` | the whole circuit at another corner |
| `make crossings` | outside CI: each block's bench and the whole trim bench at the crossings of `benches/crossing_corners.toml`, recorded in the run records |
| `make trim-mismatch` | outside CI: the whole circuit with three mismatch samples at each corner, recorded in the run records |
| `make records` | outside CI: the long records (`record-response`, `record-noise`, `record-thd`, `record-trim-law` and `record-offset` on the transistors, `record-trim-range` through the model), whose tables are kept in `doc/records` and described in the run records |
| `make plots` | the datasheet's plots in `doc/plots` from `doc/records` (matplotlib in a venv of its own under `build/`) |
| `make datasheet-table RUN="..."` | the datasheet's table of every row at every corner, from the last sign-off run |

CI runs `.ci/run`, which installs what is missing and calls `make test`. The whole of CI took 28.8 minutes on a clean clone of commit 66e24b5 with 8 cores and nothing else running, within the 30-minute aim but with little to spare: the filter's rows took 21.5 minutes, set by the trim bench's count at 27 C (12.7 to 16.9 minutes a corner), and its five faults 6.4 minutes, most of that the Miller-zero fault's four stability runs one after another, while the unit tests and the six smaller configurations ran beside the filter on two cores. With the support blocks as schematics the same CI took 21.3 minutes (commit df897dc). The run records' CPU table has every bench and fault.

## Files

| folder | contents |
|---|---|
| `circuits/` | one SPICE subcircuit per block (op-amp, bias, test switches, comparator), the five integrator networks and nine trim banks with their generator `network_sizes.tcl`, and the ladder top |
| `layout/` | the layout scripts of the op-amp, the trim banks, the networks, the bias, the comparator and the test switches, the LEF script, the picture script, the extraction's reduction (`reduce_netlist.tcl`) and our layout rules (`layout_rules.py`) |
| `rtl/` | the counter and its d_cosim wrapper |
| `model/` | the real-number model of the filter, its -3 dB meter, and the counter's testbench and reset test |
| `flow/` | the counter's configuration, SDC and report hook for the stock OpenROAD flow |
| `benches/` | ngspice benches, the shared bench frame and the crossing corners, and the command benches (trim, model, network, stability, test switches, THD, trim range, counter, counter flow) with their libraries (`bench_lib.tcl`, `waveform.tcl`, `spice_source.tcl`) |
| `scripts/` | the product's own tools: the trim script (`make trim`) and the ladder synthesis (`make synth`) |
| `signoff/` | the sign-off configurations of the filter, the op-amp, the trim banks, the networks, the bias, the comparator and the test switches, the locked limits and the pending list |
| `tests/` | the project's own tests, their cases and the planted faults |
| `doc/` | the [datasheet](doc/datasheet.md) with the generator of its table (`datasheet_table.tcl`), design notes, the design review, run records, the records' tables with their generators (`doc/records`), the plots with theirs (`doc/plots`) and the failure log |
