Design notes
============

Each entry is a failure met while designing, with its cause and the fix. Figures are
schematic unless an entry says otherwise. Where a cause was not found, the entry says so.

Compute column and sequencer
----------------------------

Title line of an included parent
   The column's title line was read as an element when a bench included design/cimcol.sp,
   because ngspice takes no title from an included file, and "Sixteen-cell ..." became a switch
   with no model. The parent's title line is a comment line.

Supply inside the control block
   ``{vdd}`` is not substituted inside .control, so the sequencer power read as an invalid
   expression. The benches take the supply from the supply node (``v(vdds)``, ``v(vddc)``).

Latch load that followed the MIM corner
   The first colgain deck modelled the latch inputs with cparasitic, which scales with the
   capacitor corner like cap_cmim, so the unit of sum showed no process spread (-0.25 % to
   -0.30 % at every corner). Gate capacitance does not follow the MIM corner, so the estimate is
   now a plain bench capacitor, and the spread is -1.6 % to +0.8 %.

Plate step in microvolts
   signoff flagged plate_step_mv (about 0.003 mV in a clean run) as a figure that seems to lack
   its unit's prefix. The value is right, so the bench lists it in as_printed.

Cell power depends on the pattern
   The first estimate, (alpha + beta) VDD squared at 1 MHz, gave 0.13 uW a cell, and the
   (16, 0) conversion measured only 0.062 uW because the line rises under the lifted plates.
   The (8, 8) conversion, whose lines move less, measures 0.113 uW at tt, so the cell figure is
   the worse of the two.

Comparator, first cut
---------------------

SR stage read the parked outputs through gate-driven stacks
   Both stacks conducted at the strobe because the outputs park near 1 V, so the keeper flipped
   before the latch resolved. Sense devices with their source on the opposite output stayed off
   at the park level, but the stack on the side already low then pulled its output down and left
   a memory of the last decision, and the keeper held the other output at 0.3 V against the weak
   latch. The fix is a pair of sense inverters powered only while STB is high.

Outputs park near 1 V, not mid-supply
   When the tails open, the PMOS side's internal nodes (five times wider than the NMOS side) share
   their charge with the shorted outputs, which settle at 0.88 V and drift to 1.0 V during reset.
   Halving the PMOS tail width only moved this by 0.05 V. The decision then starts with the NMOS
   pair on and the PMOS pair nearly off, which weights the NMOS quad and adds to the common-mode
   shift. This stays open.

Threshold bench with one transient per strobe
   Rerunning the operating point and a 1 us transient for every strobe took about 40 s a strobe.
   The benches now run one transient and pause in each reset phase (stop, alter, resume).

Decision bench search bracket
   The first decision bench searched each latch's threshold in a fixed 256 mV bracket about its
   tap difference. At ss_cold and 0.45 V latch 0's threshold lay outside it, so its overdrive
   did not change Q and the run printed no figure. The bench now moves the bracket out by
   128 mV until its ends disagree, then bisects to 2 mV, and gives 4.44 ns there
   (``signoff sim signoff/nikread.toml decision --corner ss_cold --samples 0 --at vcm=0.45``,
   schematic, first-cut latch).

Comparator, second cut
----------------------

These entries belong to the second cut described in the comparator document, which is not in
the released core.

First strobe after the operating point
   With the series switches open at the operating point, the outputs start at an arbitrary
   level and the first strobe gave a wrong decision, which broke the cmshift record (two
   changes of decision). The benches leave the first strobe unread.

Operating point with floating outputs
   The decision bench at ss_cold and 0.45 V failed its operating point (gmin and source
   stepping both failed). A ``.nodeset`` of every latch's outputs and cross-coupled source
   nodes fixed it.

Series switches in the replica
   An always-on copy of the series switches in the replica made the offset and cmshift benches
   stop with 'timestep too small' (reported at node en) at a strobe edge after 30 to 50
   conversions, at tt, ss_cold and ff_hot. Slower strobe edges, an RC on EN, rshunt, minbreak,
   trap integration, maxord, trtol and chgtol either did not help or helped only one run.
   Without the switches in the replica every cmshift and offset run above completed. They are
   closed in evaluation and drop a few mV, so the replica leaves them out.

Decision bench at ss_cold and 0.45 V
   The same stop ('timestep too small' at 58 us, node en) still ended this run after the
   replica change. A 5 ns transient step or 0.2 ns strobe edges each let it finish (3.78 and
   3.82 ns), so the decision bench now uses 0.2 ns edges. The cause is not found, and the other
   comparator benches may still meet it.

Ladder and body-control loop
----------------------------

Cascoded input pair
  The first cut had no cascodes and gave a first-stage gain of 30. The long lv NMOS has an
  Early voltage near 1 V at 0.15 uA (gds 0.14 uS at L = 2 um), while the PMOS load's is over
  20 V. Cascodes on the pair, biased from the bias string, raised the OTA gain to about 300
  and the loop gain at tt from 21 dB to 39 dB with a development replica estimate.

Phase margin and the NW load
  With 4 pF on NW and a 150 kohm nulling resistor the margin was 56 degrees with a 1 pF load
  estimate. The second pole sits at (gm6 + 1 / Rout) / C_NW, so NW now carries 2 pF and the
  nulling resistor is 650 kohm, which puts the zero in the left half-plane.

Breaking the loop with an inductor
  An LC break (1 GH in series, 1 F injection) gave 79 degrees where Tian's method gave 72 with
  the same circuit, because the inductor hides the core's well load from the OTA's output.
  The bench uses injection only.

Tap switch charge and leakage
  The first precharge switches (4/0.13 um NMOS) put a 1 to 3 mV step on the taps as PRE fell,
  and with the precharge string floating after the pulse a leaking top switch at sf_hot lifted
  the string and pushed current into the taps. Taps then took 10.8 us at sf_hot. The switches
  are now 1/0.13 um transmission gates whose two halves cancel, PRE falls slowly, the
  precharge string stays on VSS, and the pulse is 4 us so that it covers the first microseconds
  of NW's start-up, during which the taps drifted by about 1 mV after the old 2 us pulse. The
  worst corner is now 8.8 us (sf_hot).

Whole circuit
-------------

Time step limited by TSTEP
   The first column run (``tran 0.5n 44.8u``) took every step at 0.5 ns, because ngspice uses
   TSTEP as the largest step when no TMAX is given, and was stopped after ten minutes. The bench
   now gives TMAX (``tran 1n 37u 0 10n``).

Encoder bridges halve the time step
   With XSPICE devices present (the encoder's d_cosim and its bridges) ngspice cuts TRTOL from 7
   to 1, which doubled the time points. The bench sets ``xtrtol=7``.

Timestep too small at clock edges
   With reltol 1e-3 (gear or trapezoidal) and 1 ns clock edges the run stopped with 'timestep
   too small' at clock edges, at 1 to 24 us and at different edges for each setting, with the
   encoder bridges and without them. The cause was not isolated. signoff's gear with reltol 1e-4,
   a 10 ns largest step and 0.3 ns clock edges through 200 ohm ran the whole 37 us at tt, so the
   bench uses those settings. A run then takes about 6 minutes of CPU.

Column gain 9 % low
   The cells were first sized for an assumed 30 fF a latch input. In the whole circuit the
   lines carried 0.41 pF beside the cells before the strobe, the unit of sum came out at
   58.5 mV, and (2, 6) read -3 with 8 mV of margin. alpha was raised from 71.5 to 117 fF (beta
   from 18.6 to 30.3 fF), which gives 63.7 to 66.7 mV a unit from 0.6 to 0.75 V of common mode
   and every code exact at tt. The cell then draws 0.18 uW at full activity, over its
   0.12 uW share of the power budget, while the whole read-out draws 8.1 uW.

Column-law bench loaded by a capacitor
   The column-law bench first loaded each line with seven assumed 30 fF capacitors and could not
   see the error above. It now loads the lines with the core itself, in reset.

Runs that give no figure
------------------------

Search that missed its threshold
   cmshift at ff_hot and sf_hot ran every conversion and still gave no figure. At sf_hot latch
   0's threshold at 0.45 V lay at -411 mV, outside the fixed 256 mV bracket about its tap
   difference. At ff_hot the first strobe after the operating point decided the wrong way,
   because the outputs float in reset and start at an arbitrary level, so the record changed
   decision three times. The offset and cmshift benches now leave the first strobe unread and
   move the bracket out by 256 mV while both its ends give one decision, up to three times.
   Each bench writes a transient that ended before its pause to stopped.txt and a bracket
   that never closed to missed.txt, and the post script names the one it found, so a run tells
   a simulator stop from a search miss. The decision bench prints the same distinction. With
   the first-cut latch cmshift then gives 142 mV at ff_hot and 202 mV at sf_hot
   (``signoff sim signoff/nikread.toml cmshift --corner ff_hot``, schematic).

Floating SR stack nodes
   In reset the node between each SR stack's data device and its strobe device has both
   devices off, and it sat at -0.17 V at ss_cold. Pulling it to VSS in reset did not remove
   the column stop at ss_cold (scratch run). The third-cut attempt E0, which holds these
   nodes, the sense-inverter headers and every node of the reset core, still stopped at
   ss_cold, so a floating node is not the cause (comparator document, section Third cut).

Stops at the first step of an edge
   The decision run at tt and 0.45 V stopped at 46.1 us, and cmshift at ss_cold stopped too,
   each at the first step of a strobe's rising edge. Clock edges of 0.5 ns, trapezoidal
   integration and maxord=2 did not help the column run at ss_cold, which stopped at
   9.000 us in each case. A smaller largest time step let every one of them finish. Once the
   threshold benches left their first strobe unread, cmshift at tt and offset at sf_hot
   stopped at other strobe edges (39.1 and 44.1 us) with a 5 ns step and finished with
   2.5 ns. The decision bench now runs with a 5 ns largest step and the offset and cmshift
   benches with 2.5 ns. This is a simulator setting, and the figures of runs that finished
   with both steps moved by at most 0.01 ns (decision 4.44 and 4.45 ns at ss_cold and
   0.45 V, 2.34 ns at tt and 0.75 V with both) and not at all for offset (8.5, 10.5, 18.5
   and 5.5 mV at tt, ss_cold, ff_hot and fs_cold) and cmshift (107, 142, 175 and 202 mV at
   fs_cold, ff_hot, ss_cold and sf_hot). The commands were ``signoff sim
   signoff/nikread.toml offset --corner tt,ss_cold,ff_hot,fs_cold,sf_hot --at vcm=0.6`` and
   the same for cmshift and decision, on the schematic.

   Sigma sample 14 at ss_cold stopped at a falling strobe edge with every largest step that
   was tried (10, 5, 4, 3, 2.5 and 2 ns, stopping at 0.1 to 7.35 us), and with trapezoidal
   integration or cshunt=1e-17. With rshunt=1e12 it ran through at the bench's own 10 ns step
   and gave 15.75 mV, as it did with reltol=1e-3. The sigma bench now carries rshunt=1e12 as
   a stated simulator aid. The other 31 samples at ss_cold and tt gave exactly the figures of
   the run without it (``signoff sim signoff/nikread.toml sigma --corner ss_cold,tt
   --samples 16``, schematic).

Whole circuit at ss_cold
   With the same 5 ns step a scratch copy of the column run at ss_cold (no mismatch) ran
   all 37 us for the first time: every code within 1 LSB, 8 of the 24 patterns one code
   nearer zero, all at 2 to 5 active cells, and 5.1 uW. It took 1.7 times the time points of
   the 10 ns run.

   Scratch copies of that run, stopped at 10 us, placed the stop more closely. The last
   accepted point is the clock edge at exactly 9.000 us, and every node there lies within its
   usual range. The run stopped at 9.000 us with a largest step of 7, 8, 9 or 10 ns, with
   reltol=1e-3, gmin=1e-11, cshunt=1e-17, trapezoidal integration, xtrtol=1, clock edges of
   1 ns, with breakpoints 0.2 to 4 ns after every clock edge (so that the step restarts small
   there), and with the encoder and its bridges taken out. With a largest step of 5 or 6 ns it
   ran through. The step before the edge, not the first step after it, decides whether the
   run stops, so the column bench now takes a largest step of 5 ns.

   ngspice's default reltol=1e-3 with the 5 ns step gave the same 24 codes at tt, 0.7 % less
   power and 0.6 times the time points, but in a sweep of the five corners with their five
   samples at least 11 of 30 runs stopped (``signoff sim signoff/nikread.toml column --corner
   tt,ss_cold,ff_hot,fs_cold,sf_hot --samples 5``, stopped after 15 minutes), so the bench keeps
   the configuration's 1e-4.

   In the whole run on commit 2eeb4a5 (``../shared/tools/ci-clean``, schematic) all five
   ss_cold samples ran through for the first time, 5.0 to 5.2 uW, every code within 1 LSB
   with 8 to 11 low-density patterns one code nearer zero. Five other samples stopped
   instead: ff_hot samples 1, 3 and 5 (30.5, 28.25 and 8.5 us), fs_cold sample 4 (28.25 us)
   and tt sample 4 (35.5 us). In scratch copies, ff_hot sample 5 ran through with a 10 ns step
   and rshunt=1e12, which stopped ss_cold sample 1 at 9 us again. Which setting avoids the
   NaN iterate varies from run to run, so no one setting was found for all 25. Running a
   stopped transient again with another step inside the deck works in ngspice, but the run
   would still give no figure, because signoff voids a run whose log holds an ngspice error,
   and 'Timestep too small' is one. whole_corners stayed pending with the stops listed until
   the aid below.

Short steps into every rising clock edge
   Since the step into the edge decides whether a run stops, the column bench now carries a
   source that drives nothing and whose corners put time points 2.5 and 1.4 ns before every
   rising clock edge, so that no long step ends on an edge. In scratch copies of the stopped
   runs (encoder and bridges taken out, which had not changed the stop at ss_cold above),
   ff_hot sample 5 with a 5 ns step and ss_cold sample 1 with a 10 ns step stopped at 8.500
   and 9.000 us without the aid and ran through those edges with it. With the aid and a 10 ns
   step all six runs ran the whole 37 us (ff_hot samples 1, 3 and 5, fs_cold sample 4, tt
   sample 4 and ss_cold sample 1), as did ff_hot sample 5 and tt sample 4 with 5 ns. They took
   23,600 to 24,400 time points with 10 ns and 27,100 to 27,300 with 5 ns, against 24,000 to
   24,700 for the bench with a 5 ns step alone, so the bench now takes 10 ns with the aid and
   costs what it did. Why a long step into an edge leads ngspice to a NaN iterate was not
   found.

   With the aid, all 30 column runs (``signoff sim signoff/nikread.toml column --corner
   tt,ss_cold,ff_hot,fs_cold,sf_hot --samples 5 -j 7``, commit 2f24b3d with the aid,
   schematic) ran through, and whole_corners is met: every code of the 25 mismatch runs lies
   within 1 LSB. The 20 runs that had finished with the 5 ns step alone (whole run on commit
   f45d2cc) gave the same 24 codes and code_errors, and power within 0.002 uW. 3 to 11
   patterns a run read one code nearer zero, nearly all at 1 to 5 active cells (R23) and in
   some mismatch runs one to three at 15 or 16 cells. The column at the four crossings runs
   through too (Crossings document).

Decision time on the drawn core
   The first extracted run had thresholds offset by 180 to 480 mV, and some latches never
   switched, because OA's riser ran beside STBD (9.2 fF against 0.3 fF on OB). Mirrored
   risers and tracks, output bands between the pairs and the cross-coupled order
   A B B A B A A B brought OA to 26 fF and the two sides within 2 to 5 %. The extracted core
   still decides in 6.8 to 13.3 ns against 5 ns (``signoff run signoff/core.toml``). With
   each extracted capacitor averaged with its twin on the other side the tt run took
   7.73 ns, and with those capacitors also halved 4.78 ns (scratch runs), so the wiring on
   the latch's inner nodes has to shrink several times. This stays open.

Compact core floorplan
   Moving bands alone barely shortened OA (26 to 24 fF), because each channel held a track
   for every net of both neighbouring bands and OA's riser still spanned 22 um. The two
   cross-coupled pairs now face each other across the NW edge and share one channel, with
   gate pads on its track rows. Shared nets (STBB, NA) running beside one output only put the
   two sides up to 3.9 % apart, so OA, OB, NA and NB have free track rows around them. The
   first compact slices broke LU.b (NMOS pair 20.1 to 26 um from a tie), LU.a (PMOS pair
   21 um from an NW tie), M2.d (short drops under the minimum area) and M2.b (drops of
   l = 0.13 um groups 0.07 um apart), fixed by a ptap row under the sense band, an NW tie row
   above the PMOS pair, drops lengthened into their channel, and strips and gates of such
   groups dropped on opposite sides. A replica band of another height made the wells overlap
   again and shorted NW to VDD in LVS, so every slice shares one set of pad sides. INP's
   riser stood farther from its quad than INN's (10 % apart) until every other latch swapped
   the two risers. With OA and OB at 17.5 fF the extracted core decides in 4.40 to 10.25 ns
   (``signoff run signoff/core.toml -j 2``, commit ba6af0f, extracted), every point with a
   figure, against 6.8 to 13.3 ns. In scratch runs at tt and 0.45 V with groups of extracted
   capacitors removed, 8.54 ns fell to 6.90 without DA, DB, HA and HB, to 6.43 without S, SB,
   Q and QB, and to 4.57 without every logic net. Q falls later than it rises in every
   latch, because only the 0.15/0.5 um keeper drives SB, so the SR stage's nets now limit the
   decision as much as the outputs. Sending the SR stacks' gates upward gave 9.89 ns at
   ss_cold but stopped the tt run at its operating point, and was reverted.

Drawn core in the whole circuit
   A scratch configuration that lists ``core`` with its layout in place of latch and replica
   ran the column bench at tt on the extracted core (``signoff sim build/scratch/xcol.toml
   column --corner tt --samples 0``, 10 ns step). It read 11 of the 24 codes wrong, 2 LSB at
   worst, against 5 wrong on the schematic, and drew 8.64 uW. The first drawn core put about
   250 fF on each column line, 108 fF of it between INP and INN, where the schematic estimated
   26 fF, so the unit of sum falls. The run took about 13 minutes against 6.8 on the
   schematic. With the 5 ns step that the column bench now needs, 26 such runs would take the
   whole run past its 60 minutes, so nikread.toml keeps the schematic latch and replica until a
   compact floorplan shortens the lines and the latch's inner nodes.

Offset of the drawn core
   With the drawn core, every latch's threshold moves towards positive inputs, so the
   read-out fails the 30 mV systematic-offset row and the 1 LSB row of the whole circuit with
   mismatch, and reads positive sums one code low at tt. In the compact floorplan each output
   couples unequally to the other side's quad drains (Layout document, Wiring per net,
   extracted), so the common-mode step of OA and OB at the strobe pushes the two sides apart
   before the pair regenerates. The band floorplan's thresholds moved the other
   way (Layout document, Decision time), so its 11 wrong codes above cannot be put down to
   line wiring alone. The fix, not yet drawn, is to route OA and OB so that each meets the
   other side's drains with the same capacitance.

Layout checks
   A replica slice with other band heights than the latches made the full-width wells
   overlap and shorted NW to VDD in LVS. Every slice now uses one set of band and channel
   heights. Other first-pass DRC errors (NBL.b, NBL.c, NBL.d, M1.d, M4.d, an off-grid
   Metal3 track and LU.a after a taller slice) were fixed in layout/core.py, which now snaps
   every coordinate to 5 nm.

Crossings
   At the crossings of process, supply and passives (Crossings document) the systematic
   offset reached 32.5 mV with ss transistors at 0 C and 1.26 V, and ff transistors at 0 C
   and 1.14 V rest the loop on its clamp. Each case is now a project row that every whole run
   checks. The offset rerun on commit 2f24b3d gives 26.5 mV there (offset_slow_high_supply,
   met), and loop_margin_fast_cold stays on the pending list with no unity crossing. The
   column runs at the passive crossings, which stopped, finish with the clock-edge aid.

Threshold model
---------------

Model bench search that never advanced
   The first threshold run stopped after six conversions, because ngspice's ``if`` does not
   expand ``n{$j}`` and looked for a vector of that literal name. The deck now writes
   ``n$j``. The operating point also kept only the saved nodes, so the taps and supply could
   not be read until the deck saved them too.

Latch decided in the noise deck
   At ss_cold the noise deck's operating point went through gmin stepping and settled on a
   decided latch (outputs 1.14 V apart), which gives an input-referred noise with no meaning.
   At sf_hot the OTA's operating point needed source stepping and did the same. The deck now
   sets both outputs to half the supply with ``.nodeset`` and holds NW at the value the loop
   settled to in the threshold run, and the bench refuses a latch whose gain from INP is below
   0.05 (a decided latch showed 3.7e-6, a balanced one about 0.45). σ_n at the other corners
   did not change.

Mismatch draws in one transient
   Thirty latch copies in one transient took 130 s of CPU against 35 s for ten copies of one
   latch, because the copies decide at different instants and each one's edge cuts the step
   for all. Each drawn latch now has its own deck with ten copies, searched to 2 mV.

Kick counted twice
   The model first added the kick to every threshold in its code table, while the
   thresholds had been found with the lines moving at the strobe, so the kick was in them
   already, and the sign was that of a threshold shift, not of the line movement. The code now
   adds the kick to the line voltage, and the code table adds none.

Run times
---------

Time of one run of each bench at one thread, from ``make test`` on commit 1527c80 (both
configurations, eight runs at a time on this project's 8-core machine, so each figure is the
elapsed time of a run that shared the machine with seven others). The whole ``make test`` took
45 minutes and 294 CPU-minutes. The column bench and core.toml's extracted decision runs take
most of it.

================  ===================  ==============================================
bench             time a run           runs in one ``make test``
================  ===================  ==============================================
column            6.8 min (max 8.8)    26
decision (core)   9.7 min (max 10.9)   10, extracted core (core.toml)
decision          144 s                10
offset            158 s                5 (2.5 ns step, separate run of five)
cmshift           140 s                5 (2.5 ns step, separate run of five)
sigma             16.7 s               150, on the whole core since R20
colgain           75 s                 5
model             3.5 min (max 4.1)    5 (separate runs, see below)
seq               26 s                 5
loopstart         16 s                 5
well              16 s                 5
loop              3.4 s                5, and 5 more under the planted OTA fault
core_rules        about 2 s            1
drc, lvs, pex     12 s, 2 s, 2 s       core.toml, and DRC once more under the layout fault
logic_tb          about 1 s            1, and 1 more under the planted encoder fault (earlier run)
logic_flow        about 75 s           1 (earlier run)
================  ===================  ==============================================

The model line is the CPU time of the model bench under ``signoff sim`` at each of the five
corners on commit a351729, one run a corner on a machine shared with other runs, 17
CPU-minutes for all five. The block simulations take nearly all of it (at tt the column law
17 s, the thresholds 114 s, the three draw decks 32 to 33 s each and the noise under 1 s), and
the fit takes under a second.

Since commit 2eeb4a5 the column bench takes a 5 ns largest step, and its runs take about 1.7
times as long. With the clock-edge aid (Runs that give no figure) it takes 10 ns again at about
the same number of time points as with 5 ns alone. Both configurations now run side by side (the Makefile's signoff target), so that
core.toml's ten extracted decision runs fill the cores that nikread.toml's last runs leave idle.
The whole ``../shared/tools/ci-clean`` run took 58 minutes on commit 2eeb4a5, on a machine that
ran other simulations at the same time, and 61 minutes on commit 42eb8be, alone, where the
planted plate fault reran the model bench at all five corners one after another (11 of the 61
minutes). The model_cm_step row, which that fault targets, now holds at tt only, so the fault
reruns one corner.
