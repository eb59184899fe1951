Crossings of process, supply and passives
=========================================

The five locked corners pair slow transistors with a cold, low supply and worst-case (wcs) rhigh
and cap_cmim, and fast transistors with a hot, high supply and best-case (bcs) passives. The
specification's range (1.14 to 1.26 V, 0 to 85 C) also allows the crossings of those pairs, where a
block can behave in ways no locked corner shows. Each block's shortest bench is run once at four
such corners, by hand and outside CI, and the results are kept here.

Crossing corners
----------------

==============  ========  =======  =====  ================  =====================================
corner          MOS       VDD (V)  T (C)  rhigh, cap_cmim   crossing
==============  ========  =======  =====  ================  =====================================
ff_hot_low      ff        1.14     85     bcs               fast and hot at low supply
ss_cold_high    ss        1.26     0      wcs               slow and cold at high supply
ff_hot_wcs      ff        1.26     85     wcs               slow passives with fast transistors
ss_cold_bcs     ss        1.14     0      bcs               fast passives with slow transistors
==============  ========  =======  =====  ================  =====================================

The corners are defined in crossings/crossings.toml, which includes signoff/nikread.toml, so that
every bench, row and simulator setting is the project's own. The file lies outside signoff/, so
``make test`` and CI never run it, and the locked files are not touched.

Running a crossing
------------------

You run one bench at all four crossings from the project root, one ngspice at a time::

    signoff sim crossings/crossings.toml BENCH --corner ff_hot_low,ss_cold_high,ff_hot_wcs,ss_cold_bcs --samples 0 -j 1 --out build/crossings/BENCH

Run ``make build/logic/encoder.vvp`` once before the column bench. signoff prints each row's
verdict at the corners given. Rows that hold at tt only (whole_typ, power and the blocks' power
budgets) are printed as missed wherever a crossing exceeds them, which misses no limit.
``--samples 0`` leaves out the rows with mismatch samples (whole_corners, offset_sigma).

A row that sets its own conditions with ``at`` keeps them at a crossing corner. The decision bench
therefore runs at 1.14 V and 0 C everywhere, and its crossing is the process and the passives only.
Its runs at ff_hot_low and ss_cold_high are exactly the conditions of the locked ff_hot and ss_cold
runs. The well bench runs at 85 C everywhere, and offset at 0.6 V of common mode.

For the supply crossings alone,
``signoff sim signoff/nikread.toml BENCH --corner ff_hot --at vdd=1.14`` does the same as
ff_hot_low. The loop figures below equal those made that way in
Reference ladder and body-control loop (Runs). The passive crossings need corners of their own,
because ``--at`` cannot change a model section.

You should check that a run used the intended conditions. Its deck,
build/crossings/BENCH/spec/BENCH/CORNER/run.sp, begins with the condition line (for example
``* run at ss, 1.26 V, 0 C, res wcs, cap wcs, hbt wcs``), followed by the .lib lines for
cornerMOSlv.lib, cornerRES.lib and cornerCAP.lib, ``.temp`` and ``.param vdd``. These lines were
read in the run.sp of every run below, and each matched its corner and the bench's ``at``.

The benches below, with the column at the two supply crossings, took about 45 minutes on one
core. Each time is the elapsed time of one ``signoff sim`` call divided by its runs, on a machine
shared with other jobs.

=========  ====  ==========
bench      runs  a run
=========  ====  ==========
loop       4     3.5 s
loopstart  4     13 s
well       4     13 s
seq        4     25 s
colgain    4     80 s
decision   8     106 s
offset     4     109 s
column     2     7.2 min
=========  ====  ==========

The later column rerun at all four crossings (Results) took about 15 minutes a run, two at a
time beside other simulations.

Results
-------

Every figure is from the schematic (estimated wire loads, no mismatch), made by the command above
with BENCH as named in each table's title. The runs used the circuits and benches of commit 28e122a
and the corners of commit d3a0d69. A limit marked "locked" is a row of the specification, and the
others are the project's own rows in signoff/nikread.toml. "tt only" marks a row that holds its
budget at the typical corner alone, so a crossing above it misses no limit.

The column and decision benches were run again at the crossings once the column bench took its
clock-edge aid (Design notes, Runs that give no figure), with ``signoff sim
crossings/crossings.toml column --corner ff_hot_low,ss_cold_high,ff_hot_wcs,ss_cold_bcs
--samples 0 -j 2`` and ``signoff sim crossings/crossings.toml decision --corner ss_cold_bcs
--samples 0 -j 2`` on the circuits of commit 2f24b3d. Their figures below come from those runs.

The crossings miss a row in the cases below. Every other row that applies at a crossing holds
there.

========  ===============  ===============================================  =================================
bench     corner           result                                           row, limit
========  ===============  ===============================================  =================================
colgain   ss_cold_high     missed, +10.60 %                                 column_gain, 3.5 %
colgain   ss_cold_bcs      missed, +9.61 %                                  column_gain, 3.5 %
loop      ff, 1.14 V, 0 C  on the lower clamp, no phase margin              loop_margin_fast_cold, 50 deg
========  ===============  ===============================================  =================================

.. table:: Sequencer driving the column (BENCH seq, schematic)

   ============  =========  ============  ==========  ==========  =============  ========
   corner        drv_edges  phase_errors  gap_min_ns  gap_max_ns  plate_step_mv  power_uw
   ============  =========  ============  ==========  ==========  =============  ========
   limit         2          0             115 min     135 max     1 max          0.8 tt only
   ff_hot_low    2          0             124.9       125.1       0.0042         0.81
   ss_cold_high  2          0             124.9       125.1       0.0027         0.80
   ff_hot_wcs    2          0             124.9       125.1       0.0041         1.08
   ss_cold_bcs   2          0             124.9       125.2       0.0025         0.62
   ============  =========  ============  ==========  ==========  =============  ========

The sequencer keeps its phases at every crossing. It draws the most at ff_hot_wcs (1.08 uW). Its
0.8 uW budget holds at tt only.

.. table:: Column law (BENCH colgain, schematic)

   ============  =======  ================  =======  ========  ========  =============
   corner        unit_mv  gain_error_pct    cm_0_v   cm_16_v   lp_max_v  cell_power_uw
   ============  =======  ================  =======  ========  ========  =============
   limit         --       -3.5...3.5        --       --        --        0.12 tt only
   ff_hot_low    59.61    -1.96             0.428    0.718     1.228     0.151
   ss_cold_high  74.32    +10.60 (missed)   0.472    0.824     1.417     0.215
   ff_hot_wcs    67.53    +0.49             0.473    0.801     1.371     0.221
   ss_cold_bcs   66.65    +9.61 (missed)    0.427    0.742     1.274     0.146
   ============  =======  ================  =======  ========  ========  =============

The colgain bench was run as well, because it holds the column's unit of sum against the ladder's
step, a ratio that the passive crossings could move. The column-gain row is missed at both slow,
cold crossings, by about as much as the +10.6 % at ss_cold in the pending list. The passives move
the error by about 1 % and the supply not at all.

.. table:: Loop gain (BENCH loop, schematic)

   ============  ===========  ==========  ============  ==========  ==========
   corner        fbb_v (V)    x_error_mv  loop gain dB  unity kHz   pm_deg
   ============  ===========  ==========  ============  ==========  ==========
   limit         0.02...0.33  -5...5      --            --          50 min, locked
   ff_hot_low    0.197        -0.07       38.1          141         84.3
   ss_cold_high  0.118        0.04        45.4          72.7        97.8
   ff_hot_wcs    0.154        0.11        41.7          105         93.2
   ss_cold_bcs   0.152        0.02        43.6          105         90.9
   ============  ===========  ==========  ============  ==========  ==========

The loop regulates at all four crossings. The decision bench, which runs at 1.14 V and 0 C, printed
0.316 V of forward bias at ff_hot_low and ff_hot_wcs, which is the lower clamp (13/18 of 1.14 V).
Loop runs at 0 C confirm it at 1.14 V, with either passive corner:

====================  =================================================  =========  ==========  ============  =========  ======
condition             options added to the command                       fbb_v (V)  x_error_mv  loop gain dB  unity kHz  pm_deg
====================  =================================================  =========  ==========  ============  =========  ======
ff, 1.14 V, 0 C, bcs  ``--corner ff_hot_low --at temp=0``                0.316      -1.97       -36.8         none       none
ff, 1.14 V, 0 C, wcs  ``--corner ff_hot_wcs --at temp=0 --at vdd=1.14``  0.317      -2.51       -45.1         none       none
ff, 1.26 V, 0 C, wcs  ``--corner ff_hot_wcs --at temp=0``                0.295      -0.23       39.8          79.8       81.5
====================  =================================================  =========  ==========  ============  =========  ======

Fast transistors at 0 C and 1.14 V put the loop on its clamp, with no unity crossing and so no
phase margin. This is the condition at which the decision row runs the ff_hot corner, and it lies
inside the specification's range. The forward-bias row (0.316 against 0.33 V) and the regulation
row (-1.97 against 5 mV) still pass there. The project row loop_margin_fast_cold runs the loop
bench at ff_hot with 0 C and 1.14 V in every whole run, and stands on the pending list.

.. table:: Start-up (BENCH loopstart, schematic)

   ============  ===========  =========  =========  ============  ==========
   corner        t_settle_us  t_taps_us  t_vmid_us  i_ladder_ua   i_ota_ua
   ============  ===========  =========  =========  ============  ==========
   limit         20 max,      10 max     --         1.5 tt only   1.2 tt only
                 locked
   ff_hot_low    5.10         2.52       1.71       2.07          1.61
   ss_cold_high  2.91         1.82       4.14       1.11          0.86
   ff_hot_wcs    9.88         5.83       3.41       1.39          1.14
   ss_cold_bcs   6.24         3.76       2.07       1.67          1.22
   ============  ===========  =========  =========  ============  ==========

Start-up is slowest at ff_hot_wcs, where the wcs rhigh and cap_cmim give the ladder and the OTA
their longest time constants, but stays within both rows. The supply currents exceed the typical
budgets at the low-ohmic bcs corners, as they do at ff_hot.

.. table:: Well current at 85 C (BENCH well, schematic)

   ============  ==========  =========  =======
   corner        i_well_na   fbb_v (V)  decided
   ============  ==========  =========  =======
   limit         100 max,    --         7
                 locked
   ff_hot_low    1.88        0.197      7
   ss_cold_high  0.077       0.040      7
   ff_hot_wcs    0.79        0.154      7
   ss_cold_bcs   0.10        0.085      7
   ============  ==========  =========  =======

At ss_cold_high the well bench runs slow transistors at 1.26 V and 85 C, and the loop settles at
0.040 V of forward bias, 20 mV from the lower limit of the forward-bias row.

.. table:: Decision time at 1.14 V and 0 C (BENCH decision, schematic)

   ============  ===================  ===================
   corner        t_decide_ns, 0.45 V  t_decide_ns, 0.75 V
   ============  ===================  ===================
   limit         5 max, locked        5 max, locked
   ff_hot_low    2.48                 1.93
   ss_cold_high  4.44                 3.39
   ff_hot_wcs    2.48                 1.93
   ss_cold_bcs   4.44                 3.40
   ============  ===================  ===================

On commit 28e122a both ss_cold_bcs runs had stopped with 'timestep too small'. With the decision
bench's present 5 ns step they finish (the rerun above). The passives barely move the decision,
which takes the same times to 0.01 ns at ff with bcs and wcs and at ss with both.

.. table:: Systematic offset at 0.6 V (BENCH offset, schematic)

   ============  =================  =========================================
   corner        max_abs_offset_mv  offsets of latches 0 to 6 (mV)
   ============  =================  =========================================
   limit         30 max, locked     --
   ff_hot_low    5.5                4.5, 5.5, 3.5, 1.5, -1.5, -3.5, -4.5
   ss_cold_high  32.5 (missed;      -32.5, -20.5, -10.5, -5.5, 5.5, 10.5, 21.5
                 26.5 in rerun)
   ff_hot_wcs    17.5               -17.5, -11.5, -7.5, -2.5, 3.5, 8.5, 12.5
   ss_cold_bcs   10.5               10.5, 10.5, 8.5, 4.5, -2.5, -5.5, -10.5
   ============  =================  =========================================

In the run on commit 28e122a the offset row was missed at ss_cold_high, by latch 0. The offsets grow with the tap difference and
change sign with the supply. At 1.26 V each threshold lies beyond its tap difference (10 to 16 % at
ss_cold_high, 7 to 10 % at ff_hot_wcs), and at 1.14 V inside it (2 to 5 % at ff_hot_low, 5 to 15 %
at ss_cold_bcs). The search resolves a threshold to 1 mV. The bench holds the inputs at 0.6 V while
the taps centre on VDD / 2 (0.63 V at 1.26 V and 0.57 V at 1.14 V), so the latch's common-mode
dependence is the likely cause. One run with the inputs at the taps' centre supports that::

    signoff sim crossings/crossings.toml offset --corner ss_cold_high --at vcm=0.63 --samples 0 -j 1 --out build/crossings/offset_cm

It stopped with 'timestep too small' (node "en") at 44.1 us, at a strobe's rising edge, so it gave
no figure. The records that latches 0 to 4 completed before the stop, read with the project's
threshold reader (``tap_threshold`` in nikread.comparator), give -10.5, -5.5, -2.5, 1.5 and 0.5 mV,
against -32.5, -20.5, -10.5, -5.5 and 5.5 mV at 0.6 V.

The project row offset_slow_high_supply now runs this case in every whole run (ss_cold with 1.26 V
and 0.6 V of common mode, 30 mV). Its run on commit 2f24b3d gives 26.5 mV, which meets it::

    signoff sim signoff/nikread.toml offset --corner ss_cold --samples 0 --at vcm=0.6 --at vdd=1.26

The offsets of latches 0 to 6 there are -26.5, -20.5, -10.5, -5.5, 5.5, 10.5 and 21.5 mV, so only
latch 0 moved. The offset bench has since been changed to leave its first strobe unread, and
latch 0 is searched first; whether that explains the change was not checked.

.. table:: Whole circuit, 24 patterns (BENCH column, schematic)

   ============  ===========  ==================  ===========  =======  =================
   corner        code_errors  max_code_error_lsb  power_uw     kick_mv  LP at (16, 0) (V)
   ============  ===========  ==================  ===========  =======  =================
   limit         0 tt only,   1 max, locked       12 tt only,  --       --
                 locked                           locked
   ff_hot_low    3            1                   9.00         2.64     1.248
   ss_cold_high  5            1                   6.71         9.34     1.410
   ff_hot_wcs    3            1                   9.86         3.29     1.390
   ss_cold_bcs   9            1                   6.14         9.60     1.269
   ============  ===========  ==================  ===========  =======  =================

These figures come from the rerun on commit 2f24b3d with the column bench's clock-edge aid
(Results, above). Every run finishes and every code is within 1 LSB, which meets the whole_corners
limit for a run without mismatch. The exact-code row holds at tt only, but the wrong codes show
where the margin is thin. Every wrong code lies one step toward zero, at 2 to 5 active cells:
(3, 0), (0, 3) and (0, 4) at the two ff crossings, (2, 0) and (0, 2) as well at ss_cold_high, and
(3, 1), (1, 3), (4, 1) and (1, 4) as well at ss_cold_bcs. These patterns hold the lines' common
mode at 0.46 to 0.56 V. In the earlier run on commit 28e122a, the same line difference was coded
correctly at a higher common mode: at ss_cold_high (3, 1) gave +2 from 136 mV at 0.555 V, while
(2, 0) gave +1 from 136 mV at 0.514 V. The thresholds therefore move out as the common mode
falls, which is the latches' common-mode dependence that cm_shift_outer holds for the outer
taps. The code of each pattern is printed in each run's post.log.

At ss_cold_high sixteen cells at +1 lift LP to 1.410 V, 12 % above the 1.26 V supply, against about
5 % at tt. The run codes that pattern correctly. The stress on the refresh switch and the latch
inputs at that voltage was not checked.

Before the aid, the runs at the two passive crossings stopped with 'timestep too small', at
9.000 us (ss_cold_bcs) and 23.5 us (ff_hot_wcs), at the same instants as the locked ss_cold and
ff_hot runs of that time, so the passives did not cause either stop.
