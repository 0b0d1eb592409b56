Design review
=============

The plan was reviewed before design work by readers who had only the specification and the
plan, and who worked concrete cases through it by hand. A second reading of the plan added one
case (S1). The built circuit was then reviewed (T1 to T5), the plan revised after it was
reviewed again (U1 to U4), the signed-off design reviewed (V1 to V8), and the plan for the
steps after it (W1 to W5). Each table gives the cases that held, their fixes, and the test or
run that covers each with what that run shows. The R to U tables give the figures of the
whole ``make signoff`` of 2026-12-25 on the design of commit 12d347e, before the core was
revised. The V and W tables give those of the whole sign-off of ``.ci/run`` of 2026-12-26 on a
clean clone of commit 5e0f1e0 (SIGNOFF PASS on the comparator and the three drawn blocks), with
stage 1, stage 2 and the bias bank simulated as their extracted layouts, unless another run is
named.

Review of the plan
------------------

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
     - Offset mean -0.01 to +0.03 mV at every corner. Gain 68.9 dB and 10 mV rise 8.24 ns at ff_hot.
   * - R2
     - M6 at 30 uA loads out1 to 55 to 65 fF and the 10 mV delay to 13.5 ns at ss_hot.
     - medium
     - I_2 = 10 uA. C_out1 itemised by device in ``tables/sizing.txt`` and printed by the
       cout1 bench (small-signal C of out1 integrated over each swing).
     - delay_10mv and the own rows cout1_rise and cout1_fall, every corner
     - 9.41 ns rising, 8.61 ns falling at ss_hot. C_out1 40.5 fF rising and 70.1 fF falling at
       ss_hot, the falling figure over the 50 fF budget and listed. At tt on the schematic the
       bench gives 24.1 and 43.3 fF against 45.0 and 44.3 fF itemised.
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
     - count bench at every corner, and at the crossings outside CI (doc/crossings.rst)
     - Swap edges 21.3 and 22.5 ns at tt, 17.4 to 27.1 ns over the corners, count within -2.2
       to +0.4% of the prediction. At the crossings the count is within 2.5%, with low passives
       shortening the swap edges by 22 to 23%.
   * - R5
     - Rising and falling delays start at different distances from the trip and differ by
       about 75%.
     - medium
     - Trip kept at balance, both edges printed, out1 clamped on both sides (T3).
     - delay_10mv rise_ns and fall_ns and the own row edge_mismatch, every corner
     - Rise against fall 7.04 and 8.00 ns at tt, 9.41 and 8.61 ns at ss_hot, 5.39 and 6.41 ns
       at ff_cold. Edge mismatch 9.2 to 19.1%.
   * - R6
     - The tail and the pair run out of headroom at ss_cold and ff_hot.
     - medium
     - Input range -0.1 to +0.1 V, unit overdrives under 0.2 V, the pair's well tied to vdd.
     - margins bench at the corners and at both ends of the input range (doc/crossings.rst)
     - Least margins 153 mV for M1 and M2 at ss_hot and 0 V, 71 mV at -0.1 V. M5 keeps 265 mV
       at ss_cold and 183 mV at ss_cold and +0.1 V. Gain 65.7 dB at worst (ff_hot, -0.1 V).
   * - R7
     - A count taken once reads the same after the loop dies, because a clear on osc edges
       never lands.
     - high
     - A clk-domain register clears the counter asynchronously through ARM and ARM2, and every
       osc-domain flop has rst_n.
     - logic_bench dead-loop cases, the planted fault ``counter_clear_removed``, and the own
       rows dead_loop and dead_loop_time (whole circuit at tt, a bench current from out1
       giving twice the tap as offset)
     - Logic bench 0 failed, a loop held low or high or stopped in its window reads zero, and
       the planted fault is caught (25 failures). The whole-circuit dead loop reads a loop
       count and a loop time of 0 and a ring time of 217 cycles.
   * - R8
     - A 16 um2 pair with an unsized mirror reaches 10 to 12 mV of offset at the hot corners.
     - high
     - Pair W*L = 25 um2, mirror in nfet_01v8 at W*L = 6 um2.
     - offset row, 30 samples at every corner
     - Abs mean + 3 sigma 7.05 to 7.18 mV, sigma 2.32 to 2.39 mV. The stretch of 6 mV is
       missed after three attempts (design notes).
   * - R9
     - A two-pole model started at balance or linearly from the held state misses the 10 mV
       delay by -70 or +130%.
     - high
     - Model started from the clamped levels measured at the corner, with a large-signal C_out1
       for each edge, gds from the DC slope, the Miller charge of M6, and measured input lag,
       stage-2 and inverter times. Rise and fall are computed apart.
     - model_delay at tt, printed at every corner; own row model_delay_limit; the planted
       fault ``m6_long``; ``make overdrive`` outside CI
     - Model 4.0% over the transistors at tt, -6.7 to +4.2% over the corners. From 5 to
       100 mV at tt and ss_hot the worse edge is within 15% (``tables/overdrive.csv``).
   * - R10
     - An undersized series gate and the input RC add 1.5 to 1.8 ns, and the 8 ns stretch
       needs the pair at IC about 1.
     - medium
     - Pin NMOS at W/L = 27, pair at W/L = 100, L = 0.5 um.
     - delay_10mv and delay_100mv measured from the source and from the core inputs
     - Input lag 0.13 ns at ss_hot (9.41 ns from the source, 9.28 ns from the core). R_on
       295 Ohm at ss, 125 C, 1.62 V from ``benches/pin_gate_ron.sp`` run in the crossings
       configuration.
   * - R11
     - A narrow res_high_po ladder is mostly head resistance and spreads 14% over the res
       corners.
     - medium
     - Two 1.41 um legs at L = 7.6 um, heads about 15% of each leg.
     - count bench taps, every corner
     - High tap 10.0 mV at tt, 8.5 mV (ff_cold) to 11.8 mV (ss_hot), and 7.8 to 12.3 mV at
       the crossings.
   * - S1
     - The loop count alone cannot tell a slow comparator from a slow swap path: 12 ns edges
       with 22 ns swaps and 16 ns edges with 18 ns swaps read the same count.
     - high
     - A ring phase times the swap path alone in ring mode. Since T1 both phases are timed over
       100 periods in clk cycles, and the tester gets t_rise + t_fall =
       (loop_time - ring_time) x 20 ns / 100.
     - own row ``count_delay_sum``, every corner, and ``tests/test_count.py``
     - The tester's figure from sdo 5.8 to 8.0% above the step bench's rise plus fall, against
       15%.

The reviewers also worked through the CPU time of CI, the counter width, TG leakage in test
mode and mode changes with reset during a test, and found them sound. DC gain at the hot
corners, extraction and the logic's timing were not checked by hand.

Review of the built circuit
---------------------------

The first cut was reviewed with three short simulations of its own (delay_10mv at ss_hot with
inner nets saved, a step from 10 mV held at ss_hot, and a DC sweep of one pin in test mode).
T1, T2 and T5 are in the test logic, and so is the logic-side part of T4. All five are closed.

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 22 18 21

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - What it shows now
   * - T1
     - One count off in either window moves the tester's 2 us (1/N_loop - 1/N_ring) by 9 to
       19%, and the own row count_delay_sum is held on timed periods, not on the counts read
       from sdo.
     - high
     - Both phases are timed over 100 periods in clk cycles (loop_time, ring_time), while the
       specification's count stays a 2 us window on the loop. Each time is exact to one
       cycle, so the tester's figure is exact to 0.4 ns whatever the period. The own rows are
       computed from the words decoded from sdo.
     - own rows count_delay_sum and tester_resolution, every corner; logic bench cases of
       known periods
     - Resolution 2.4 to 3.2% over the corners, against 5%. Tester's figure 5.8 to 8.0% above
       the step bench's rise plus fall.
   * - T2
     - The counter is clocked by out through a mux in loop mode, and out's 2.55 ns edge at
       ss_hot is past the slow Liberty's 1.5 ns maximum transition.
     - medium
     - The counter is clocked by ring in both windows, with no mux and no osc input. In loop
       mode the latch toggles once a loop period with a sharp edge. ring drives a clock buffer
       in the benches.
     - own row ring_transition (10 to 90% at the analog side), every corner; logic bench;
       function and count rows; the stock flow
     - ring's slowest edge 0.16 to 0.24 ns. Function and count rows met at every corner, and
       the flow closes with 3.72 ns setup and 0.21 ns hold slack.
   * - T3
     - Rise and fall at 10 mV 54% apart at ss_hot (10.72 against 6.96 ns), because out1 rests
       near 0.05 V after a held negative overdrive and climbs 0.68 V to the trip.
     - medium
     - Out1 clamped on both sides from replicas that follow the stage-2 trip (U1). The low
       clamp holds out1 about 0.35 V under the trip, the high clamp about as far above it.
     - delay_10mv rise and fall and the own row edge_mismatch (at most 25%), every corner;
       gain and offset rows
     - Rise and fall 9.41 and 8.61 ns at ss_hot, edge mismatch 9.2 to 19.1% over the corners.
       Held levels 0.44 and 1.10 V around a 0.74 V trip at tt on the schematic. At -0.1 V
       common mode and ss_hot the mismatch is 31.0% (crossings), listed in signoff/pending.
   * - T4
     - The loop starts each edge from the opposite tap, about 10 mV held, so the tester's delay
       reads 12.6% short of the 10 mV bench delay at ss_hot.
     - medium
     - The out1 clamps bring the two starting levels together (T3). The tester's figure is
       named the delay at the taps, an own row holds it against the 10 mV bench's rise plus
       fall, and the README and the datasheet give its ratio.
     - own row tester_vs_delay10, every corner; datasheet
     - Delay at the taps -5.7% (ss_hot) to +5.1% (ff_cold) against the 10 mV bench's rise plus
       fall, a ratio of 0.94 to 1.05.
   * - T5
     - The count is copied 280 ns after the window falls, which is safe only below a 93 ns
       period, so a part near the tap can be read mid-increment.
     - medium
     - The enable is synchronised back into the clk domain, and the count is copied once it
       has been seen high and then low, with a 95-cycle time-out that reads zero (U2).
     - logic bench cases at 100, 213, 300 and 500 ns periods, each read against the counter's
       own final count
     - Every case read exactly. The same bench on a copy of the RTL with the old fixed copy
       point failed at 300 and 500 ns (design notes).

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 22 18 21

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - What it shows now
   * - U1
     - A clamp at a fixed 0.45 V sits 0.15 V under the trip at ff_hot, costing about 4 mV of
       offset and taking the gain under 60 dB.
     - high
     - The low clamp's gate comes from a replica diode at a twentieth of M4's density with an
       lvt diode of four clamp units on it, so its level follows the trip. The rule is a
       current: at most 20 nA at the trip at +3 sigma of its own mismatch at ss_hot and
       ff_hot. The gain bench does not print it, because the probe's servo stopped the gain
       bench's operating point (design notes). The clamp bench prints it at every corner.
     - own rows clamp_at_trip (30 samples, ss_hot and ff_hot) and clamp_nominal (every
       corner), stage 1's own configuration, gain and offset rows
     - 15.2 nA at +3 sigma at ff_hot, 4.8 to 11.1 nA without mismatch, 17.2 nA at +3 sigma at
       ss and 1.98 V, 125 C (crossings). Gain 68.9 dB at ff_hot, offset mean under 0.03 mV.
   * - U2
     - With the counter on ring and a 300 ns oscillator, the enable falls up to 47 clk cycles
       after the window, past a 16-cycle CLOSE.
     - medium
     - The copy waits for the synchronised fall of the enable, up to 95 cycles, and the clear
       rises only after the copy. A loop whose enable never falls reads zero.
     - logic bench with slow oscillators, a loop stopped in its window, and dead loops
     - 300 ns periods read exactly; the stopped loop and the dead loops read zero.
   * - U3
     - Drawn blocks drop their wire loads while out1, out2 and pbias run between cells that
       stay schematic.
     - medium
     - Stated capacitors at the level above, sized from the floorplan: stage 2 abuts stage 1
       where out1 and pbias meet pin to pin (out1 0.2 fF, out2 0.5 fF in the comparator),
       pbias 15 fF and out 5 fF in the top level.
     - every row on the extracted blocks, with the estimates named in the netlists
     - delay_10mv 9.41 ns at ss_hot with stage 1, stage 2 and the bias bank extracted.
   * - U4
     - Extraction could take C_out1 to 45 to 59 fF and the ss_hot rise to 8 to 9 ns even with
       the clamp.
     - medium
     - Each pair row one continuous diffusion with shared drains, out1 and n1 lines crossing
       no tail metal, M4's drain leaving east as the out1 pin that meets M6 in the abutting
       stage 2. The mirror was not moved against the pair, since out1 must meet stage 2's pin.
     - cout1 bench on the extracted stage 1 at every corner, delay_10mv stretch row
     - C_out1 40.5 fF rising and 70.1 fF falling at ss_hot, out1 wiring 13.1 fF. The ss_hot
       rise is 9.41 ns, and the 8 ns stretch is missed after three attempts (design notes).

Review of the signed-off design
-------------------------------

V1, V2, V3, V4, V6 and V8 are closed, V5 with the CI run named in the README. V7 waits for the
threshold step.

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 22 18 21

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - What it shows now
   * - V1
     - The held high level is M2's ceiling, not the high clamp's, so it follows the tail and
       the input common mode; rise against fall is 35.9 % at ss_hot and 30.9 % at ff_hot
       with the inputs at -0.1 V, and the two clamps come from two different replicas.
     - high
     - The mirror and M6 at 2.5 uA/um put the trip 33 mV lower under M2's ceiling (0.697 V at
       ss_hot), and a 90 uA tail speeds the rise. The high clamp moved to lvt PMOS at L = 1 um
       with MPR at lower density than MCP, on MRH at L = 6.75 um, so its step over the trip
       grows with temperature. Both replicas are nfet_01v8 at L = 1 um or longer, each fed by
       one PMOS unit of the tail's bias, and MNS ties the high one's current to MR. A trip replica at M6's
       own density was tried for the high clamp and held out1 too far over the trip when
       cold (design notes, Held levels and the ends of the input range).
     - held_levels at every corner and common mode; own rows edge_mismatch,
       edge_mismatch_cm_low and edge_mismatch_cm_high at every corner
     - Rise against fall at most 20.1 % at 0 V (tt), 20.9 % at -0.1 V (ss_cold) and 19.3 %
       at +0.1 V (ff_cold); at ss_hot and -0.1 V 14.1 %. The high level sits 260 to 440 mV
       over the trip and the low level 330 to 445 mV under it.
   * - V2
     - The model's C_out1 is averaged over the swing, so its rising edge at 100 mV and tt
       reads -33 % and only the worse edge is quoted.
     - medium
     - C_out1 and stage 1's current taken along each edge from the cout1 sweep and a DC sweep
       of out1. The overdrive table prints each edge's error.
     - ``make overdrive`` at tt and ss_hot, model pytest with level-dependent C in both
       orders
     - Per-edge errors in ``tables/overdrive.csv`` and the datasheet. The rising edge at
       50 to 100 mV still reads 12 to 20 % short: out1 first dips and waits about 0.35 ns
       while the tail and mirror recover from the low clamp, which the model leaves out.
   * - V3
     - The linear region is a cascade of ramps and reads 9 to 14 % short of the exact
       two-pole step response at 10 mV.
     - medium
     - The exact two-pole step response in closed form, each stage's slew limit kept,
       started from the held levels.
     - model pytest against a two-pole system integrated in the test, unequal poles in both
       orders; model_delay and model_delay_limit
     - The closed form agrees with the integration within 1 %, and a 5 % change fails the
       test. model_delay -4.8 % at tt, model_delay_limit 10.0 ns at ss_hot, m6_long caught.
   * - V4
     - The pair's rows hold six fingers of one device and four of the other, so a gradient
       along the columns leaves a fifth of the row pitch between the centroids.
     - low
     - Each row holds four shared-drain units of each device with a dummy finger at each end.
     - stage 1's layout script, its LVS and the offset row
     - Centroids on each row's middle column and midway between the rows; offset 4.30 mV at
       abs mean + 3 sigma (ss_hot).
   * - V5
     - CI took 29 min 8 s and 185 CPU-minutes on a clean clone.
     - high
     - The offset trip in four sweeps of 82 points, the test sequences at a 1 ns step and
       stopped after the read-out, the clock started just before the sequence, the model
       bench's C sweep cut to the swing.
     - ``/usr/bin/time -v bash .ci/run`` on a clean clone with an empty HOME
     - As in the README, with a CPU line per bench.
   * - V6
     - A reachable row (rise against fall at -0.1 V, 31.0 %) stood in signoff/pending.
     - medium
     - Carried through with V1, and the crossing's row replaced by the own row
       edge_mismatch_cm_low.
     - edge_mismatch_cm_low at every corner
     - 20.9 % at worst (ss_cold); signoff/pending holds no reachable row.
   * - V7
     - A zero threshold decides before the zero crossing for 38 to 41 % of parts on a
       0.5 A/us ramp.
     - medium
     - Programmable threshold and hysteresis, a later step.
     - Rows of that step
     - Waiting for the threshold step.
   * - V8
     - Empty wire-load section heads in stage2.sp and bias_bank.sp; the results tables name
       tt as the corner of the flow's slack rows.
     - low
     - Heads removed; the results script names the flow's rows' corners as the slow and fast
       Liberty and the RTL rows' as none.
     - Reading; results pytest
     - Mended.

Review of the plan for steps 4 to 6
-----------------------------------

W1, W2 and W5 are closed with step 4, W2 with the delay stretch listed, and W3 with the
drawing of the whole IP. W4 waits for the threshold step.

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 22 18 21

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - What it shows now
   * - W1
     - A clamp under 20 nA at the trip sits about 0.31 V from it at 125 C, while M2's
       ceiling at ss_hot and -0.1 V is only about 0.08 V over the trip, so a high clamp from
       the trip replica cannot set the high level there.
     - high
     - At the low end the high level stays M2's ceiling, and balance comes from its height
       (the lower trip) and the rise's speed (the tail). The high clamp has its own rows.
       M5's margin at +0.1 V is an own row.
     - held_levels; edge rows at both ends; own rows clamp_high_at_trip, clamp_high_nominal
       and tail_headroom
     - Ceiling 260 mV over the trip at ss_hot and -0.1 V; high clamp 13.7 nA at +3 sigma at
       ff_hot (5.9 nA without mismatch); M5's margin 164 mV at ss_cold and +0.1 V.
   * - W2
     - Both stretch rows do not fit 110 uA.
     - medium
     - 130 uA budget, the offset first: the pair at 80/0.6 (48 um2), then the tail at 90 uA.
     - offset and delay stretch rows; supply row
     - Supply 127.5 uA at tt. Offset 4.30 mV, stretch met. 10 mV delay 9.89 ns at ss_hot,
       stretch missed and listed with its bound: about 47 uA more would be needed (design
       notes, Stretch rows within 130 uA).
   * - W3
     - A flat extraction of the whole top breaks the benches that reach inside it.
     - medium
     - signoff renames the top's flat nets after the schematic and rewrites probes and node
       references in its own decks, so the dead loop draws its offset current from the top's
       own out1 and runs on the whole extraction. The clamp and C_out1 benches drive copies of
       stage 1 with out1 forced and stay on the leaves' extractions, which stay listed beside
       the top. The command benches write inner probes under their flat names. The
       swap_polarity fault now patches the pin gates' schematic and layout script alike, and
       m6_long reaches the top through stage 2's GDS.
     - The whole sign-off run with the top drawn, faults included (README, Results)
     - Every row that instances zcd ran on the whole extraction; four of four faults caught.
   * - W4
     - Switched threshold units kick out1 when a code changes, and in test mode a threshold
       or hysteresis can kill the loop.
     - medium
     - Codes forced to 0 in test mode, taken after a decision, current steered between two
       branches.
     - A code step near the trip on a slow ramp; the count at each code
     - Waiting for the threshold step.
   * - W5
     - After steps 5 and 6 CI cannot stay at 150 CPU-minutes without cuts.
     - medium
     - A CPU line per bench in the README; the cuts of V5.
     - ``/usr/bin/time -v`` on a clean clone
     - As in the README.

The same review left the drawn top's coupling unchecked: with the select gated by ring_mode
alone, sel_out and delay_in toggled with out in normal mode, and about 0.25 fF from such a
wire beside out1 would be enough for a double edge on a slow ramp. The select is now gated by
test_mode as well, so in normal mode out drives one gate of the swap path and nothing behind
it switches. The swap path's own bench reads at most 16.9 mV of swing on delay_in from out's
100 ps edge through that gate (ss_hot) and under 0.7 mV on the ramps. In the extracted macro
(``signoff extract signoff/top.toml zcd``) out1 couples to no switching net but out2
(0.26 fF, stage 2's own drain): nothing of out, ring, the controls or the swap path runs
beside it, because out1 stays inside the abutted stages. The inputs see each control line
through at most 0.07 fF, the same on inp_core and inn_core. Ahead of the pin gates the four
control feeds and the vdd feed cross inp on their way to the band between the two paths,
which puts 0.43 fF more on inp than on inn, on the side that the 1 kOhm source drives. The vss
drop at the taps and the logic's timing were not part of this step.
