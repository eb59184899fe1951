nikread datasheet
=================

nikread reads out one column of a charge-domain compute-in-memory macro on IHP SG13G2. It
turns the column's differential voltage into the clipped column sum (-4 to +3) as a 3-bit
two's-complement code at 1 MS/s. Seven four-input rail-to-rail dynamic latches compare the
column lines against an rhigh ladder, and a replica half-latch with a two-stage Miller OTA
biases the shared n-well of their PMOS quads.

Every figure below comes from the whole run on commit 17678bc (``make test`` under
``../shared/tools/ci-clean``, ``signoff run`` on signoff/core.toml and signoff/nikread.toml)
unless a line says otherwise. The whole run on commit 8b7383e gave the same figure for every
row the two runs share. Figures marked "extracted" come from the drawn core's extracted
netlist (core.toml) on the compact floorplan, where the run on 8b7383e gave the same decision
times as the run on commit ba6af0f that they name.
All others come from the schematic (sg13_lv devices, junction areas, no wire loads inside the
core), because nikread.toml still judges the comparator and whole-circuit rows on the latch
and replica schematics. Where a row is not met, the table says so, and Rows not met lists each
with its best figure.

Operating conditions
--------------------

==========================  =====================  ======
parameter                   range                  unit
==========================  =====================  ======
supply VDD                  1.14 to 1.26           V
temperature                 0 to 85                C
clock CLK                   4 (four periods a      MHz
                            conversion)
conversion rate             1                      MS/s
column common mode          0.45 to 0.75 at 1.2 V  V
==========================  =====================  ======

Function
--------

The column law gives 64 mV of LP - LN for each unit of column sum at 1.2 V, in proportion to
the supply, and thresholds lie at half-integer sums. The encoder corrects single bubbles
(majority of each latch output and its neighbours) and loads the code at the clock edge that
ends each conversion.

==================================================  ===============  ===============  =======
characteristic                                      typical (tt)     worst corner     limit
==================================================  ===============  ===============  =======
patterns of 24 with a wrong code, schematic core    5 (missed),      --               0
                                                    all at 2 to 4
                                                    active cells
largest code error, five corners, 5 mismatch        1 LSB            1 LSB, every     1 LSB
samples each, schematic core                                         corner
unit of sum at 0.6 V common mode                    66.5 mV          +11.6 % ss_cold  +-3.5 %
                                                                     (missed)
line common mode, 0 and 16 active cells             0.450, 0.769 V   --               --
power, mean of the 24 patterns                      7.33 uW          --               12 uW
==================================================  ===============  ===============  =======

The code figures above are the schematic core's. The 24 patterns hold every code at the lowest
density where it occurs. The first-cut latch reads (2, 0), (0, 2), (3, 0), (0, 3) and (0, 4)
one code nearer zero, because its thresholds spread outwards at a low common mode.
``make run`` prints each code against its ideal code.

With the drawn core, the whole circuit reads positive sums one code low at tt and misses 1 LSB
with mismatch at the slow, cold corners, because every latch's threshold on it moves towards
positive inputs (Layout).

Comparator
----------

==================================================  ===============  ===============  =======
characteristic                                      typical (tt)     worst corner     limit
==================================================  ===============  ===============  =======
systematic offset, 0.6 V, worst tap, loop closed,   8.5 mV           22.5 mV sf_hot   30 mV
schematic core
offset sigma, mid tap, 30 samples, whole core       11.8 mV          12.4 mV fs_cold  10 mV
                                                    (missed)         (missed)
outer-tap shift, 0.45 to 0.75 V                     154 mV           202 mV sf_hot    25 mV
                                                    (missed)         (missed)
decision time, 10 mV, 1.14 V, 0 C, schematic        2.34 ns          4.45 ns ss_cold  5 ns
                                                    (0.75 V)         (0.45 V)
decision time, 10 mV, 1.14 V, 0 C, extracted        5.50 ns          10.25 ns         5 ns
                                                    (0.75 V,         ss_cold
                                                    missed)          (missed)
==================================================  ===============  ===============  =======

The systematic offset above is the schematic core's. The drawn core fails the 30 mV row,
because every latch's threshold on it moves towards positive inputs (Layout).

The sigma figures are the sample standard deviations of the 30 runs at each corner. The
extracted decision times come from ``signoff run signoff/core.toml -j 2`` on the compact
floorplan (commit ba6af0f), which gives a figure at all ten points, 4.40 ns at ff_hot and 0.75 V
the only one within 5 ns.

Body-control loop
-----------------

==================================================  ===============  ===============  =======
characteristic                                      typical (tt)     worst corner     limit
==================================================  ===============  ===============  =======
settled forward bias of NW                          0.22 V           on the clamp at  0.02 to
                                                                     fs_cold, sf_hot  0.33 V
phase margin                                        89.2 deg         none at fs_cold  50 deg
                                                                     and sf_hot
n-well settled after EN                             7.9 us           10.7 us fs_cold  20 us
well current at 85 C, latches decided               0.51 nA          12.2 nA fs_cold  100 nA
==================================================  ===============  ===============  =======

The loop's typical figures come from the loop and loopstart benches at tt (doc/loop.rst).

Power budget
------------

=================  ====================  ================================================
block              figure at tt, 1.2 V   source
=================  ====================  ================================================
ladder             1.40 uA (1.68 uW)     loopstart bench
OTA                1.06 uA (1.27 uW)     loopstart bench
replica            1.3 uA                replica alone at 0 V of forward bias (earlier run)
sequencer          0.74 uW               seq bench
one cell           0.18 uW at full       colgain bench
                   activity
whole read-out     7.33 uW               column bench, mean of the 24 patterns
=================  ====================  ================================================

Threshold model
---------------

nikread.model describes each latch's threshold as V_th,j(VCM) = g(VCM)·(T_j − T_(7−j)) +
V_os,j, with g(VCM) = 1 + a1·(VCM − 0.6) + a2·(VCM − 0.6)² fitted to the outer latches at 0.45,
0.6 and 0.75 V and V_os,j taken at 0.6 V. The line voltage is u·s with u = k_u·VDD, and the
common mode is VPRE + k_cm·VDD·n for n active cells. The model bench (``python3 -m
nikread.model_bench``, the command bench ``model``) simulates the blocks at each corner: the
seven latches bisected side by side at five common modes with the loop closed, ten mismatch
draws each of latches 0, 3 and 6, the noise of latch 3 balanced with STB high, and the first
four conversions of the column-law circuit. It fits the model on 0.45, 0.6 and 0.75 V and
compares it with the transistors at 0.525 and 0.675 V.

The figures below come from the model bench in the whole run on commit 17678bc, schematic. The
whole run on commit 42eb8be, whose model folder made the long records below, gave the same fit at
every corner to the last digit, as did a run of the bench alone on commit 7bdfd22.

========================================  ======  =======  ======  =======  ======  =======
figure                                    tt      ss_cold  ff_hot  fs_cold  sf_hot  limit
========================================  ======  =======  ======  =======  ======  =======
largest model error, 0.525 and 0.675 V    7.8     7.8      4.6     4.0      8.6     20 mV
common-mode step k_cm                     0.0167  0.0176   0.0161  0.0174   0.0163  0.0118
                                                                                    to
                                                                                    0.0196
σ of latch 0, 3, 6 (10 draws), mV         7.4,    10.3,    7.3,    10.9,    5.8,    --
                                          10.1,   10.8,    8.8,    10.5,    8.8,
                                          11.9    15.3     10.5    14.3     10.0
input noise σ_n (estimate), mV            3.1     3.2      3.2     2.7      3.5     --
========================================  ======  =======  ======  =======  ======  =======

The noise figure integrates the input-referred spectrum of the balanced latch from 1 kHz to
100 GHz, so it is an upper estimate. The planted fault cell_drop_plate_size (the drop plate
sections drawn at the lift sections' size) flattens the column's common mode and takes k_cm out
of its row.

Error budget
------------

The model's budget at the outer tap, in mV referred to the input, from the same run
(``make model-records`` on that run's folder, which writes doc/model_records.rst
with the code table over 300 draws and the thresholds in 10 mV steps of common mode):

=========================  =====  =======  ======  =======  ======
source                        tt  ss_cold  ff_hot  fs_cold  sf_hot
=========================  =====  =======  ======  =======  ======
systematic offset            1.5     18.5    10.5     10.5    15.5
common-mode shift          139.1    175.6   102.7    107.3   155.4
column gain                  8.6     24.7     2.9     22.6     0.9
kick                         4.2      3.2     4.7      4.4     4.1
noise (3 sigma)              9.3      9.7     9.6      8.2    10.5
mismatch (3.6 sigma)        43.0     55.1    37.8     51.6    36.0
total                      197.4    277.9   159.9    197.0   213.4
=========================  =====  =======  ======  =======  ======

Every corner passes 96 mV, and at every corner the common-mode shift of the first-cut latch is
the largest source. The budget counts that shift over the whole 0.45 to 0.75 V, while the outer
thresholds are reached only from about 0.5 V, where three or more cells are active. The model's
code table over 300 draws a corner reads every pattern within 1 LSB at every corner, and exact
codes in 122 draws of 300 at fs_cold and none at the other corners, because the low-density
patterns read one code nearer zero, as on the transistors.

Layout
------

The comparator core (seven latches and the replica) is drawn by layout/core.py: eight slices of
16 um in a row, 128 by 94.6 um, with one NW strip for the quads and PMOS pairs and three VDD
wells for the PMOS whose body is VDD. The two cross-coupled pairs face each other across the NW
strip's lower edge, so the latch outputs run only between them. It passes the kit's DRC deck
and LVS in core.toml, and the project's own LU.b and wide-metal rule script finds no violation
(worst N+ area 14.1 um from a tie). doc/layout.rst describes the floorplan.

The wiring between each output and the other side's quad drains is unequal in every slice
(doc/layout.rst, Wiring per net, extracted), so every latch's threshold moves towards positive
inputs.

.. image:: core_layout.png
   :width: 100%

Rows not met
------------

These rows stand on the project's pending list with their best figures, the two drawn-core
rows under core_in_nikread. A row marked out of reach stays printed as unmet at the corners
named, after three recorded attempts.

========================  ==============================================  ==========================
row                       best figure (worst corner)                      limit
========================  ==============================================  ==========================
whole_typ                 5 patterns at tt, all at 2 to 4 active cells    0
cm_shift_outer            107 mV fs_cold to 202 mV sf_hot                 25 mV
offset_sigma              11.1 mV sf_hot to 12.4 mV fs_cold               10 mV
loop_phase_margin         89.2 deg at tt, none at fs_cold and sf_hot      50 deg, out of reach at
                                                                          fs_cold and sf_hot
loop_regulation           -52.3 mV fs_cold, +47.3 mV sf_hot               +-5 mV
column_gain               +11.6 % ss_cold, +10.6 % fs_cold, +3.9 % tt     +-3.5 %
cell_power                0.179 uW a cell at tt                           0.12 uW
loop_margin_fast_cold     none, ff at 0 C and 1.14 V on the clamp         50 deg
                          (signoff sim, commit 2f1ea84)
decision_time, extracted  4.40 ns ff_hot to 10.25 ns ss_cold              5 ns
                          (signoff run on core.toml, commit ba6af0f)
offset_systematic,        fails, every threshold moves towards positive   30 mV
drawn core                inputs (22.5 mV sf_hot on the schematic core)
whole_corners,            fails, over 1 LSB with mismatch at the slow,    1 LSB
drawn core                cold corners (1 LSB on the schematic core)
========================  ==============================================  ==========================

The comparator and whole-circuit rows of nikread.toml are judged on the schematic latch and
replica. Switching them to the extracted core is itself on the pending list, because on its
extracted netlist the core misses the decision time, the systematic offset and whole_corners,
and 26 column runs on it would take the whole run past its time limit.

Plots
-----

The plots are generated by tools/plots.py from the run folders of one run, and each names its
run and netlist in its bottom line. ``make plots`` reads build/signoff/nikread, which
``signoff run signoff/nikread.toml`` leaves, and writes the PNGs into doc/. You can point it at
another run with ``PLOTS_RUN=FOLDER PLOTS_NAME="COMMAND"`` and make one plot with
``ONLY=NAME`` (loop, startup, codes or thresholds). A missing folder or file stops the plot
with its name. The core's layout picture above comes from layout/plot.py instead.

The four plots below come from the whole run on commit 17678bc (``make test`` under
``../shared/tools/ci-clean``), on the schematic, with its run folder copied to
build/signoff/nikread::

    make plots PLOTS_NAME="signoff run signoff/nikread.toml (make test under ../shared/tools/ci-clean), commit 17678bc"

.. image:: loop_gain.png

The loop bench of that run gives the loop gain T, broken at NW, at the five corners, and fs_cold
and sf_hot show no unity crossing because the loop rests on its clamp there.

.. image:: startup.png

The loopstart bench of that run gives the taps and NW after EN at tt and at fs_cold, the corner
whose NW settles last.

.. image:: codes.png

The column bench of that run gives the code of each of the 24 patterns at tt against its ideal
clipped sum.

.. image:: thresholds.png

The model bench of that run gives the thresholds of the seven latches against the input common
mode, the model's lines through the transistor points.
