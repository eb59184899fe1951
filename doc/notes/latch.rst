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

Failures met
------------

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
