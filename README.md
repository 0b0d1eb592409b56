# Zero-current-detect comparator, SKY130, 1.8 V

This IP is a continuous-time comparator for the zero-current detector of a synchronous buck
converter. It senses the low-side switch node against power ground and raises `out` when the
inductor current reverses. It is a two-stage open-loop design: a PMOS pair on an NMOS mirror,
an NMOS common-source stage and a minimum inverter into 50 fF of gate-driver logic, biased from
a 10 uA reference. A test mode turns the comparator into a relaxation oscillator and a small
SystemVerilog block counts it over a 2 us window, so production test reads the delay as a
number on a pin instead of timing nanosecond edges.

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
 clk, rst_n, start --> +-----------------------------+ <-- out, ring
                       | zcd_test (SystemVerilog)    | --> test_mode, ring_mode
                       | control, counter, shifter   | --> sdo, sdo_valid
                       +-----------------------------+
```

## Results

The tables come from the whole `signoff run signoff/zcd.toml` of 2026-12-25 on commit 38aeeae,
which ended SIGNOFF OPEN with only the rows not built yet open (model, reset test and flow). In
that run stage 1 (with its out1 clamps), stage 2 and the bias bank are simulated as Magic's
C-only extraction of their layouts, while the pin gates, the ladder, the swap path, the output
inverter and the kit's standard cells stay schematic. signoff therefore reports each row as
met "on the schematic", and the View column says "drawn blocks extracted". The tables are
printed by `python3 -m zcd.results build/signoff/zcd/spec/values.csv` and pasted here.

Each row at its worst corner (offset and clamp rows: abs mean + 3 sigma of 30 fixed-seed
samples, the corner listed):

| Row | Limit | Worst | Corner | View | Status |
|---|---|---|---|---|---|
| delay_10mv | at most 15 ns | 9.41 ns | ss_hot | drawn blocks extracted | met |
| delay_10mv_stretch | at most 8 ns | 9.41 ns | ss_hot | drawn blocks extracted | missed, stretch |
| delay_100mv | at most 5 ns | 4.2 ns | ss_hot | drawn blocks extracted | met |
| dc_gain | at least 60 dB | 68.9 dB | ff_hot | drawn blocks extracted | met |
| offset | within 10 mV | -7.18 mV | ff_hot, 3sigma of 30 samples | drawn blocks extracted | met |
| offset_stretch | within 6 mV | -7.18 mV | ff_hot, 3sigma of 30 samples | drawn blocks extracted | missed, stretch |
| supply_current | at most 140 uA | 78.8 uA | tt | drawn blocks extracted | met |
| test_count | within 15 % | -2.16 % | ff_cold | drawn blocks extracted | met |
| function_typical | at most 0  | 0  | tt | drawn blocks extracted | met |
| function | at most 0  | 0  | all 5 | drawn blocks extracted | met |
| logic_bench | at most 0  | 0  | tt | command bench | met |
| count_delay_sum | within 15 % | 9.67 % | ss_cold | drawn blocks extracted | met |
| edge_mismatch | at most 25 % | 19.1 % | ff_cold | drawn blocks extracted | met |
| clamp_at_trip | at most 20 nA | 15.2 nA | ff_hot, 3sigma of 30 samples | drawn blocks extracted | met |
| clamp_nominal | at most 20 nA | 11.1 nA | ff_hot | drawn blocks extracted | met |
| dead_loop | at most 0  | 0  | tt | drawn blocks extracted | met |
| cout1_rise | at most 50 fF | 40.5 fF | ss_hot | drawn blocks extracted | met |
| cout1_fall | at most 50 fF | 70.1 fF | ss_hot | drawn blocks extracted | missed, stretch |

The same figures at the typical corner and their spread over the corners that each row runs:

| Row | Typical (tt) | Least | Greatest | Unit | Corners |
|---|---|---|---|---|---|
| delay_10mv | 8 | 6.41 | 9.41 | ns | 5 |
| delay_10mv_stretch | 8 | 6.41 | 9.41 | ns | 5 |
| delay_100mv | 3.58 | 3.13 | 4.2 | ns | 5 |
| dc_gain | 75.6 | 68.9 | 78.2 | dB | 5 |
| offset | 7.05 | -7.18 | 7.16 | mV | 5 |
| offset_stretch | 7.05 | -7.18 | 7.16 | mV | 5 |
| supply_current | 78.8 | 78.8 | 78.8 | uA | 1 |
| test_count | -1.86 | -2.16 | 0.418 | % | 5 |
| function_typical | 0 | 0 | 0 |  | 1 |
| function | 0 | 0 | 0 |  | 5 |
| logic_bench | 0 | 0 | 0 |  | 1 |
| count_delay_sum | 6.21 | 5.1 | 9.67 | % | 5 |
| edge_mismatch | 13.8 | 9.21 | 19.1 | % | 5 |
| clamp_at_trip | not run | 6.07 | 15.2 | nA | 2 |
| clamp_nominal | 7.78 | 4.79 | 11.1 | nA | 5 |
| dead_loop | 0 | 0 | 0 |  | 1 |
| cout1_rise | 37.4 | 34.8 | 40.5 | fF | 5 |
| cout1_fall | 56.1 | 44 | 70.1 | fF | 5 |

Notes on the tables:

- The 10 mV delay is the worse of rise and fall. At ss_hot they are 9.41 ns and 8.61 ns.
- The delay stretch (8 ns) is met on the schematic (7.16 ns at ss_hot) and missed once the blocks
  are extracted, after three recorded attempts (doc/design_notes.rst). The offset stretch (6 mV)
  and the large-signal C_out1 on the falling edge (50 fF budget) are missed too. signoff prints
  stretch rows without gating, and `signoff/pending` lists all three with their best figures.
- The own rows hold the loop less ring period against the step bench (count_delay_sum), rise
  against fall (edge_mismatch), the low out1 clamp's current at the stage-2 trip (clamp_at_trip,
  clamp_nominal), a dead loop reading zero (dead_loop) and the C_out1 budget (cout1_rise,
  cout1_fall).
- Each drawn block also passes DRC in both of the kit's decks and LVS in its own
  configuration (`signoff/stage1.toml`, `stage2.toml`, `bias_bank.toml`), with one row on it
  alone:

  | Block | Own row | Worst | Corners | Area |
  |---|---|---|---|---|
  | stage1 | low clamp current at the trip, at most 20 nA | 11.1 nA (ff_hot) | tt, ss_hot, ff_hot | 840 um2 |
  | stage2 | stage-2 gain alone, at least 32 dB | 38.7 dB (ss_hot) | tt, ss_hot, ff_cold | 107 um2 |
  | bias_bank | PMOS unit current, 4.5 to 5.5 uA | 4.67 uA (ss_cold) | tt, ss_cold, ff_hot | 164 um2 |

  The planted layout fault (the pair's cross-coupling swapped in stage 1's script) fails
  stage 1's LVS, as it must.

- The crossings of the corners (ss at 1.98 V, ff at 1.62 V and cold, both ends of the input
  range, passives against transistors) were run by hand outside CI and are recorded in
  doc/crossings.rst. One own row is missed there: rise against fall at -0.1 V common mode and
  ss_hot (31.0%), listed in `signoff/pending`.

Only a run that ends in SIGNOFF PASS is signed off. The three drawn blocks' own configurations
end in SIGNOFF PASS, while the comparator's ends in SIGNOFF OPEN, so the comparator is not
signed off yet.

## Tools

The project needs the `signoff` command, which judges every row at every corner. Only a run
that ends in SIGNOFF PASS is signed off. It also needs ngspice 45 with XSPICE and d_cosim,
Icarus Verilog, Magic, Netgen and KLayout (the layouts are built by Magic, signoff runs DRC,
extraction and LVS with them), Python 3.11 with numpy, $PYTHON_EXE with the klayout module for
the layout pictures, and the SKY130 kit under `PDK_ROOT`. `.ci/run` installs the Python and
Debian packages and stops if one of the other tools is missing.

## Commands

The main job is the whole-circuit function bench at the typical corner, on the drawn blocks. It
builds the test logic and the three layouts, then prints the four ramp decisions with their
latencies, the two counts read from `sdo`, and the out and ring edges in their windows. It took
2 minutes 43 seconds, layouts included, on this machine:

    make function

The tests are the pytest suite and a whole `signoff run` on each configuration in `signoff/`
(the comparator and the three drawn blocks, with the planted faults), followed by the open
items. The whole test took about 15 minutes on 8 cores (14 minutes 20 seconds for the four
sign-off runs), and `.ci/run` on a clean clone of commit 06a6ef5 with an empty HOME took 14 minutes
19 seconds and printed the same tables as above:

    make test

The pytest suite alone, which needs no simulator:

    make pytest

Other targets: `make layout` builds the GDS of the drawn blocks under build/layout/,
`make layout-png` redraws their pictures in doc/, `make tables` sweeps the gm/ID tables, and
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
| sdo, sdo_valid | digital out | loop count then ring count, 10 bits each, MSB first |

`test_mode`, `ring_mode` and `ring` run between the analog top (`spice/zcd.sp`) and the test
logic (`rtl/zcd_test.sv`).

## Test mode

In test mode the pin gates open and the ladder puts a 10 mV tap and ground on the core inputs,
swapped by a latched copy of `out` that is delayed about 20 ns by two MIM ramps. The loop
period is the sum of the comparator's rising and falling delays and the two swap delays. A
second window times the swap path alone (`ring_mode`), closed through the latch and bypassing
the comparator, so the tester gets the comparator's rise plus fall delay as

    t_rise + t_fall = 2 us (1/N_loop - 1/N_ring)

to within the period change that one count in each window makes (about 2.6 ns at the typical
corner). A part whose offset exceeds the tap reads a loop count of zero.

## Repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file, sizes explained beside the devices |
| layout/ | one Magic script a drawn block (stage1, stage2, bias_bank) on the kit's device generators, and the picture script |
| rtl/ | zcd_test and its two modules |
| benches/ | ngspice decks of the benches |
| tb/ | Icarus testbench of the logic |
| zcd/ | delay, C_out1 and results read-outs, read-out decoding, function and count evaluation, gm/ID tables and sizing |
| crossings/ | configuration and decks of the crossings run by hand outside CI |
| tables/ | gm/ID tables and the sizing report, generated by `make tables` and `python3 -m zcd.sizing` |
| signoff/ | configuration, locked limits and pending list |
| tests/ | pytest suite, own cases and planted faults |
| doc/ | design review, design notes, crossings and pictures of the drawn blocks |
