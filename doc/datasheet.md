# celadon-ladder datasheet

celadon-ladder is a fifth-order inverse Chebyshev anti-alias low-pass filter for IHP SG13G2, made to sit ahead of the pixel ADC of an image sensor. Its -3 dB point is 2 MHz and it rejects at least 40 dB from 4 MHz to 40 MHz. It is a fully differential active-RC leapfrog of a doubly terminated LC ladder with five two-stage Miller op-amps, rppd resistors and cmim capacitors, and it runs from 1.08 to 1.32 V over -40 to 85 C.

Every integrating and feedforward capacitor is a trim bank on one static 5-bit code. A production tester finds the code without an analog tone: in test mode the fourth and fifth integrators run as an oscillator, a comparator squares it, and the counter counts its edges over 1000 cycles of the tester's 10 MHz clock. The trim script turns that count into the code.

The figures below say where they come from. "Transistors, op-amp extracted" means the whole filter in ngspice with the drawn op-amp's capacitance-only extraction in all five integrators and the other blocks as schematics. "Model" means the real-number SystemVerilog model. Each plot names the make target that recorded it, and the records are in `doc/records` and the run records (`doc/runs.rst`).

## Pins

| pin | direction | function |
|---|---|---|
| vinp, vinn | input | differential input, common mode at vcm |
| voutp, voutn | output | differential output into the ADC |
| vcm | output | common-mode voltage made inside, for the input driver |
| trim4 .. trim0 | input | static trim code, at vdd or vss |
| test | input | high: INT4 and INT5 run as the test oscillator, the comparator is biased |
| iref | input | 20 uA reference current pushed into the pin |
| cmp_out | output | comparator output in test mode, to the counter; parked high in filter mode |
| vdd, vss | supply | analog supply and ground |

The counter (`rtl/counter.sv`) is placed in the digital domain beside the filter.

| pin | direction | function |
|---|---|---|
| clk | input | tester clock, 10 MHz |
| rst_n | input | asynchronous reset, active low |
| start | input | a rising edge clears the count and opens a window of exactly 1000 clock cycles |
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

SUMMARY

<!-- table written by scripts/datasheet_table.tcl -->
<!-- end of table -->

### Response after trim

![magnitude response at the four corners after trim](plots/response.png)

Each corner was trimmed as a tester would: the count at 27 C and code 14, the trim script, then the filter at the corner with that code (`make record-response`, transistors, op-amp extracted).

| corner | count | code | f3dB | attenuation from 4 MHz | passband gain at 100 kHz |
|---|---|---|---|---|---|
| tt | 444 | 14 | 1.9945 MHz | 48.62 dB | -0.103 dB |
| ss_cold | 367 | 4 | 2.0364 MHz | 48.61 dB | -0.089 dB |
| ss_hot | 367 | 4 | 2.0048 MHz | 48.65 dB | -0.095 dB |
| ff_cold | 546 | 26 | 2.0290 MHz | 48.49 dB | -0.114 dB |

At tt the passband lies within 0.095 dB of its gain at 100 kHz up to 2 MHz, and the notches sit at 3.93 and 6.35 MHz against 3.95 and 6.39 MHz in the ideal response at 2.000 MHz (`shape_tt.csv`).

### Noise

![output noise density at tt and 85 C](plots/noise.png)

The integrated differential output noise from 10 Hz to 2 MHz is 167.6 uV rms at tt and 85 C with code 14 (`make record-noise`, transistors, op-amp extracted, .noise). The density is 129 nV/rtHz at 100 kHz and 92 to 98 nV/rtHz up to 2 MHz, and flicker noise below a few kHz carries about a third of the noise power. ngspice has no periodic noise analysis, but the filter is not clocked, so .noise applies.

### Distortion

![THD against amplitude and frequency](plots/thd.png)

THD at tt and code 14 (`make record-thd`, transistors, op-amp extracted), amplitudes as peak differential:

| tone | 0.15 V | 0.3 V | 0.45 V | 0.6 V |
|---|---|---|---|---|
| 500 kHz | -113.9 dB | -100.7 dB | -90.7 dB | -76.0 dB |

| tone at 0.3 V peak | 100 kHz | 300 kHz | 500 kHz | 1 MHz | 1.5 MHz | 1.9 MHz |
|---|---|---|---|---|---|---|
| THD | -110.3 dB | -105.6 dB | -100.7 dB | -94.5 dB | -93.1 dB | -94.8 dB |

## Trim

1. Hold a differential DC input of 0.1 V and raise test, with trim at code 14 (01110) and the part at 27 C.
2. Wait 20 us, then raise start and read count when ready is asserted, 100 us later.
3. Run `make trim COUNT=<count> TARGET=2e6`. It prints the code, or exits with status 2 when the part cannot be trimmed.
4. Drive the code on trim4 .. trim0 and lower test.

The script predicts f3dB(14) = 0.898 count / 200 us and scales it by the bank's law, C(code) = Cnom (0.725806 + code/56). It picks the code whose prediction lies nearest TARGET. It refuses a count that is not a whole number above 0, a count above the counter's full scale of 1023, and a part whose best prediction lies more than 4.5 % from TARGET (the 8 % limit less the 3 % that the prediction may be off).

| quantity | value |
|---|---|
| bank range around mid-scale | 27.6 % either way |
| step between codes | 1.78 % of Cnom |
| count at tt, code 14 | 444 (transistors, op-amp extracted) |

![f3dB against code and the count against f3dB, through the model](plots/trim.png)

TRIM

## Power-up and modes

The filter needs no power-up sequence. From a supply ramp the bias and the five op-amps start on their own, and the whole filter returns to vcm within 20 us after all ten op-amp outputs were held at either rail or when iref arrives 5 us after vdd (rows `release_high`, `release_low` and `release_late_iref` at the four corners). In filter mode the comparator has no bias current, its output is parked high and it draws under 100 nA.

With test high, INT4 loses its input from INT3, INT5 loses its termination and the INT3 feedforward, and a crossed negative resistor and a limiter close across INT5. The loop reaches a steady amplitude within 2 us at every corner. The counter's outputs are 0 while rst_n is low. Keep start low while rst_n is released, because a start that is already high opens a window at the first clock.

## Real-number model

`model/ladder_model.sv` models the filter for system simulation in an event-driven simulator (Icarus Verilog here). Its ports are `vin` and `vout` (differential, real), `trim[4:0]`, `test` and `comp`, and every parameter must be given. The `model` bench fills them from block runs at each corner and compares the model's -3 dB frequency at code 14 with the transistors'.

MODEL

## Counter

COUNTER

## Layout

![op-amp layout](opamp_layout.png)

OPAMP
