Design review
=============

The plan was reviewed before design work by readers who had only the specification and the
plan, and who worked concrete cases through it by hand. A second reading of the plan added one
case (S1). The table gives each case that held, its fix, and the test or run that covers it
with what that run shows now. Figures are from the full ``signoff run signoff/zcd.toml`` of
2026-12-25 on the schematic (run4), unless another run is named.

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
     - R1_NOW
   * - R2
     - M6 at 30 uA loads out1 to 55 to 65 fF and the 10 mV delay to 13.5 ns at ss_hot.
     - medium
     - I_2 = 10 uA. C_out1 itemised by device in ``tables/sizing.txt``.
     - delay_10mv at ss_hot
     - R2_NOW
   * - R3
     - A swap path starved on one edge only gives 10 and 1.5 ns, and a count predicted with
       twice one of them misses by -24 or +48%.
     - high
     - Both edges delayed alike, each measured apart, T = t_rise + t_fall + t_swap_up +
       t_swap_down.
     - count bench, every corner
     - R3_NOW
   * - R4
     - A swap shorter than the settling of out1 reads 4 to 12% high, and a MOS load capacitor
       makes it worse.
     - medium
     - MIM capacitors. Each swap edge is a MIM ramp that always starts from ground, about
       20 ns.
     - count bench half-periods against the step delays, every corner. The crossings outside
       CI are not run yet.
     - R4_NOW
   * - R5
     - Rising and falling delays start at different distances from the trip and differ by
       about 75%.
     - medium
     - Trip kept at balance, both edges printed. No out1 clamp was needed so far.
     - delay_10mv rise_ns and fall_ns, every corner
     - R5_NOW
   * - R6
     - The tail and the pair run out of headroom at ss_cold and ff_hot.
     - medium
     - Input range -0.1 to +0.1 V, unit overdrives under 0.2 V, the pair's well tied to vdd.
     - gain bench margins, every corner. The ss_cold run at +0.1 V common mode is not run yet.
     - R6_NOW
   * - R7
     - A count taken once reads the same after the loop dies, because a clear on osc edges
       never lands.
     - high
     - A clk-domain register clears the counter asynchronously through ARM and ARM2, and every
       osc-domain flop has rst_n.
     - logic_bench dead-loop cases and the planted fault ``counter_clear_removed``. The
       whole-circuit run with a dead loop is not run yet.
     - R7_NOW
   * - R8
     - A 16 um2 pair with an unsized mirror reaches 10 to 12 mV of offset at the hot corners.
     - high
     - Pair W*L = 25 um2, mirror in nfet_01v8 at W*L = 6 um2.
     - offset row, 30 samples at every corner
     - R8_NOW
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
     - R10_NOW
   * - R11
     - A narrow res_high_po ladder is mostly head resistance and spreads 14% over the res
       corners.
     - medium
     - Two 1.41 um legs at L = 7.6 um, heads about 15% of each leg.
     - count bench taps, every corner
     - R11_NOW
   * - S1
     - The loop count alone cannot tell a slow comparator from a slow swap path: 12 ns edges
       with 22 ns swaps and 16 ns edges with 18 ns swaps read the same count.
     - high
     - A second 2 us window times the swap path alone in ring mode, and both counts are
       shifted out. The tester gets t_rise + t_fall = 2 us (1/N_loop - 1/N_ring).
     - own row ``count_delay_sum``, every corner, and ``tests/test_count.py``
     - S1_NOW

The reviewers also worked through the CPU time of CI, the counter width, TG leakage in test
mode and mode changes with reset during a test, and found them sound. DC gain at the hot
corners, extraction and the logic's timing were not checked by hand.
