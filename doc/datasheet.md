# Zero-current-detect comparator for synchronous buck converters, SKY130, 1.8 V

The comparator watches the low-side switch node of a synchronous buck converter against
power ground and raises `out` when the inductor current reverses, so that the gate driver can
turn the low-side switch off. It decides within 15 ns at 10 mV overdrive at every corner with
its core drawn and extracted. A test mode turns the comparator into a relaxation oscillator and
reads its own delay out as numbers on a serial pin, because a probe card cannot time nanosecond
edges.

The comparator is a two-stage open-loop design with no compensation:

- a PMOS input pair (W/L = 100 at L = 0.5 um) on an NMOS mirror, with out1 clamped from replicas
  on both sides so that both edges start about the same distance from the trip,
- an NMOS common-source second stage at the mirror's current density, so that the trip sits at
  stage 1's balance,
- a minimum inverter into 50 fF of gate-driver logic,
- a bias bank that mirrors the 10 uA reference on `iref` into both stages.

## Block diagram

```
                      test_mode, ring_mode
                            |
 inp --> +--------------+ inp_core +--------+ out1 +--------+ out2 +------------+
         | input_switch |--------->| stage1 |----->| stage2 |----->| output_inv |--+--> out
 inn --> | pin gates    |--------->| P pair |      | N CS   |      | min size   |  |    50 fF
         | tap gates    | inn_core +---^----+      +---^----+      +------------+  |
         | swap latch   |<-- out ------|---------------|-----------------------------+
         | and ramps    |--> ring      | pbias         | pbias
         +--^------^----+              |               |
   tap_high |      | vss  +------------+---------------+-----+
 +-------------+   |      | bias_bank: N diode, P diode      |<-- iref (10 uA)
 | test_ladder |<--+------+----------------------------------+
 | copy + R    | pbias
 +-------------+
 clk, rst_n, start --> +-----------------------------+ <-- ring
                       | zcd_test (SystemVerilog)    | --> test_mode, ring_mode
                       | control, counter, timer     | --> sdo, sdo_valid
                       +-----------------------------+
```

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdd | supply | 1.62 to 1.98 V | analog and test-logic supply |
| vss | supply | 0 V | ground, also the power ground that the inputs are sensed against |
| inp | analog in | -0.1 to +0.1 V | switch node, through the converter's blanking switch |
| inn | analog in | -0.1 to +0.1 V | power-ground reference |
| iref | analog in | 10 uA sunk | bias reference |
| out | digital out | rail to rail | high when inp > inn, drives 50 fF |
| clk | digital in | 50 MHz | test clock |
| rst_n | digital in | active low | asynchronous reset of the test logic |
| start | digital in | level | a rising level starts one test sequence |
| sdo | digital out | | serial read-out, MSB first, one bit a clk cycle |
| sdo_valid | digital out | | high while sdo carries the 32 read-out bits |

## Operating conditions

| Parameter | Range |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | -40 to 125 C |
| Input common mode | -0.1 to +0.1 V |
| Reference current | 10 uA into `iref` |
| Load on `out` | 50 fF of gate-driver inputs |
| Test clock | 50 MHz |

The five corners of sign-off are tt (1.80 V, 27 C), ss_hot (ss, 1.62 V, 125 C, high passives),
ss_cold (ss, 1.62 V, -40 C), ff_hot (ff, 1.62 V, 125 C, low passives) and ff_cold (ff, 1.98 V,
-40 C). Offset and clamp rows are run with 30 fixed-seed mismatch samples a corner.

## Characteristics

Every figure below comes from one whole sign-off run, `make signoff` of 2026-12-25 on the
design of commit 12d347e, which ended SIGNOFF PASS on the comparator and on each drawn block.
Stage 1, stage 2 and the bias bank are simulated as Magic's C-only extraction of their layouts.
The pin gates, the ladder, the swap path, the output inverter and the kit's standard cells stay
schematic, with estimated wire loads, so the View column says "drawn blocks extracted". Model
rows take their parameters from the same extracted blocks at the same corner. The tables are
printed by `python3 -m zcd.results build/signoff/zcd/spec/values.csv`.

Each row at its worst corner (offset and clamp rows: abs mean + 3 sigma of 30 fixed-seed
samples at the corner listed):

| Row | Limit | Worst | Corner | View | Status |
|---|---|---|---|---|---|
| delay_10mv | at most 15 ns | 9.41 ns | ss_hot | drawn blocks extracted | met |
| delay_10mv_stretch | at most 8 ns | 9.41 ns | ss_hot | drawn blocks extracted | missed, stretch |
| delay_100mv | at most 5 ns | 4.2 ns | ss_hot | drawn blocks extracted | met |
| dc_gain | at least 60 dB | 68.9 dB | ff_hot | drawn blocks extracted | met |
| offset | within 10 mV | -7.18 mV | ff_hot, 3sigma of 30 samples | drawn blocks extracted | met |
| offset_stretch | within 6 mV | -7.18 mV | ff_hot, 3sigma of 30 samples | drawn blocks extracted | missed, stretch |
| supply_current | at most 140 uA | 78.8 uA | tt | drawn blocks extracted | met |
| test_count | within 15 % | -1.86 % | tt | drawn blocks extracted | met |
| function_typical | at most 0  | 0  | tt | drawn blocks extracted | met |
| function | at most 0  | 0  | all 5 | drawn blocks extracted | met |
| model_delay | within 15 % | 3.99 % | tt | model, parameters from drawn blocks extracted | met |
| logic_bench | at most 0  | 0  | tt | RTL in Icarus | met |
| logic_reset | at most 0  | 0  | tt | RTL in Icarus | met |
| flow_route | at most 0  | 0  | tt | OpenROAD flow | met |
| flow_setup | at least 0 ns | 3.72 ns | tt | OpenROAD flow | met |
| flow_hold | at least 0 ns | 0.207 ns | tt | OpenROAD flow | met |
| count_delay_sum | within 15 % | 7.96 % | ss_cold | drawn blocks extracted | met |
| tester_resolution | at most 5 % | 3.23 % | ff_cold | drawn blocks extracted | met |
| tester_vs_delay10 | within 15 % | -5.67 % | ss_hot | drawn blocks extracted | met |
| ring_transition | at most 1.5 ns | 0.24 ns | ss_hot | drawn blocks extracted | met |
| edge_mismatch | at most 25 % | 19.1 % | ff_cold | drawn blocks extracted | met |
| clamp_at_trip | at most 20 nA | 15.2 nA | ff_hot, 3sigma of 30 samples | drawn blocks extracted | met |
| clamp_nominal | at most 20 nA | 11.1 nA | ff_hot | drawn blocks extracted | met |
| dead_loop | at most 0  | 0  | tt | drawn blocks extracted | met |
| dead_loop_time | at most 0  | 0  | tt | drawn blocks extracted | met |
| model_delay_limit | at most 15 ns | 9.81 ns | ss_hot | model, parameters from drawn blocks extracted | met |
| cout1_rise | at most 50 fF | 40.5 fF | ss_hot | drawn blocks extracted | met |
| cout1_fall | at most 50 fF | 70.1 fF | ss_hot | drawn blocks extracted | missed, stretch |

The same rows at tt, and their least and greatest over the corners that each row runs:

| Row | Typical (tt) | Least | Greatest | Unit | Corners |
|---|---|---|---|---|---|
| delay_10mv | 8 | 6.41 | 9.41 | ns | 5 |
| delay_10mv_stretch | 8 | 6.41 | 9.41 | ns | 5 |
| delay_100mv | 3.58 | 3.13 | 4.2 | ns | 5 |
| dc_gain | 75.6 | 68.9 | 78.2 | dB | 5 |
| offset | 7.05 | -7.18 | 7.16 | mV | 5 |
| offset_stretch | 7.05 | -7.18 | 7.16 | mV | 5 |
| supply_current | 78.8 | 78.8 | 78.8 | uA | 1 |
| test_count | -1.86 | -1.86 | 0.416 | % | 5 |
| function_typical | 0 | 0 | 0 |  | 1 |
| function | 0 | 0 | 0 |  | 5 |
| model_delay | 3.99 | 3.99 | 3.99 | % | 1 |
| logic_bench | 0 | 0 | 0 |  | 1 |
| logic_reset | 0 | 0 | 0 |  | 1 |
| flow_route | 0 | 0 | 0 |  | 1 |
| flow_setup | 3.72 | 3.72 | 3.72 | ns | 1 |
| flow_hold | 0.207 | 0.207 | 0.207 | ns | 1 |
| count_delay_sum | 6.33 | 5.8 | 7.96 | % | 5 |
| tester_resolution | 2.7 | 2.35 | 3.23 | % | 5 |
| tester_vs_delay10 | -1.6 | -5.67 | 5.09 | % | 5 |
| ring_transition | 0.186 | 0.16 | 0.24 | ns | 5 |
| edge_mismatch | 13.8 | 9.21 | 19.1 | % | 5 |
| clamp_at_trip | not run | 6.07 | 15.2 | nA | 2 |
| clamp_nominal | 7.78 | 4.79 | 11.1 | nA | 5 |
| dead_loop | 0 | 0 | 0 |  | 1 |
| dead_loop_time | 0 | 0 | 0 |  | 1 |
| model_delay_limit | 8.32 | 5.99 | 9.81 | ns | 5 |
| cout1_rise | 37.4 | 34.8 | 40.5 | fF | 5 |
| cout1_fall | 56.1 | 44 | 70.1 | fF | 5 |

The 10 mV delay at each corner, and the model beside it:

| Corner | Rise | Fall | Model rise | Model fall | Model error, worse edge |
|---|---|---|---|---|---|
| tt | 7.04 ns | 8.00 ns | 6.54 ns | 8.32 ns | +4.0% |
| ss_hot | 9.41 ns | 8.61 ns | 8.69 ns | 9.81 ns | +4.2% |
| ss_cold | 6.79 ns | 8.08 ns | 6.23 ns | 7.92 ns | -1.9% |
| ff_hot | 8.24 ns | 7.50 ns | 7.53 ns | 8.51 ns | +3.4% |
| ff_cold | 5.39 ns | 6.41 ns | 4.83 ns | 5.99 ns | -6.7% |

![10 mV delay at each corner](delay_corners.png)

Offset samples at each corner (30 fixed-seed samples, sigma 2.32 to 2.39 mV, mean within
0.03 mV):

![Offset samples](offset_samples.png)

Notes:

- The stretch rows (8 ns at 10 mV, 6 mV of offset) are missed after three recorded attempts
  each, as is the plan's 50 fF budget for C_out1 on the falling edge. Stretch rows gate
  nothing.
- One crossing of the corners misses its own row: rise against fall at -0.1 V common mode and
  ss_hot reads 31.0% against 25% (schematic). A ninth tail unit meets it in a recorded attempt
  (23.2%) but is not part of this design yet. The design notes hold the attempts, and
  `signoff/pending` lists each figure.
- The stock flow's figures come from its own reports: worst setup slack 3.72 ns at the slow
  corner (5.40 ns fast) and worst hold slack 0.21 ns at the fast corner (0.68 ns slow), with a
  5% derate, and no routing violation.

## Test mode

A rising level on `start` runs one test sequence, about 12 us at tt and 14 us at the slow
corners. The pin gates isolate the
inputs, a mirrored copy of `iref` feeds a res_high_po ladder, and tap gates put its 10 mV tap
and ground on the core inputs. A latch swaps the taps after each out edge, about 20 ns later
(two MIM ramps), so the comparator oscillates with a period of its rising and falling delays
and the two swap delays. The latch output `ring` toggles once a period and clocks the counter.

| Phase | Length | What is read |
|---|---|---|
| ARM | 16 cycles | the ladder and the loop start |
| loop window | 100 cycles (2 us) | `loop_count`, the ring edges in the window |
| loop timing | 100 loop periods, from the window's start | `loop_time`, in clk cycles |
| ARM2, `ring_mode` high | 16 cycles | the latch is closed on itself, bypassing the comparator |
| ring timing | 100 ring periods | `ring_time`, in clk cycles |
| read-out | 32 cycles | the three words on `sdo` |

The read-out shifts out, MSB first, one bit a clk cycle while `sdo_valid` is high:

| Bits | Word | Meaning |
|---|---|---|
| 31 to 22 | loop_count | ring edges in the 2 us loop window, saturating at 1023 |
| 21 to 11 | loop_time | clk cycles over 100 loop periods |
| 10 to 0 | ring_time | clk cycles over 100 ring periods |

A word reads zero when its measurement fails: a loop that never starts within 127 cycles, a
time of 2047 cycles or more (periods over 409 ns), or a loop that stops in its window, whose
enable never falls within 95 cycles. A part whose offset exceeds the tap therefore reads a
loop count and a loop time of zero. The count is copied only after the counter's enable has
fallen back in the clk domain, so a slow loop is read exactly.

### Delay at the taps

The tester turns the two times into the comparator's rise plus fall between the taps:

    t_rise + t_fall = (loop_time - ring_time) x 20 ns / 100

Each time is exact to one clk cycle, so the figure is exact to 0.4 ns. Over the corners of
the run named above:

| Corner | loop_count | loop_time | ring_time | Delay at the taps | Steps between the taps | 10 mV bench rise + fall | Ratio to the 10 mV bench |
|---|---|---|---|---|---|---|---|
| tt | 34 | 291 | 217 | 14.8 ns | 13.9 ns | 15.0 ns | 0.98 |
| ss_hot | 30 | 334 | 249 | 17.0 ns | 15.8 ns | 18.0 ns | 0.94 |
| ss_cold | 30 | 336 | 262 | 14.8 ns | 13.7 ns | 14.9 ns | 1.00 |
| ff_hot | 39 | 256 | 176 | 16.0 ns | 15.0 ns | 15.7 ns | 1.02 |
| ff_cold | 40 | 252 | 190 | 12.4 ns | 11.7 ns | 11.8 ns | 1.05 |

The resolution is 2.4 to 3.2% of the delay at the taps. The loop count is within 1.9% of the
count predicted from the same corner's step and swap delays.

![Count and delay at the taps at each corner](count_corners.png)

The loop starts each edge from the opposite tap, held at about 10 mV, and not from 100 mV as
the 10 mV delay row does, so this is the delay at the taps. Its ratio to the 10 mV bench's
rise plus fall is given above for each corner. A production limit on the delay at the taps of
L ns therefore screens the 10 mV delay's rise plus fall at about L divided by that ratio.

The taps spread over the res corners. The high tap at the core inputs reads 10.0 mV at tt,
8.5 mV at ff_cold, 9.2 mV at ff_hot, 10.3 mV at ss_cold and 11.8 mV at ss_hot. A part whose
offset lies inside the specification's 10 mV but above its local tap reads zero, so a zero in
test means an offset above the tap, not necessarily a part outside the specification.

## Model

`zcd/model.py` holds the two-stage comparator's step response with each stage's slew limit
(P. E. Allen, "Lecture 31 - Open-Loop Comparators", the sections on the two-stage comparator's
linear step response and on the propagation delay of a slewing comparator). Each stage starts
from the level that out1's clamps hold, and rise and fall are computed apart. Its parameters
(A1, A2, gm and gds, the large-signal C_out1 of each edge, slew currents, held and trip
levels, input lag, stage-2 and inverter times, Miller charge of M6) are measured by the model
bench at the same corner, with the drawn blocks extracted.

| Figure | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| A1 | 35.0 dB | 31.7 dB | 37.1 dB | 30.1 dB | 36.2 dB |
| A2 | 40.4 dB | 38.4 dB | 40.8 dB | 38.4 dB | 41.7 dB |
| C_out1, rise / fall | 37.4 / 56.1 fF | 40.5 / 70.1 fF | 38.1 / 53.5 fF | 39.1 / 65.7 fF | 34.8 / 44.0 fF |
| tau1, rise / fall | 6.40 / 9.16 ns | 6.14 / 9.78 ns | 7.24 / 9.83 ns | 4.84 / 7.42 ns | 5.36 / 6.47 ns |
| Model 10 mV delay, worse edge | 8.32 ns | 9.81 ns | 7.92 ns | 8.51 ns | 5.99 ns |
| Error against the transistors | +4.0% | +4.2% | -1.9% | +3.4% | -6.7% |
| Offset sigma, pair / mirror / total | 1.66 / 1.57 / 2.28 mV | 1.66 / 1.63 / 2.32 mV | 1.66 / 1.53 / 2.26 mV | 1.66 / 1.65 / 2.34 mV | 1.66 / 1.51 / 2.24 mV |
| Offset bench sigma (30 samples) | 2.35 mV | 2.38 mV | 2.33 mV | 2.39 mV | 2.32 mV |
| Input-referred noise (estimate from .noise) | 84 uV | 111 uV | 69 uV | 122 uV | 71 uV |

The model's agreement at 10 mV is the locked row at tt. Against overdrive, from
`tables/overdrive.csv` (`make overdrive`, outside CI), the model's worse edge is within 15% of
the transistors from 5 to 100 mV at tt and ss_hot. The model is fast at high overdrive,
because it takes the average C_out1 over the swing rather than the larger capacitance near the
trip.

![Delay against overdrive, model and transistors](delay_overdrive.png)

Offset is computed from the kit's threshold mismatch and the measured gm ratios, by device pair.
Noise is the `.noise` spectrum at out1, referred to the input by A1 and integrated over the
first pole. ngspice has no transient noise, so the noise figure is an estimate from `.noise`.

### Decision risk

The model gives the probability of a wrong or late decision on an inductor-current ramp through
the low-side switch, V = R_sw x (di/dt) x t with R_sw = 50 mOhm. A decision is wrong when the
offset and the noise put it before the current's zero crossing, and late when the current has
passed 100 mA the other way when `out` switches, which is where the body diode's conduction
and the current taken back from the output start to cost light-load efficiency. Offset and
noise are taken as one normal spread.

| Figure | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| Decision after zero, 0.5 A/us, no offset | 24.2 ns | 28.1 ns | 24.8 ns | 25.1 ns | 20.5 ns |
| Decision after zero, 5 A/us, no offset | 15.0 ns | 17.5 ns | 15.0 ns | 14.8 ns | 11.8 ns |
| Wrong, 0.5 A/us | 0.40 | 0.38 | 0.39 | 0.39 | 0.41 |
| Late, 0.5 A/us | 0.027 | 0.032 | 0.026 | 0.031 | 0.023 |
| Wrong, 5 A/us | 0.051 | 0.030 | 0.049 | 0.057 | 0.094 |
| Late, 5 A/us | 0.29 | 0.40 | 0.29 | 0.29 | 0.18 |
| Current past zero at the decision, 5 A/us, no offset | 75 mA | 88 mA | 75 mA | 74 mA | 59 mA |
| The same at +3 sigma of offset | 212 mA | 227 mA | 210 mA | 214 mA | 193 mA |

Without trim the offset dominates. On slow ramps about 40% of parts decide before the zero
crossing, by up to 3 sigma of offset (about 7 mV, or 140 mA through 50 mOhm), and on fast
ramps the delay and the offset together carry the current up to about 0.2 A past zero at
3 sigma. A converter that needs a tighter bound must add a deliberate offset or trim, which
this IP does not have.

## Layout

Stage 1, stage 2 and the bias bank are drawn by one Magic script each on the kit's device
generators, and pass DRC and LVS in their own sign-off configurations. Stage 1's input pair is
interdigitated and cross-coupled over two rows (common centroid) with dummies at the row ends,
its tail and replica sources are unit arrays, and every block sits in its guard rings. The
test logic is placed and routed by the kit's stock OpenROAD flow.

| Block | Area | Picture |
|---|---|---|
| stage1 | 840 um2 | ![stage 1](layout_stage1.png) |
| stage2 | 107 um2 | ![stage 2](layout_stage2.png) |
| bias_bank | 164 um2 | ![bias bank](layout_bias_bank.png) |
| zcd_test | 12,162 um2 core (die 114 um square, 437 cells) | ![test logic](layout_zcd_test.png) |

## Not covered

- The pin gates, the ladder, the swap path, the output inverter and the analog top are
  simulated as schematics with estimated wire loads. They are not drawn.
- The top-level layout and its wiring between the blocks are not drawn. The nets between cells
  carry stated capacitor estimates instead.
- Noise in the time domain. The noise figure is an estimate from `.noise`.
- Offset trim (none exists) and programmable hysteresis.
- The flow's GDS of the test logic is not checked by DRC and LVS in sign-off; its routing
  violations and slack come from the flow's own reports.
- The crossings of the corners (doc/crossings.rst) were run on the schematic with the first
  test logic. The count and function benches of the present logic were not rerun there.
- The model's delay against overdrive was run at tt and ss_hot only.

## Plots and their sources

The plots are made by `make plots` (`python3 -m zcd.plots build/signoff/zcd tables/overdrive.csv
--out doc`) from the sign-off run named above and from `tables/overdrive.csv`, which
`make overdrive` writes from model bench runs at tt and ss_hot.
