Design review
=============

The plan was reviewed before design work by readers who had only the specification and the
plan, and who worked concrete cases through it by hand. A second reading of the plan added one
case (S1). The table gives each case that held, its fix, and the test or run that covers it
with what that run shows now. Figures are from the full ``signoff run signoff/zcd.toml`` of
2026-12-25 on commit f974206, on the schematic, unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 22 18 21

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - What it shows now
   * - R1
     - A small M6 at 15 times M4's current density puts the stage-2 trip 0.3 V above
       balance, so out never rises at ff_hot.
     - high
     - M6 at M4's density, same L: W = 3 um at 10 uA against W = 6 um at 20 uA.
     - offset bench (mean over 30 samples), gain and delay_10mv at ff_hot
     - Offset mean 0.00 to 0.07 mV at every corner. Gain 70.9 dB and 10 mV rise 9.26 ns at ff_hot.
   * - R2
     - M6 at 30 uA loads out1 to 55 to 65 fF and the 10 mV delay to 13.5 ns at ss_hot.
     - medium
     - I_2 = 10 uA. C_out1 itemised by device in ``tables/sizing.txt``.
     - delay_10mv at ss_hot
     - 10.72 ns rising, 6.96 ns falling. C_out1 is 39 to 42 fF in the sizing report and is not yet printed by a bench.
   * - R3
     - A swap path starved on one edge only gives 10 and 1.5 ns, and a count predicted with
       twice one of them misses by -24 or +48%.
     - high
     - Both edges delayed alike, each measured apart, T = t_rise + t_fall + t_swap_up +
       t_swap_down.
     - count bench, every corner
     - Swap edges 21.3 and 22.4 ns at tt, 17.4 to 26.6 ns over the corners. Count within -2.0 to +1.8% of the prediction.
   * - R4
     - A swap shorter than the settling of out1 reads 4 to 12% high, and a MOS load capacitor
       makes it worse.
     - medium
     - MIM capacitors. Each swap edge is a MIM ramp that always starts from ground, about
       20 ns.
     - count bench half-periods against the step delays, every corner. The crossings outside
       CI are not run yet.
     - Each half-period is within 0.5 ns of its step delay plus its swap delay at every corner.
   * - R5
     - Rising and falling delays start at different distances from the trip and differ by
       about 75%.
     - medium
     - Trip kept at balance, both edges printed. No out1 clamp was needed so far.
     - delay_10mv rise_ns and fall_ns, every corner
     - Rise against fall 8.90 and 7.51 ns at tt, 10.72 and 6.96 ns at ss_hot, 7.29 and 7.18 ns at ff_cold.
   * - R6
     - The tail and the pair run out of headroom at ss_cold and ff_hot.
     - medium
     - Input range -0.1 to +0.1 V, unit overdrives under 0.2 V, the pair's well tied to vdd.
     - gain bench margins, every corner. The ss_cold run at +0.1 V common mode is not run yet.
     - Least margins 153 mV for M1 and M2 (ss_hot), 265 mV for M5 and the NMOS leg (ss_cold).
   * - R7
     - A count taken once reads the same after the loop dies, because a clear on osc edges
       never lands.
     - high
     - A clk-domain register clears the counter asynchronously through ARM and ARM2, and every
       osc-domain flop has rst_n.
     - logic_bench dead-loop cases and the planted fault ``counter_clear_removed``. The
       whole-circuit run with a dead loop is not run yet.
     - Logic bench 67 passed, 0 failed, dead loop held low and high both read zero. The planted fault is caught.
   * - R8
     - A 16 um2 pair with an unsized mirror reaches 10 to 12 mV of offset at the hot corners.
     - high
     - Pair W*L = 25 um2, mirror in nfet_01v8 at W*L = 6 um2.
     - offset row, 30 samples at every corner
     - Abs mean + 3 sigma 6.20 to 6.48 mV, sigma 2.06 to 2.15 mV.
   * - R9
     - A two-pole model started at balance or linearly from the held state misses the 10 mV
       delay by -70 or +130%.
     - high
     - Model started from the clipped levels measured at the corner.
     - model row
     - Not built yet, listed in ``signoff/pending``.
   * - R10
     - An undersized series gate and the input RC add 1.5 to 1.8 ns, and the 8 ns stretch
       needs the pair at IC about 1.
     - medium
     - Pin NMOS at W/L = 27, pair at W/L = 100, L = 0.5 um.
     - delay_10mv and delay_100mv measured from the source and from the core inputs
     - Input lag 0.12 ns at ss_hot (10.72 ns from the source, 10.60 ns from the core). R_on 296 Ohm at ss, 125 C, 1.62 V in a separate .op run.
   * - R11
     - A narrow res_high_po ladder is mostly head resistance and spreads 14% over the res
       corners.
     - medium
     - Two 1.41 um legs at L = 7.6 um, heads about 15% of each leg.
     - count bench taps, every corner
     - High tap 10.0 mV at tt, 8.5 mV (ff_cold) to 11.9 mV (ss_hot).
   * - S1
     - The loop count alone cannot tell a slow comparator from a slow swap path: 12 ns edges
       with 22 ns swaps and 16 ns edges with 18 ns swaps read the same count.
     - high
     - A second 2 us window times the swap path alone in ring mode, and both counts are
       shifted out. The tester gets t_rise + t_fall = 2 us (1/N_loop - 1/N_ring).
     - own row ``count_delay_sum``, every corner, and ``tests/test_count.py``
     - Loop less ring period 4.4 to 9.1% above the step bench's rise plus fall, against 15%.

The reviewers also worked through the CPU time of CI, the counter width, TG leakage in test
mode and mode changes with reset during a test, and found them sound. DC gain at the hot
corners, extraction and the logic's timing were not checked by hand.
