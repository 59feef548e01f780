# celadon-ladder

celadon-ladder is an anti-alias low-pass filter IP in IHP SG13G2 that sits ahead of the ADC on the serial analog pixel output of an image sensor. It is a fifth-order inverse Chebyshev filter with its -3 dB point at 2 MHz and at least 40 dB of rejection from 4 MHz up. The filter is a fully differential active-RC leapfrog simulation of a doubly terminated LC ladder, built from five two-stage Miller op-amps, rppd resistors and cmim capacitors on a 1.08 to 1.32 V supply.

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
 iref --> bias --> five op-amps, comparator, vcm       comparator --> cmp_out
 clk, rst_n, start --> counter (SystemVerilog) <-- cmp_out  --> count[9:0], ready
```

Each integrator's capacitor is a trim bank, C(code) = Cnom (0.725806 + code/56), with the synthesised value at code 14. The sign of every leapfrog term is set by crossing the differential wires, so the ladder's negative resistors cost nothing.

## Ports

| port | direction | function |
|---|---|---|
| vinp, vinn | input | differential input, common mode at vcm, 0.6 Vpp differential full scale |
| voutp, voutn | output | differential output into the ADC (2 pF per side) |
| vcm | output | common-mode voltage made inside (0.402 V at tt in the `power` bench of the sign-off run, schematic), for the input driver |
| trim4 .. trim0 | input | static trim code, vdd or vss |
| test | input | high: INT4 and INT5 run as the test oscillator |
| iref | input | 20 uA reference current pushed into the pin |
| cmp_out | output | comparator output in test mode, to the counter |
| vdd, vss | supply | 1.08 to 1.32 V |

The counter (`rtl/counter.sv`) has the ports clk, rst_n, start, comp, count[9:0] and ready.

## Results

Every figure below comes from one run of `signoff run signoff/ladder.toml` on the schematics of every block (nothing is drawn or extracted yet), at the four corners of the specification: tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C, wcs passives), ss_hot (1.08 V, 85 C, wcs passives) and ff_cold (1.32 V, -40 C, bcs passives). The trim rows come from the whole circuit: the count at 27 C with the counter running in Icarus, `make trim`, then the filter at the corner with that code.

| row | limit | worst figure | where | source |
|---|---|---|---|---|
| -3 dB frequency after trim | 1.84 to 2.16 MHz | 2.033 MHz (range 1.994 to 2.033) | ss_cold | schematic |
| attenuation, 4 to 40 MHz | at least 40 dB | 48.48 dB | ff_cold | schematic |
| output noise, 10 Hz to 2 MHz | at most 200 uV rms | 164.9 uV | tt, 85 C | schematic |
| supply rejection at 1 MHz | at least 40 dB | 52.9 dB | ss_hot, mismatch sample 3 of 10 | schematic |
| THD, 500 kHz, 0.6 Vpp | at most -50 dB | -97.8 dB | ss_hot | schematic |
| prediction error of f3dB from the count | at most 3 % | 0.93 % | ss_cold | schematic |
| power in filter mode | at most 8 mW | 7.02 mW | tt | schematic |
| passband gain at 100 kHz after trim | -0.5 to 0.5 dB | -0.114 dB | ff_cold | schematic |
| differential phase margin, INT5 | at least 60 deg | 63.5 deg | ff_cold | schematic |
| common-mode phase margin, INT5 | at least 45 deg | 55.8 deg | ff_cold | schematic |
| test-loop start-up from test rising | at most 20 us | 2 us | ss_cold, ss_hot | schematic |
| THD at tt (stretch) | at most -60 dB | -101.2 dB | tt | schematic |
| attenuation (stretch) | at least 45 dB | 48.48 dB | ff_cold | schematic |
| recovery from outputs at either rail, and from a late iref | back at vcm within 20 us | recovered | every corner | schematic |

The count and code found at each corner in that run:

| corner | count | code | predicted f3dB | measured f3dB | loop amplitude (differential peak) |
|---|---|---|---|---|---|
| tt | 444 | 14 | 1.994 MHz | 1.994 MHz | 254 mV |
| ss_cold | 367 | 3 | 2.014 MHz | 2.033 MHz | 328 mV |
| ss_hot | 367 | 3 | 2.014 MHz | 2.001 MHz | 328 mV |
| ff_cold | 547 | 28 | 1.994 MHz | 2.009 MHz | 187 mV |

The two ss corners share a count because the tester counts at 27 C. The real-number model, the counter's own bench, reset test and flow, the op-amp's layout and the planted faults are not built yet. They stand in `signoff/pending`, so the run ends SIGNOFF OPEN. K of the trim script was fitted on the tt run, so the tt prediction error is no independent check; the other three corners are.

## Trimming a part

1. Hold a differential DC input of 0.1 V, raise test, and wait 20 us for the loop to settle.
2. Start the counter and read count when ready is asserted, 100 us later.
3. Run `make trim COUNT=<count> TARGET=2e6`. It prints the code, or exits with status 2 when the part cannot be trimmed to within 4.5 % of TARGET.
4. Drive the code on trim4 .. trim0 and lower test.

## Building and testing

The project needs the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 with d_cosim, Icarus Verilog, Tcl 8.6 with tcltest, GNU make, and the sign-off command `signoff`. `signoff` is the project's sign-off tool. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is on the pending list in `signoff/pending`.

| command | what it does |
|---|---|
| `make` | builds the counter and runs the whole circuit at the typical corner, printing its figures |
| `make test` | the project's own tests, then `signoff run signoff/ladder.toml`, then the pending list; ends with `N passed, N failed` |
| `make trim COUNT=N TARGET=F` | the trim code for a count |
| `make synth` | the ladder synthesis and its component values |
| `make CORNER=ss_hot` | the whole circuit at another corner |
| `make trim-mismatch` | outside CI: the whole circuit with three mismatch samples at each corner, recorded in `doc/runs.rst` |

CI runs `.ci/run`, which installs what is missing and calls `make test`.

## Files

| folder | contents |
|---|---|
| `circuits/` | one SPICE subcircuit per block, and the ladder top |
| `rtl/` | the counter and its d_cosim wrapper |
| `benches/` | ngspice benches and the shared bench frame |
| `scripts/` | the synthesis, the trim script and the whole-circuit trim bench |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | the project's own tests |
| `doc/` | design notes, the design review, run records and the failure log |
