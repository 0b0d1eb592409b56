Design notes
============

Each entry is a failure met while designing, with its cause and the fix that went in. Figures
are from ``signoff sim signoff/zcd.toml BENCH --corner CORNER`` on the schematic unless stated.

Input pair out of saturation at the hot corners
-----------------------------------------------

With the pair's well tied to the tail, the gain bench at ss_hot and ff_hot gave a saturation
margin of 8 and 11 mV for M1 and M2 with the gates at 0 V, and the DC gain fell to 55 and 56 dB
against the 60 dB limit.

- Cause: at 125 C the pfet threshold drops, so V_SG1 and the tail drop with it, while the mirror
  holds M1's drain at V_GS3. The pair's V_SD shrinks to its V_SDsat.
- Fix: the well is tied to vdd, as the plan allows. The body effect lifts V_SG1 and the tail.
  The margin is now 153 mV at ss_hot and 161 mV at ff_hot, the gain 71.1 and 70.9 dB, and M5
  still keeps 265 mV at ss_cold.

Swap ring collapsing in ring mode
---------------------------------

The first swap path was a pair of inverters starved on both edges, each loading a MIM
capacitor. Closed on itself in ring mode it ran at 11.7 ns instead of about 40 ns, with the
capacitor nodes swinging only 0.6 to 1.15 V.

- Cause: a starved stage reverses as soon as the loop behind it flips. In the comparator loop
  that happens a comparator delay later, by which time the node has reached its rail. In the
  ring only the buffer and the select gate follow, so each ramp is cut short, starts the next
  one nearer the threshold, and the amplitude shrinks cycle by cycle. The same hazard would
  have shortened the swap delay in the loop itself at a corner where the comparator is fast.
- Fix: each out edge now releases one of two MIM ramps, charged by a 5 uA PMOS unit, while the
  other ramp is reset at once. A latch of two NAND gates holds the swap state between them.
  Every ramp starts from ground, so the swap delay is the same in the loop and in the ring.
  At tt the ring now runs at 43 ns and the two swap edges are 21.4 and 22.3 ns.

Test tap at 8.7 mV
------------------

The count bench measured the high tap at 8.75 mV at tt, not 10 mV.

- Cause: the two res_high_po_1p41 legs were sized from the sheet figure alone. The kit gives
  227 Ohm per um of length plus about 290 Ohm of heads on each leg, so L = 6.5 um made 887 Ohm.
- Fix: L = 7.6 um, 1.0 kOhm at tt, with the heads about 15% of each leg.

Transient run twice with d_cosim
--------------------------------

The supply bench failed with "This VVP simulation has already run and can not be reused".

- Cause: in batch mode ngspice runs a deck's dot analysis and then its control block, so a
  ``run`` in the control block repeated the transient, and Icarus cannot be restarted.
- Fix: every bench gives its analysis inside the control block only.

Ring parked at the detector threshold at ff_cold
------------------------------------------------

The first full run failed the function row at ff_cold: the ring count read 0. In ring mode the
ramp that had just tripped sat at the detector's threshold and the latch outputs hovered
between the rails.

- Cause: each ramp was reset straight from delay_in. In ring mode delay_in is the latch's own
  output, so the reset began before the latch had finished flipping, and at ff_cold the fast
  reset pulled the detector back in time to undo the flip. The loop then settled in a linear
  equilibrium instead of toggling.
- Fix: a ramp now runs only while delay_in asks for it and the latch has not yet flipped
  (go_a_b = NAND(delay_in, swap_b), go_b_b = NAND(delay_in_b, swap)). The reset is therefore
  taken from the latch output that changes last, and the latch is secure before its input
  falls back. The ring count at ff_cold is now 53, equal to the ring edges in its window.

Kickback taken for an input step
--------------------------------

The 100 mV delay measured from the core inputs failed at ff_hot with "out does not rise after
the upward input step before the next input step", while the same step measured from the source
passed.

- Cause: when out1 slews after a 100 mV step, Cgd2 pulls the core inputs back by about 5 mV for
  1 ns. The step finder took that as a new input step, and any step ended the window of the one
  before.
- Fix: only a step through zero ends a window, since only such a step asks out to decide. A
  test holds the case (``test_kickback_after_the_step``).

Ring period short of the loop's swap delays
-------------------------------------------

Once the ring count was held against the step bench (loop period less ring period against
t_rise + t_fall), the difference read 4 to 13.5% high over the corners, 13.5% at ss_cold.

- Cause: in the loop, out reached the swap path through a minimum transmission gate. Out's
  edge into 50 fF is slow, and at ss_cold with 1.62 V both halves of that gate are nearly off
  at mid-rail, so delay_in crossed half supply 0.84 ns after out on each edge. The ring fed
  delay_in from a sharp internal edge and skipped that delay, and it also skipped the tap gate
  control.
- Fix: the select is a static NAND-NAND pair, and the ring is closed through ctl_b, so the tap
  gate control lies inside the ring as in the loop. The difference is now 4.4 to 9.1%, the
  rest being the tap gates and the core inputs' RC, which only the loop contains.

Out1 clamp too weak at the slow corner
--------------------------------------

The first low clamp on out1 was an NMOS follower whose gate came from the bias bank's nbias.
At ss_hot the 10 mV rise was still 10.2 to 10.3 ns.

- Cause: nbias follows iref and the NMOS threshold, not the stage-2 trip, so at ss_hot the
  clamp was weak, and the follower large enough to hold out1 added its own capacitance.
- Fix: the gate comes from a replica in stage 1. A PMOS unit feeds MCR, an lvt diode of
  several clamp units, stacked on MR, an nfet_01v8 diode at a twentieth of M4's current
  density. The clamp level is then a subthreshold step under the stage-2 trip at every corner.

Held clamp current in the supply
--------------------------------

With the clamp's drain at vdd the supply bench read 77 uA at tt after a held negative
overdrive.

- Cause: once out1 is held, the clamp carries the whole difference between M4 and the pair's
  out1 side from vdd.
- Fix: the drain goes to the tail. The held current is then taken from the pair's own 40 uA
  and adds nothing to the supply.

Rise and fall apart at the cold corners
---------------------------------------

With the low clamp alone the 10 mV rise and fall differed by 40 to 63% at ss_cold and ff_cold.

- Cause: on the high side out1 still clipped near the tail, far above the trip, while the low
  clamp now held it close under the trip, so the falling edge became the long one.
- Fix: a PMOS high clamp (MCP) whose gate comes from a second replica (MPU, MRH, MPR and MNS)
  holds out1 a similar step above the trip.

High clamp leaking at the trip, then loading out1
-------------------------------------------------

The high clamp's drain was first tied to vss. With out1 at the trip it leaked 33 to 298 nA over
the corners. With its drain moved to n1 it carried nothing at balance, but MRH at L = 2 um gave
a gain of 62 to 64 dB at ff_hot against 70 dB without the clamp.

- Cause: to vss the clamp conducts whenever its V_SG is near threshold. To n1 it sees zero
  V_DS at balance, since n1 equals out1 there, but a short MRH put high_gate close enough that
  its subthreshold conductance loaded out1.
- Fix: drain to n1, which also keeps the mirror near balance for the next falling edge, and
  MRH at W = 0.42 um, L = 3 um, which raises high_ref. The gain at ff_hot is 69.96 dB on the
  extracted stage 1.

Clamp probe overstated by DIBL
------------------------------

The first probe of the low clamp, with the clamp at L = 0.15 um, read 24.5 nA at ss_hot at the
trip, over the 20 nA limit, while the same clamp at L = 0.5 um read 5.3 nA.

- Cause: at L = 0.15 um the lvt device's threshold falls with V_DS (drain-induced barrier
  lowering), and its drain at the tail sees over 1 V. The replica diode runs at a few tenths of
  a volt, so it does not track that drop.
- Fix: the clamp and its replica at L = 0.5 um. MC is one unit of MCR.

Gain bench failing with the clamp probe
---------------------------------------

The gain bench, with the clamp probe and its servo in the same deck, failed to find its
operating point, so neither the gain nor the clamp current was printed.

- Cause: the servo that holds the probe's out1 at the stage-2 trip (a voltage source of gain
  100 on a stage-2 copy) made the DC problem stiff alongside the open-loop gain measurement.
- Fix: the clamp has its own bench (``benches/clamp.sp``), with a node set for the servo. The
  gain bench keeps only the gain and the headroom.

C_out1 from two ramp rates
--------------------------

The first C_out1 bench drove out1 with two known currents and took C from the difference of
the two slopes. It did not give a figure that could be trusted.

- Cause: between the two ramps the internal nodes (n1, the tail and the clamps' replicas) did
  not recover in the same way, so the two slopes did not share one parasitic current.
- Fix: ``benches/cout1.sp`` reads the small-signal capacitance of out1 at 1 MHz with out1 held
  at levels from 0.1 to 1.4 V, and ``zcd.cout1`` integrates it from each held level to the
  trip to give the large-signal C for the rising and the falling edge.

Delay stretch missed after extraction
-------------------------------------

The specification's stretch of 8 ns at 10 mV is met on the schematic and missed once stage 1,
stage 2 and the bias bank are extracted. Each attempt below was run with
``signoff sim CONFIG delay_10mv --corner CORNER``, where CONFIG is ``signoff/zcd.toml`` or a copy
of it whose stage-1 layout key points at the attempt's GDS, on the schematic (``--schematic``)
and on the extracted blocks. The figures are rise and fall at ss_hot, the worst corner.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 36

   * - Attempt
     - Schematic (ns)
     - Extracted (ns)
     - Cost
   * - First cut, no clamp
     - 10.72, 6.96
     - not drawn
     -
   * - 1. Out1 clamps from replicas
     - 7.52, 6.84
     - 10.00, 8.77
     - 3 to 7 nA at the trip, offset unchanged
   * - 2. Out1 and n1 wiring shortened in stage 1
     - as attempt 1
     - 9.93, 8.71
     - none, out1 wiring 14.1 to 13.1 fF, n1 17.7 to 16.1 fF
   * - 3. Clamp levels raised (MCR four units, MPR halved)
     - 7.16, 6.76
     - 9.41, 8.61
     - clamp 15.2 nA at +3 sigma at ff_hot, gain 68.9 dB at ff_hot

- Cause: out1 is the slow node. Extraction adds about 13 fF of wiring to it, most of it inside
  the pair's own drawing (strip-to-strip coupling to the tail, n1 and inn), and each fF costs
  about 0.1 ns at ss_hot. A test on the schematic with 13 fF added on out1 gave 1.33 ns more
  rise, while 16 fF on n1 or 33 fF on the tail changed almost nothing.
- Not fixed: the clamp now carries 15.2 nA of its 20 nA at the trip, so its level has little
  room left, and more bias current would take the supply over the 80 uA we keep at tt (78.8 uA
  now). The row stays listed in ``signoff/pending`` with its best figure, 9.41 ns.

Offset stretch missed
---------------------

The offset is 6.24 to 6.56 mV on the schematic over the five corners and 7.42 to 7.68 mV on
the extracted blocks, against the specification's 10 mV limit and 6 mV stretch (abs mean +
3 sigma of 30 fixed-seed samples, whole ``signoff run signoff/zcd.toml`` on commit abb04bc).

We first looked for the cause of the rise after extraction, with
``signoff sim CONFIG offset --corner ff_hot --samples 30 --seed N``:

- The pair's split into ten fingers changes nothing. The kit scales the pfet's mismatch by
  1/sqrt(W L mult), and ten 5 um fingers spread as one 50 um device (1.11 against 1.19 mV of
  threshold spread over 300 samples in a deck of the pair alone).
- The mirror's split into two 3 um fingers adds a little. The nfet's mismatch factor grows at
  small width, and the fingers run at 6% more gm/ID, which together raise the mirror's share by
  11% and the expected sigma from 2.20 to 2.32 mV.
- The layout has no systematic offset. With mismatch off the extracted comparator trips at
  -0.018 mV at ff_hot, the schematic at -0.187 mV.
- The rest is the draw. The extraction lists 76 devices against the schematic's 26, so the
  same seeds draw different numbers, and a 30-sample sigma has a standard error of about 13%.
  Over seeds 1 to 5 the extracted figure is 7.68, 7.46, 8.01, 7.52 and 6.19 mV (sigma 2.35 mV
  pooled over 150 samples) and the schematic's 6.54, 6.70, 7.05, 5.26 and 7.37 mV (2.12 mV).

The attempts, on copies of stage 1's netlist and script, 30 samples each. Delays are the 10 mV
delay at ss_hot, the edge mismatch is the worst over the corners run.

.. list-table::
   :header-rows: 1
   :widths: 34 10 16 12 14 14

   * - Attempt
     - View
     - Offset ss_hot, ff_hot (mV)
     - Delay (ns)
     - Edge mismatch
     - Gain ff_hot (dB)
   * - Drawn design (commit abb04bc)
     - extracted
     - 7.67, 7.68
     - 10.00
     - 20.9%
     - 69.96
   * - Mirror at L = 2 um, with M6, MR and MNS
     - schematic
     - 5.27 at ss_hot
     - 11.47
     - not run
     - 67.8
   * - Pair at W = 100 um, nf = 20
     - schematic
     - 5.34 at ss_hot
     - 9.79
     - not run
     - not run
   * - Mirror at W = 4 um, L = 1.5 um
     - schematic
     - 5.79 at ss_hot
     - 9.74
     - 64%
     - 63.9
   * - Pair at W = 100 um
     - extracted
     - 6.66, 6.69
     - 12.10
     - 19.2%
     - 70.79
   * - Mirror at W = 9 um, L = 1.5 um
     - extracted
     - 6.01, 6.07
     - 10.45
     - 24.2%
     - 70.50
   * - Both of the above
     - extracted
     - 6.05, 6.07
     - 12.51
     - 30.8%
     - 71.35
   * - Pair at W = 100 um, mirror W = 8 um, L = 1.25 um
     - extracted
     - 4.80, 4.87
     - 12.54
     - 27.7%
     - 71.07
   * - Pair at W = 100 um, mirror W = 7 um, L = 1.2 um
     - extracted
     - 5.73, 5.70
     - 12.32
     - 23.3%
     - 71.07

The supply stayed at 78.8 to 78.9 uA at tt in every extracted attempt, and each one passed LVS.

- Cause: the offset is shared about equally between the pair (1.66 mV of sigma) and the mirror
  (1.62 mV), and either can only be cut by area, which loads out1 or n1 and slows the 10 mV
  edge. A longer mirror also moves n1 against the unchanged stage 2 and adds about 0.2 to
  0.5 mV of systematic offset.
- Not adopted: the last attempt meets 6 mV by 0.27 mV on one draw, less than the draw's own
  standard error, and it costs 2.3 ns of delay at ss_hot, 29% more area in stage 1 and most of
  the edge row's margin. The one with the most margin fails the edge row. We keep the drawn
  design and list the stretch in ``signoff/pending`` with its figure.

Edge mismatch at the low end of the input range
-----------------------------------------------

With the inputs at -0.1 V common mode the 10 mV rise and fall were 7.94 and 5.79 ns at ss_hot
(37.1% apart) and 6.64 and 5.19 ns at ff_hot (27.8%), against the own row's 25%, in the
crossings run on the schematic (Crossings of the comparator, Ends of the input range).

- Cause: the tail follows the gates down while the mirror holds the pair's drains, so M1's V_SD
  falls to 0.18 V at ss_hot. Out1's high level is then set by M2 near triode, lower and closer
  to the trip than the high clamp would hold it, and the falling edge gets shorter while the
  rising edge does not.
- Partly fixed: the raised low clamp (third delay attempt above) shortened the rise to 7.59 ns
  at ss_hot and 6.31 ns at ff_hot, so ff_hot now holds at 22.5% and ss_hot reads 31.0%. Slowing
  the fall to match would only weaken the design, so only a faster rise was tried.

Two more attempts were run on copies of the project with ``signoff sim crossings/crossings.toml
BENCH --corner CORNER`` on the schematic. An unchanged copy read 7.59 and 5.79 ns (31.0%) at
ss_hot.

.. list-table::
   :header-rows: 1
   :widths: 30 22 48

   * - Attempt
     - ss_hot, -0.1 V (ns)
     - Other figures and cost
   * - MCR five clamp units instead of four
     - 7.70, 5.79 (33.1%)
     - worse: the larger diode lowers clamp_gate and the low clamp's level
   * - A ninth tail unit, 45 uA
     - 7.08, 5.75 (23.2%)
     - ff_hot at -0.1 V 14.6%, ss_hot at 0 V 6.71 and 6.55 ns, gain at ff_hot 68.7 dB, M5
       margin at ss_cold and +0.1 V 178 mV (from 183), clamp at the trip at ff_hot 11.9 nA
       (unchanged), and one 5 uA unit more supply (the supply bench was not run)

The ninth unit meets the row on the schematic. It was also drawn, east of MRU and MPU with
stage 1 1.85 um wider (905 um2), and stage 1's own configuration passed DRC and LVS. It is not
carried through in this step. It runs the pair and the mirror 12% above the current they were
sized for, which the sizing report and its test hold to the netlist, puts M4 12% above M6's
current density (about 0.07 mV of systematic offset by hand), and moves every figure of the
sign-off and the datasheet. The case stays listed in ``signoff/pending`` as reachable.

Count copied before its last increment
--------------------------------------

The logic bench of the ring-clocked counter was first run on a copy of the RTL that still took
the count at a fixed cycle, 14 cycles after the window, as the first cut did. The exact-count
checks failed at 300 and 500 ns periods, where the read-out was one short of the counter's own
final count, and a loop that stopped inside its window read its partial count.

- Cause: the window reaches the ring domain through two flops clocked by ring, so the enable
  falls two or three ring periods after the window, up to 900 ns (45 clk cycles) at 300 ns. The
  fixed copy came first.
- Fix: the enable is synchronised back into the clk domain, and the count is copied once it has
  been seen high and then low. A loop whose enable does not fall within 95 cycles reads zero,
  and the clear rises only after the copy. The same bench with the fixed logic passes every
  case, 100 to 500 ns included.

Model
-----

The model bench (``python3 -m zcd.model``) measures the model's parameters at its corner and
compares the model's 10 mV delay with a transient of its own. Two problems came up while we
built it.

Slow DC deck under sign-off
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first DC deck of the bench took 3 minutes at tt under ``signoff sim``, and 22 s when the
same deck was run by hand.

- Cause: sign-off starts ngspice with ``ngbehavior=hsa``, and with it the deck's DC points fell
  back to gmin stepping. The same deck took 113 s with that one setting and 15 s without it.
- Fix: the deck sweeps only the points that the model reads: 21 input levels, 9 out1 levels
  around the trip, the two held levels, 5 out2 levels around mid-supply and 23 AC levels of
  out2. One corner of the bench now takes 40 to 75 s.

Slow ramps and the Miller charge
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first ramp response of the model, from which the decision risk comes, gave 53.8 ns on the
0.5 A/us ramp at tt against 26.5 ns from the transistors (``make overdrive``).

- Cause: it treated the ramp like a step. M6's Miller charge was added as a lump at the trip
  and out2 started from its rail there. On a slow ramp out2 leaves its rail long before out1
  reaches the trip and draws the Miller charge on the way. In the tt ramp deck, rerun with out1
  and out2 saved, out2 had fallen from 1.80 to 1.67 V at the zero crossing, 11 ns before out1
  passed the trip.
- Fix: on a ramp the Miller charge stays in C_out1, as the cout1 sweep gives it, and on steps
  and ramps alike out2 leaves its rail once out1 is within half the supply over A2 of the trip.
  The ramps now agree with the transistors within 9% at tt and 6% at ss_hot
  (``tables/overdrive.csv``), and the 10 mV step delays moved by about 0.1 ns.

Held levels and the ends of the input range
-------------------------------------------

The held_levels bench prints out1's held levels against the stage-2 trip at every corner and at
-0.1, 0 and +0.1 V common mode. On the drawn design of commit 861247d (``signoff sim
signoff/zcd.toml held_levels delay_10mv_cm_low delay_10mv_cm_high clamp``, 2026-12-26) the low
level sat 262 to 355 mV under the trip and followed it, while the high level was M2's ceiling
wherever the tail was low: V_SD2 was 34 to 68 mV with out1 held high, except at the cold
corners with +0.1 V. At ss_hot with -0.1 V the high level was only 189 mV above the trip, and
rise against fall read 35.9% (9.89 and 7.28 ns). At ff_hot it read 30.9%. The new probe of the
high clamp (clamp bench, stage 1's pair off and n1 free, the clamp's current with its copy
through M4) read 14 to 188 nA without mismatch and 418 nA at +3 sigma at ff_hot.

- Cause: the tail follows the gates down, M2 reaches triode first, and the trip sits where the
  mirror's density puts it. MRH at L = 3 um is in strong inversion, so the high clamp's step
  above the trip shrinks as the temperature rises, the wrong way for a clamp that must pass
  little at the trip when hot and hold out1 near it when cold.
- Fix: the mirror and M6 run at 2.5 uA/um instead of 3.3, which lowers the trip by about 30 mV
  under M2's ceiling, and the tail rises to 90 uA, so the rise is faster against the short
  fall. The high clamp and its replica move to lvt PMOS at L = 1 um with MPR at lower density
  than MCP, and MRH to L = 6.75 um, so the clamp's step over the trip grows with temperature.
  MR widens with the mirror to keep the low clamp's current at the trip.

The attempts were run on copies of the project, each with stage 1 and stage 2 changed, with
``signoff sim COPY/signoff/zcd.toml BENCH --corner CORNER --schematic``. out1's estimate was
raised from 0.2 to 22 fF (30 fF with the larger pair), which reproduces the extracted 10 mV
delay of the drawn design at ss_hot on its schematic (9.12 and 8.20 ns at 20 fF, 9.72 and
8.66 ns at 26 fF, against 9.41 and 8.61 ns extracted). Rise and fall are in ns, the percentage
is rise against fall.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Attempt
     - ss_hot, 0 V
     - ss_hot, -0.1 V
     - Other figures
   * - Drawn design, 40 uA tail
     - 9.12, 8.20 (11.1%)
     - 9.40, 6.79 (38.5%)
     - supply 78.8 uA
   * - 1. Tail 60 uA, M7 15 uA, mirror and M6 as drawn
     - 8.52, 6.24 (36.5%)
     - 9.30, 5.46 (70.3%)
     - the denser mirror raised the trip 49 mV at ss_hot (run with M6 at 2/1); gain 65.6 dB at
       ff_hot, supply 103.6 uA
   * - 2. Tail 60 uA, mirror 9/1, M6 3/1
     - 7.88, 6.97 (13.1%)
     - 8.11, 5.88 (38.0%)
     - ff_hot at -0.1 V 30.0%
   * - 3. Tail 60 uA, mirror 12/1, M6 4/1
     - 7.72, 8.22 (6.4%)
     - 7.80, 6.99 (11.7%)
     - tt 25.1%, ss_cold 25.9%, ff_cold 25.5%, the fall long when cold; supply 98.5 uA,
       offset sigma 1.95 mV at ff_hot
   * - 4. As 3, M7 15 uA and M6 6/1
     - 8.61, 9.41 (9.3%)
     - 8.64, 7.96 (8.7%)
     - tt 28.6%, ss_cold 30.6%
   * - 5. As 3, MR 40/1, MCP 4/1 and MPR 4/1 lvt
     - 8.08, 8.27 (2.4%)
     - 8.15, 7.03 (16.0%)
     - tt 18.2%, ss_cold 18.6%; high clamp 45 nA at ff_hot without mismatch
   * - 6. Tail 80 uA, mirror 16/1, MR 50/1, MCP 16/1 and MPR 32/1 lvt
     - 7.61, 7.55 (0.9%)
     - 7.68, 6.41 (19.7%)
     - tt 20.3%; supply 118.0 uA, offset sigma 1.88 mV at ff_hot
   * - 7. As 6 with the pair at 80/0.6
     - 8.88, 9.26 (4.4%)
     - 8.95, 7.91 (13.1%)
     - tt 24.2%; offset sigma 1.49 mV at ff_hot
   * - 8. Tail 90 uA, pair 80/0.6, mirror 18/1, MR 60/1, as 6 otherwise
     - 8.68, 8.85 (2.0%)
     - 8.74, 7.61 (14.9%)
     - tt 21.6%; supply 127.8 uA, gain 74.4 dB at ff_hot, offset sigma 1.45 mV at ff_hot, high
       clamp 19.8 nA at +3 sigma at ff_hot
   * - 9. As 8, MR 70/1, MRH 0.84/6
     - 8.79, 8.83 (0.5%)
     - 8.86, 7.60 (16.5%)
     - tt 19.7%, ss_cold 13.2%, +0.1 V at ss_hot 11.5%; clamps 9.5 and 13.0 nA at +3 sigma at
       ff_hot

The high clamp's reference was tried in more than forty forms on attempts 3, 6, 8 and 9
(clamp bench at ff_hot and ss_hot, held_levels and the 10 mV delay at tt and the cold
corners): MRH at L = 1 to 8 um, stacked on clamp_ref or tied to vss, a trip replica at M6's own
density in MRH's place, and MCP and MPR at L = 0.35 or 1 um, lvt or regular, at width ratios
from 1/20 to 2. The clamp's current at the trip and the fall at the cold corners trade against
each other along one curve: every 10 mV that the high level comes down at ss_cold costs 1.3 to
1.6 times the current at ff_hot. With the trip replica in MRH's place the level at ss_cold was
0.42 to 0.46 V over the trip once the current at ff_hot was down to 30 to 54 nA. Regular PMOS
could not reach the level at ss_cold, and a wider MCP or a longer MRH each moved the design
along the curve.

Attempt 9, drawn with MR at 72 um (a whole number of units) and MNS at 36 um, read on the
extracted blocks (``signoff sim signoff/zcd.toml ... --out build/sim/ext1``): edge rows 20.3%,
21.3% and 19.7% at worst, but the high clamp at 20.35 nA at +3 sigma at ff_hot. MRH at L = 7 um
then read 8.56 nA and 26.8% at tt, and at L = 6.5 um 13.3 nA and 24.3% (cm_low, ff_cold), too
close to both rows. MCP widened to 24 um (six fingers) with MRH at L = 7 um gives on the
extracted blocks (``--out build/sim/ext2``): rise against fall at most 21.8% (tt), 22.2% at
-0.1 V (ss_cold) and 20.5% at +0.1 V (ff_cold), the low clamp 9.13 nA and the high clamp
11.08 nA at +3 sigma at ff_hot, and M5's margin at ss_cold with +0.1 V 164 mV. The crossing
at ss, 1.98 V and -40 C then read 26.0 % (Crossings of the comparator), and MRH at L = 6.75 um
brings it to 24.7 %. That is the design as drawn. The whole ``make signoff`` of 2026-12-26 on
it (commit 00a3aaf) reads rise against fall at most 20.1 % at 0 V (tt), 20.9 % at -0.1 V
(ss_cold) and 19.3 % at +0.1 V (ff_cold), the low clamp 9.13 nA and the high clamp 13.7 nA at
+3 sigma at ff_hot, and ``signoff sim signoff/zcd.toml held_levels`` on the same design gives
M5's margin at ss_cold with +0.1 V as 164 mV.

MRH length read as an integer
-----------------------------

The first draw of MRH at L = 7 um failed LVS with high_ref split from MRH's drain.

- Cause: the script halved ``mrh_length`` to place MRH's east strip under the high_ref trunk,
  and Tcl divided the integer 7 by 2 as an integer.
- Fix: the length is written as 7.0.

C_out1 read negative near the clamps
------------------------------------

On the revised core the cout1 bench gave -170 to -523 fF for the falling edge at tt, and the
model bench stopped at tt because C_out1 of the fall edge was not positive.

- Cause: at 1 MHz a clamp that conducts near a held level adds the lag of its replica loop,
  which reads as a negative capacitance over the first 0.1 to 0.2 V of each edge. The wider
  high clamp made it dominate the falling edge.
- Fix: the bench reads the admittance at 100 MHz. Between the held levels the capacitance is
  the same at 1, 10 and 100 MHz (98 to 102 fF at 0.64 to 0.70 V at tt), while the region next
  to each held level turns from -48 to +9 fF at the low level and from -523 to +99 fF at 1.06 V.
  C_out1 at tt is then 76 fF rising and 107 fF falling, and 86 and 126 fF at ss_hot.

Stretch rows within 130 uA
--------------------------

The offset comes first, because through 50 mOhm each mV of offset is 20 mA of current error
against 5 mA per ns of delay at 5 A/us. On the extracted blocks the offset is now 4.30 mV at
abs mean + 3 sigma of 30 samples (ss_hot), against 7.18 mV before, and the stretch is met. It
costs delay: the 10 mV delay is 9.89 ns at ss_hot against 9.41 ns before, at 127.5 uA of
supply against 78.8 uA, and the 8 ns stretch is missed.

- Bound: the pair's area sets the offset and its width loads out1. Attempts 6 and 7 above
  differ only in the pair (50/0.5 against 80/0.6 at 80 uA of tail, with out1's estimate raised
  from 22 to 30 fF for the wider pair): the offset sigma at ff_hot falls from 1.88 to 1.49 mV
  (3 sigma 5.64 to 4.47 mV) and the 10 mV delay at ss_hot rises from 7.61 to 9.26 ns. Tail
  current buys delay back at about 0.04 ns per uA (attempts 7 and 8, 80 and 90 uA, 9.26 and
  8.85 ns), so the 1.9 ns between the extracted 9.89 ns and 8 ns would need about 47 uA more,
  175 uA of supply against the 130 uA budget and the 140 uA limit. Extraction adds about 1 ns
  at ss_hot over these estimates (9.89 against 8.83 ns for attempt 9).
- C_out1 from the held levels to the trip is 86 fF rising and 126 fF falling at ss_hot
  (cout1 bench at 100 MHz) against the sizing report's budget of 90 fF, so the falling figure
  stays listed.
- The delay stretch stays listed in ``signoff/pending`` with 9.89 ns after the three recorded
  attempts of the earlier design (Delay stretch missed after extraction) and attempts 6
  to 9 here.

Pair rows
---------

Each pair row now holds eight shared-drain units of two fingers, four of each device, with a
dummy finger at each end (D AA BB AA BB BB AA BB AA D over D BB AA BB AA AA BB AA BB D). Both
devices' centroids sit on each row's middle column and midway between the rows, so no
gradient along the rows or across them leaves a term in the offset.

Tester's delay at low passives
------------------------------

On the revised core the crossings put the tester's delay at the taps 15.04 % over the 10 mV
bench's rise plus fall at ss, 1.62 V and -40 C with low passives, against the own row's 15 %
(``signoff sim crossings/crossings.toml count --corner ss_cold_rc_low``, Crossings of the
comparator).

- Cause: low resistors put the high tap at 7.73 mV, so the loop's edges start from less
  overdrive than the 10 mV bench's. The tester's figure is right for its own tap: it is within
  10.49 % of the step bench between the actual taps there.
- Not yet fixed. The case is listed in ``signoff/pending``. A tap that follows the resistor
  corner, for example a copy current set by a resistor of the same kind, is the first thing to
  try.
- On the extracted macro the same run reads 18.90 % (``--out build/crossings5/count.ss_cold_rc_low``
  on the design of commit a1526c0): the ladder gives 7.55 mV and the core inputs see 6.46 mV just
  before each decision. The drop between the ladder and the core inputs is new with the drawn
  pin gates and swap path, and is not yet explained.

Output inverter placed by its bounding box
------------------------------------------

The first output inverter failed DRC on diffusion and metal1 spacing, and LVS left its PMOS
source open.

- Cause: the devices were moved by their generated cells' bounding boxes, which are not
  symmetric about the device origin, so the NMOS landed 0.125 um off its strips.
- Fix: each device is placed by its origin with ``getcell``, as the stage-2 script does.

Ladder inverter beside the precision resistors
----------------------------------------------

Magic's deck flagged the ladder's test_mode inverter (rpm.3, rpm.6 and nsd.5a: N+ diffusion
at least 0.525 um from a precision resistor), where KLayout's deck passed it.

- Cause: the inverter's NMOS sat 0.3 um from the res_high_po region.
- Fix: the inverter column moved east until its N+ cleared the resistor by 0.525 um.

Swap path under and beside its MIMs
-----------------------------------

The first swap path floorplan put the ramp devices under the MIM ramps, and DRC failed in
several places once they moved out.

- Cause: the KLayout deck's capm.10 refuses any n-well, diffusion, poly, li or metal1 edge
  inside capm. Moving out showed three more: the gate row's p-tap ring was 0.08 um from the
  standard cells' p implant (psdm.1 needs 0.38 um), the top-plate islands sat 0.3 um from the
  wide bottom plate and its contact strip (met3.3d and met4.5b need 0.4 um), and via pads
  0.32 um across on 0.26 um wires broke metal2 spacing at the 0.42 um pin pitch.
- Fix: the ramp devices stand beside the MIMs, which set the block's height with capm clear of
  both rails. The ring clears the cells by 0.38 um, the islands sit 0.4 um off, and each pad
  runs along its own wire.

Pin gates' lower half unflipped
-------------------------------

The first pin gates tied inn, tap_high, ctl_a_b, ctl_b_b and inn_core to the substrate in LVS.

- Cause: the inn half was placed without its flip, so its gate contacts faced away from the
  control band and its straps landed on the p-tap bar.
- Fix: the flip is passed to the placement. A 0.2 um metal1 strip on the ring's top side also
  broke the mcon enclosure, and is now 0.3 um.

Stage 2 off vdd in the first comparator cell
--------------------------------------------

The first drawn comparator failed LVS with an unmatched well net (one pfet body and one
source or drain) on stage 2.

- Cause: stage 2's vdd rail was to reach stage 1's rail through a strap at the cell's east
  side, which only the output inverter's rail would have met.
- Fix: the strap rises from stage 2's rail up stage 1's east side, where it meets stage 1's
  rail directly.

Inner probes on the extracted top
---------------------------------

With the whole macro extracted as one cell, decks that signoff runs itself kept their
hierarchical probes (``v(xdut.xcmp.x1.tail)``), but the decks that the model and count
commands write did not.

- Cause: signoff renames a flat extraction's nets after the schematic (``xcmp/x1/tail``
  becomes ``xcmp_x1_tail``) and rewrites the probes and node references of its own decks; a
  command's decks are the command's. The count decks also carried their own zcd, which the
  netlist now defines as well.
- Fix: ``zcd/deck.py`` leaves the netlist's cells out of every command deck and writes a probe
  inside zcd under its flat name when zcd is one extraction, and the waveform reader accepts
  either name. The dead loop now draws its offset current from the top's own out1 by a node
  reference, so it runs on the whole extraction instead of a redefined comparator.

Stage 2's width in the drawn parents
------------------------------------

The first whole sign-off with the top drawn missed the m6_long fault: no model row could run,
because the patched macro could not be extracted (vdd shorted to vss, iref and out).

- Cause: the comparator script placed the output inverter at stage 2's drawn width, and the
  macro script placed the bias bank and out's riser at the comparator's, both as constants.
  The fault draws M6 four times wider, so stage 2 ran into the inverter.
- Fix: both scripts read each child's east edge from the placed cell and place what follows
  from it, so a wider stage 2 moves the inverter, out's riser and the bias bank east. The
  patched macro passes DRC and LVS, and the fault is caught by model_delay_limit.
