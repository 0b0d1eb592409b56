Crossings of the comparator
===========================

The five locked corners leave some corners of the specification's ranges untried: the slow
corner at the high supply, the fast corner at the low supply and cold, both ends of the input
common-mode range, and slow transistors with low passives against fast transistors with high
ones. We ran each block's shortest bench once at these crossings, by hand and outside CI, on
the revised core (tail 90 uA, pair 80/0.6, mirror 18/1, the high clamp from MCP and MPR in lvt
at L = 1 um and MRH at L = 6.75 um), with the test logic that counts ring in both windows.
The runs were made on 2026-12-26 on the design of commit 5e0f1e0.

The crossings have their own configuration, ``crossings/crossings.toml``. It holds the corners,
the benches and the drawn blocks' layouts, and no rows, so the figures are judged here by hand.
Stage 1, stage 2 and the bias bank are simulated as their extraction, and the other blocks as
their schematics, except in the margins and pair runs, whose device probes need the schematic
(``--schematic``). Each figure comes from one run of

::

    signoff sim crossings/crossings.toml BENCH --corner CORNER -j 1 --out build/crossings4/BENCH.CORNER

with the bench and corner of its row. The limits are the specification's limits and the
project's own rows (marked "own"). Rows that the specification sets at common mode 0 V are
held to the same limit at the ends of the input range.

Crossing corners
----------------

=============== ======= ====== ======= =========== ===========
Corner          Process Supply Temp.   Resistors   Capacitors
=============== ======= ====== ======= =========== ===========
ss_1v98_cold    ss      1.98 V -40 C   high        high
ss_1v98_hot     ss      1.98 V 125 C   high        high
ff_1v62_cold    ff      1.62 V -40 C   low         low
ss_hot_rc_low   ss      1.62 V 125 C   low         low
ss_cold_rc_low  ss      1.62 V -40 C   low         low
ff_hot_rc_high  ff      1.62 V 125 C   high        high
=============== ======= ====== ======= =========== ===========

The common-mode runs use the locked ss_hot, ss_cold and ff_hot corners, and the pair runs add
tt. Their values are copied from the locked limits.

Supply and temperature
----------------------

The margins bench prints the saturation margin of every device it probes (V_DS less V_DSsat).
The table gives M1 and the smallest margin of the devices other than the pair. A clamp figure
is the nominal sample, and the high clamp's figure includes its copy through M4.

==============  ============  ===================  =====  ===================  =========
Bench           Corner        Figure               Value  Limit                Result
==============  ============  ===================  =====  ===================  =========
bias_bank_unit  ss_1v98_cold  unit_ua              4.92   4.5 to 5.5 uA, own   pass
bias_bank_unit  ss_1v98_hot   unit_ua              5.10   4.5 to 5.5 uA, own   pass
bias_bank_unit  ff_1v62_cold  unit_ua              4.72   4.5 to 5.5 uA, own   pass
stage2_gain     ss_1v98_cold  gain_db              42.38  at least 32 dB, own  pass
stage2_gain     ss_1v98_hot   gain_db              41.28  at least 32 dB, own  pass
stage2_gain     ff_1v62_cold  gain_db              41.39  at least 32 dB, own  pass
gain            ss_1v98_cold  gain_db              81.70  at least 60 dB       pass
gain            ss_1v98_hot   gain_db              77.01  at least 60 dB       pass
gain            ff_1v62_cold  gain_db              79.72  at least 60 dB       pass
margins         ss_1v98_cold  margin_m1_mv         458.4  no row               saturated
margins         ss_1v98_cold  margin_m5_mv         530.0  no row               saturated
margins         ss_1v98_hot   margin_m1_mv         270.5  no row               saturated
margins         ss_1v98_hot   margin_nbias_mv      530.6  no row               saturated
margins         ff_1v62_cold  margin_m1_mv         413.3  no row               saturated
margins         ff_1v62_cold  margin_m5_mv         260.3  no row               saturated
clamp           ss_1v98_cold  clamp_low_na         3.67   at most 20 nA, own   pass
clamp           ss_1v98_cold  clamp_high_na        0.67   at most 20 nA, own   pass
clamp           ss_1v98_hot   clamp_low_na         6.92   at most 20 nA, own   pass
clamp           ss_1v98_hot   clamp_high_na        1.33   at most 20 nA, own   pass
clamp           ff_1v62_cold  clamp_low_na         3.30   at most 20 nA, own   pass
clamp           ff_1v62_cold  clamp_high_na        4.78   at most 20 nA, own   pass
delay_10mv      ss_1v98_cold  delay_ns             7.92   at most 15 ns        pass
delay_10mv      ss_1v98_cold  edge_mismatch_pct    24.72  at most 25 %, own    pass
delay_10mv      ss_1v98_hot   delay_ns             10.26  at most 15 ns        pass
delay_10mv      ss_1v98_hot   edge_mismatch_pct    13.18  at most 25 %, own    pass
delay_10mv      ff_1v62_cold  delay_ns             6.93   at most 15 ns        pass
delay_10mv      ff_1v62_cold  edge_mismatch_pct    13.72  at most 25 %, own    pass
pin_gate_ron    ss_1v98_cold  ron_inp_ohm          157    no row
pin_gate_ron    ss_1v98_hot   ron_inp_ohm          248    no row
pin_gate_ron    ff_1v62_cold  ron_inp_ohm          140    no row
==============  ============  ===================  =====  ===================  =========

The 30-sample clamp run at ss_1v98_hot, the hottest crossing at the high supply, was

::

    signoff sim crossings/crossings.toml clamp --corner ss_1v98_hot --samples 30 -j 1 --out build/crossings4/clamp.ss_1v98_hot.samples30

Its mean and sigma were taken from the 30 run logs.

=============  ==========  =========  ==========  =============  ================  ======
Clamp          Corner      Mean (nA)  Sigma (nA)  Range (nA)     Abs mean + 3 sigma Result
=============  ==========  =========  ==========  =============  ================  ======
low            ss_1v98_hot 6.84       0.89        5.06 to 9.41   9.52              pass
high, with M4  ss_1v98_hot 1.40       0.59        0.55 to 3.13   3.17              pass
=============  ==========  =========  ==========  =============  ================  ======

Every block works and every row holds at the three corners. One figure is close to its limit:
rise against fall at ss_1v98_cold, with both inputs moved symmetrically about the common mode,
is 24.72 % against the own row's 25 % (rise 6.35 ns, fall 7.92 ns). There the high supply
lifts the tail, and with it M2's ceiling, so out1 is held high by the high clamp, which sits
furthest over the trip when cold. With MRH at L = 7 um the same run gave 26.00 %
(``--out build/crossings3``), and the length was set to 6.75 um for it (design notes, Held
levels and the ends of the input range).

Ends of the input range
-----------------------

The gain, margins and 10 mV delay benches were run with the inputs' common mode at -0.1 V
(``crossings/gain_cm_low.sp``, ``margins_cm_low.sp``, ``delay_10mv_cm_low.sp``) and at
+0.1 V (the ``_cm_high`` decks), beside the committed benches at 0 V. Each of these decks sets
``cm`` and includes the same body as its bench at 0 V. The 10 mV delay at both ends is also a
locked-corner bench of ``signoff/zcd.toml`` now, held by the own rows edge_mismatch_cm_low
and edge_mismatch_cm_high; the figures here are from the crossings' copies of the decks.
Limits are at least 60 dB of gain, at most 15 ns of delay and at most 25 % of edge mismatch
(own row). The margins have no row.

======= ====== ========= ========== ============= ========== ========== ======
Corner  CM (V) Gain (dB) Delay (ns) Edge mismatch M1 margin  M5 margin  Result
                                    (%)           (mV)       (mV)
======= ====== ========= ========== ============= ========== ========== ======
ss_hot  -0.1   72.52     9.79       14.1          130.3      478.1      pass
ss_hot  0      74.87     9.89       2.1           212.9      397.2      pass
ss_hot  +0.1   76.02     10.93      12.7          295.3      316.5      pass
ss_cold -0.1   79.90     8.46       20.9          320.6      316.4      pass
ss_cold 0      80.45     8.29       18.2          404.1      234.2      pass
ss_cold +0.1   80.86     8.29       17.5          487.3      152.5      pass
ff_hot  -0.1   72.44     8.60       9.5           139.3      507.2      pass
ff_hot  0      74.43     8.93       4.7           222.0      426.1      pass
ff_hot  +0.1   75.46     9.54       11.6          304.4      345.3      pass
======= ====== ========= ========== ============= ========== ========== ======

Gain, delay and edge mismatch hold at both ends. Against the earlier core, the low end at
ss_hot no longer misses the edge row (35.9 % on the extracted blocks, 31.0 % on the
schematic), because the trip now sits 30 mV lower under M2's ceiling and the 90 uA tail
speeds the rise. The slowest 10 mV edge of all is the fall at +0.1 V and ss_hot, 10.93 ns,
where M2's ceiling is highest above the trip. M5 keeps 152.5 mV at ss_cold and +0.1 V, the
least headroom of the range.

Passives against transistors
----------------------------

The kit's passives in the IP are the ladder's res_high_po legs and the swap ramps' MIM
capacitors, both in test mode only. Every normal-mode bench therefore gives the same figures as
the locked corner with the same transistors (ss_hot, ss_cold, ff_hot), which the runs below
show for gain, margins, clamp and delay_10mv (each equal to its locked corner to the
precision given). Only the count and function benches see the crossing.

==============  ==============  ===================  =====  ===================  =========
Bench           Corner          Figure               Value  Limit                Result
==============  ==============  ===================  =====  ===================  =========
bias_bank_unit  ss_hot_rc_low   unit_ua              4.93   4.5 to 5.5 uA, own   pass
bias_bank_unit  ss_cold_rc_low  unit_ua              4.67   4.5 to 5.5 uA, own   pass
bias_bank_unit  ff_hot_rc_high  unit_ua              4.97   4.5 to 5.5 uA, own   pass
stage2_gain     ss_hot_rc_low   gain_db              40.12  at least 32 dB, own  pass
stage2_gain     ss_cold_rc_low  gain_db              41.55  at least 32 dB, own  pass
stage2_gain     ff_hot_rc_high  gain_db              40.04  at least 32 dB, own  pass
gain            ss_hot_rc_low   gain_db              74.87  at least 60 dB       pass
gain            ss_cold_rc_low  gain_db              80.45  at least 60 dB       pass
gain            ff_hot_rc_high  gain_db              74.43  at least 60 dB       pass
margins         ss_hot_rc_low   margin_m1_mv         212.9  no row               saturated
margins         ss_cold_rc_low  margin_m1_mv         404.1  no row               saturated
margins         ss_cold_rc_low  margin_m5_mv         234.2  no row               saturated
margins         ff_hot_rc_high  margin_m1_mv         222.0  no row               saturated
clamp           ss_hot_rc_low   clamp_low_na         5.96   at most 20 nA, own   pass
clamp           ss_cold_rc_low  clamp_low_na         2.94   at most 20 nA, own   pass
clamp           ff_hot_rc_high  clamp_low_na         6.65   at most 20 nA, own   pass
clamp           ff_hot_rc_high  clamp_high_na        5.90   at most 20 nA, own   pass
delay_10mv      ss_hot_rc_low   delay_ns             9.89   at most 15 ns        pass
delay_10mv      ss_cold_rc_low  delay_ns             8.29   at most 15 ns        pass
delay_10mv      ff_hot_rc_high  delay_ns             8.93   at most 15 ns        pass
pin_gate_ron    ss_hot_rc_low   ron_inp_ohm          295    no row
pin_gate_ron    ss_cold_rc_low  ron_inp_ohm          190    no row
pin_gate_ron    ff_hot_rc_high  ron_inp_ohm          243    no row
==============  ==============  ===================  =====  ===================  =========

Test sequence at the crossings
------------------------------

The count and function benches run the whole circuit with the test logic in the loop. They
were run at the six crossing corners with

::

    signoff sim crossings/crossings.toml function count --corner CORNERS -j 2 --out build/crossings4/logic

The count bench's figures at the three locked corners with the same transistors come from the
whole `make signoff` of 2026-12-26 on commit 00a3aaf (the design of 5e0f1e0). The function bench gave no wrong or missing
decision at any crossing, and the three words read from ``sdo`` matched the loop and ring
periods timed from the waveforms to a cycle.

=============== ======== ======= ========= ===== ===== ===== ========= =============== ===============
Corner          Tap (mV) Swap up Swap down Loop  Loop  Ring  error_pct delay_sum_error tester_vs
                         (ns)    (ns)      count time  time            _pct            _delay10_pct
=============== ======== ======= ========= ===== ===== ===== ========= =============== ===============
ss_1v98_cold    10.96    26.20   27.61     30    334   266   -0.35     7.76            -4.74
ss_1v98_hot     12.37    27.11   28.46     28    361   275   -0.05     8.69            -10.99
ff_1v62_cold    7.97     17.50   18.68     40    249   178   -0.85     6.05            9.07
ss_hot          11.85    24.74   25.87     30    339   249   0.46      9.95            -8.03
ss_hot_rc_low   8.90     18.98   19.99     34    292   191   -2.12     8.58            3.21
ss_cold         10.28    26.15   27.20     30    339   262   0.95      10.43           0.66
ss_cold_rc_low  7.73     20.31   21.29     34    290   202   -2.21     10.49           15.04
ff_hot          9.16     17.47   18.43     38    263   176   -0.89     6.98            -0.36
ff_hot_rc_high  12.19    22.92   24.02     33    309   232   1.00      7.86            -11.81
=============== ======== ======= ========= ===== ===== ===== ========= =============== ===============

The count stays within 2.3 % of its prediction and the delay at the taps within 10.5 % of the
step bench's rise plus fall, against 15 % for both. One own row is missed: at ss_cold_rc_low the
tester's delay at the taps reads 15.04 % over the rise plus fall of the 10 mV bench (1 kOhm on
each input, symmetric drive), against 15 % (tester_vs_delay10, own). Low resistors put the high
tap at 7.73 mV, so the loop's edges start from less overdrive than the bench's 10 mV. The
earlier crossings did not print this figure, so it cannot be compared with the earlier core. The
tester's figure is right for the tap it runs at (count_delay_sum holds it at 10.49 %), so the
miss is in how well the tap stands for 10 mV. It is listed in ``signoff/pending``. Over all
crossings the high tap spans 7.73 mV (ss_cold_rc_low) to 12.37 mV (ss_1v98_hot), and a part
whose offset lies between the tap and the specification's 10 mV reads a dead loop there, as the
test intends for an offset above its overdrive.

Test sequence on the extracted macro
------------------------------------

With the whole IP drawn, the function and count benches were run again at the three supply and
temperature crossings on the macro's flat extraction (the pin gates, swap path, ladder and
output inverter drawn, and every wire between the blocks extracted), on the design of commit
75572ce, with

::

    signoff sim crossings/crossings.toml BENCH --corner CORNER -j 1 --out build/crossings5/BENCH.CORNER

The function bench gave four decisions with no error at each corner, and the words from
``sdo`` matched the loop and ring periods timed from the waveforms to a cycle.

=============== ======== ======= ========= ===== ===== ===== ========= =============== =============== ============
Corner          Tap (mV) Swap up Swap down Loop  Loop  Ring  error_pct delay_sum_error tester_vs       Function
                         (ns)    (ns)      count time  time            _pct            _delay10_pct    errors
=============== ======== ======= ========= ===== ===== ===== ========= =============== =============== ============
ss_1v98_cold    10.86    25.30   26.64     31    326   254   0.69      10.54           -1.75           0
ss_1v98_hot     11.98    27.47   29.01     27    367   277   -1.69     10.10           -8.68           0
ff_1v62_cold    7.95     17.55   18.65     40    250   175   -0.12     9.17            12.30           0
ss_cold_rc_low  6.46     21.93   22.48     33    306   212   2.10      7.58            18.90           not run
=============== ======== ======= ========= ===== ===== ===== ========= =============== =============== ============

Every figure holds its limit (15 % for each of the three percentages) but one. The count at
ss_cold_rc_low was run on the macro as well, because the earlier runs missed an own row
there: the tester's figure against the 10 mV bench now reads 18.90 %, against 15.04 % with
only the core drawn. The ladder gives 7.55 mV there, and the core inputs see 6.46 mV just
before each decision, 1.08 mV less. The same gap of about 1 mV shows at the other slow
corners of the sign-off run (datasheet, Delay at the taps), and its cause has not been traced.
The row stays listed in ``signoff/pending``. Against the runs
above, where the swap path, the pin gates and the ladder were schematics, the swaps moved by
-1.0 to +0.6 ns and the taps by at most 0.4 mV. The tester's figure against the 10 mV bench
comes closest to its limit at ff_1v62_cold (12.30 %), where the tap is lowest.

Input pair at its real V_SB
---------------------------

The sizing tables are swept with V_SB = 0, while the pair's well is tied to vdd. The deck
``crossings/pair_vsb.sp`` takes M1's drain current, V_SD and V_SB from the circuit's operating
point (the margins bench's circuit, gates at 0 V), then biases two copies of M1
(pfet_01v8, W = 80 um, L = 0.6 um, nf = 16) at that current and V_SD, one with V_SB = 0 and one
at the real V_SB. The copy at the real V_SB reproduces M1 in the circuit exactly (gm/ID 14.79
at tt in both), which checks the deck.

=========== ======= ====== ====== ============= ============= ============= ===========
Corner      I_D     V_SD   V_SB   gm/ID (1/V)   gm (uS)       gds (uS)      gm/ID, gds
            (uA)    (V)    (V)    V_SB 0, real  V_SB 0, real  V_SB 0, real  change
=========== ======= ====== ====== ============= ============= ============= ===========
tt          43.98   0.473  0.610  14.37, 14.79  632.1, 650.6  4.68, 4.75    +2.9 %, +1.5 %
ss_hot      43.93   0.347  0.577  11.76, 11.98  516.8, 526.5  6.06, 6.05    +1.9 %, -0.1 %
ss_1v98_hot 45.65   0.409  0.872  11.70, 11.98  534.0, 546.9  5.32, 5.26    +2.4 %, -1.1 %
=========== ======= ====== ====== ============= ============= ============= ===========

The body effect raises V_SG by 0.14 V at tt (1.050 V to 1.190 V) but moves gm/ID, gm and gds
by at most 3 %, so sizing from the V_SB = 0 tables stands.

Not run
-------

- Offset with mismatch and the 100 mV delay at the crossings.
- The 30-sample clamp rows at every crossing but ss_1v98_hot.
- The common-mode ends at tt, ff_cold and the six crossing corners.
