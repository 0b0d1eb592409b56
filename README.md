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

Figures are the worst over the five locked corners (tt, ss_hot, ss_cold, ff_hot, ff_cold)
from the whole `signoff run signoff/zcd.toml` of 2026-12-25 on commit f974206, which
ended SIGNOFF OPEN with only the rows not built yet open.

| Row | Limit | Value | Corner | View |
|---|---|---|---|---|
| Delay at 10 mV (worse of 10.72 ns rise, 6.96 ns fall) | at most 15 ns | 10.72 ns | ss_hot | schematic |
| Delay at 10 mV, stretch | at most 8 ns | 10.72 ns, missed | ss_hot | schematic |
| Delay at 100 mV (worse of 4.05 ns rise, 3.37 ns fall) | at most 5 ns | 4.05 ns | ss_hot | schematic |
| DC gain | at least 60 dB | 70.9 dB | ff_hot | schematic |
| Offset, abs mean + 3 sigma, 30 samples | at most 10 mV | 6.48 mV (sigma 2.15 mV) | ss_hot | schematic |
| Offset, stretch | at most 6 mV | 6.48 mV, missed | ss_hot | schematic |
| Supply current, ladder off, iref counted | at most 140 uA | 59.1 uA | tt | schematic |
| Test-mode count against prediction | within 15% | -2.04% | ss_cold | schematic |
| Function, typical | 0 errors | 0 (4 of 4 decisions, counts 35 and 46) | tt | schematic |
| Function, every corner | 0 errors | 0 | all five | schematic |
| Logic bench failures | 0 | 0 | no corner (RTL) | RTL |
| Loop less ring period against rise plus fall (own row) | within 15% | 9.1% | ss_cold | schematic |
| Model delay at 10 mV | within 15% | not built | | model |
| Reset test, unknown outputs | 0 | not built | | RTL |
| Flow: routing violations, setup and hold slack | 0, at least 0 ns | not built | | layout |

Every figure above is from the schematic with junction areas and estimated wire loads. No
block is drawn yet, so no row is extracted and none is signed off. The rows that are not built
yet, and every other open item, are listed in `signoff/pending`, which CI prints.

## Tools

The project needs the `signoff` command, which judges every row at every corner. Only a run
that ends in SIGNOFF PASS is signed off. It also needs ngspice 45 with XSPICE and d_cosim,
Icarus Verilog, Python 3.11 with numpy, and the SKY130 kit under `PDK_ROOT`. `.ci/run` installs
the Python and Debian packages and stops if one of the other tools is missing.

## Commands

The main job is the whole-circuit function bench at the typical corner. It prints the four
ramp decisions with their latencies, the two counts read from `sdo`, and the out and ring edges
in their windows:

    make function

The tests are the pytest suite and a whole `signoff run` on each configuration in `signoff/`,
followed by the open items:

    make test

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
| rtl/ | zcd_test and its two modules |
| benches/ | ngspice decks of the benches |
| tb/ | Icarus testbench of the logic |
| zcd/ | delay measurement, read-out decoding, function and count evaluation, gm/ID tables and sizing |
| tables/ | gm/ID tables and the sizing report, generated by `make tables` and `python3 -m zcd.sizing` |
| signoff/ | configuration, locked limits and pending list |
| tests/ | pytest suite, own cases and planted faults |
| doc/ | design review and design notes |
