Comparator core: design notes
=============================

Every figure below is from the schematic (signoff 1.6c, ngspice 45, estimated wire loads, no
mismatch unless stated) and names the command that made it. Runs start from the project root.

Latch and replica
-----------------

The latch stacks a PMOS quad in the well NW over an NMOS quad in one branch, with the
cross-coupled pairs between them. Side A takes INP and RN, side B takes INN and RP, on both
quads. Both quads and the PMOS cross-coupled pair sit in NW, because the pair carries the same
current and adds to the loop's authority: with the pair on VDD the replica's response to 0.35 V of
forward bias fell from 0.43...0.72 to 0.15...0.24 in ln(Ip/In) (scratch scan, L = 0.5 um).
Input fingers are 0.2/2 um (NMOS) and 1.05/2 um (PMOS), two fingers a device, so the replica
takes one finger of each for every four of a latch half and draws 1.3 uA at tt.

The SR stage reads the latch outputs only through two sense inverters whose PMOS header opens
with STB, and sets or resets a keeper through NMOS stacks in series with a strobe device.

R9: replica sweep
-----------------

You make each row with ``signoff sim signoff/nikread.toml replica_sweep --corner C --samples 0``
(schematic). fbb_needed_v is the forward bias at which X equals VMID, or none where X stays on
one side of VMID over the whole 0...0.35 V clamp.

========  ============  ===============  ================  ===========
corner    fbb_needed_v  X-VMID at 0 V    X-VMID at 0.35 V  I at 0 V
========  ============  ===============  ================  ===========
tt        0.220 V       -48.4 mV         +31.0 mV          1.27 uA
ss_cold   0.156 V       -29.8 mV         +40.0 mV          0.58 uA
ff_hot    0.152 V       -37.7 mV         +53.7 mV          2.16 uA
fs_cold   none          -131.4 mV        -44.0 mV          0.90 uA
sf_hot    none          +42.2 mV         +126.8 mV         1.50 uA
========  ============  ===============  ================  ===========

The current column came from the bench as it was then, with the replica alone. The bench now
places the whole core with its latches in reset (so that it reads the drawn core once the core is
the listed cell), and gives the same fbb_needed_v at tt (0.220 V) but no current.

fs_cold needs more than 0.35 V and sf_hot less than 0 V, so the loop clamps at both skew
corners. Three sizings were run through the same bench, with the replica changed in a scratch
copy of the project:

1. Committed first cut: inputs 0.2/2 um and 1.05/2 um, width ratio 5.25 centred between fs_cold
   and sf_hot. Table above.
2. Shorter, narrower inputs, 0.15/1 um and 0.77/1 um (ratio centred by the same scan): tt
   0.210 V, ss_cold 0.113 V, ff_hot 0.172 V, fs_cold none (-115.8 / -39.0 mV), sf_hot none
   (+41.3 / +117.7 mV).
3. Lower current density, tails 0.2/2 um and 1.05/2 um (PMOS tail in NW) so that the input
   devices run with less overdrive: tt 0.192 V, ss_cold 0.139 V, ff_hot 0.113 V, fs_cold none
   (-130.4 / -38.6 mV), sf_hot none (+51.5 / +140.5 mV), replica current 1.04 uA at tt.

A scratch scan of the width ratio that puts X at VMID (bisection on Wp/Wn at 0 and 0.35 V of
forward bias, five corners) explains the result. The corners need ln(Wp/Wn) from 1.38 (sf_hot)
to 2.60 (fs_cold) at zero bias, a spread of 1.1...1.2, while 0.35 V of forward bias moves the
needed ratio by only 0.45 (sf_hot) to 0.72 (fs_cold). Process skew gives about 0.7 of the spread
and temperature about 0.25 (cold wants a stronger PMOS). L from 0.5 to 2 um and the lower tail
density changed the spread by less than 10 %. No width ratio keeps both skew corners inside
the clamp, so loop_forward_bias and loop_phase_margin stay unmet at fs_cold and sf_hot.

Comparator benches
------------------

The benches run the whole core (seven latches, replica, estimated wire loads) with the real
ladder (taps and VMID) and the real OTA closing the loop. The column lines come from sources
through 10 kOhm and 1.2 pF. STB runs at 1 MS/s, high for 250 ns, with 0.1 ns edges. One
transient holds every conversion: it pauses in each reset phase, reads Q - QB of the latch under
test, and sets the next input by bisection. nikread.comparator turns the records into figures.

=========  ===================================================  ==========  =========
bench      command (schematic, --samples 0)                     figure      CPU a run
=========  ===================================================  ==========  =========
cmshift    ``signoff sim ... cmshift --corner tt``              136 mV      103 s
offset     ``signoff sim ... offset --corner tt --at vcm=0.6``  8.5 mV      137 s
sigma      ``signoff sim ... sigma --corner tt --at vcm=0.6``   0.75 mV     3.6 s
decision   ``signoff sim ... decision --corner ss_cold           no figure   128 s
           --at vcm=0.45``
=========  ===================================================  ==========  =========

The decision run timed latches 1 to 6 at 3.3 to 4.4 ns (worst 4.4 ns, latch 3, Q falling) at
ss_cold and 0.45 V. Latch 0's threshold lay outside its 256 mV search bracket because of the
common-mode shift, so its 10 mV overdrive did not change Q, the measure failed and the run gave
no figure. The offsets at tt and 0.6 V were -8.5, -4.5, -2.5, 1.5, 2.5, 2.5 and 5.5 mV for
latches 0 to 6. cmshift, offset and decision all exceed their CPU budgets (1 min, 1 min, 30 s).

The outer thresholds at tt were -351.5, -232.5 and -215.5 mV (latch 0) and 261.5, 165.5 and
149.5 mV (latch 6) at 0.45, 0.6 and 0.75 V of common mode. Nearly all of the shift is at 0.45 V,
where INP of latch 0 sits at 0.34 V and its NMOS is nearly off.

Each latch loads INP and INN with about 40 fF in reset (39 fF at 0.45 V, 38 fF at 0.6 V, 33 fF
at 0.75 V of common mode, small-signal at 1 MHz, tt), so seven latches and the wire put about
300 fF on each line.

The SR stage draws 0.28 nA in reset at tt and 10.9 nA at ff_hot (1.26 V, 85 C), from a
transient with the SR devices on their own supply (scratch run).

Common-mode shift: second cut, not released
-------------------------------------------

The first cut's outer thresholds move by 136 mV over 0.45 to 0.75 V of common mode at tt, and
nearly all of it comes from the parking level. The shorted outputs settle near 1 V, because the
PMOS quad and its tail node release their channel charge into them when the core floats, and
that charge follows the input gates, so each decision starts with only the NMOS side
conducting.

A second cut puts a series switch between each quad's drain and the source of its
cross-coupled device, and holds the quad drains at the rails in reset with small devices, so
the outputs park at 0.68 V at tt whatever the common mode. Its NMOS quad is 0.48/2.8 um. It
brings the outer-tap shift to 4 mV at tt and 15 mV at ff_hot, but 59 mV at ss_cold, and it
doubles the offset sigma at tt from 10.2 to 20.1 mV (30 samples). It also raises each latch's
input capacitance from about 40 to 65 fF. With the cells resized for that load, the
whole-circuit column bench stopped with 'timestep too small' at tt in every simulator setting
tried (six settings, at 12.5 to 33.25 us), so the whole circuit could not be shown working with
it, and the released core keeps the first cut. The attempts below are the record for the
common-mode row.

Attempts
^^^^^^^^

The attempts were run on a scratch deck outside the project: latches 0 and 6 alone, NW from a
source at a fixed forward bias (0.22 V at tt unless stated, 0.12 or 0.156 V at ss_cold, 0.07 or
0.152 V at ff_hot), ideal taps, lines through 10 kOhm and 0.3 pF, and the same bisection
(0.8 mV steps). Each figure is the larger of the two latches' threshold spreads over 0.45, 0.6
and 0.75 V, schematic. The scratch deck gave 155 mV for the first cut, against 136 mV from the
cmshift bench.

===  =============================================  ================  =========================
#    change from the first cut                      parking (V)       shift (mV)
===  =============================================  ================  =========================
1    outputs held at 0.6 V through an ideal switch  0.60              34 (0.5 V: 82,
     in reset (diagnostic, not a circuit)                             0.7 V: 34)
2    NMOS MOS capacitor on NT, 2/2, 3/2, 4/2 um     0.84...0.63,      79, 65, 157;
                                                    0.74...0.51,      150 at ss_cold (3/2)
                                                    0.65...0.44
3    capacitors on NA and NB instead (1.5/2 um)     0.72...0.51       59
4    as 2 (3/2 um) with 20 fF on each output        0.71...0.54       119
5    PMOS quad 1.1/1 um                             0.85...0.57       112
6    series switches, PMOS 2 um and NMOS 1 um       0.75 (all CMs)    44.5; 62.5 at ss_cold
7    series switches, PMOS 1 um                     0.69              41
8    as 7 with NMOS capacitors on NSA, NSB          0.30, 0.44, 0.53  123, 59, 53
9    as 7 with NMOS quad 0.6/4, 0.5/3, 0.46/2.6,    0.69              41, 12.5, 15.6, 11.7
     0.48/2.8 um                                                      (0.48/2.8 um: 18.8 at
                                                                      ss_cold, 12.5 at ff_hot)
10   as 9 (0.48/2.8 um) with the quad holds         0.68; 0.63 at     10.2; 60 at ss_cold
                                                    ss_cold           (0.156 V), 68 (0.12 V)
11   as 10 with PMOS quad 3.1/3 um                  0.70              12.5; 35 at ss_cold
12   as 11 with NMOS quad 0.52/3.2 um               0.70              15.6; 8.6 at ss_cold;
                                                                      40.6 at ff_hot
13   as 10 with the cross-coupled pairs twice as    0.81; 0.74 at     66; 88 at ss_cold
     wide and long (6.4/1 and 1.2/1 um)             ss_cold
===  =============================================  ================  =========================

Attempt 2 to 5 show the charge-sharing park following the common mode by 0.7 to 0.9 V a volt
of input, which no fixed capacitance removes. Attempt 6 makes the park independent of the
common mode. Attempt 9 is the first to meet the row at tt, ss_cold and ff_hot with the quad
drains floating in reset, but with the drains floating the operating point at ss_cold failed in
the cmshift bench, so the holds of attempt 10 were added. Holding the drains at the rails costs
the ss_cold corner: without holds the floating drains sat 25 mV above VDD and 33 mV below VSS at
the strobe, kicked there by the tail gates, and that extra drive helped the devices near cut-off.
The ss_cold shift with the holds comes from cut-off of the PMOS signal device at 0.75 V (INN of
latch 0 at 0.86 V, 0.28 V below the 1.14 V supply) and of the NMOS signal device at 0.45 V.
Longer quads (attempts 11 and 12) cure it but double or triple the input capacitance (128 fF a
line a latch for attempt 12) and move the shift to ff_hot. A scan of PMOS quad length 1.5, 2 and
2.5 um against NMOS quad length 2.4, 2.8 and 3.2 um (widths scaled, with holds) gave no sizing
below 34 mV at all three corners. Attempt 13 aimed at the offset sigma (below): it gave a
sigma of 7.7 mV at tt over 29 of 30 samples (``signoff sim ... sigma --corner tt --samples 30
-j 1 --at vcm=0.6`` in a scratch copy of the project, one sample stopped with 'timestep too
small'), but the shift rose to 66 mV, and NMOS capacitors of 0.3/0.5 and 0.5/0.5 um on NSA
and NSB brought the park back to 0.73 and 0.69 V without lowering the shift (65 mV at tt,
88 mV at ss_cold). The forward bias matters little: attempt 7 gave 37.5 and
43.7 mV at 0.10 and 0.32 V.

Figures of the second cut
^^^^^^^^^^^^^^^^^^^^^^^^^

Each from the project root with ``signoff sim signoff/nikread.toml BENCH --corner C
--samples 0`` (``--at`` as listed), schematic. The cmshift and offset runs used commit cae49b7,
the sigma and replica_sweep runs 39b5e6b, which adds only the benches' ``.nodeset``, and the
decision runs the commit that gives the decision bench 0.2 ns strobe edges.

==============  ===================  ==================================  ===========  =========
bench           corner, at           figure                              limit        CPU a run
==============  ===================  ==================================  ===========  =========
cmshift         tt                   outer_shift_mv 4                    25           68 s
cmshift         ss_cold              outer_shift_mv 59                   25 (missed)  68 s
cmshift         ff_hot               outer_shift_mv 15                   25           66 s
offset          tt, vcm=0.6          max_abs_offset_mv 5.5               30           73 s
decision        ss_cold, vcm=0.75    t_decide_ns 3.33                    5            113 s
decision        ss_cold, vcm=0.45    t_decide_ns 3.82                    5            103 s
sigma           tt, vcm=0.6          offset_mv 2.25                      --           4.0 s
sigma           tt, vcm=0.6,         sigma 20.1 mV (first cut: 10.2)     10 (missed)  97 s
                --samples 30 -j 1
replica_sweep   tt, ss_cold, ff_hot  fbb_needed_v 0.158, 0.129, 0.048    0.02...0.33  under 2 s
replica_sweep   fs_cold, sf_hot      none (-120.8 / -30.7 mV,            --
                                     +59.0 / +145.5 mV)
==============  ===================  ==================================  ===========  =========

The cmshift thresholds at tt were -233.5, -229.5 and -229.5 mV (latch 0) and 162.5, 164.5 and
162.5 mV (latch 6) at 0.45, 0.6 and 0.75 V; at ss_cold -242, -212 and -271 mV and 173.3, 156.3
and 201.3 mV. The offsets at tt were -5.5, 0.5, 1.5, 2.5, 2.5, 2.5 and 4.5 mV for latches 0 to 6.
With the quad drains floating (attempt 9, commit ea38f03) the decision bench gave 3.79 ns at
ss_cold and 0.45 V, all seven latches timed.

Each latch now loads INP and INN with 65 fF in reset (65.7, 65.1 and 61.1 fF at 0.45, 0.6 and
0.75 V, tt, small-signal at 1 MHz with STB low, scratch deck), against about 40 fF for the first
cut, because the quad channels stay formed at the rails in reset. The column cells are sized for
the first cut's load and must be resized for it. A latch draws 88 nW at tt, 1.2 V and 1 MS/s
(scratch transient, fixed input near the mid tap's threshold), against 93 nW for the first cut.

The offset sigma doubled. At the strobe both quads start in triode and the cross-coupled pair
regenerates at once, so its own mismatch sees less gain from the quads than in the first cut,
where the quads integrated on their drains before the pair turned on. Attempt 13 confirms that
the pair sets the sigma, and shows that a larger pair gives away the common-mode shift. This
stays open together with the ss_cold shift. cmshift (68 s), offset (73 s) and decision (113 s)
still exceed their CPU budgets of 1 min, 1 min and 30 s.

The benches now search from a 64 mV bracket about the tap difference, move it out by 64 mV
while both ends give one decision (128 mV in the decision bench), and bisect to 1 mV (2 mV in
the decision bench). The decision bench prints t_decide_ns only when all fourteen edges were
timed, and skips its first timing strobe when the search ended with Q low. cmshift and offset
dropped from 60 and 70 conversions to 48 and 56, and the cmshift run from 103 s to 68 s. The
transient step was raised from 10 ns to 50 ns in cmshift and offset, which changed the CPU time
by under 10 %: the strobes, not the reset phases, set it. Every bench leaves its first strobe
unread and starts the operating point with each latch's floating outputs near mid supply.

Third cut
---------

The third cut was meant to park the outputs at a level that devices set, to give the reset
core a defined DC state, and to keep a short interval in which the quads amplify on their
drains before the cross-coupled pair closes. Fifteen attempts were run. None improves the
common-mode shift and the offset sigma together while keeping the decision time and the loop,
so no third cut is released and the first cut stays. Its rows cm_shift_outer, offset_sigma and
decision_time stay pending with the first cut's figures, and whole_typ is now pending too
(First cut on the 24-pattern table, below).

The nearest candidate is attempt C, which parks the outputs and every node of the core at
VMID in reset. VMID is the level at which the loop balances the replica, so both
cross-coupled pairs start from the point the loop centres, and the park no longer follows the
input gates. It needs VMID as a latch port and eight devices more than the first cut:

==========  ======================  ==============================================
device      size (um)               purpose
==========  ======================  ==============================================
XMSAN,      0.3/0.13 NMOS and PMOS  transmission gate, OA to VMID in reset
XMSAP
XMSBN,      0.3/0.13 NMOS and PMOS  transmission gate, OB to VMID in reset
XMSBP
XMHPT,      0.15/0.13 PMOS          PT, PA and PB to VMID in reset
XMHPA,
XMHPB
XMHNT,      0.15/0.13 NMOS          NT, NA and NB to VMID in reset
XMHNA,
XMHNB
==========  ======================  ==============================================

The two transmission gates replace the first cut's shorting switch. Attempt C reads all 24
patterns right at tt and brings the outer-tap shift at tt from 136 to 18 mV, but its offset
sigma is 18.3 mV at tt, and it moves VMID at the hot corners. In reset the holds join the
tails' drains to VMID, so the tails' leakage flows into VMID's divider (about 630 kOhm).
Seven latches in reset, fed from VDD/2 through 630 kOhm, raised VMID by 39 mV at ff_hot
(scratch operating point, 63 nA). The loop then rested on its clamp at ff_hot (fbb_v 0.348 V in
the shift run, against 0.152 V in the first cut's replica sweep above), so loop_forward_bias
and loop_regulation would fail there. At sf_hot three latches found no threshold in the
decision run.

Figures of attempt C
^^^^^^^^^^^^^^^^^^^^

Each figure is from the schematic, run in the scratch clone with the command given.

=========  ==============================  ===============================================
bench      corner, at                      figure
=========  ==============================  ===============================================
cmshift    tt, ss_cold, ff_hot,            outer_shift_mv 18, stop at 41.1 us, 65 (loop on
           fs_cold, sf_hot                 its clamp), 25, stop at 39.1 us
sigma      tt, ss_cold, ff_hot,            18.3, 22.8, 16.2, 23.1 and 13.8 mV (30 samples
           fs_cold, sf_hot; vcm=0.6        each)
decision   tt, ss_cold, ff_hot, fs_cold,   stop at 39.1 us, 4.25, 2.04, 2.76 ns; at sf_hot
           sf_hot; vcm=0.45                latches 4 to 6 found no threshold within 512 mV
decision   the same, vcm=0.75              3.11, 3.84, 2.70, 3.41 ns, stop at 61.1 us
column     tt                              code_errors 0, power_uw 6.40, kick_mv 22.4
column     ff_hot, sf_hot                  max_code_error_lsb 1 and 1 (one pattern each),
                                           power_uw 10.7 and 8.14
column     ss_cold, fs_cold                stop at 9.000 us
offset     tt, vcm=0.6                     max_abs_offset_mv 23.5 (latch 0 -23.5, latch 6
                                           +17.5; first cut 8.5)
=========  ==============================  ===============================================

The commands are ``signoff sim signoff/nikread.toml cmshift --corner C --samples 0``,
``... sigma --corner C --samples 30 -j 1 --at vcm=0.6``, ``... decision --corner C --at
vcm=V``, ``... column --corner C --samples 0`` (after ``make build/logic/encoder.vvp``) and
``... offset --corner tt --samples 0 --at vcm=0.6``.

The decision runs time every latch at 1.14 V and 0 C with the process of the named corner.
The column runs at ss_cold and fs_cold stop at 9.000 us, during start-up at a clock edge, as
the first cut's run at ss_cold does. At ff_hot and sf_hot one pattern reads one code off,
within whole_corners' 1 LSB. whole_corners with its five mismatch samples a corner was not
run. The column bench's kick_mv rose from 7.7 mV (first cut, tt) to 22.4 mV at tt and 26.3 mV
at ff_hot. Its cause was not looked into.

Each attempt was run in a scratch clone of the project, with design/latch.sp (and
design/replica.sp where the pair changed) replaced. Where the latch took VMID as a port, the
clone's core and sigma deck passed it on. All figures are from the schematic, with these
commands from the clone's root:

=============  ==========================================================================
figure         command
=============  ==========================================================================
shift          ``signoff sim signoff/nikread.toml cmshift --corner C --samples 0``
sigma          ``signoff sim signoff/nikread.toml sigma --corner C --samples 30 -j 3
               --at vcm=0.6``
decision       ``signoff sim signoff/nikread.toml decision --corner C --at vcm=0.45``
               (1.14 V and 0 C at every process corner)
replica        ``signoff sim signoff/nikread.toml replica_sweep --corner C --samples 0``
=============  ==========================================================================

Where the offset sigma comes from
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

To split the sigma by device group, the sigma run was repeated with the kit's ``mm_ok=0`` on
every latch device outside the group, so that only the group (and the replica and OTA, which
move NW) carries mismatch. Each figure is the sigma of 30 samples.

=====================  ==============  ===========  ===========
group                  first cut,      attempt A,   attempt C,
                       ff_hot          tt           tt
=====================  ==============  ===========  ===========
NMOS quad              7.87 mV         6.59 mV      5.52 mV
PMOS quad              0               0.76 mV      --
NMOS pair              6.59 mV         30.8 mV      29.5 mV
PMOS pair              3.22 mV         2.97 mV      3.53 mV
park and hold devices  --              3.73 mV      --
every device           10.49 mV        19.3 mV      18.3 mV
=====================  ==============  ===========  ===========

The first cut's 10.49 mV is the full run's figure from the pending list, not rerun. In A and
C the NMOS pair alone gives a larger sigma than every device together, so the groups do not
add in quadrature there. With mismatch on the PMOS quad alone, all 30 samples of the first
cut gave the same offset (-2.25 mV). The PMOS quad takes no part in the decision, as the
parking level of R15 predicts. The NMOS quad and the NMOS pair set the sigma. Their threshold mismatch is 4.4 and
7.1 mV (3.9 mV um over the root of the area), against 1.1 and 1.7 mV for the PMOS quad and
pair, so a decision shared with the PMOS side would lower the sigma by itself. Sizing alone
does little: twice the NMOS pair's area (attempt H) gave 9.14 mV at tt and 10.1 mV at ff_hot.

Attempts
^^^^^^^^

The device count is against the first cut. Figures are in mV (shift, sigma) and ns (decision
at 0.45 V). A "stop" is a run that ended with 'timestep too small', in all but two cases at
the first step of a strobe's rising edge (C5's decision run at ss_cold stopped at a falling
edge, D1's at ff_hot 0.15 us after one). "op" is a failed operating point, "miss" a search
whose decision changed twice, and "none" a decision run in which only latches 2 and 5 were
timed (6.4 to 8.9 ns).

===  ==========================================  ===================  =========  ===================
#    change from the first cut                   shift tt, ss_cold,   sigma tt   decision tt,
                                                 ff_hot                          ss_cold, ff_hot
===  ==========================================  ===================  =========  ===================
1st  released first cut (earlier runs, above     136, stop, miss      10.2       stop, 4.4, --
     and in the pending list)
A    outputs held at VMID by two transmission    83, 200, stop        19.3       2.83, 4.64, 2.11
     gates (the shorting switch removed), quad
     drains and tail nodes held at the opposite
     rail; +8 devices, VMID a latch port
B    outputs held at VMID only, the rest         72, --, --           --         --
     floating; +2 devices
C    as B, with PA, PB, PT, NA, NB and NT also   18, stop, 65         18.3       stop, 4.25, 2.04
     held at VMID; +8 devices
C1   as C, NMOS pair 2.4/0.5 um                  --                   7.57       --
C2   as C, NMOS pair 1.2/1 um                    117, --, --          6.54       --
C3   as C, pairs 1.2/1 and 6.4/1 um              35, 77, 40           8.81       stop, 10.67, 5.48
C4   as C, pairs 2.4/0.5 and 6.4/0.5 um          74, --, --           6.19       --, none, --
C5   as C, pairs 1.2/0.5 and 6.4/0.5 um          71, 77, stop         9.26 (29   stop, stop, stop
                                                                      of 30)
D0   second cut with the outputs and the pair    stop, --, --         --         --
     sources held at VMID in reset; +14 devices
D1   as D0, pairs 1.2/1 and 6.4/1 um             stop, 79, 29         8.17       stop, stop, stop
E0   as C, with the sense-inverter headers and   11, 82, 63           18.0       stop, stop, 2.21
     the SR stacks' middle nodes also held in
     reset; +12 devices
E1   as E0, pairs 0.8/0.5 and 4.4/0.5 um         --                   13.3       --
G    as E0 without the NMOS pair (the NMOS quad  --                   --         --
     drives OA and OB); +8 devices
H    first cut with the NMOS pair 0.8/0.75 um    122, op, miss        9.14       stop, stop, stop
H2   as H, NMOS quad 0.48/2.8 um                 117, --, --          --         --, 4.93, --
===  ==========================================  ===================  =========  ===================

The replica was scaled with each pair (one finger for four of a latch half). Its sweep gave
fbb_needed_v 0.260 V at tt for C2, 0.238 V for C3 and 0.280 V for C4 (first cut 0.220 V), and
the balance moved further from fs_cold (-141 to -51 mV for C3, -175 to -73 mV for C4, against
-131 to -44 mV). In C1's sigma run every sample settled at 0.33 V of forward bias, on the
clamp, and so did C3's shift run at ff_hot (0.34 V). With G the replica's X stayed 452 to
108 mV below VMID at tt over the whole clamp, so the loop cannot balance it. H2 gave 8.21 mV
of sigma at ff_hot (C3 9.35 mV, H 10.1 mV), but its replica needs
0.020 V of forward bias at ff_hot, at the edge of the loop's 0.02 V floor, and it decides in
4.93 ns at ss_cold.

Findings
^^^^^^^^

A set park at VMID gives 11 to 18 mV of shift at tt (E0, C) but 63 to 82 mV at ss_cold and
ff_hot. Its thresholds grow at both ends of the common-mode range, because the NMOS signal
device nears cut-off at 0.45 V and the PMOS signal device at 0.75 V.

The quads do not start from the level they are held at. A scratch transient of one latch of
attempt C at ss_cold (fixed NW, ideal taps) shows PA falling from 0.57 to -0.4 V and NA rising
from 0.57 to 0.97 V within 0.2 ns of the tails switching on, with or without the holds: the
long quad channels form and draw their charge from the drains. The pair then turns on only
once the drains come back to a threshold from the outputs (NA near 0.1 V at ss_cold). The NMOS
quad is in triode by then, so the NMOS pair's mismatch reaches the input nearly undivided
(attempts A and C). The first cut's park near 1 V (R15) comes from the same channel charge.

A larger pair lowers the sigma (C1 to C5, D1) but slows the decision, because with the outputs
at VMID the four-high stack is starved. At the replica's balance at tt (scratch operating
point, NW at 0.22 V of forward bias) the pairs take 0.48 and 0.46 V and leave 0.12 V across the
PMOS quad and 0.14 V across the NMOS quad. Four times the pair area (C3) gave 8.81 mV at tt and
9.35 mV at ff_hot, but 10.67 ns at ss_cold. Wider pairs at 0.5 um (C4, C5) also tip the
decision towards the PMOS side, whose thresholds then grow at 0.75 V (71 to 77 mV).

A defined DC state did not remove the stops. E0 holds every node of the latch in reset (core,
sense-inverter headers, SR stacks) through a device that is on, and its decision runs at tt and
ss_cold still stopped at a strobe's rising edge (46.1 and 67.1 us), as did C, C3 and C5, and
its column run at tt stopped at 33.25 us. The stops are therefore not caused only by the
floating reset core.

First cut on the 24-pattern table
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

Run on the 24-pattern table at tt (``signoff sim signoff/nikread.toml column --corner tt
--samples 0``, schematic, first cut), the first cut reads 5 of 24 patterns one code nearer
zero, all at 2 to 4 active cells and a common mode of 0.49 to 0.53 V: (2, 0), (0, 2), (3, 0),
(0, 3) and (0, 4). This is the outward spread of its thresholds at a low common mode (R23).
The same command on attempt C reads every pattern right.
