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

Eight slices of 16 um stand in a row, 128 um in all. Each slice is 89.3 um high, and the
strobe tree adds about 6 um above them.

====  =========  ============================
slot  x (um)     slice
====  =========  ============================
0     0...16     latch 0 (T0, T7)
1     16...32    latch 1 (T1, T6)
2     32...48    latch 2 (T2, T5)
3     48...64    replica
4     64...80    latch 3 (T3, T4)
5     80...96    latch 4 (T4, T3)
6     96...112   latch 5 (T5, T2)
7     112...128  latch 6 (T6, T1)
====  =========  ============================

Inside a slice the devices sit in horizontal bands, each centred in the slice. The replica
uses the same bands at the same heights, so its wells and tie rows run on from its
neighbours. Every band that OA and OB reach (both cross-coupled pairs, the shorting switches,
the sense inverters) lies between the two pairs, which keeps the outputs short.

======  =========  ==========================================================  =========
band    base (um)  contents (latch)                                            well
======  =========  ==========================================================  =========
tie     1.2        ptap row                                                    substrate
ntail   5.2        NMOS tail, eight fingers; free room for new devices         substrate
nquad1  10.75      NMOS quad, first row                                        substrate
nquad2  17.2       NMOS quad, second row                                       substrate
tie     20.8       ptap row                                                    substrate
ncross  25.7       NMOS cross-coupled pair                                     substrate
nlogic  34.85      output buffers, keepers, SR stacks, sense pull-downs,       substrate
                   shorting switch, strobe inverters (NMOS)
plogic  45.8       output buffers, keepers, sense headers and inverters,       VDD
                   shorting switch, strobe inverters (PMOS)
tie     53.3       ntap row on VDD                                             VDD
pcross  58.9       PMOS cross-coupled pair                                     NW
pquad1  66.3       PMOS quad, first row                                        NW
pquad2  73.5       PMOS quad, second row                                       NW
tie     77.85      ntap row on NW                                              NW
ptail   83.45      PMOS tail, eight fingers; free room for new devices         VDD
tie     86.35      ntap row on VDD                                             VDD
======  =========  ==========================================================  =========

Wells and ties
--------------

The NW strip runs the length of the row and holds both PMOS quads, the PMOS cross-coupled
pairs and the replica's input and cross-coupled PMOS. It is tied by its own ntap row to the
net NW only. Every PMOS whose body is VDD (strobe inverters, tails, shorting switch, sense
headers and inverters, keepers, output buffers, the replica's enable inverter and tail) sits
in one of two VDD wells, one on each side of the NW strip, each with its own ntap row. The
wells are 2.6 um apart, against the kit's 1.8 um for wells on different nets (NW.b1) and
2.2 um from a buried layer to a well on another net (NBL.d). LVS compares the bodies, so a
PMOS drawn in the wrong well is reported.

Two ptap rows tie the substrate, one at the bottom and one between the NMOS quads and the
NMOS cross-coupled pair. The farthest N+ area (band nlogic) is 13.4 um from a tie row, inside
the 20 um of LU.b.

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
cross-coupled pairs, NMOS and PMOS, are drawn in the order A B B A B A A B (four fingers a
device, l = 0.5 um). Both devices share one centroid, and the row's mirror image swaps A and
B, so side A's strips and wires are the reflection of side B's. Junction areas of OA and OB,
PA and PB, NA and NB are equal in the extracted netlist.

Wiring
------

Metal1 stays inside the devices. Every source and drain strip and every gate contact drops on
Metal2 into the channel beside its band, where each net has a Metal3 track. Strips use the
lower tracks of the channel above their band and gates the upper tracks of the channel below,
so no two drops overlap. A net with tracks in more than one channel is joined by a Metal4
riser, and the risers of the shared nets end on the Metal5 bus over the slices.

The two sides of the latch mirror each other in the wiring too. The risers of side A (PA, DA,
NA, OA) stand left of a VSS riser at the slice centre and those of side B (OB, NB, DB, PB) to
its right, with a NW riser at each end of the group. OA, OB, NA, NB, PA and PB have tracks of
their own, and the pairs keep a free track between them. Quiet nets share a track row where
their spans do not overlap.

========  =========================================================================
bus line  use
========  =========================================================================
VDD       supply, wide line
VSS       ground, wide line, also the shield above INP
INP, INN  column lines, side by side between the two VSS lines
VSS       second ground line, the shield below INN
T0...T7   ladder taps; each latch's RP and RN risers take their own tap by a Via4 in the
          top cell
NW        controlled well, wide line
========  =========================================================================

STB reaches the slices through a three-level tree of equal branches on Metal5 and Metal4
above the row, so every slice sees the same wire length. The replica's branch ends open, to
keep the tree balanced.

Changing a slice
----------------

The device list of each slice is the band list at the top of layout/core.py. A group is one
PCell, given by its kind, finger width, length, the nets of its strips from left to right and
the net of each gate. To add a device, add a group to a band (ntail and ptail each have room
for about eight more minimum-size devices, plogic for three and nlogic for one). Tracks and drops follow
from the list. A new net that gets
tracks in more than one channel needs an entry in the slice's riser list, and the script stops
with the net's name until it has one.

Ports
-----

Every port of the core subcircuit is labelled on metal in the top cell.

==============  ===========================================
port            place
==============  ===========================================
INP, INN        Metal5 bus, left end
T0...T7         Metal5 bus, left end
NW, VDD, VSS    Metal5 bus, left end
STB             Metal4, top of the strobe tree
Q0...Q6         Metal4, top of each latch's Q riser
VMID, EN, X     Metal4, top of the replica's risers
==============  ===========================================

Checks
------

The figures below come from the extracted layout of this script, unless a line says
schematic. You make the GDS with ``make gds`` and check it with the kit's deck as follows
(density off, as signoff runs it on a cell that is not a finished tile).

.. code-block:: sh

   python3 $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py \
       --path=build/gds/core.gds --topcell=core --run_dir=build/drc/core --no_density --mp=1

==============================================  ================================================
check (command)                                 result
==============================================  ================================================
kit DRC deck, run_drc.py as above               no violations, 37 s on one core
``signoff extract signoff/core.toml``           layout matches design/core.sp, 587 fingers
``signoff run signoff/core.toml -j 2``: drc     pass, 284 s
``signoff run signoff/core.toml -j 2``: lvs     pass
``signoff run signoff/core.toml -j 2``: pex     pass, core.wiring_fF = 2078, core.area_um2 = 12049
``signoff run signoff/core.toml -j 2``: spec    error, decision_time over 5 ns (table below)
==============================================  ================================================

The decision row runs at 1.14 V and 0 C with 10 mV of overdrive, on the extracted core
(``signoff run signoff/core.toml -j 2``).

========  =================  =================
corner    vcm = 0.45 V (ns)  vcm = 0.75 V (ns)
========  =================  =================
tt        9.25               8.63
ss_cold   13.26              12.52
ff_hot    6.80               7.03
fs_cold   8.64               no value
sf_hot    9.98               10.07
========  =================  =================

At fs_cold and 0.75 V the run stops at its operating point with 'timestep too small'. The same
deck on the schematic gives 2.33 ns at tt and 0.75 V (``signoff sim signoff/core.toml
decision --corner tt --schematic --at vcm=0.75``).

The latch thresholds that the same runs print are wider than on the schematic and shifted
towards negative inputs. At tt and 0.75 V:

======  ====================  ====================
latch   schematic (mV)        extracted (mV)
======  ====================  ====================
0       -231.8                -351.8
1       -167.0                -275.0
2       -102.2                -198.2
3       -35.4                 -99.4
4       35.4                  17.4
5       102.2                 120.2
6       167.0                 207.0
======  ====================  ====================

Both come from the wiring. Summed from build/extracted/core.spice, each latch carries about
26 fF of wiring on OA and on OB, 15 to 17 fF on S and SB and 14 to 20 fF on the strobe nets,
against no wiring in the schematic. INP and INN carry 250 and 242 fF, STB 156 fF and NW
321 fF, where design/core.sp had estimated 26, 26, 26 and 130 fF. The side-A and side-B
nets of a latch differ by 2 to 5 % after the mirrored wiring.

Two scratch runs of the tt, 0.75 V deck of that signoff run separate the causes. They ran
ngspice directly on a copy of the run folder, with the extracted capacitors edited. With each
capacitor averaged with its side-swapped twin (OA with OB, INP with INN, T_j with T_(7-j) and
so on) the thresholds are exactly symmetric (-313.8, -243.0, -164.2, -53.4 mV and their
negatives) and the decision takes 7.73 ns. With the averaged capacitors also halved they are
-291.8, -229.0, -150.2 and -51.4 mV, and the decision takes 4.78 ns. The 2 to 5 % side
difference therefore makes the whole offset of about -40 mV, while the amount of wiring
widens the thresholds and slows the decision. The decision row needs several times less
wiring on the latch's inner nodes than this band floorplan gives.
