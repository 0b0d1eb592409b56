# Zero-current-detect comparator for synchronous buck converters, SKY130, 1.8 V

The comparator watches the low-side switch node of a synchronous buck converter against
power ground and raises `out` when the inductor current reverses, so that the gate driver can
turn the low-side switch off. It decides within 15 ns at 10 mV overdrive at every corner with
its core drawn and extracted. A test mode turns the comparator into a relaxation oscillator and
reads its own delay out as numbers on a serial pin, because a probe card cannot time nanosecond
edges.

The comparator is a two-stage open-loop design with no compensation:

- a PMOS input pair (W = 80 um at L = 0.6 um) on a 90 uA tail of eighteen 5 uA units, loaded
  by an NMOS mirror at 2.5 uA/um,
- out1 clamped from replicas on both sides, an lvt NMOS clamp below the trip and an lvt PMOS
  clamp at L = 1 um above it on a replica with MRH at L = 6.75 um, so that both edges start
  about the same distance from the trip,
- an NMOS common-source second stage whose M6 runs at the mirror's 2.5 uA/um, so that the trip
  sits at stage 1's balance,
- a minimum inverter into 50 fF of gate-driver logic,
- a bias bank that mirrors the 10 uA reference on `iref` into both stages.

## Block diagram

```
                        test_mode, ring_mode
                              |
 inp --> +-----------+ inp_core +--------+ out1 +--------+ out2 +------------+
         | pin_gates |--------->| stage1 |----->| stage2 |----->| output_inv |--+--> out
 inn --> | pin TGs   |--------->| P pair |      | N CS   |      | min size   |  |    50 fF
         | tap TGs   | inn_core +---^----+      +---^----+      +------------+  |
         +--^-----^--+              | pbias         | pbias                     |
   tap_high |     | ctl_a_b, ctl_b_b|               |                           |
            |  +--+-----------------+---------------+---+                       |
            |  | swap_path: tap control latch, MIM     |<-- out ----------------+
            |  | ramps, ring select, ring output       |--> ring
            |  +-------------------^-------------------+
 +-------------+                   | pbias
 | test_ladder |<-- pbias ---+-----+----------------------------+
 | copy + R    |             | bias_bank: N diode, P diode      |<-- iref (10 uA)
 +-------------+             +----------------------------------+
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
| inp | analog in | -0.1 to +0.1 V | switch node, through at most 1 kOhm (the converter's blanking switch) |
| inn | analog in | -0.1 to +0.1 V | power-ground reference, through at most 1 kOhm |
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
| Source impedance of inp and inn | at most 1 kOhm each |
| Reference current | 10 uA into `iref` |
| Load on `out` | 50 fF of gate-driver inputs |
| Test clock | 50 MHz |

The five corners of sign-off are tt (1.80 V, 27 C), ss_hot (ss, 1.62 V, 125 C, high passives),
ss_cold (ss, 1.62 V, -40 C), ff_hot (ff, 1.62 V, 125 C, low passives) and ff_cold (ff, 1.98 V,
-40 C). Offset and clamp rows are run with 30 fixed-seed mismatch samples a corner.

## Characteristics

Every figure below comes from one whole sign-off run, `make signoff` of 2026-12-26 on the
design of commit 75572ce, in which every row passed (README, Results, which also names the CI
run that repeated it). The whole macro is drawn and simulated as Magic's C-only flat
extraction, and every row whose bench instances it ran on it ("whole macro extracted"). The
clamp and C_out1 benches drive copies of stage 1 with out1 forced and run on the leaves' own
extractions ("leaves extracted"). Model rows take their parameters from the same extractions
at the same corner. The tables are printed by
`python3 -m zcd.results build/signoff/zcd/spec/values.csv`.

Each row at its worst corner (offset and clamp rows: abs mean + 3 sigma of 30 fixed-seed
samples at the corner listed):

| Row | Limit | Worst | Corner | View | Status |
|---|---|---|---|---|---|
| delay_10mv | at most 15 ns | 10.1 ns | ss_hot | whole macro extracted | met |
| delay_10mv_stretch | at most 8 ns | 10.1 ns | ss_hot | whole macro extracted | missed, stretch |
| delay_100mv | at most 5 ns | 4.66 ns | ss_hot | whole macro extracted | met |
| dc_gain | at least 60 dB | 74.4 dB | ff_hot | whole macro extracted | met |
| offset | within 10 mV | -4.73 mV | ff_hot, 3sigma of 30 samples | whole macro extracted | met |
| offset_stretch | within 6 mV | -4.73 mV | ff_hot, 3sigma of 30 samples | whole macro extracted | met |
| supply_current | at most 140 uA | 127 uA | tt | whole macro extracted | met |
| test_count | within 15 % | -2.28 % | ff_hot | whole macro extracted | met |
| function_typical | at most 0  | 0  | tt | whole macro extracted | met |
| function | at most 0  | 0  | all 5 | whole macro extracted | met |
| model_delay | within 15 % | -4.67 % | tt | model, parameters from whole macro extracted (C_out1 from the leaves) | met |
| logic_bench | at most 0  | 0  | none (RTL) | RTL in Icarus | met |
| logic_reset | at most 0  | 0  | none (RTL) | RTL in Icarus | met |
| flow_route | at most 0  | 0  | slow and fast Liberty | OpenROAD flow | met |
| flow_setup | at least 0 ns | 3.72 ns | slow and fast Liberty | OpenROAD flow | met |
| flow_hold | at least 0 ns | 0.207 ns | slow and fast Liberty | OpenROAD flow | met |
| count_delay_sum | within 15 % | 10.5 % | ss_cold | whole macro extracted | met |
| tester_resolution | at most 5 % | 2.99 % | ff_cold | whole macro extracted | met |
| tester_vs_delay10 | within 15 % | 6.52 % | ff_cold | whole macro extracted | met |
| ring_transition | at most 1.5 ns | 0.306 ns | ff_hot | whole macro extracted | met |
| edge_mismatch | at most 25 % | 19.1 % | tt | whole macro extracted | met |
| edge_mismatch_cm_low | at most 25 % | 19.8 % | ff_cold | whole macro extracted | met |
| edge_mismatch_cm_high | at most 25 % | 18.9 % | ff_cold | whole macro extracted | met |
| tail_headroom | at least 0 mV | 164 mV | ss_cold | whole macro extracted | met |
| clamp_at_trip | at most 20 nA | 9.13 nA | ff_hot, 3sigma of 30 samples | leaves extracted | met |
| clamp_nominal | at most 20 nA | 6.65 nA | ff_hot | leaves extracted | met |
| clamp_high_at_trip | at most 20 nA | 13.7 nA | ff_hot, 3sigma of 30 samples | leaves extracted | met |
| clamp_high_nominal | at most 20 nA | 5.9 nA | ff_hot | leaves extracted | met |
| dead_loop | at most 0  | 0  | tt | whole macro extracted | met |
| dead_loop_time | at most 0  | 0  | tt | whole macro extracted | met |
| model_delay_limit | at most 15 ns | 10.3 ns | ss_hot | model, parameters from whole macro extracted (C_out1 from the leaves) | met |
| top_wiring_delay | at most 0.5 ns | 0.0764 ns | ss_hot | whole macro extracted | met |
| cout1_rise | at most 90 fF | 85.5 fF | ss_hot | leaves extracted | met |
| cout1_fall | at most 90 fF | 126 fF | ss_hot | leaves extracted | missed, stretch |

The same rows at tt, and their least and greatest over the corners that each row runs:

| Row | Typical (tt) | Least | Greatest | Unit | Corners |
|---|---|---|---|---|---|
| delay_10mv | 8.86 | 6.83 | 10.1 | ns | 5 |
| delay_10mv_stretch | 8.86 | 6.83 | 10.1 | ns | 5 |
| delay_100mv | 4.13 | 3.55 | 4.66 | ns | 5 |
| dc_gain | 78.9 | 74.4 | 80.8 | dB | 5 |
| offset | -4.6 | -4.73 | 4.3 | mV | 5 |
| offset_stretch | -4.6 | -4.73 | 4.3 | mV | 5 |
| supply_current | 127 | 127 | 127 | uA | 1 |
| test_count | 0.908 | -2.28 | 1.35 | % | 5 |
| function_typical | 0 | 0 | 0 |  | 1 |
| function | 0 | 0 | 0 |  | 5 |
| model_delay | -4.67 | -4.67 | -4.67 | % | 1 |
| logic_bench | 0 | 0 | 0 |  | 1 |
| logic_reset | 0 | 0 | 0 |  | 1 |
| flow_route | 0 | 0 | 0 |  | 1 |
| flow_setup | 3.72 | 3.72 | 3.72 | ns | 1 |
| flow_hold | 0.207 | 0.207 | 0.207 | ns | 1 |
| count_delay_sum | 9.63 | 6.99 | 10.5 | % | 5 |
| tester_resolution | 2.44 | 2.11 | 2.99 | % | 5 |
| tester_vs_delay10 | 0.628 | -5.17 | 6.52 | % | 5 |
| ring_transition | 0.25 | 0.237 | 0.306 | ns | 5 |
| edge_mismatch | 19.1 | 1.31 | 19.1 | % | 5 |
| edge_mismatch_cm_low | 18.7 | 9.6 | 19.8 | % | 5 |
| edge_mismatch_cm_high | 17.1 | 11.1 | 18.9 | % | 5 |
| tail_headroom | 380 | 164 | 485 | mV | 5 |
| clamp_at_trip | not run | 3.59 | 9.13 | nA | 2 |
| clamp_nominal | 4.93 | 2.94 | 6.65 | nA | 5 |
| clamp_high_at_trip | not run | -1.5 | 13.7 | nA | 2 |
| clamp_high_nominal | 1.82 | 0.995 | 5.9 | nA | 5 |
| dead_loop | 0 | 0 | 0 |  | 1 |
| dead_loop_time | 0 | 0 | 0 |  | 1 |
| model_delay_limit | 8.45 | 6.42 | 10.3 | ns | 5 |
| top_wiring_delay | not run | 0.0764 | 0.0764 | ns | 1 |
| cout1_rise | 76 | 68.4 | 85.5 | fF | 5 |
| cout1_fall | 105 | 83.6 | 126 | fF | 5 |

The 10 mV delay at each corner, and the model beside it (transistors from the delay_10mv
bench, model from the model bench, error of the model against the transistors):

| Corner | Rise | Fall | Model rise | Model fall | Model error, rise / fall | Model error, worse edge |
|---|---|---|---|---|---|---|
| tt | 7.44 ns | 8.86 ns | 7.68 ns | 8.45 ns | +3.3 / -4.7% | -4.7% |
| ss_hot | 9.95 ns | 10.08 ns | 10.29 ns | 9.69 ns | +3.4 / -3.9% | +2.1% |
| ss_cold | 7.35 ns | 8.46 ns | 7.43 ns | 7.91 ns | +1.2 / -6.5% | -6.5% |
| ff_hot | 8.70 ns | 9.08 ns | 9.00 ns | 8.77 ns | +3.5 / -3.4% | -0.8% |
| ff_cold | 5.75 ns | 6.83 ns | 5.85 ns | 6.42 ns | +1.7 / -6.1% | -6.1% |

The delay benches move both inputs symmetrically about the common mode, each through 1 kOhm
with 0.1 ns edges, and out drives an inv_16 and an inv_8. A larger source slows the decision:
with 2 kOhm on each input the 100 mV delay fails its 5 ns at ss_hot.

![10 mV delay at each corner](delay_corners.png)

Out1 is held on either side of the stage-2 trip between decisions, and each edge starts from
its held level. The cout1 bench reads the levels with 50 mV on each input at 0 V common mode:

| Corner | Low level | Trip | High level | Low level under the trip | High level over the trip |
|---|---|---|---|---|---|
| tt | 0.339 V | 0.716 V | 1.132 V | 377 mV | 416 mV |
| ss_hot | 0.253 V | 0.697 V | 1.033 V | 444 mV | 336 mV |
| ss_cold | 0.427 V | 0.760 V | 1.159 V | 333 mV | 399 mV |
| ff_hot | 0.226 V | 0.662 V | 1.000 V | 436 mV | 338 mV |
| ff_cold | 0.398 V | 0.729 V | 1.116 V | 331 mV | 387 mV |

Offset samples at each corner (30 fixed-seed samples, sigma 1.42 to 1.50 mV, mean -0.20 to
-0.23 mV):

![Offset samples](offset_samples.png)

Notes:

- The offset stretch (6 mV) is met at 4.73 mV. The delay stretch (8 ns) is missed at ss_hot (10.08 ns), because
  the pair's area that buys the offset also loads out1. Buying the delay back would take about
  47 uA more tail current, 175 uA of supply against the 130 uA budget (design notes, Stretch
  rows within 130 uA). The falling edge's C_out1 is over the sizing report's 90 fF budget, while
  the rising edge's is within it. Stretch rows gate nothing, and the two that are missed stand
  in `signoff/pending` with their figures.
- Rise against fall of the 10 mV delay, with both inputs moved symmetrically about the common
  mode, is held at 0 V, -0.1 V and +0.1 V common mode by the own rows edge_mismatch,
  edge_mismatch_cm_low and edge_mismatch_cm_high. The delay row itself is judged at 0 V. The
  slowest 10 mV edge of the input range is the fall at +0.1 V and ss_hot, 11.12 ns, and at
  -0.1 V the slowest is the rise at ss_hot, 10.07 ns.
- The other own rows hold both out1 clamps' current at the stage-2 trip, with and without
  mismatch (clamp_at_trip, clamp_nominal for the low clamp, clamp_high_at_trip,
  clamp_high_nominal for the high one), the tester's figures (count_delay_sum,
  tester_resolution, tester_vs_delay10 against the 10 mV bench (1 kOhm on each input, symmetric
  drive), ring_transition, see Test mode), the tail's headroom with the inputs at +0.1 V and
  out1 held high (tail_headroom, 164 mV at ss_cold, from the held_levels bench, which also
  prints out1's held levels against the trip at -0.1, 0 and +0.1 V), a dead loop reading zero
  (dead_loop, dead_loop_time), the model's own 10 mV delay against 15 ns (model_delay_limit),
  the top's wiring (top_wiring_delay) and the C_out1 budget (cout1_rise, cout1_fall).
- The stock flow's figures come from its own reports: worst setup slack 3.72 ns at the slow
  corner (5.40 ns fast) and worst hold slack 0.21 ns at the fast corner (0.68 ns slow), with a
  5% derate, and no routing violation.
- The crossings of the corners (ss at 1.98 V, ff at 1.62 V and cold, both ends of the input
  range, passives against transistors) were run by hand outside CI on the revised core, and the
  function and count benches again on the extracted macro at ss at 1.98 V at both temperatures
  and ff at 1.62 V and -40 C, where every figure holds. One own row is missed: at ss, 1.62 V
  and -40 C with low passives the ladder gives 7.55 mV, the core inputs see 6.46 mV, and the
  tester's delay at the taps reads 18.90% over the rise plus fall of the 10 mV bench (1 kOhm on
  each input, symmetric drive) on the extracted macro (15.04% with only the core drawn),
  against 15% (tester_vs_delay10). It is listed in `signoff/pending`. The closest of the other
  figures is rise against fall at ss, 1.98 V and -40 C, with both inputs moved symmetrically
  about the common mode, 24.7% against 25% (Crossings of the comparator). With inn held at
  ground and inp stepped, rise against fall at ss, 1.98 V and -40 C fails the own 25 % row.

## Test mode

A rising level on `start` runs one test sequence, about 12 us at tt and 14 us at the slow
corners. The pin gates isolate the inputs, a mirrored copy of `iref` feeds a res_high_po
ladder, and tap gates put its 10 mV tap and ground on the core inputs. A latch swaps the taps
after each out edge, about 20 ns later (two MIM ramps), so the comparator oscillates with a
period of its rising and falling delays and the two swap delays. The latch output `ring`
toggles once a period and clocks the counter.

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
the run named above (count bench), against the 10 mV bench (1 kOhm on each input, symmetric
drive):

| Corner | loop_count | loop_time | ring_time | Delay at the taps | Steps between the taps | 10 mV bench rise + fall | Ratio to the 10 mV bench |
|---|---|---|---|---|---|---|---|
| tt | 34 | 299 | 217 | 16.4 ns | 15.0 ns | 16.3 ns | 1.01 |
| ss_hot | 28 | 354 | 259 | 19.0 ns | 17.3 ns | 20.0 ns | 0.95 |
| ss_cold | 29 | 348 | 264 | 16.8 ns | 15.2 ns | 15.8 ns | 1.06 |
| ff_hot | 36 | 273 | 183 | 18.0 ns | 16.6 ns | 17.8 ns | 1.01 |
| ff_cold | 41 | 248 | 181 | 13.4 ns | 12.5 ns | 12.6 ns | 1.07 |

The resolution is 2.1 to 3.0% of the delay at the taps. The loop count is within 2.3% of the
count predicted from the same corner's step and swap delays.

![Count and delay at the taps at each corner](count_corners.png)

The loop starts each edge from the opposite tap, held at about 10 mV, and not from 100 mV as
the 10 mV delay row does, so this is the delay at the taps. Its ratio to the rise plus fall of
the 10 mV bench (1 kOhm on each input, symmetric drive) is given above for each corner. A
production limit on the delay at the taps of L ns therefore screens the 10 mV delay's rise
plus fall, for that source, at about L divided by that ratio.

The taps spread over the res corners. The ladder reads 9.7 mV at tt, 11.6 mV at ss_hot and
10.0 mV at ss_cold, averaged over the loop window. The high tap at the core inputs, taken just
before each decision, reads 9.9 mV at tt, 8.5 mV at ff_cold, 9.1 mV at ff_hot, 8.9 mV at
ss_cold and 10.7 mV at ss_hot. At the slow corners the core inputs sit up to 1.1 mV under the
ladder at that instant on the extracted macro; the cause has not been traced. A part whose offset lies inside the
specification's 10 mV but above its local tap reads zero, so a zero in test means an offset
above the tap, not necessarily a part outside the specification.

## Model

`zcd/model.py` holds the two-stage comparator's exact two-pole step response with each
stage's slew limit (P. E. Allen, "Lecture 31 - Open-Loop Comparators", the sections on the
two-stage comparator's linear step response and on the propagation delay of a slewing
comparator). Out1 starts from the level that its clamps hold, and C_out1 and the current that
stage 1 sources are taken at each point of the edge from there to the trip, so rise and fall
are computed apart. The parameters (A1, A2, gm and gds, C_out1 and stage 1's current at 21
points of each edge, the held levels and the trip, input lag, C_out2, M6's peak current and
Miller charge, and the inverter's delay against its input slope) are measured by the model
bench (`zcd/model_bench.py`) at the same corner, with the drawn blocks extracted. The model's
10 mV delays and their errors are in the delay table under Characteristics.

| Figure | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| A1 | 37.5 dB | 34.8 dB | 38.9 dB | 34.4 dB | 38.6 dB |
| A2 | 41.4 dB | 40.1 dB | 41.5 dB | 40.0 dB | 42.2 dB |
| C_out1 at the trip, rise / fall | 100 / 119 fF | 104 / 123 fF | 103 / 122 fF | 100 / 119 fF | 97 / 117 fF |
| tau1, rise / fall | 11.7 / 13.9 ns | 11.0 / 13.0 ns | 12.6 / 14.9 ns | 9.9 / 11.8 ns | 10.4 / 12.6 ns |
| Stage-1 slew rate, rise / fall | 0.87 / 0.72 V/ns | 0.81 / 0.69 V/ns | 0.80 / 0.67 V/ns | 0.86 / 0.72 V/ns | 0.92 / 0.76 V/ns |
| tau2, rise / fall | 23.8 / 17.9 ns | 27.0 / 19.8 ns | 22.2 / 16.7 ns | 24.9 / 18.2 ns | 20.4 / 15.9 ns |
| Offset sigma, pair / mirror / total | 1.20 / 1.07 / 1.60 mV | 1.20 / 1.11 / 1.64 mV | 1.20 / 1.04 / 1.58 mV | 1.20 / 1.12 / 1.64 mV | 1.20 / 1.02 / 1.57 mV |
| Offset bench sigma (30 samples) | 1.46 mV | 1.50 mV | 1.43 mV | 1.50 mV | 1.42 mV |
| Input-referred noise (estimate from .noise) | 61 uV | 79 uV | 51 uV | 80 uV | 52 uV |

C_out1 from the held level to the trip is the cout1 row's figure at each corner. The model's
offset sigma is 9 to 11% above the offset bench's, so the decision risk below errs on the
safe side.

Against overdrive, from `tables/overdrive.csv` (`make overdrive`, outside CI, on the same
design with the macro extracted), the two edges behave differently. Each figure is the model's error against the
transistors, negative where the model is fast:

| Input | tt rise | tt fall | ss_hot rise | ss_hot fall |
|---|---|---|---|---|
| step 5 mV | +7.6% | -0.8% | +7.0% | +0.8% |
| step 10 mV | +3.3% | -4.7% | +3.4% | -3.9% |
| step 20 mV | -3.3% | -7.2% | -2.3% | -5.8% |
| step 50 mV | -12.9% | -10.1% | -11.6% | -8.1% |
| step 100 mV | -19.1% | -11.3% | -18.6% | -9.5% |
| ramp 0.5 A/us | -6.7% | -10.3% | -1.8% | +4.0% |
| ramp 5 A/us | +0.4% | +2.8% | +0.1% | +12.4% |

The falling edge is within 12% of the transistors on every step from 5 to 100 mV at both
corners, and within 13% on the ramps. The rising edge is within 8% from 5 to 20 mV but reads
12 to 19% short at 50 and 100 mV. There out1 first dips and waits while the tail and mirror
recover from the low clamp, which the model leaves out (Design review, Review of the
signed-off design). The worse edge, which the model_delay row compares at 10 mV, is within
12% on every input.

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
| Decision after zero, 0.5 A/us, no offset | 24.8 ns | 28.9 ns | 25.3 ns | 25.5 ns | 20.9 ns |
| Decision after zero, 5 A/us, no offset | 16.4 ns | 19.0 ns | 15.7 ns | 17.1 ns | 12.7 ns |
| Wrong, 0.5 A/us | 0.35 | 0.33 | 0.34 | 0.35 | 0.37 |
| Late, 0.5 A/us | 0.0032 | 0.0045 | 0.0029 | 0.0039 | 0.0022 |
| Wrong, 5 A/us | 0.0052 | 0.0018 | 0.0067 | 0.0045 | 0.021 |
| Late, 5 A/us | 0.29 | 0.44 | 0.25 | 0.33 | 0.12 |
| Current past zero at the decision, 5 A/us, no offset | 82 mA | 95 mA | 78 mA | 86 mA | 64 mA |
| The same at +3 sigma of offset | 178 mA | 193 mA | 173 mA | 184 mA | 158 mA |

Without trim the offset dominates. On slow ramps about a third of parts decide before the zero
crossing, by up to 3 sigma of offset (4.7 to 4.9 mV from the model's sigma, or 94 to 98 mA
through 50 mOhm), and on fast ramps the delay and the offset together carry the current up
to about 0.19 A past zero at 3 sigma. A converter that needs a tighter bound must add a
deliberate offset or trim, which this IP does not have.

## Layout

Every block of the macro is drawn by one Magic script on the kit's device generators, and
passes DRC in both of the kit's decks and LVS in its own sign-off configuration. Stage 1's
input pair is interdigitated and cross-coupled over two rows (common centroid) with a dummy
finger at each row end, its tail and replica sources are unit arrays, the ladder's two legs
stand side by side between two dummy legs, its current copy is built of the bias bank's
units, the swap path's two MIM ramps are matched units between two dummies, and every block
sits in its guard rings. The pin gates hold the inp and inn paths as mirror images about one
axis, with the control lines between them behind vss bars. The swap path's gates are the
kit's standard cells, placed by its script.

The macro `zcd` is assembled by one short script from the drawn blocks and the straps between
them, with no router. Stage 2 abuts stage 1, so out1 runs pin to pin inside the two stages,
and the output inverter sits 1 um east of stage 2. The pin gates meet stage 1's inputs from
the west, centred on the pair's input axis, and the ladder stands on them so tap_high drops
straight in. The swap path runs along the north edge with its MIM ramps at the east end, away
from the pair and out1. The bias bank sits in the south-east corner. vss runs along the bottom
edge and up the west side, vdd along the top edge and down the east side.

![The macro](layout_zcd.png)

The macro is 95.4 um wide and 58.045 um high (5537 um2). Its LEF is written by Magic with
every pin on metal at the macro's edge; metal 3 is blocked over the whole macro and metal 4
over the MIM ramps. Pin positions are from the macro's lower left corner:

| Pin | Edge | Layer | Position |
|---|---|---|---|
| vdd | top | met1 | whole width, y = 57.545 to 58.045 um |
| vss | bottom | met1 | whole width, y = 0 to 0.5 um |
| inp | west | met2 | y = 30.88 um |
| inn | west | met2 | y = 16.88 um |
| iref | east | met2 | y = 2.235 um |
| out | bottom | met2 | x = 76.3 um |
| test_mode | top | met2 | x = 22.91 um |
| ring_mode | top | met2 | x = 26.67 um |
| ring | top | met2 | x = 27.095 um |

| Block | Area | Picture |
|---|---|---|
| zcd (macro) | 5537 um2 | ![macro](layout_zcd.png) |
| stage1 | 1628 um2 | ![stage 1](layout_stage1.png) |
| stage2 | 116 um2 | ![stage 2](layout_stage2.png) |
| output_inv | 33 um2 | ![output inverter](layout_output_inv.png) |
| bias_bank | 164 um2 | ![bias bank](layout_bias_bank.png) |
| pin_gates | 313 um2 | ![pin gates](layout_pin_gates.png) |
| swap_path | 698 um2 | ![swap path](layout_swap_path.png) |
| test_ladder | 214 um2 | ![ladder](layout_test_ladder.png) |
| zcd_test | 12,162 um2 core (die 114 um square, 437 cells) | ![test logic](layout_zcd_test.png) |

The extracted wire capacitance of the macro's inner nets at ss_hot, each to every other net:
inp_core 24.35 fF, inn_core 25.50 fF, out1 24.59 fF, pbias 61.93 fF, out 19.60 fF. The top's
wiring adds 0.076 ns to the 10 mV delay at ss_hot against the leaves' own extractions.

## Integration

The test logic `zcd_test` is a separate block, placed and routed by the stock OpenROAD flow.
Three nets run between it and the macro:

| Net | Driven by | Load at the macro | Edge it needs |
|---|---|---|---|
| test_mode | zcd_test | about 24 fF of wire and 13 fF of gate area inside the macro (the pin gates', ladder's and swap path's inverters and NANDs, the pin PMOS) | any edge within the slow Liberty's 1.5 ns; the sequencer waits 16 clk cycles after it rises before the loop window opens |
| ring_mode | zcd_test | about 4.5 fF of wire and 4 fF of gate area | the same; 16 cycles pass before the ring window opens |
| ring | the macro, a sky130_fd_sc_hd__inv_1 | 6 fF of wire inside the macro | it clocks the counter in both windows. With one clkbuf_1 as its load the edge is 0.24 to 0.31 ns (ring_transition); the slow Liberty gives inv_1 a 1.5 ns edge at about 0.12 pF, so keep the route and the clock pin under 0.1 pF |

The gate areas are W x L of the devices on each net at 8.4 fF/um2, an estimate; the wires
are from the macro's extraction (`signoff extract signoff/top.toml zcd` on commit 75572ce, the same layout as a1526c0). test_mode and ring_mode must be held low in normal operation,
and `out` reaches no pin of the logic.

## Not covered

- Noise in the time domain. The noise figure is an estimate from `.noise`.
- Offset trim (none exists) and programmable hysteresis.
- The flow's GDS of the test logic is not checked by DRC and LVS in sign-off; its routing
  violations and slack come from the flow's own reports.
- Antenna rules and density fill of the macro; signoff runs neither on an analog block.
- The crossings of the corners were run by hand and are not part of sign-off.
- The model's delay against overdrive was run at tt and ss_hot only.

## Plots and their sources

The plots are made by `make plots` (`python3 -m zcd.plots build/signoff/zcd tables/overdrive.csv
--out doc`) from the sign-off run named above and from `tables/overdrive.csv`, which
`make overdrive` writes from model bench runs at tt and ss_hot. The layout pictures are made by
`make layout-png` from the same GDS that the run extracted.
