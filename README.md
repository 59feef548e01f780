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

Each integrator's capacitor is a trim bank, C(code) = Cnom (0.75 + code/62), with the synthesised value at code 14. The sign of every leapfrog term is set by crossing the differential wires, so the ladder's negative resistors cost nothing.

## Ports

| port | direction | function |
|---|---|---|
| vinp, vinn | input | differential input, common mode at vcm, 0.6 Vpp differential full scale |
| voutp, voutn | output | differential output into the ADC (2 pF per side) |
| vcm | output | common-mode voltage made inside (about 0.40 V), for the input driver |
| trim4 .. trim0 | input | static trim code, vdd or vss |
| test | input | high: INT4 and INT5 run as the test oscillator |
| iref | input | 20 uA reference current pushed into the pin |
| cmp_out | output | comparator output in test mode, to the counter |
| vdd, vss | supply | 1.08 to 1.32 V |

The counter (`rtl/counter.sv`) has the ports clk, rst_n, start, comp, count[9:0] and ready.

## Results

RESULTS_TABLE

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
| `doc/` | the design review and the failure log |
