Crossings of the comparator
===========================

The five locked corners leave some corners of the specification's ranges untried: the slow
corner at the high supply, the fast corner at the low supply and cold, both ends of the input
common-mode range, and slow transistors with low passives against fast transistors with high
ones. We ran each block's shortest bench once at these crossings, by hand and outside CI, to
see whether a block stops working or misses a row there. Every figure is from the schematic,
with junction areas and estimated wire loads, on commit 38aeeae with ``spice/`` and
``benches/`` as committed, run on 2026-12-25.

The crossings have their own configuration, ``crossings/crossings.toml``. It holds the corners
and benches only, with no rows and no layout keys, so every run is on the schematic and the
figures are judged here by hand. Each figure in the tables comes from one run of

::

    signoff sim crossings/crossings.toml BENCH --corner CORNER -j 1 --out build/crossings2/BENCH.CORNER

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
in the table is the nominal sample. The 30-sample clamp row was run at ss_1v98_hot only and is
given below the table.

==============  ============  ===================  =====  ===================  =========
Bench           Corner        Figure               Value  Limit                Result
==============  ============  ===================  =====  ===================  =========
bias_bank_unit  ss_1v98_cold  unit_ua              4.94   4.5 to 5.5 uA, own   pass
bias_bank_unit  ss_1v98_hot   unit_ua              5.08   4.5 to 5.5 uA, own   pass
bias_bank_unit  ff_1v62_cold  unit_ua              4.77   4.5 to 5.5 uA, own   pass
stage2_gain     ss_1v98_cold  gain_db              42.05  at least 32 dB, own  pass
stage2_gain     ss_1v98_hot   gain_db              40.12  at least 32 dB, own  pass
stage2_gain     ff_1v62_cold  gain_db              40.84  at least 32 dB, own  pass
gain            ss_1v98_cold  gain_db              79.59  at least 60 dB       pass
gain            ss_1v98_hot   gain_db              73.22  at least 60 dB       pass
gain            ff_1v62_cold  gain_db              76.41  at least 60 dB       pass
margins         ss_1v98_cold  margin_m1_mv         421.0  no row               saturated
margins         ss_1v98_cold  margin_mru_mv        552.1  no row               saturated
margins         ss_1v98_hot   margin_m1_mv         209.9  no row               saturated
margins         ss_1v98_hot   margin_nbias_mv      530.6  no row               saturated
margins         ff_1v62_cold  margin_m1_mv         376.6  no row               saturated
margins         ff_1v62_cold  margin_mru_mv        286.4  no row               saturated
clamp           ss_1v98_cold  clamp_low_na         5.39   at most 20 nA, own   pass
clamp           ss_1v98_hot   clamp_low_na         10.73  at most 20 nA, own   pass
clamp           ff_1v62_cold  clamp_low_na         5.98   at most 20 nA, own   pass
delay_10mv      ss_1v98_cold  delay_ns             5.77   at most 15 ns        pass
delay_10mv      ss_1v98_cold  edge_mismatch_pct    23.25  at most 25 %, own    pass
delay_10mv      ss_1v98_hot   delay_ns             7.05   at most 15 ns        pass
delay_10mv      ss_1v98_hot   edge_mismatch_pct    7.73   at most 25 %, own    pass
delay_10mv      ff_1v62_cold  delay_ns             4.79   at most 15 ns        pass
delay_10mv      ff_1v62_cold  edge_mismatch_pct    8.08   at most 25 %, own    pass
count           ss_1v98_cold  error_pct            0.65   within 15 %          pass
count           ss_1v98_cold  delay_sum_error_pct  7.72   within 15 %, own     pass
count           ss_1v98_cold  tap_high_mv          11.00  no row               loop runs
count           ss_1v98_hot   error_pct            -2.53  within 15 %          pass
count           ss_1v98_hot   delay_sum_error_pct  7.87   within 15 %, own     pass
count           ss_1v98_hot   tap_high_mv          12.32  no row               loop runs
count           ff_1v62_cold  error_pct            -0.70  within 15 %          pass
count           ff_1v62_cold  delay_sum_error_pct  7.41   within 15 %, own     pass
count           ff_1v62_cold  tap_high_mv          8.05   no row               loop runs
pin_gate_ron    ss_1v98_cold  ron_inp_ohm          157    no row
pin_gate_ron    ss_1v98_hot   ron_inp_ohm          248    no row
pin_gate_ron    ff_1v62_cold  ron_inp_ohm          140    no row
==============  ============  ===================  =====  ===================  =========

The 30-sample clamp run at ss_1v98_hot, the hottest crossing at the high supply, was

::

    signoff sim crossings/crossings.toml clamp --corner ss_1v98_hot --samples 30 -j 1 --out build/crossings2/clamp.ss_1v98_hot.samples30

It prints the range and sigma of the samples, and the mean was taken from the 30 run logs.

===========  =========  ==========  =============  ===================  ==================  ======
Corner       Mean (nA)  Sigma (nA)  Range (nA)     Abs mean + 3 sigma   Limit               Result
                                                   (nA)
===========  =========  ==========  =============  ===================  ==================  ======
ss_1v98_hot  11.04      2.05        7.34 to 17.29  17.18                at most 20 nA, own  pass
===========  =========  ==========  =============  ===================  ==================  ======

Every block works and every row holds at the three corners. The narrower clamp replica has
more than doubled the clamp current at the trip (from 4.74 to 10.73 nA at ss_1v98_hot), and it
takes 25 to 37 mV of margin from MRU, which is now the smallest margin outside the pair at
ss_1v98_cold and ff_1v62_cold. Three figures are close to a limit:

- The clamp at ss_1v98_hot is 17.18 nA at abs mean + 3 sigma against the own row's 20 nA, and its
  largest sample is 17.29 nA.
- The edge mismatch at ss_1v98_cold is 23.25 % against the own row's 25 % (rise 4.68 ns,
  fall 5.77 ns). Measured from the core inputs it is 23.51 %, which no row judges.
- The high tap at ff_1v62_cold is 8.05 mV, so the test loop runs at about 20 % less overdrive than
  the nominal 10 mV. The count still agrees with its prediction to 0.70 %.

Ends of the input range
-----------------------

The gain, margins and 10 mV delay benches were run with the inputs' common mode at -0.1 V
(``crossings/gain_cm_low.sp``, ``margins_cm_low.sp``, ``delay_10mv_cm_low.sp``) and at
+0.1 V (the ``_cm_high`` decks), beside the committed benches at 0 V. Each of these decks sets
``cm`` and includes the same body as its bench at 0 V (``benches/gain_bench.inc``,
``margins_bench.inc`` and ``delay_step.inc``). The runs here were made while the gain and
margins decks were still whole copies of their benches, which differed only in ``cm``; the
same decks as includes give the same figures (gain 66.255 dB and M1 margin 70.6 mV at ss_hot
and -0.1 V). Limits are at least 60 dB of gain,
at most 15 ns of delay and at most 25 % of edge mismatch (own row). The margins have no row.

======= ====== ========= ========== ============= ========== ========== ====================
Corner  CM (V) Gain (dB) Delay (ns) Edge mismatch M1 margin  M5 margin  Result
                                    (%)           (mV)       (mV)
======= ====== ========= ========== ============= ========== ========== ====================
ss_hot  -0.1   66.25     7.59       31.0          70.6       526.0      edge mismatch missed
ss_hot  0      70.52     7.16       5.9           152.9      445.4      pass
ss_hot  +0.1   71.93     7.50       5.9           235.1      364.6      pass
ss_cold -0.1   77.59     6.05       14.1          284.2      347.7      pass
ss_cold 0      78.14     6.06       14.3          367.8      265.2      pass
ss_cold +0.1   78.50     6.07       14.2          450.9      183.3      pass
ff_hot  -0.1   65.73     6.31       22.5          78.8       558.3      pass
ff_hot  0      68.67     6.02       4.7           161.1      477.4      pass
ff_hot  +0.1   69.64     6.04       1.1           243.4      396.5      pass
======= ====== ========= ========== ============= ========== ========== ====================

Gain and delay hold at both ends. The low end at ss_hot misses the edge mismatch row, and
ff_hot at the same end holds it with little to spare:

- ss_hot at -0.1 V: rise 7.59 ns, fall 5.79 ns, mismatch 31.0 % against 25 % (missed).
- ff_hot at -0.1 V: rise 6.31 ns, fall 5.15 ns, mismatch 22.5 % against 25 %.

With the gates at -0.1 V the tail falls with them, while the mirror holds M1's drain. M1's V_SD
drops from 0.27 V to 0.18 V at ss_hot, its margin to 71 mV (79 mV at ff_hot), and its gds
doubles from 4.3 to 8.5 uS. The pair stays saturated and the gain loses only 4.3 dB, but the
rising edge is the slower one. The top of the range is comfortable, and at ss_cold and +0.1 V
the tail source M5 keeps 183 mV.

On commit abb04bc the same decks, run with ``--out build/crossings/BENCH.CORNER``, gave a larger
mismatch at -0.1 V:

======= =========================== ===========================
Corner  abb04bc                     38aeeae
        rise, fall (ns), mismatch   rise, fall (ns), mismatch
======= =========================== ===========================
ss_hot  7.94, 5.79, 37.1 %          7.59, 5.79, 31.0 %
ff_hot  6.64, 5.19, 27.8 %          6.31, 5.15, 22.5 %
======= =========================== ===========================

The raised low clamp level starts the rising edge nearer the trip and takes about 0.3 ns off
the rise, while the fall barely moves. This brings ff_hot under the limit, but ss_hot still
misses it at 31.0 %.

Passives against transistors
----------------------------

The kit's passives in the IP are the ladder's res_high_po legs and the swap ramps' MIM
capacitors, both in test mode only. Every normal-mode bench therefore gives the same figures as
the locked corner with the same transistors (ss_hot, ss_cold, ff_hot), which we confirmed for
gain, margins and delay_10mv by running both (equal to the precision given here). Only the
count bench sees the crossing.

==============  ==============  ===================  =====  ===================  =========
Bench           Corner          Figure               Value  Limit                Result
==============  ==============  ===================  =====  ===================  =========
bias_bank_unit  ss_hot_rc_low   unit_ua              4.94   4.5 to 5.5 uA, own   pass
bias_bank_unit  ss_cold_rc_low  unit_ua              4.73   4.5 to 5.5 uA, own   pass
bias_bank_unit  ff_hot_rc_high  unit_ua              4.97   4.5 to 5.5 uA, own   pass
stage2_gain     ss_hot_rc_low   gain_db              38.68  at least 32 dB, own  pass
stage2_gain     ss_cold_rc_low  gain_db              40.97  at least 32 dB, own  pass
stage2_gain     ff_hot_rc_high  gain_db              38.67  at least 32 dB, own  pass
gain            ss_hot_rc_low   gain_db              70.52  at least 60 dB       pass
gain            ss_cold_rc_low  gain_db              78.14  at least 60 dB       pass
gain            ff_hot_rc_high  gain_db              68.67  at least 60 dB       pass
margins         ss_hot_rc_low   margin_m1_mv         152.9  no row               saturated
margins         ss_hot_rc_low   margin_mru_mv        375.3  no row               saturated
margins         ss_cold_rc_low  margin_m1_mv         367.8  no row               saturated
margins         ss_cold_rc_low  margin_mru_mv        199.5  no row               saturated
margins         ff_hot_rc_high  margin_m1_mv         161.1  no row               saturated
margins         ff_hot_rc_high  margin_mru_mv        463.3  no row               saturated
clamp           ss_hot_rc_low   clamp_low_na         9.25   at most 20 nA, own   pass
clamp           ss_cold_rc_low  clamp_low_na         4.31   at most 20 nA, own   pass
clamp           ff_hot_rc_high  clamp_low_na         11.93  at most 20 nA, own   pass
delay_10mv      ss_hot_rc_low   delay_ns             7.16   at most 15 ns        pass
delay_10mv      ss_hot_rc_low   edge_mismatch_pct    5.89   at most 25 %, own    pass
delay_10mv      ss_cold_rc_low  delay_ns             6.06   at most 15 ns        pass
delay_10mv      ss_cold_rc_low  edge_mismatch_pct    14.33  at most 25 %, own    pass
delay_10mv      ff_hot_rc_high  delay_ns             6.02   at most 15 ns        pass
delay_10mv      ff_hot_rc_high  edge_mismatch_pct    4.66   at most 25 %, own    pass
count           ss_hot_rc_low   error_pct            -0.65  within 15 %          pass
count           ss_hot_rc_low   delay_sum_error_pct  8.31   within 15 %, own     pass
count           ss_hot_rc_low   tap_high_mv          8.93   no row               loop runs
count           ss_cold_rc_low  error_pct            0.32   within 15 %          pass
count           ss_cold_rc_low  delay_sum_error_pct  9.90   within 15 %, own     pass
count           ss_cold_rc_low  tap_high_mv          7.83   no row               loop runs
count           ff_hot_rc_high  error_pct            -0.70  within 15 %          pass
count           ff_hot_rc_high  delay_sum_error_pct  8.31   within 15 %, own     pass
count           ff_hot_rc_high  tap_high_mv          12.19  no row               loop runs
pin_gate_ron    ss_hot_rc_low   ron_inp_ohm          295    no row
pin_gate_ron    ss_cold_rc_low  ron_inp_ohm          190    no row
pin_gate_ron    ff_hot_rc_high  ron_inp_ohm          243    no row
==============  ==============  ===================  =====  ===================  =========

Every row holds. The largest nominal clamp current is 11.93 nA at ff_hot_rc_high, and MRU keeps
199.5 mV at ss_cold_rc_low, the smallest margin outside the pair. The count bench at each
crossing against the locked corner with the same transistors, run the same way:

=============== ======== ============ ============ ========= ========= ========= ===============
Corner          Tap (mV) Swap up (ns) Swap down    Loop      Ring      error_pct delay_sum_error
                                      (ns)         count     count               _pct
=============== ======== ============ ============ ========= ========= ========= ===============
ss_hot          11.88    24.64        25.59        32        40        -0.19     9.56
ss_hot_rc_low   8.93     18.88        19.76        38        53        -0.65     8.31
ss_cold         10.42    25.90        26.67        32        39        0.81      11.45
ss_cold_rc_low  7.83     20.12        20.86        38        50        0.32      9.90
ff_hot          9.16     17.44        18.31        43        57        0.82      7.01
ff_hot_rc_high  12.19    22.92        23.87        35        43        -0.70     8.31
=============== ======== ============ ============ ========= ========= ========= ===============

Low passives shorten both swap edges by 22 to 23 % and lower the high tap, and high passives
lengthen them by 30 to 31 % and raise it. The prediction follows the actual taps and swap
delays, so the count stays within 0.9 % of it. Over all crossings the high tap spans 7.83 mV
(ss_cold_rc_low) to 12.32 mV (ss_1v98_hot). Note that at 7.83 mV a part with an offset between
the tap and the specification's 10 mV limit reads a dead loop there, as the test intends for an
offset above its overdrive.

Input pair at its real V_SB
---------------------------

The sizing tables are swept with V_SB = 0, while the pair's well is tied to vdd. The deck
``crossings/pair_vsb.sp`` takes M1's drain current, V_SD and V_SB from the circuit's operating
point (the margins bench's circuit, gates at 0 V), then biases two copies of M1
(pfet_01v8, W = 50 um, L = 0.5 um, nf = 10) at that current and V_SD, one with V_SB = 0 and one
at the real V_SB. Each copy's gate is at 0 V and its source settles where it carries the
current. The copy at the real V_SB reproduces M1 in the circuit exactly (gm/ID 16.217 at tt
in both), which checks the deck.

=========== ======= ====== ====== ============= ============= ============= ===========
Corner      I_D     V_SD   V_SB   gm/ID (1/V)   gm (uS)       gds (uS)      gm/ID, gds
            (uA)    (V)    (V)    V_SB 0, real  V_SB 0, real  V_SB 0, real  change
=========== ======= ====== ====== ============= ============= ============= ===========
tt          19.58   0.408  0.651  15.68, 16.22  307.1, 317.5  3.19, 3.25    +3.4 %, +1.9 %
ss_hot      19.57   0.265  0.625  12.79, 13.04  250.2, 255.3  4.28, 4.33    +2.0 %, +1.3 %
ss_1v98_hot 20.32   0.325  0.922  12.75, 13.08  259.1, 265.8  3.64, 3.68    +2.6 %, +1.1 %
=========== ======= ====== ====== ============= ============= ============= ===========

The body effect raises V_SG by 0.15 V at tt (1.003 V to 1.149 V) but moves gm/ID, gm and gds
by at most 3.4 %, well under 10 %, so sizing from the V_SB = 0 tables stands. The V_SB = 0
copy at tt gives gm/ID 15.68, the tables' 15.67 at a V_SD of 0.9 V. The real V_SB is 0.65 V at
tt and spans 0.31 V (ss_cold, +0.1 V common mode) to 0.92 V (ss_1v98_hot) over the runs here.
The ss_1v98_hot row covers the largest V_SB met.

Not run
-------

- Offset with mismatch and the 100 mV delay at the crossings.
- The 30-sample clamp row at every crossing but ss_1v98_hot.
- The whole-circuit function bench at the crossings.
- Extracted layouts: every figure here is from the schematic.
- The common-mode ends at tt, ff_cold and the six crossing corners.
