Reference ladder and body-control loop
======================================

Ladder
------

The ladder (design/ladder.sp) is a 1.2 Mohm rhigh string from a PMOS enable switch to VSS. Its
legs are 450 kohm up to VPRE, 38 kohm to T0, seven 32 kohm steps to T7 and 488 kohm to VDD, so
every tap is a fixed fraction of the supply. The top leg is shortened by the 1 kohm of its
enable switch. Every tap carries 1 pF of cap_cmim, and VPRE carries 6 pF because it refreshes
both column lines every conversion. VMID comes from a 3 Mohm divider of its own with 0.5 pF, so
it settles in about 3 us whatever the taps do.

The taps' decoupling behind the main string settles with a time constant of about 5 us, too
slow for 1 mV by 10 us from 0 V. A precharge string with the same leg lengths at 8.48 um width
(a twentieth of the resistance) therefore drives every tap through a small transmission gate
for about 4 us after EN rises. The pulse comes from a 2 Mohm, 2.9 pF rhigh-cap_cmim delay, an
inverter and a NAND with EN, and PRE falls slowly through a weak pull-down. EN low opens both
strings, and the taps fall to 0 V through the main string.

==========================  ================================
ladder figure               value (loopstart, tt, schematic)
==========================  ================================
static current              1.40 uA (1.68 uW)
T0, T7, VPRE                0.4881, 0.7120, 0.4501 V
VMID                        0.6000 V
taps within 1 mV            1.4 us after EN
==========================  ================================

The settled taps sit up to 0.1 mV above their ideal fractions at tt and 0.45 mV at sf_hot,
because gate current of the latches' PMOS reference devices (gate at the tap, well near VDD)
flows into each tap. It is a common shift of all taps.

OTA
---

The OTA (design/ota.sp) is a two-stage Miller amplifier. An NMOS pair (2/2 um) with cascodes
works into a PMOS mirror (1/4 um), with its output on the INP side, so that the inverting
PMOS second stage raises NW when X rises. A 7 Mohm rhigh string into an NMOS diode sets about
0.14 uA of bias, and the tail takes twice that. The cascode gate is tapped from the same
string. The second stage is three mirror units pulling NW up against a 5 : 13 rhigh divider
(0.62 and 1.6 Mohm), which is also the clamp: the pull-up can only raise NW to VDD, and with the
pull-up off the divider holds NW at 13/18 of VDD, which is 0.35 V of forward bias at 1.26 V and
less at lower supplies. The clamp is a resistor ratio, so it does not move with the process.
Compensation is 0.94 pF of cap_cmim with a 650 kohm rhigh nulling resistor, and NW carries
2 pF of cap_cmim to VDD. EN low turns off the bias and the divider and pulls NW to VDD.

A resistive second stage has a gain of (clamp forward bias - forward bias) / (n UT), so the
loop gain falls to nothing as the forward bias approaches the clamp. This is intended, because
a loop on the clamp must show no unity crossing. The second stage draws NW / 1.6 Mohm, 0.75 uA
at NW = VDD and 0.54 uA at the clamp, and the bias and tail add 0.42 uA at tt. The OTA draws
1.06 uA at 0.22 V of forward bias and would draw 1.17 uA with none, just inside its 1.2 uA.

Loop benches
------------

benches/loop.sp breaks the loop at NW between the OTA and the core, and measures the loop gain
with Tian's series-voltage and shunt-current injection. nikread/loopgain.py combines the two
runs, refuses a loop whose low-frequency gain is not positive (positive feedback), and prints
pm_deg only where the gain falls through one. The deck calls it through ngspice's shell command,
so that the bench needs no post entry. fbb_v is VDD minus NW at the operating point, and
x_error_mv is the replica output against VMID, which shows whether the loop regulates.

benches/loopstart.sp steps EN from the powered-down state (taps at 0 V, NW at VDD) and times NW
to within 2 mV of its final value, the taps T0, T7 and VPRE and VMID to within 1 mV. 2 mV of NW
moves the PMOS threshold by well under 1 mV through the body effect, which is far below any
offset budget. The strobe is held low, so the latch kick on NW is not part of this figure.
After its figures the bench writes T0, T7, VPRE and NW into loopstart.txt in its run folder,
which the datasheet's start-up plot reads.
benches/well.sp holds STB high after the loop has settled, with equal lines so that latches 0 to
3 decide high and 4 to 6 low, and prints the current into the core's NW only when all seven
outputs sit within a fifth of the supply of a rail.

Runs
----

Every figure below is schematic, with the first cut of the latch, replica and core. Each comes
from the project root with

    signoff sim signoff/nikread.toml BENCH --corner CORNER --samples 0

(BENCH is loop, loopstart or well), and the crossings below add ``--at`` to the corner named.

=========  =====  =======  =========  ======  =====  ========  ======  ======  ======  =====  =====
corner     fbb_v  x_error  loop gain  unity   pm     t_settle  t_taps  t_vmid  i_well  ladder OTA
           V      mV       dB         kHz     deg    us        us      us      nA      uA     uA
=========  =====  =======  =========  ======  =====  ========  ======  ======  ======  =====  =====
tt         0.220  -0.12    42.3       99      88.4   7.8       1.4     2.9     0.51    1.40   1.06
ss_cold    0.156  0.00     45.4       62      94.3   6.3       1.9     4.1     0.12    1.00   0.74
ff_hot     0.151  0.08     39.2       159     88.7   5.2       4.3     1.7     0.73    2.29   1.86
fs_cold    0.317  -52.3    -125.4     none    none   10.9      4.1     3.0     12.2    1.25   0.87
sf_hot     0.024  47.3     -48.5      none    none   4.1       8.8     2.5     0.13    1.70   1.44
=========  =====  =======  =========  ======  =====  ========  ======  ======  ======  =====  =====

i_well is taken at 85 C at every corner, as its row sets, and the forward bias there is lower
(0.137 V at tt). At fs_cold the loop rests on the lower clamp (0.317 V is 13/18 of 1.14 V) and
at sf_hot on VDD, so neither has a unity crossing and the loop bench prints no margin. The
forward-bias row passes at fs_cold all the same, because the clamp at 1.14 V lies inside its
0.33 V limit, so the loop_regulation row holds the replica's error instead.

A DC sweep of the replica alone (NW swept, X compared with VMID at VDD / 2, a scratch deck)
shows why both corners clamp. The replica balances at 0.517 V of forward bias at fs_cold and at
0.205 V of reverse bias at sf_hot, a spread of 0.72 V against a 0.33 V clamp, so no centring of
its width ratio can bring both inside. This is the limit that the plan's R9 measurement
predicted, and the attempts that it names (longer devices, lower current density in the
replica) belong to the replica. The replica's gain from NW to X is -0.20 to -0.28.

==================  =====  =========  =====  ========  ======
crossing            fbb_v  loop gain  pm     t_settle  t_taps
                    V      dB         deg    us        us
==================  =====  =========  =====  ========  ======
ff_hot, 1.14 V      0.197  38.1       84.3   5.1       2.5
ss_cold, 1.26 V     0.118  45.4       97.8   2.9       1.8
tt, 0 C             0.242  42.3       87.5
tt, 85 C            0.137  39.6       91.0
fs_cold, 1.26 V     0.350  -117.5     none
sf_hot, 1.14 V      0.024  -43.1      none
==================  =====  =========  =====  ========  ======

fs_cold at 1.26 V rests on its clamp at 0.350 V, which shows that the clamp stays inside
0.35 V at the highest supply.

A strobed start-up (STB high for 250 ns every 1 us from 0.5 us after EN, otherwise the
loopstart deck, tt, one 40 us run with a stand-in core of seven design/latch.sp and the
replica) shows the latch kicks that the loopstart figure leaves out. NW steps up by 4.5 mV
within 20 ns of each STB rise and down by 8 mV at its fall, and the taps see edge kicks of up
to 5.5 mV, back within 0.15 mV by the next strobe. Sampled 10 ns before each strobe, NW settles
to within 2 mV between 6.5 and 9.5 us after EN and then sits within 0.1 mV of the unstrobed
value. The loopstart bench keeps STB low, because timing the settled value through those kicks
needs sampling at the strobe instants, and a 1 us time step for that sampling made ngspice stop
with 'timestep too small'.

CPU time of one run at one thread, including signoff's own work: loop 2.3 to 5.1 s, loopstart
16.7 to 19.5 s, well 16.2 to 22.8 s.

Power-down and planted fault
----------------------------

With EN low the OTA draws 0.25 nA and holds NW at VDD (scratch operating point, tt). The ladder,
enabled for 19 us and then disabled, had its taps at 1.8 mV and falling 40 us later, with
0.86 nA left in its supply (scratch transient of the ladder alone, tt).

The fault ota_inputs_swapped (tests/faults/ota_inputs_swapped.patch) wires the OTA's pair to
the opposite inputs. The loop then has positive feedback and parks NW on a clamp, and the loop
bench gives 0.333, 0.013, 0.345, 0.014 and 0.345 V of forward bias at tt, ss_cold, ff_hot,
fs_cold and sf_hot, each outside the forward-bias row. ``signoff run signoff/nikread.toml
--only faults`` passed it in a scratch copy of the project that held stand-in cimcell and seq
files.
