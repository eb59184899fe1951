Design review
=============

The plan was reviewed before design by reading and hand calculation, with one later reading
and one probe of the kit's models (R9). Each finding below is a case that broke the plan as
first written. The fix is what the design now does, and the last column names the bench or run
that exercises it. A row whose bench is not built yet says so, and stands on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - With single-sided plate drive every active cell adds 32 mV of common mode, so 16 active
       cells at sum 0 put both lines near 0.96 V, where the PMOS quad is off and the thresholds
       shrink, and twelve cells at +1 push LP above the supply.
     - Blocks function above nine active cells.
     - Each plate is split 1 : 0.26. An active cell lifts the large section on its weight's line
       and drops the small one on the other line, which gives 64 mV a unit and 18.8 mV of common
       mode a cell, so 0 to 16 active cells span 0.45 to 0.75 V. A mode with no common-mode
       movement was not taken, because the column must show that the read-out handles the
       movement.
     - colgain bench (unit and common mode at 0, 8 and 16 cells); column bench prints the line
       voltages of the named patterns.
   * - R2
     - DRV decoded with CLK glitches at the S1 to S2 edge, because the inverted clock falls
       before the flip-flops switch. The plates dip for about 0.15 ns at the strobe.
     - Fails exact codes at typical.
     - No phase is gated by CLK. DRV is the Johnson counter's low bit retimed by a flip-flop on
       the falling edge.
     - seq bench at tt, ss_cold and ff_hot with the column as load: DRV edges a conversion, plate
       movement around STB, the four gaps.
   * - R3
     - Counting ones gives offset binary. Six ones read as -2 in two's complement.
     - Blocks function.
     - The encoder inverts the top bit of the ones count, and its majority correction assumes a
       one below Q0 and a zero above Q6.
     - logic_tb bench over all 128 input words with the counts 0, 4 and 7 named; the column
       bench reads the encoder's code through d_cosim.
   * - R4
     - An SR stage made of static gates reads the parked mid-level outputs for three quarters of
       every conversion, at 0.3 to 5 uA a gate.
     - Fails power.
     - Set and reset go through NMOS stacks in series with an STB device, with a keeper, so no
       gate with a static path reads the parked outputs.
     - Latch in reset: SR supply current from a transient (0.28 nA at tt, 10.9 nA at ff_hot,
       comparator document); column bench power.
   * - R5
     - With every row at its limit the outer-tap error reaches 101 mV against the 96 mV that
       keeps a code within 1 LSB.
     - Fails the corner row.
     - Design targets tighter than the rows (systematic 15 mV, common-mode shift 15 mV, sigma
       7 mV).
     - Error budget of the threshold model at each corner (datasheet, section Error budget):
       197 to 278 mV with the first-cut latch, led by its common-mode shift; whole_corners.
   * - R6
     - Kickback from six early latches puts about 12 mV on each 675 fF line, in opposite
       directions, against a 32 mV margin.
     - Fails exact codes at typical.
     - Each line's total capacitance is at least 1 pF. Neutralizers are kept only where a run
       shows that they help.
     - Column bench kick_mv at (2, 6), (9, 6) and (6, 10).
   * - R7
     - From taps at 0 V, 45 pF of decoupling behind 0.2 Mohm gives a 9 us time constant, and NW
       follows VMID at 14 mV for each mV, so the loop cannot settle in 20 us.
     - Fails loop settling.
     - VMID comes from its own light divider. A low-ohmic string precharges the taps for about
       2 us after EN.
     - loopstart bench from taps at 0 V, timing taps, VMID and NW apart.
   * - R8
     - The column and sigma benches alone need 263 core-minutes against 240 on 8 cores.
     - Misses the CI time aim.
     - The sigma bench uses one latch with the replica and OTA, NW started near its settled value,
       and a search of at most 16 strobes.
     - CPU time of one run per bench, recorded in the design notes.
   * - R9
     - 0.35 V of forward bias moves the PMOS against NMOS balance by less than the spread from
       fs_cold to sf_hot, so one of those corners sits on the clamp.
     - Blocks the technique at one or two corners.
     - The replica is swept against NW at all five corners before other sizing. Longer quads, the
       width ratio and the replica's current density are the attempts. The clamp is never
       widened.
     - replica_sweep bench at five corners; loop bench fbb_v at five corners.
   * - R10
     - At 0.45 V the outer tap puts one input near 0.34 V, where the NMOS quad is nearly off.
       A square-law estimate gives a 47 mV shift against the 25 mV row.
     - May fail cm_shift_outer.
     - cmshift is the first latch bench. Both quads are kept conducting over the input span. A
       reference that follows the signal's common mode would cancel the shift but costs about
       30 uW, so it was not taken.
     - cmshift bench.
   * - R11
     - A clamped loop settles fast and has a bounded well current, and the 0.6 V offset row
       balances by symmetry at any NW, so the technique could be inactive at a corner with every
       locked row passing.
     - The technique can ship inactive.
     - The project's row loop_forward_bias holds the settled forward bias within 0.02 to
       0.33 V at every corner. The loop bench prints no phase margin where the loop gain never
       reaches one.
     - loop bench at five corners; row loop_forward_bias.
   * - R12
     - With STB low the latch cores float, and only the replica conducts into the well. A
       reading taken so stands for about 50 times less than the current in evaluation.
     - Well current passes falsely.
     - i_well_na is the total current into NW with STB held high, every latch decided and the
       loop settled, at 85 C. It is never a conversion average.
     - well bench.
   * - R13
     - The sum has the parity of the number of active cells, so full-density patterns at sums
       of plus and minus 3 cannot be written.
     - The column bench would miss the outer thresholds at the top of the common-mode range.
     - Patterns are named by the cells at +1 and -1. Sums of plus and minus 3 use 15 cells,
       -4 and clipped +4 use 16, and -4 at mid common mode uses (2, 6).
     - tests/cases/patterns.csv and its pytest cases; column bench.
   * - R14
     - When STB rises, the inverted input devices draw more gate charge than those near
       threshold, which always shrinks LP minus LN, by 13 to 18 mV over seven latches.
     - Exact codes at the outer codes.
     - The kick has its own budget line. The measured kick, not the 1 pF floor, sets each line's
       capacitance, which the kick scales as 1/Ctot.
     - Column bench kick_mv at the named patterns.
   * - R15
     - The latch parks by charge sharing. When the tails open, the PMOS side's nodes share
       their channel charge with the shorted outputs, which settle near 1 V and follow the
       input gates, so each decision starts on the NMOS quad alone and the outer threshold
       moves by 136 mV over 0.45 to 0.75 V at tt.
     - Fails cm_shift_outer by about five times.
     - Fifteen third-cut attempts (a park set at VMID by devices, holds on every internal
       node, pairs sized against the quads) are recorded in the comparator document. None
       improved the common-mode shift and the offset sigma together while keeping the
       decision time, so the first cut stays released and cm_shift_outer stays pending with
       its figures.
     - cmshift at five corners; each attempt's cmshift, sigma and decision runs in the
       comparator document.
   * - R16
     - Holding the quad drains at the rails (second cut) starts the quads in triode, so the
       cross-coupled pair's mismatch is not divided by the quads' gain and the sigma doubles.
     - Trades offset_sigma for cm_shift_outer.
     - The sigma was split by device group: the NMOS quad and the NMOS pair set it, and the
       PMOS quad takes no part in the first cut's decision. Every set-park attempt raised the
       NMOS pair's share to about 30 mV. offset_sigma stays pending with the first cut's
       figure.
     - sigma (30 samples) by device group and per attempt, comparator document.
   * - R17
     - Runs that stop with 'timestep too small' give no figure, and two cmshift runs that
       lost their figure were search misses, not stops.
     - Three binding rows unjudged.
     - The offset and cmshift benches leave the first strobe unread and move their bracket
       out until it closes. Each threshold bench writes a stop and a miss to separate files
       and says which it found, and the decision bench prints the same. Holding every
       internal node of the reset core did not remove the stops. A largest time step of 5 ns
       (decision) or 2.5 ns (offset, cmshift) lets every run of those benches finish, and
       the design notes give its effect on the figures. The column bench puts time points
       just before every rising clock edge, so that no long step ends on one, and every one of
       its 30 runs finishes with a 10 ns step. The sigma bench carries rshunt=1e12 for one
       ss_cold sample, with the other samples unchanged.
     - decision, cmshift and offset at five corners; the column's 30 runs at five corners
       (whole_corners met) and at the four crossings.
   * - R18
     - A slice that draws every PMOS in one n-well shorts NW to VDD, so the loop loses its
       authority while every schematic bench passes.
     - The technique dies in layout.
     - The drawn core has one NW strip, tied by its own ntap row to NW only, and two VDD
       wells 2.6 um from it. LVS compares the bodies.
     - core.toml: DRC and LVS of the drawn core.
   * - R19
     - Extraction, the finished runs, sigma on the whole core and core.toml's decision row
       push CI past its time aim.
     - Misses the CI aim.
     - Each bench's CPU time a run is kept in the design notes. The column bench keeps its
       10 ns step. The extracted decision row of core.toml is the largest new cost.
     - Run times in the design notes; ci-clean time.
   * - R20
     - Benches that place a latch or the replica directly break once the drawn core becomes
       the leaf.
     - offset_sigma unjudged or judged on the wrong view.
     - sigma and replica_sweep place the whole core, and design/core.sp includes its latch
       and replica. nikread.toml still lists latch and replica, because the extracted core
       decides in 4.4 to 10.3 ns against 5 ns. That switch stays on the pending list.
     - sigma and replica_sweep on the schematic core; core.toml decision on the extracted
       core.
   * - R21
     - The threshold model cannot take its mismatch from another bench's run, and the
       outer taps refer the pair's mismatch through g.
     - Error budget passes falsely.
     - The model bench makes its own fixed-seed draws, ten of each of latches 0, 3 and 6
       at every corner (σ_6 of 10.0 to 15.3 mV against σ_3 of 8.8 to 10.8 mV), and the
       budget takes the larger outer σ.
     - model bench at five corners (``signoff sim signoff/nikread.toml model``); error budget
       in the datasheet.
   * - R22
     - Decision time has no room for extraction.
     - Fails decision_time once extracted.
     - Decision time at all ten points joined the latch's release test. The first cut gives
       1.9 to 4.4 ns on the schematic. The first drawn core took 6.8 to 13.3 ns, with about
       26 fF of wiring on each latch output and a 2 to 5 % difference between the two sides.
       The compact floorplan (two pairs face to face across the NW edge) brings the outputs
       to 17.5 fF within 1.6 % and the core to 4.4 to 10.3 ns, and the SR-stage nets now
       weigh as much as the outputs. The row stays pending.
     - decision at ten points, schematic (nikread.toml) and extracted (core.toml).
   * - R23
     - The 24 patterns left out 1 to 7 active cells, where codes of plus and minus 2 and 3
       read one code nearer zero at tt.
     - The main function fails at typical.
     - The table now holds every code at the lowest density where it occurs, with its cells
       spread, and the high-density cases of R13. The first-cut latch reads 5 of the 24
       wrong at tt with it, so whole_typ stays pending, and the table is not narrowed again.
     - tests/cases/patterns.csv and its generator; column bench at tt.
   * - R24
     - Each drawn output couples unequally to the other side's quad drains.
     - Drawn core fails offset_systematic and whole_corners.
     - None drawn yet; OA and OB need equal coupling to both sides.
     - Extraction figures (layout document); core_in_nikread pending.
