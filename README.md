# Zero-current-detect comparator, SKY130, 1.8 V

This IP is a continuous-time comparator for the zero-current detector of a synchronous buck
converter. It senses the low-side switch node against power ground and raises `out` when the
inductor current reverses. It is a two-stage open-loop design: a PMOS pair on an NMOS mirror,
an NMOS common-source stage and a minimum inverter into 50 fF of gate-driver logic, biased from
a 10 uA reference. A test mode turns the comparator into a relaxation oscillator and a small
SystemVerilog block counts it over a 2 us window and times it in test-clock cycles, so
production test reads the delay as numbers on a pin instead of timing nanosecond edges. The
datasheet is doc/datasheet.md.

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

## Results

The tables come from the whole sign-off of `.ci/run` on a clean clone of commit 5e0f1e0 with an
empty HOME (2026-12-26), which ended SIGNOFF PASS on the comparator and on each of the three
drawn blocks. A whole `make signoff` on commit 00a3aaf, the same design before the row
tail_headroom was added, gave the same figures for every other row. In these runs
stage 1 (with its out1 clamps), stage 2 and the bias bank are simulated as Magic's C-only
extraction of their layouts, while the pin gates, the ladder, the swap path, the output
inverter and the kit's standard cells stay schematic. signoff therefore reports each row as
met "on the schematic", and the View column says "drawn blocks extracted". The tables are
printed by `python3 -m zcd.results build/signoff/zcd/spec/values.csv` and pasted here. The
datasheet (doc/datasheet.md) gives the same design corner by corner.

Each row at its worst corner (offset and clamp rows: abs mean + 3 sigma of 30 fixed-seed
samples, the corner listed):

| Row | Limit | Worst | Corner | View | Status |
|---|---|---|---|---|---|
| delay_10mv | at most 15 ns | 9.89 ns | ss_hot | drawn blocks extracted | met |
| delay_10mv_stretch | at most 8 ns | 9.89 ns | ss_hot | drawn blocks extracted | missed, stretch |
| delay_100mv | at most 5 ns | 4.47 ns | ss_hot | drawn blocks extracted | met |
| dc_gain | at least 60 dB | 74.4 dB | ff_hot | drawn blocks extracted | met |
| offset | within 10 mV | 4.3 mV | ss_hot, 3sigma of 30 samples | drawn blocks extracted | met |
| offset_stretch | within 6 mV | 4.3 mV | ss_hot, 3sigma of 30 samples | drawn blocks extracted | met |
| supply_current | at most 140 uA | 127 uA | tt | drawn blocks extracted | met |
| test_count | within 15 % | 1.56 % | ff_cold | drawn blocks extracted | met |
| function_typical | at most 0  | 0  | tt | drawn blocks extracted | met |
| function | at most 0  | 0  | all 5 | drawn blocks extracted | met |
| model_delay | within 15 % | -4.76 % | tt | model, parameters from drawn blocks extracted | met |
| logic_bench | at most 0  | 0  | none (RTL) | RTL in Icarus | met |
| logic_reset | at most 0  | 0  | none (RTL) | RTL in Icarus | met |
| flow_route | at most 0  | 0  | slow and fast Liberty | OpenROAD flow | met |
| flow_setup | at least 0 ns | 3.72 ns | slow and fast Liberty | OpenROAD flow | met |
| flow_hold | at least 0 ns | 0.207 ns | slow and fast Liberty | OpenROAD flow | met |
| count_delay_sum | within 15 % | 10.4 % | ss_cold | drawn blocks extracted | met |
| tester_resolution | at most 5 % | 3.08 % | ff_cold | drawn blocks extracted | met |
| tester_vs_delay10 | within 15 % | -8.03 % | ss_hot | drawn blocks extracted | met |
| ring_transition | at most 1.5 ns | 0.24 ns | ss_hot | drawn blocks extracted | met |
| edge_mismatch | at most 25 % | 20.1 % | tt | drawn blocks extracted | met |
| edge_mismatch_cm_low | at most 25 % | 20.9 % | ss_cold | drawn blocks extracted | met |
| edge_mismatch_cm_high | at most 25 % | 19.3 % | ff_cold | drawn blocks extracted | met |
| tail_headroom | at least 0 mV | 164 mV | ss_cold | drawn blocks extracted | met |
| clamp_at_trip | at most 20 nA | 9.13 nA | ff_hot, 3sigma of 30 samples | drawn blocks extracted | met |
| clamp_nominal | at most 20 nA | 6.65 nA | ff_hot | drawn blocks extracted | met |
| clamp_high_at_trip | at most 20 nA | 13.7 nA | ff_hot, 3sigma of 30 samples | drawn blocks extracted | met |
| clamp_high_nominal | at most 20 nA | 5.9 nA | ff_hot | drawn blocks extracted | met |
| dead_loop | at most 0  | 0  | tt | drawn blocks extracted | met |
| dead_loop_time | at most 0  | 0  | tt | drawn blocks extracted | met |
| model_delay_limit | at most 15 ns | 10 ns | ss_hot | model, parameters from drawn blocks extracted | met |
| cout1_rise | at most 90 fF | 85.7 fF | ss_hot | drawn blocks extracted | met |
| cout1_fall | at most 90 fF | 126 fF | ss_hot | drawn blocks extracted | missed, stretch |

The same figures at the typical corner and their spread over the corners that each row runs:

| Row | Typical (tt) | Least | Greatest | Unit | Corners |
|---|---|---|---|---|---|
| delay_10mv | 8.7 | 6.69 | 9.89 | ns | 5 |
| delay_10mv_stretch | 8.7 | 6.69 | 9.89 | ns | 5 |
| delay_100mv | 3.97 | 3.41 | 4.47 | ns | 5 |
| dc_gain | 78.9 | 74.4 | 80.8 | dB | 5 |
| offset | 4.19 | -4.1 | 4.3 | mV | 5 |
| offset_stretch | 4.19 | -4.1 | 4.3 | mV | 5 |
| supply_current | 127 | 127 | 127 | uA | 1 |
| test_count | -0.519 | -0.887 | 1.56 | % | 5 |
| function_typical | 0 | 0 | 0 |  | 1 |
| function | 0 | 0 | 0 |  | 5 |
| model_delay | -4.76 | -4.76 | -4.76 | % | 1 |
| logic_bench | 0 | 0 | 0 |  | 1 |
| logic_reset | 0 | 0 | 0 |  | 1 |
| flow_route | 0 | 0 | 0 |  | 1 |
| flow_setup | 3.72 | 3.72 | 3.72 | ns | 1 |
| flow_hold | 0.207 | 0.207 | 0.207 | ns | 1 |
| count_delay_sum | 6.89 | 6.04 | 10.4 | % | 5 |
| tester_resolution | 2.56 | 2.22 | 3.08 | % | 5 |
| tester_vs_delay10 | -2.19 | -8.03 | 5.64 | % | 5 |
| ring_transition | 0.186 | 0.16 | 0.24 | ns | 5 |
| edge_mismatch | 20.1 | 2.1 | 20.1 | % | 5 |
| edge_mismatch_cm_low | 19.6 | 9.49 | 20.9 | % | 5 |
| edge_mismatch_cm_high | 18 | 11.6 | 19.3 | % | 5 |
| tail_headroom | 380 | 164 | 485 | mV | 5 |
| clamp_at_trip | not run | 3.59 | 9.13 | nA | 2 |
| clamp_nominal | 4.93 | 2.94 | 6.65 | nA | 5 |
| clamp_high_at_trip | not run | -1.5 | 13.7 | nA | 2 |
| clamp_high_nominal | 1.82 | 0.995 | 5.9 | nA | 5 |
| dead_loop | 0 | 0 | 0 |  | 1 |
| dead_loop_time | 0 | 0 | 0 |  | 1 |
| model_delay_limit | 8.29 | 6.27 | 10 | ns | 5 |
| cout1_rise | 76.2 | 68.6 | 85.7 | fF | 5 |
| cout1_fall | 106 | 83.8 | 126 | fF | 5 |

Notes on the tables:

- The core was revised in this run for balance and margin: a 90 uA tail, the pair at
  W/L = 80/0.6, the mirror and M6 at 2.5 uA/um, and the high clamp in lvt PMOS at L = 1 um on
  a longer replica (doc/design_notes.rst, Held levels and the ends of the input range).
- Rise against fall of the 10 mV delay is held at 0 V, -0.1 V and +0.1 V common mode
  (edge_mismatch, edge_mismatch_cm_low, edge_mismatch_cm_high), at most 20.9 %. The 10 mV
  delay at -0.1 V is 9.79 ns and at +0.1 V 10.93 ns at ss_hot, against 9.89 ns at 0 V.
- The offset stretch (6 mV) is met at 4.30 mV. The delay stretch (8 ns) is missed at 9.89 ns
  at ss_hot: the pair's area for the offset costs delay, and buying it back would take about
  47 uA more than the 130 uA budget allows (design notes, Stretch rows within 130 uA). The
  falling C_out1 (126 fF at ss_hot) is over the sizing report's 90 fF budget. Both stretch
  rows gate nothing and stand in `signoff/pending` with their figures.
- The worst 10 mV delay times the supply at tt is 9.89 ns x 127.5 uA = 1261 ns uA, against
  741 ns uA (9.41 ns x 78.8 uA) before the revision, which bought 2.9 mV of offset
  (58 mA of current error through 50 mOhm) for 0.48 ns of delay.
- The own rows hold the tester's delay at the taps decoded from `sdo` against the step bench
  (count_delay_sum) and against the 10 mV bench (tester_vs_delay10), its resolution
  (tester_resolution), ring's edges as the counter's clock (ring_transition), rise against
  fall at three common modes, both out1 clamps' current at the stage-2 trip (clamp_at_trip,
  clamp_nominal, clamp_high_at_trip, clamp_high_nominal), the tail's headroom at +0.1 V
  (tail_headroom, 164 mV at ss_cold), a dead loop reading zero (dead_loop, dead_loop_time),
  the model's own 10 mV delay against 15 ns (model_delay_limit) and the C_out1 budget
  (cout1_rise, cout1_fall).
- The model's 10 mV delay is within 4.8 % of the transistors at tt (model_delay). It solves
  the exact two-pole step response with each stage's slew limit, with C_out1 and stage 1's
  current taken along each edge.
- The flow rows come from the stock OpenROAD flow of the test logic: 437 cells on a 114 um
  square die, worst setup slack 3.72 ns at the slow corner and worst hold slack 0.21 ns at the
  fast corner, with a 5 % derate.
- Each drawn block also passes DRC in both of the kit's decks and LVS in its own
  configuration (`signoff/stage1.toml`, `stage2.toml`, `bias_bank.toml`), with one row on it
  alone:

  | Block | Own row | Worst | Corners | Area |
  |---|---|---|---|---|
  | stage1 | low clamp current at the trip, at most 20 nA | 6.65 nA (ff_hot) | tt, ss_hot, ff_hot | 1628 um2 |
  | stage2 | stage-2 gain alone, at least 32 dB | 40.1 dB (ss_hot) | tt, ss_hot, ff_cold | 116 um2 |
  | bias_bank | PMOS unit current, 4.5 to 5.5 uA | 4.67 uA (ss_cold) | tt, ss_cold, ff_hot | 164 um2 |

- The four planted faults are caught: the tap gates' polarity swapped (function_typical), the
  counter's clear removed (logic_bench), M6 drawn at four times its width and length
  (model_delay_limit), and the pair's cross-coupling swapped in stage 1's layout script
  (stage 1's LVS).
- The crossings of the corners (ss at 1.98 V, ff at 1.62 V and cold, both ends of the input
  range, passives against transistors) were run by hand outside CI on the revised core,
  the count and function benches of the present logic among them, and are recorded in
  doc/crossings.rst. One own row is missed there: at ss, 1.62 V and -40 C with low passives
  the high tap is 7.73 mV, and the tester's delay at the taps reads 15.04 % over the 10 mV
  bench's rise plus fall, against 15 % (tester_vs_delay10), listed in `signoff/pending`. The
  closest of the other figures is rise against fall at ss at 1.98 V and -40 C, 24.7 %.

Only a run that ends in SIGNOFF PASS is signed off. The comparator's configuration and the three
drawn blocks' own configurations each end in SIGNOFF PASS. The rows that stand unmet in
`signoff/pending` are the delay stretch, after its recorded attempts and with its bound, the
C_out1 budget on the falling edge, and the crossing above, which is not out of reach and has
no attempt yet. None of them gates sign-off.

## Tools

The project needs the `signoff` command, which judges every row at every corner. Only a run
that ends in SIGNOFF PASS is signed off. It also needs ngspice 45 with XSPICE and d_cosim,
Icarus Verilog, Magic, Netgen and KLayout (the layouts are built by Magic, signoff runs DRC,
extraction and LVS with them), OpenROAD with OpenROAD-flow-scripts under `FLOW_HOME` and Yosys
for the stock flow of the test logic, Python 3.11 with numpy and matplotlib, $PYTHON_EXE with
the klayout module for the layout pictures, and the SKY130 kit under `PDK_ROOT`. `.ci/run`
installs the Python and Debian packages and stops if one of the other tools is missing.

## Commands

The main job is the whole-circuit function bench at the typical corner, on the drawn blocks. It
builds the test logic and the three layouts, then prints the four ramp decisions with their
latencies, and the three words read from `sdo` beside the out edges and ring periods that they
must match. With the layouts already built it took 4 minutes 36 seconds and 253 CPU-seconds on
this machine, run beside other benches:

    make function

The tests are the pytest suite and a whole `signoff run` on each configuration in `signoff/`
(the comparator and the three drawn blocks, with the planted faults), followed by the open
items. `.ci/run` on a clean clone of commit 5e0f1e0 with an empty HOME took 13 minutes
19 seconds on 8 cores and 80.9 CPU-minutes (4698.8 s user and 153.4 s system, from
`/usr/bin/time -v bash .ci/run`), passed 310 pytest cases, ended SIGNOFF PASS on all four
configurations and printed the tables above. Its budget is 150 CPU-minutes. On a CI machine
with 2 cores the same work is about 41 minutes of its 120 if the runs keep both cores busy:

    make test

The CPU of each bench, measured with `/usr/bin/time` around one `signoff sim` at tt (clamp at
ff_hot and offset over 30 samples) on the same design, one thread a run, and the runs that one
CI makes of it (corners times samples, and each planted fault's rerun of its row):

| Bench | Runs per CI | CPU-s a run | CPU-s in CI |
|---|---|---|---|
| function | 6 (5 corners, swap_polarity at tt) | 253 | 1520 |
| count | 5 | 256 | 1280 |
| offset | 150 (30 samples at 5 corners) | 3.4 | 511 |
| model | 10 (5 corners, m6_long at 5) | 36 | 364 |
| cout1 | 5 | 28 | 140 |
| flow | 1 | 128 | 128 |
| dead_loop | 1 | 126 | 126 |
| gain | 5 | 24 | 120 |
| clamp | 65 (5 corners, 30 samples at 2) | 1.0 | 62 |
| delay_10mv, delay_10mv_cm_low, delay_10mv_cm_high, delay_100mv | 5 each | 6.8 to 7.8 | 148 |
| held_levels | 5 | 3.8 | 19 |
| supply | 1 | 9.1 | 9 |
| logic_bench, logic_reset | 3 (counter_clear_removed reruns the bench) | under 1 | 1 |
| stage1, stage2, bias_bank configurations | 1 each, whole | 11.8, 21.6, 6.5 | 40 |
| pytest | 1 | 13 | 13 |

These add up to about 75 CPU-minutes. The rest of the 80.9 is the builds, the package
installs and signoff's own work.

The pytest suite alone, which needs no simulator:

    make pytest

Other targets: `make layout` builds the GDS of the drawn blocks under build/layout/,
`make layout-png` redraws their pictures in doc/, `make logic-bench` and `make logic-reset`
run the logic's testbench and reset test in Icarus, `make flow` runs the stock OpenROAD flow
of the test logic, `make overdrive` writes `tables/overdrive.csv` from the model bench at tt
and ss_hot (about 3 minutes), `make plots` redraws the datasheet's plots from the last
`make signoff` and that table, `make tables` sweeps the gm/ID tables, and
`python3 -m zcd.sizing` writes the sizing report.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, vss is also the power ground of the sense inputs |
| inp | analog in | switch node, -0.1 to +0.1 V |
| inn | analog in | power-ground reference |
| iref | analog in | 10 uA reference current, sunk by the bias bank |
| out | digital out | high when inp > inn |
| clk | digital in | 50 MHz test clock |
| rst_n | digital in | asynchronous reset of the test logic, active low |
| start | digital in | a rising level starts one test sequence |
| sdo, sdo_valid | digital out | loop count (10 bits), loop time and ring time (11 bits each), MSB first |

`test_mode`, `ring_mode` and `ring` run between the analog top (`spice/zcd.sp`) and the test
logic (`rtl/zcd_test.sv`).

## Test mode

In test mode the pin gates open and the ladder puts a 10 mV tap and ground on the core inputs,
swapped by a latch that each out edge sets or resets after about 20 ns of MIM ramp. The loop
period is the sum of the comparator's rising and falling delays and the two swap delays. The
latch output `ring` toggles once a loop period with a sharp edge, and it clocks the counter in
both windows, so out's slow edge reaches no clock pin. A part whose offset exceeds the tap
stops oscillating and reads zero.

The sequence is one loop phase and one ring phase. In the loop phase the specification's count
(`loop_count`) takes the ring edges of a 2 us window (100 clk cycles), while the same loop is
timed over 100 periods in clk cycles (`loop_time`). In the ring phase (`ring_mode`) the latch
is closed on itself through the tap-gate control, bypassing the comparator, and 100 of its
periods are timed the same way (`ring_time`). We chose timing 100 periods in clk cycles over
longer count windows, because its resolution is two clk cycles over 100 periods (0.4 ns)
whatever the period, which is 5% of a delay sum of 8 ns, while a count over a window loses
resolution as the periods grow. A time over 2046 cycles, or a loop that never starts within
127 cycles, reads zero.

The tester takes the comparator's rise plus fall at the taps as

    t_rise + t_fall = (loop_time - ring_time) x 20 ns / 100

We call this the delay at the taps. The loop starts each edge from the opposite tap, about
10 mV held, rather than from 100 mV as the 10 mV bench does, and the figure's ratio to the
10 mV bench's rise plus fall is printed at every corner (tap_delay_ratio, in the datasheet).
Own rows hold the figure to 15% of the step bench's rise plus fall between the taps
(count_delay_sum), its resolution to 5% (tester_resolution) and the figure to 15% of the
10 mV bench's rise plus fall (tester_vs_delay10), all from the words decoded from `sdo`.

## Repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file, sizes explained beside the devices |
| layout/ | one Magic script a drawn block (stage1, stage2, bias_bank) on the kit's device generators, and the picture script |
| rtl/ | zcd_test, its sequencer and timer, and its ring counter |
| benches/ | ngspice decks of the benches |
| tb/ | Icarus testbench and reset test of the logic |
| flow/ | the stock OpenROAD flow of the logic: configuration, constraints and the script that runs it |
| zcd/ | delay, C_out1 and results read-outs, read-out decoding, function and count evaluation, the comparator model, datasheet plots, gm/ID tables and sizing |
| crossings/ | configuration and decks of the crossings run by hand outside CI |
| tables/ | gm/ID tables, the sizing report and the delay against overdrive table, generated by `make tables`, `python3 -m zcd.sizing` and `make overdrive` |
| signoff/ | configuration, locked limits and pending list |
| tests/ | pytest suite, own cases and planted faults |
| doc/ | datasheet and its plots, design review, design notes, crossings and pictures of the layouts |
