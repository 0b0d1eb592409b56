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

## Results

The tables come from the whole sign-off of `.ci/run` on a clean clone of commit a1526c0 with an
empty HOME (2026-12-26), which ended SIGNOFF PASS on the comparator, on the macro and on each
of the seven drawn blocks, with all four planted faults caught. A whole `make signoff` on
commit 75572ce, the same design before the fault fix of the design notes (Stage 2's width in
the drawn parents), gave the same tables. The whole macro `zcd` is drawn and simulated as
Magic's C-only flat extraction: every row whose bench instances the macro ran on it, and the
View column says "whole macro extracted". The clamp and C_out1 benches drive copies of stage 1
with out1 forced, so they run on the leaves' own extractions ("leaves extracted"), and the
model takes C_out1 from the same copies. signoff reports each row as met "on the schematic",
because the kit's standard cells that load out and ring are schematics. The tables are printed
by `python3 -m zcd.results build/signoff/zcd/spec/values.csv` and pasted here. The datasheet
(doc/datasheet.md) gives the same design corner by corner.

The delay benches move both inputs symmetrically about the common mode, each through 1 kOhm
with 0.1 ns edges, and out drives an inv_16 and an inv_8. A larger source slows the decision:
with 2 kOhm on each input the 100 mV delay fails its 5 ns at ss_hot.

Each row at its worst corner (offset and clamp rows: abs mean + 3 sigma of 30 fixed-seed
samples, the corner listed):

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

The same figures at the typical corner and their spread over the corners that each row runs:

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

Notes on the tables:

- The top's wiring adds 0.076 ns to the 10 mV delay at ss_hot (10.08 ns on the whole
  extraction against 10.01 ns on the leaves' own extractions, own row top_wiring_delay, at
  most 0.5 ns). Against the step before, when the pin gates, swap path, ladder and output
  inverter were schematics with estimated wires, the worst 10 mV delay went from 9.89 to
  10.08 ns and the 100 mV delay from 4.47 to 4.66 ns.
- The extracted wire capacitance of the top's nets at ss_hot (top_wiring bench): inp_core
  24.35 fF, inn_core 25.50 fF, out1 24.59 fF, pbias 61.93 fF and out 19.60 fF, each to every
  other net. out1 couples to no switching net but out2 (0.26 fF).
- Rise against fall of the 10 mV delay, with both inputs moved symmetrically about the common
  mode, is held at 0 V, -0.1 V and +0.1 V common mode (edge_mismatch, edge_mismatch_cm_low,
  edge_mismatch_cm_high), at most 19.8 %.
- The offset stretch (6 mV) is met at 4.73 mV (ff_hot). The delay stretch (8 ns) is missed at
  10.08 ns at ss_hot: the pair's area for the offset costs delay, and buying it back would take
  about 47 uA more than the 130 uA budget allows (design notes, Stretch rows within 130 uA).
  The falling C_out1 (126 fF at ss_hot) is over the sizing report's 90 fF budget. Both
  stretch rows gate nothing and stand in `signoff/pending` with their figures.
- The own rows hold the tester's delay at the taps decoded from `sdo` against the step bench
  (count_delay_sum) and against the 10 mV bench (1 kOhm on each input, symmetric drive;
  tester_vs_delay10), its resolution (tester_resolution), ring's edges as the counter's clock
  (ring_transition), rise against fall at three common modes, both out1 clamps' current at the
  stage-2 trip (clamp_at_trip, clamp_nominal, clamp_high_at_trip, clamp_high_nominal), the
  tail's headroom at +0.1 V (tail_headroom), a dead loop reading zero (dead_loop,
  dead_loop_time), the model's own 10 mV delay against 15 ns (model_delay_limit), the top's
  wiring (top_wiring_delay) and the C_out1 budget (cout1_rise, cout1_fall).
- The model's 10 mV delay is within 4.7 % of the transistors at tt (model_delay).
- The flow rows come from the stock OpenROAD flow of the test logic: 437 cells on a 114 um
  square die, worst setup slack 3.72 ns at the slow corner and worst hold slack 0.21 ns at the
  fast corner, with a 5 % derate.
- Each drawn block and the macro pass DRC in both of the kit's decks and LVS in their own
  configurations, with one row on each alone:

  | Block | Own row | Worst | Corners | Area |
  |---|---|---|---|---|
  | stage1 | low clamp current at the trip, at most 20 nA | 6.65 nA (ff_hot) | tt, ss_hot, ff_hot | 1628 um2 |
  | stage2 | stage-2 gain alone, at least 32 dB | 40.1 dB (ss_hot) | tt, ss_hot, ff_cold | 116 um2 |
  | bias_bank | PMOS unit current, 4.5 to 5.5 uA | 4.67 uA (ss_cold) | tt, ss_cold, ff_hot | 164 um2 |
  | output_inv | out's slower 10 to 90 % edge into 50 fF, the inverter alone, driven by a 1 ns edge, at most 3 ns | 2.21 ns (ss_hot) | tt, ss_hot, ff_cold | 33 um2 |
  | test_ladder | tap in test mode, 8 to 12 mV | 11.88 mV (ss_hot) | tt, ss_hot, ff_cold | 214 um2 |
  | pin_gates | pin gate on-resistance at 0 V, at most 1000 Ohm | 295 Ohm (ss_hot) | tt, ss_hot, ff_cold | 313 um2 |
  | swap_path | swap delay, 10 to 40 ns | 25.1 ns (ss_hot) | tt, ss_hot, ff_cold | 698 um2 |
  | zcd (`signoff/top.toml`) | 10 mV delay on the macro, at most 15 ns, and the macro's LEF | 8.86 ns | tt | 5537 um2 |

  On the macro, out's edge follows stage 2's slower edge, and at ss_cold it fails the
  inverter's own 3 ns.

- The four planted faults are caught: the tap gates' polarity swapped in the pin gates'
  schematic and layout script (function_typical, on the whole extraction), the counter's clear
  removed (logic_bench), M6 drawn at four times its width and length (model_delay_limit, on the
  whole extraction), and the pair's cross-coupling swapped in stage 1's layout script
  (stage 1's LVS).
- The crossings of the corners were run by hand outside CI (doc/crossings.rst). On the
  extracted macro the function and count benches were run at ss at 1.98 V at both
  temperatures and at ff at 1.62 V and -40 C: every decision right, the count within 1.7 % of
  its prediction and the tester's delay at the taps within 12.3 % of the 10 mV bench (1 kOhm
  on each input, symmetric drive). One own row is missed: at ss, 1.62 V and -40 C with low
  passives the tester's delay reads 18.90 % over that bench on the extracted macro (15.04 %
  with only the core drawn), against 15 % (tester_vs_delay10), listed in `signoff/pending`.

Only a run that ends in SIGNOFF PASS is signed off. The rows that stand unmet in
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

The main job is the whole-circuit function bench at the typical corner, on the extracted
macro. It builds the test logic and the layouts, then prints the four ramp decisions with their
latencies, and the three words read from `sdo` beside the out edges and ring periods that they
must match. With the layouts already built it took 5 minutes 35 seconds and 334 CPU-seconds on
this machine, run beside other benches:

    make function

The tests are the pytest suite and a whole `signoff run` on each configuration in `signoff/`
(the comparator with the planted faults, the macro, and each drawn block), followed by the
open items. `.ci/run` on a clean clone of commit a1526c0 with an empty HOME took 19 minutes
15 seconds on 8 cores and 109.7 CPU-minutes (6421.0 s user and 162.0 s system, from
`/usr/bin/time -v bash .ci/run`), passed 317 pytest cases, ended SIGNOFF PASS on all nine
configurations and printed the tables above. Its budget is 180 CPU-minutes and 30 minutes on 8
cores. On a CI machine with 2 cores the same work is about 55 minutes of its 120 if the runs
keep both cores busy:

    make test

The CPU of each bench, measured with `/usr/bin/time` around one `signoff sim` at tt (clamp at
ff_hot over its 30 samples, offset over 30 samples, top_wiring at ss_hot) on the extracted
macro, one thread a run, beside other runs, and the runs that one CI makes of it (corners times
samples, and each planted fault's rerun of its row):

| Bench | Runs per CI | CPU-s a run | CPU-s in CI |
|---|---|---|---|
| function | 6 (5 corners, swap_polarity at tt) | 334 | 2004 |
| count | 5 | 337 | 1684 |
| offset | 150 (30 samples at 5 corners) | 4.9 | 741 |
| model | 10 (5 corners, m6_long at 5) | 52 | 519 |
| gain | 5 | 61 | 306 |
| dead_loop | 1 | 166 | 166 |
| flow | 1 | 128 (step before) | 128 |
| cout1 | 5 | 25 | 124 |
| delay_10mv, delay_10mv_cm_low, delay_10mv_cm_high, delay_100mv | 5 each | 6.7 to 7.3 | 139 |
| clamp | 65 (5 corners, 30 samples at 2) | 1.0 | 65 |
| held_levels | 5 | 4.1 | 20 |
| top_wiring | 1 | 17 | 17 |
| supply | 1 | 8.1 | 8 |
| logic_bench, logic_reset | 3 (counter_clear_removed reruns the bench) | under 1 | 1 |
| the eight block and macro configurations | 1 each, whole | 6 to 36 | 118 |
| pytest | 1 | 10 | 10 |

These add up to about 100 CPU-minutes. The rest is the builds, the package installs and
signoff's own work.

The pytest suite alone, which needs no simulator:

    make pytest

Other targets: `make layout` builds the GDS of the drawn blocks, the comparator and the macro
under build/layout/, `make macro`, `make macro-netlist` and `make views` build an integrator's
views (Views), `make layout-png` redraws the pictures of the blocks and the macro in doc/, `make logic-bench` and `make logic-reset`
run the logic's testbench and reset test in Icarus, `make flow` runs the stock OpenROAD flow
of the test logic, `make overdrive` writes `tables/overdrive.csv` from the model bench at tt
and ss_hot (about 3 minutes), `make plots` redraws the datasheet's plots from the last
`make signoff` and that table, `make tables` sweeps the gm/ID tables, and
`python3 -m zcd.sizing` writes the sizing report.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, vss is also the power ground of the sense inputs |
| inp | analog in | switch node, -0.1 to +0.1 V, through at most 1 kOhm |
| inn | analog in | power-ground reference, through at most 1 kOhm |
| iref | analog in | 10 uA reference current, sunk by the bias bank |
| out | digital out | high when inp > inn |
| clk | digital in | 50 MHz test clock |
| rst_n | digital in | asynchronous reset of the test logic, active low |
| start | digital in | a rising level starts one test sequence |
| sdo, sdo_valid | digital out | loop count (10 bits), loop time and ring time (11 bits each), MSB first |

`test_mode`, `ring_mode` and `ring` run between the analog macro (`zcd`) and the test logic
(`zcd_test`), which are placed as two blocks. The datasheet gives their loads and the edges
they need (Integration).

## Views

An integrator gets these views of the two blocks, each built by a make target:

| Block | View | File | Target |
|---|---|---|---|
| zcd | SPICE | `spice/zcd.sp` and the subcircuits it instances | none, committed |
| zcd | GDS | `build/layout/zcd.gds` | `make macro` |
| zcd | LEF | `build/layout/zcd/zcd.lef` | `make macro` |
| zcd | extracted netlist (C only, flat) | `build/extracted/zcd.spice` | `make macro-netlist` |
| zcd_test | RTL | `rtl/zcd_test.sv`, `zcd_test_control.sv`, `zcd_ring_counter.sv` | none, committed |
| zcd_test | GDS | `build/flow/results/sky130hd/zcd_test/base/6_final.gds` | `make flow` |
| zcd_test | gate-level netlist | `build/flow/results/sky130hd/zcd_test/base/6_final.v` | `make flow` |

`make views` builds them all. The macro's LEF is written by Magic and held by signoff's `lef`
check in `signoff/top.toml`.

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
rise plus fall of the 10 mV bench (1 kOhm on each input, symmetric drive) is printed at every
corner (tap_delay_ratio, in the datasheet). Own rows hold the figure to 15% of the step
bench's rise plus fall between the taps (count_delay_sum), its resolution to 5%
(tester_resolution) and the figure to 15% of the 10 mV bench's rise plus fall (1 kOhm on each
input, symmetric drive; tester_vs_delay10), all from the words decoded from `sdo`.

## Repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file, sizes explained beside the devices |
| layout/ | one Magic script a drawn block on the kit's device generators (stage1, stage2, output_inv, bias_bank, pin_gates, swap_path, test_ladder), the scripts that assemble the comparator and the macro from them, and the picture script |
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
