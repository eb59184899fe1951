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
