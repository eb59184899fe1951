Comparator core layout
======================

The core (seven latches and the replica, as in the core subcircuit) is drawn by one
klayout.db script, layout/core.py, from the kit's PCells in the SG13_dev library. You build it
with ``make gds``, which writes build/gds/core.gds. The GDS is never committed, so a fresh
clone builds it before signoff reads it (the Makefile's signoff target depends on gds).

.. image:: core_layout.png
   :width: 100%

The picture is made by layout/plot.py (``$PYTHON_EXE layout/plot.py build/gds/core.gds
doc/core_layout.png``) and shows the wells, active area, gates and Metal1 to Metal5.

Floorplan
---------

Eight slices of 16 um stand in a row, 128 um in all. The slices are 88.3 um high and the
strobe tree takes about 6 um below them, so the core measures 128 um by 94.6 um (as ``make gds``
reports on commit 81988a0).

====  =========  ==========================================
slot  x (um)     slice
====  =========  ==========================================
0     0...16     latch 0 (T0, T7)
1     16...32    latch 1 (T1, T6), INP and INN risers swapped
2     32...48    latch 2 (T2, T5)
3     48...64    replica
4     64...80    latch 3 (T3, T4), INP and INN risers swapped
5     80...96    latch 4 (T4, T3)
6     96...112   latch 5 (T5, T2), INP and INN risers swapped
7     112...128  latch 6 (T6, T1)
====  =========  ==========================================

Inside a slice the devices sit in horizontal bands. The two cross-coupled pairs face each
other across the lower edge of the NW strip, with the NMOS quad below them and the PMOS quad
above, so OA and OB only run between the two pairs. The sense inverters' PMOS and the shorting
switch's PMOS sit in their own VDD well just below the NMOS pair, and the SR stage, keepers,
output buffers and strobe buffers in the two logic bands below that. The replica uses the same
bands at the same heights, so its wells and tie rows run on from its neighbours.

======  =========  ============================================================  =========
band    base (um)  contents (latch)                                              well
======  =========  ============================================================  =========
tie     1.2        ptap row                                                      substrate
ntail   4.5        NMOS tail, eight fingers                                      substrate
nquad2  9.8        NMOS quad, second row                                         substrate
nquad1  16.0       NMOS quad, first row                                          substrate
nlogic  23.1       strobe buffers, sense pull-downs, SR stacks, keepers,         substrate
                   output buffers (NMOS)
plogic  31.1       strobe buffers, keepers, output buffers (PMOS), ntap          VDD
tie     36.35      ptap row                                                      substrate
psense  41.9       sense inverters, shorting switch, sense headers (PMOS), ntap  VDD
ncross  49.3       NMOS cross-coupled pair, with the sense inverters and the     substrate
                   shorting switch (NMOS) at its centre
pcross  58.2       PMOS cross-coupled pair                                       NW
tie     60.0       ntap row on NW                                                NW
pquad1  65.55      PMOS quad, first row                                          NW
pquad2  72.25      PMOS quad, second row                                         NW
tie     77.5       ntap row on NW                                                NW
ptail   82.4       PMOS tail, eight fingers                                      VDD
tie     85.3       ntap row on VDD                                               VDD
======  =========  ============================================================  =========

The logic bands stand at the right edge of the slice, below the risers of S, SB, Q and QB,
and every other band is centred. In the sense band the shorting switch is centred and the
sense inverters' PMOS sit one on each side of it.

Wells and ties
--------------

The NW strip runs the length of the row from the PMOS pair to the tie row above the PMOS
quad, and holds every PMOS quad, every PMOS cross-coupled pair and the replica's input and
cross-coupled PMOS. It is tied to the net NW only, by two ntap rows, one between the PMOS pair
and the PMOS quad and one above the quad. Every PMOS whose body is VDD sits in one of three
VDD wells, each with its own ntap. The logic band and the sense band each have an ntap at one
end, and the tail well above the NW strip has its own ntap row. The sense well
ends 14.4 um below the NW strip, and the tail well starts 2.6 um above it, against the kit's
1.8 um for wells on different nets (NW.b1) and 2.2 um from a buried layer to a well on another
net (NBL.d). LVS compares the bodies, so a PMOS drawn in the wrong well is reported.

Two ptap rows tie the substrate, one at the bottom and one between the logic bands and the
sense band. The farthest N+ area is 14.1 um from a tie, inside the 20 um of LU.b
(``$PYTHON_EXE layout/rules.py build/gds/core.gds core``).

Matching
--------

Each quad is two rows of six fingers, l = 2 um, in one diffusion each. The four devices of a
quad take one finger in each row, in mirrored order, so all four share one centroid, and the
end fingers of each row are dummies with gate, source and drain on the tail node.

======  =====  ====  ====  ====  ====  =====
row     left   1     2     3     4     right
======  =====  ====  ====  ====  ====  =====
first   dummy  RN    INP   INN   RP    dummy
second  dummy  RP    INN   INP   RN    dummy
======  =====  ====  ====  ====  ====  =====

INP and INN are neighbours in both rows and each has a reference gate on its other side. The
two rows of each quad face each other with their strips, so each row has its gate contacts on
its outer side, for the reason given under Wiring.

The cross-coupled pairs, NMOS and PMOS, are drawn in the order A B B A B A A B (four fingers a
device, l = 0.5 um). Both devices share one centroid, and the row's mirror image swaps A and
B, so side A's strips and wires are the reflection of side B's. The NMOS pair holds three
minimum devices at its centre, the sense inverter NMOS of side A, the shorting switch and the
sense inverter NMOS of side B, which keeps both the centroid and the mirror symmetry. Junction
areas of OA and OB, PA and PB, NA and NB are equal in the extracted netlist.

Wiring
------

Metal1 stays inside the devices. Every source and drain strip and every gate contact drops on
Metal2 into a channel beside its band, where each net has a Metal3 track. By default a band's
strips meet the channel above it and its gates the channel below, and a group can send either
to the other side. What a band sends up uses the lower tracks of the channel above it, and what
the next band sends down uses the upper tracks, so no two drops overlap. Each gate contact
sits at the track row of its channel nearest the band, with Via2 stacked on Via1 where the
track passes over it, which keeps the many gate drops short. A net with tracks in more than one
channel is joined by a Metal4 riser, and the risers of the shared nets end on the Metal5 bus
over the slices.

Both cross-coupled pairs send their strips and their gates to the one channel between them,
so OA and OB have one track for each pair there, joined by a riser of 13.5 um that also
reaches the sense band's channel. In the same way the sense devices send their gates, which
carry OA and OB, towards the NMOS pair. OA and OB take the rows nearest each pair, OA the
nearer one below and OB the nearer one above. OA, OB, NA and NB have a free row on each side.
OB's lower track keeps three free rows to the NA track, a spacing found by extraction that
brings OA and OB within 2 % of each other. S and SB keep rows of their own with a free row
between them, because they switch in opposite directions.

The two sides of the latch mirror each other in the risers too. The risers of side A (DA, PA,
NA, OA) stand left of a VSS riser at the slice centre and those of side B (OB, NB, PB, DB) to
its right. INP and INN stand at the left edge, two free places apart, between a VSS and a VDD
riser. A quad's tracks to the riser that stands further from it are longer, so every other
latch has the INP and INN risers swapped, and both lines see the same wiring. The gate drops
of a quad row are shorter for whichever of INP and INN has the nearer track, and since the two
rows of a quad send their gates to opposite sides, INN is nearer in one row's channel and INP
in the other's.

===========  ==============================================================================
bus line     use
===========  ==============================================================================
VDD          supply, wide line
NW           controlled well, wide line
T0...T7      ladder taps; each line runs only between its two latches, whose RP and RN
             risers take it by a Via4 in the top cell
VSS          ground, wide line, the shield above INP, one free place away
INP, INN     column lines, two free places apart
VSS          second ground line, the shield below INN, one free place away
===========  ==============================================================================

STB reaches the slices through a three-level tree of equal branches on Metal5 and Metal4
below the row, so every slice sees the same wire length. The replica's branch ends open, to
keep the tree balanced.

Changing a slice
----------------

The device list of each slice is the band list at the top of layout/core.py. A group is one
PCell, given by its kind, finger width, length, the nets of its strips from left to right and
the net of each gate, and optionally the side its strips and gates meet their channel. A group
of kind ntap1 or ptap1 is a well tie inside a band. A group whose strips and gates go to one
side needs a gate length of about 0.5 um or more, or the Metal2 drops collide (M2.b). Tracks
and drops follow from the list. A new net that gets tracks in more than one channel needs an
entry in the slice's riser list, and the script stops with the net's name until it has one.

Ports
-----

Every port of the core subcircuit is labelled on metal in the top cell.

==============  ===========================================
port            place
==============  ===========================================
INP, INN        Metal5 bus, left end
T0...T7         Metal5 bus, left end of each tap's line
NW, VDD, VSS    Metal5 bus, left end
STB             Metal4, bottom of the strobe tree
Q0...Q6         Metal4, top of each latch's Q riser
VMID, EN, X     Metal4, top of the replica's risers
==============  ===========================================

Checks
------

The figures below come from one ``signoff run signoff/core.toml -j 2`` on the GDS that
``make -B gds`` built from this script on commit ba6af0f, unless a line says otherwise. The
present script draws the same layout, and its extracted netlist is identical.

==============================================  ================================================
check (command)                                 result
==============================================  ================================================
``signoff run signoff/core.toml -j 2``: drc     pass, no violations of the kit deck
``signoff run signoff/core.toml -j 2``: lvs     pass, the layout matches design/core.sp
``signoff run signoff/core.toml -j 2``: pex     pass, core.wiring_fF = 1572,
                                                core.area_um2 = 12051
``signoff run signoff/core.toml -j 2``: spec    open, decision_time over 5 ns at nine of
                                                ten points (table below)
``signoff run signoff/core.toml -j 2``: faults  pass, the layout fault fails DRC with LU.b
project rule script (below)                     no LU.b and no wide-metal violations, worst N+
                                                area 14.1 um from a tie
==============================================  ================================================

The rule script runs as ``$PYTHON_EXE layout/rules.py build/gds/core.gds core``, the command of
the core_rules bench in signoff/nikread.toml.

Wiring per net
~~~~~~~~~~~~~~

The wiring of each net is the sum of the capacitors on it in the netlist that ``signoff run
signoff/core.toml -j 2`` extracts (Magic, capacitance only). The latch figures are those of
latch 0, and the other latches differ by less than 0.2 fF. The earlier column is the band
floorplan with both pairs apart, extracted with ``signoff extract signoff/core.toml`` on
commit 2f24b3d.

==================  ============  ==========
net                 earlier (fF)  now (fF)
==================  ============  ==========
OA                  26.1          17.3
OB                  26.6          17.6
PA, PB              7.8, 7.7      6.5, 6.4
NA, NB              6.5, 6.8      11.8, 11.9
DA, DB              8.4, 8.4      6.9, 7.1
S, SB               16.7, 15.1    7.5, 8.7
STBB, STBD          19.8, 13.8    15.9, 11.0
INP                 250.5         125.5
INN                 241.7         119.6
INP to INN          107.7         32.3
T3                  82.5          53.8
T0, T7              61.0, 55.8    31.9, 18.3
STB                 156.4         83.4
all nets            2078          1572
==================  ============  ==========

OA and OB differ by 1.6 %, PA and PB by 1.0 % and NA and NB by less than 1 %. NA and NB
grew, because the logic bands now lie between the NMOS quad and the NMOS pair.

The totals match, but the capacitors between each output and the quad drains do not. The
figures below are the sums of the capacitors between each pair of nets in the netlist that
``make gds`` and ``signoff extract signoff/core.toml`` gave on commit 81988a0, and they are the
same in all seven latches.

=============  ==========  =============  ==========
output to      (fF)        mirror         (fF)
=============  ==========  =============  ==========
OB to NA       1.52        OA to NB       0.67
OA to PB       1.58        OB to PA       0.78
OA to NA       2.26        OB to NB       2.53
OA to PA       0.74        OB to PB       0.58
=============  ==========  =============  ==========

At the strobe, the common-mode step of OA and OB couples more into one side's quad drains than
into the other's and pushes the two sides apart before the pair regenerates. Every latch's
threshold therefore moves towards positive inputs, and with the drawn core the read-out fails
the 30 mV systematic-offset row and the 1 LSB row of the whole circuit with mismatch. The
decision runs' thresholds below show the same shift.

Decision time
~~~~~~~~~~~~~

The decision row runs at 1.14 V and 0 C with 10 mV of overdrive, on the extracted core
(``signoff run signoff/core.toml -j 2``).

========  =================  =================
corner    vcm = 0.45 V (ns)  vcm = 0.75 V (ns)
========  =================  =================
tt        6.75               5.50
ss_cold   10.25              8.99
ff_hot    5.18               4.40
fs_cold   6.78               7.01
sf_hot    7.36               6.71
========  =================  =================

Every point gives a value. The band floorplan gave 6.80 to 13.26 ns on the same row, and its
fs_cold run at 0.75 V stopped at its operating point.

The latch thresholds that the same runs print are still wider than on the schematic, and now
shifted towards positive inputs, where the band floorplan shifted them towards negative inputs.
At tt and 0.75 V:

======  ===============  ====================  ===============
latch   schematic (mV)   band floorplan (mV)   this floorplan
                                               (mV)
======  ===============  ====================  ===============
0       -231.8           -351.8                -277.8
1       -167.0           -275.0                -205.0
2       -102.2           -198.2                -112.2
3       -35.4            -99.4                 -3.4
4       35.4             17.4                  115.4
5       102.2            120.2                 214.2
6       167.0            207.0                 295.0
======  ===============  ====================  ===============

Scratch runs show which wiring still sets the decision time. They ran ngspice directly on a
copy of the folder of ``signoff sim signoff/core.toml decision --corner tt --at vcm=0.45``,
with the extracted core of an intermediate version of this floorplan (commit 7724ffa, OA at
16.3 fF) in place of the run's own and classes of its capacitors removed.

==================================================  ====================
extracted capacitors kept                           decision time (ns)
==================================================  ====================
all                                                 8.54
all but those on DA, DB, HA, HB                     6.90
all but those on S, SB, Q, QB                       6.43
all but those on every logic net (also STBB,        4.57
STBD, SM, RM)
==================================================  ====================

In these runs Q falls later than it rises in every latch. Q falls when SB rises, which only the
weak keeper drives. The logic nets' wiring therefore weighs as much as that of OA and OB, and
the floorplan above moved the logic next to the sense band for that reason.
