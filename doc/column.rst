Compute column and sequencer
============================

Compute cell
------------

Each cell (design/cimcell.sp) holds four cap_cmim plate sections, alpha and beta on each line,
with the top plates on LP and LN and the bottom plates driven by the cell's own gates. Two
three-input NAND gates give beta_N = !(A.W.DRV) and beta_P = !(A.!W.DRV), and an inverter on each
gives alpha_P and alpha_N, so an active cell lifts alpha on its weight's line and drops beta on
the other when DRV rises. Every device is at minimum size, 0.15/0.13 um. A plate settles in a
few nanoseconds against the 125 ns between DRV and STB, and wider devices only add switched
charge.

================  ======================  ============
section           cap_cmim                capacitance
================  ======================  ============
alpha             8.76 x 8.76 um          117 fF
beta              4.44 x 4.44 um          30.3 fF
================  ======================  ============

The model's cap_cmim has no bottom-plate parasitic, so each bottom plate carries a cparasitic
estimate (3.3 fF on alpha, 1.3 fF on beta) for the Metal5 plate and its driver wire. It costs
driver power only, because the top plates face the lines.

Column and line budget
----------------------

The column (design/cimcol.sp) repeats the cell sixteen times and refreshes LP and LN to VPRE
through transmission gates while PRE is high (0.3/0.13 um NMOS and PMOS, PRE inverted inside).
The NMOS carries the refresh at 0.45 V, where the PMOS is close to its threshold. With 16 cells
at +1, LP reaches 1.26 V at 1.2 V (5 % above VDD), and the PMOS of the off switch then sees
60 mV of source-gate voltage and a 60 mV forward junction, both negligible over one conversion.

The unit of sum is 1.26 alpha VDD / Ctot, so alpha is sized from the load on each line that the
cells do not make. The first sizing assumed 30 fF for each latch input, which gave a 250 fF line
load. In the whole circuit the lines carry 0.41 pF beside the cells just before the strobe
(unit of sum 58.5 mV with alpha at 71.5 fF, column bench at tt, schematic), because the latch
inputs load each line with about 40 fF and more while the tails switch. alpha was scaled for
that load.

=============================================  =========
line load                                      fF
=============================================  =========
beside the cells, measured (see above)         406
cells, 16 x (117 + 30.3)                       2357
Ctot                                           2763
=============================================  =========

As built, alpha / Ctot = 0.0423 and beta / alpha = 0.26, so the cells are 85 % of Ctot and Ctot
is well above the 1 pF floor. The column bench at tt then gives 63.7 mV a unit at 0.6 V of
common mode and 66.7 mV at 0.73 V, and the lines move from 0.450 V (no active cell) to
0.767 V (16 active cells). The larger plates cost power: one cell draws 0.18 uW at full
activity (colgain bench, tt, schematic) against its 0.12 uW share of the budget. The colgain
tables below were made with the first sizing (alpha 71.5 fF) and a 30 fF capacitor for each
latch input, before the bench was loaded by the core.

Sequencer
---------

The sequencer (design/seq.sp) is four kit standard cells and three flip-flops, instanced by
hand. Two sg13g2_dfrbp_1 form the Johnson counter on the rising CLK edge, and a third, clocked
by an sg13g2_inv_1 on CLK, retimes Q0 on the falling edge into DRV. PRE is a NOR2 of the counter
bits, STB an AND2 of both (the double-strength and2_2, because it drives seven latches) and CAP
an AND2 of Q1 and !Q0. Only one counter bit changes at each state, so no decode can glitch, and
no phase is gated by CLK itself. EN drives every flip-flop's RESET_B, so EN low holds S0 (PRE
high, STB and DRV low). EN is released without synchronization. Every state of a two-bit
Johnson counter lies on its cycle, so a release close to a CLK edge can shorten only the first
conversion, which falls within the settling time after enable.

========  ==================================  ==================
signal    high during                         made by
========  ==================================  ==================
PRE       S0                                  nor2_1 (Q1, Q0)
DRV       middle of S1 to middle of S3        dfrbp_1 on falling CLK
STB       S2                                  and2_2 (Q1, Q0)
CAP       S3                                  and2_1 (Q1, !Q0)
========  ==================================  ==================

The standard cells reach the simulation through signoff itself: for the ihp-sg13g2 kit it
copies the subcircuits that seq instantiates from the kit's sg13g2_stdcell.spice into the run's
cells.spice, so the configuration needs no [spice] include. You can see them in
build/signoff/.../seq/<corner>/cells.spice after any run.

Testbenches
-----------

benches/seq.sp runs the sequencer at 4 MHz with the column as load (16 active cells at
alternating weights, so both lines move), 210 fF of latch input on each line and 91 fF on STB for
seven latch strobe inputs and wire (an estimate). Clock and EN come through 200 ohm and 1 kohm.
The post script nikread/phases.py reads the waveforms and prints the phase figures for every
whole conversion (PRE rise to PRE rise): the DRV edge count of the worst conversion, the
conversions with a phase missing, doubled or out of order, the four non-overlap gaps, and the
largest movement of LP or LN from 1 ns before to 5 ns after STB rises.

benches/colgain.sp runs the column with PRE and DRV from bench sources through 2 kohm, VPRE
from a 200 kohm source decoupled by 3.75 pF of cap_cmim (a ladder tap), and 210 fF of plain
capacitance on each line for the latches. Plain capacitors are used there because gate
capacitance does not follow the MIM corner. Six conversions give (p, m) = (0, 0), (4, 4),
(8, 0), (8, 8), (16, 0) and (0, 16). The unit of sum comes from (8, 0) against (4, 4), and its
error is taken against the ladder's step 2 VDD / 37.5. Cell power is the worse of the (8, 8) and
(16, 0) conversions divided by 16. The (8, 8) pattern costs more, because its lines move less
under the lifted plates.

Results
-------

Every figure below is from the schematic (no layout), one run with no mismatch samples, made by
``signoff sim signoff/nikread.toml BENCH --corner CORNER --samples 0`` from the project root.

.. table:: Sequencer (benches/seq.sp)

   ========  =========  ============  ==========  ==========  =============  ========
   corner    drv_edges  phase_errors  gap_min_ns  gap_max_ns  plate_step_mv  power_uw
   ========  =========  ============  ==========  ==========  =============  ========
   tt        2          0             124.9       125.1       0.0035         0.738
   ss_cold   2          0             124.9       125.2       0.0025         0.656
   ff_hot    2          0             124.9       125.1       0.0047         1.040
   fs_cold   2          0             124.9       125.1       0.0028         0.654
   sf_hot    2          0             124.9       125.1       0.0044         0.893
   ========  =========  ============  ==========  ==========  =============  ========

.. table:: Column law (benches/colgain.sp)

   ========  =======  ==============  =======  =======  ========  ========  =============
   corner    unit_mv  gain_error_pct  cm_0_v   cm_8_v   cm_16_v   lp_max_v  cell_power_uw
   ========  =======  ==============  =======  =======  ========  ========  =============
   tt        63.82    -0.28           0.450    0.600    0.751     1.261     0.113
   ss_cold   61.31    +0.83           0.427    0.572    0.717     1.207     0.112
   ff_hot    66.12    -1.60           0.472    0.628    0.784     1.312     0.117
   fs_cold   60.63    -0.28           0.427    0.570    0.713     1.198     0.102
   sf_hot    67.01    -0.28           0.472    0.630    0.788     1.324     0.125
   ========  =======  ==============  =======  =======  ========  ========  =============

One run of each bench takes 28 to 37 s (seq) and 38 to 43 s (colgain) of CPU time on one
thread.

At ss_cold and ff_hot the capacitor corner moves the cells and the wiring (cap_cmim and
cparasitic) but not the latch estimate, which gives the spread of the unit of sum. At fs_cold
and sf_hot the capacitors are typical, so only the supply scaling shows.

Fast and hot at low supply (``--corner ff_hot --at vdd=1.14``, schematic) was run once
outside CI. The sequencer keeps its phases (two DRV edges, no phase error, gaps 124.9 to
125.1 ns, plate step 0.0045 mV) and draws 0.81 uW, more than at tt although the supply is lower,
because the flip-flops leak at 85 C. The column gives 59.83 mV a unit (-1.60 %), common mode
0.427 to 0.709 V, and 0.096 uW a cell.

The sequencer's power is held to 0.8 uW and the cell's to 0.12 uW at the typical corner only,
where the budget is set. At 1.26 V both exceed their typical budgets (sequencer 1.04 uW at
ff_hot and 0.89 uW at sf_hot, cell 0.125 uW at sf_hot), because switched power goes with the
square of the supply.
