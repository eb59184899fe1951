nikread datasheet
=================

nikread reads out one column of a charge-domain compute-in-memory macro on IHP SG13G2. It
turns the column's differential voltage into the clipped column sum (-4 to +3) as a 3-bit
two's-complement code at 1 MS/s. Seven four-input rail-to-rail dynamic latches compare the
column lines against an rhigh ladder, and a replica half-latch with a two-stage Miller OTA
biases the shared n-well of their PMOS quads.

Every figure below is from the schematic (sg13_lv devices, estimated wire loads and junction
areas, no layout), from ``signoff run signoff/nikread.toml`` on commit 3506d60 unless a line
says otherwise. That commit holds the same circuits and benches as commit 9ad33f6, apart from
the decision bench. Where a row is not met, the table says so.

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
patterns of 24 with a wrong code                    0                --               0
largest code error, five corners, 5 mismatch        --               1 LSB where the  1 LSB
samples each                                                         run finished;
                                                                     8 of 25 runs
                                                                     stopped (open)
unit of sum at 0.6 V common mode                    63.7 mV          --               --
line common mode, 0 and 16 active cells             0.450, 0.767 V   --               --
power, mean of the 24 patterns                      8.13 uW          --               12 uW
==================================================  ===============  ===============  =======

Comparator
----------

==================================================  ===============  ===============  =======
characteristic                                      typical (tt)     worst corner     limit
==================================================  ===============  ===============  =======
systematic offset, 0.6 V, worst tap, loop closed    8.5 mV           21.5 mV sf_hot   30 mV
offset sigma, mid tap, 30 samples                   10.2 mV          10.49 mV ff_hot  10 mV
                                                                     (missed)
outer-tap shift, 0.45 to 0.75 V                     136 mV (missed)  not measured     25 mV
decision time, 10 mV, 1.14 V, 0 C                   2.34 ns          4.44 ns ss_cold  5 ns
                                                    (0.75 V)         (0.45 V); 3 of
                                                                     10 runs stopped
==================================================  ===============  ===============  =======

The decision times come from ``signoff sim signoff/nikread.toml decision --corner C --samples 0
--at vcm=V`` at each corner and common mode on commit 9ad33f6.

Body-control loop
-----------------

==================================================  ===============  ===============  =======
characteristic                                      typical (tt)     worst corner     limit
==================================================  ===============  ===============  =======
settled forward bias of NW                          0.22 V           on the clamp at  0.02 to
                                                                     fs_cold, sf_hot  0.33 V
phase margin                                        88.4 deg         none at fs_cold  50 deg
                                                                     and sf_hot
n-well settled after EN                             7.8 us           10.9 us fs_cold  20 us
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
replica            1.3 uA                replica_sweep bench at 0 V of forward bias
sequencer          0.74 uW               seq bench
one cell           0.18 uW at full       colgain bench
                   activity
whole read-out     8.13 uW               column bench, mean of the 24 patterns
=================  ====================  ================================================
