threshold model: column law, unit of sum and line common mode
.include header.spice
.include cells.spice
.include design/cimcol.sp

* The circuit of the colgain bench, cut to its first four conversions, with a largest time
* step of 2.5 ns in place of 0.5 ns. At tt its three figures agree with the colgain bench's
* within 0.1 uV, at a quarter of the time. design/core.sp brings its own latch and replica
* files, which here come from cells.spice, so the core's seven latches and replica are placed
* as it places them.

VCOL vddc 0 {vdd}

* VPRE as a decoupled ladder tap
VVP vps 0 {0.375*vdd}
RVP vps vpre 200k
XCVP vpre 0 cap_cmim w=50u l=50u

* phases at 1 MS/s with gate-like drive impedance
VPRE pres 0 PULSE({vdd} 0 250n 0.5n 0.5n 749.5n 1u)
RPRE pres pre 2k
VDRV drvs 0 PULSE(0 {vdd} 375n 0.5n 0.5n 499.5n 1u)
RDRV drvs drv 2k

* three cell groups (4, 4, 8 cells), inputs changed 100 ns into each refresh
* conversion (p, m): (0, 0) (4, 4) (8, 0) (8, 8)
VA1 a1s 0 PWL(0 0 1.1u 0 1.101u {vdd})
VW1 w1s 0 PWL(0 0 1.1u 0 1.101u {vdd})
VA2 a2s 0 PWL(0 0 1.1u 0 1.101u {vdd})
VW2 w2s 0 PWL(0 0 2.1u 0 2.101u {vdd})
VA3 a3s 0 PWL(0 0 3.1u 0 3.101u {vdd})
VW3 w3s 0 0
RA1 a1s a1 1k
RW1 w1s w1 1k
RA2 a2s a2 1k
RW2 w2s w2 1k
RA3 a3s a3 1k
RW3 w3s w3 1k

XCOL a1 a1 a1 a1 a2 a2 a2 a2 a3 a3 a3 a3 a3 a3 a3 a3
+ w1 w1 w1 w1 w2 w2 w2 w2 w3 w3 w3 w3 w3 w3 w3 w3
+ drv pre vpre lp ln vddc 0 cimcol

* the core in reset as the lines' load, taps at mid-supply through the ladder's impedance
VT tsrc 0 {vdd/2}
RT0 tsrc t0 30k
RT1 tsrc t1 30k
RT2 tsrc t2 30k
RT3 tsrc t3 30k
RT4 tsrc t4 30k
RT5 tsrc t5 30k
RT6 tsrc t6 30k
RT7 tsrc t7 30k
VCORE vddk 0 {vdd}
XL0 lp ln t0 t7 0 vddk q0 qb0 vddk 0 latch
XL1 lp ln t1 t6 0 vddk q1 qb1 vddk 0 latch
XL2 lp ln t2 t5 0 vddk q2 qb2 vddk 0 latch
XREP tsrc vddk x 0 vddk 0 replica
XL3 lp ln t3 t4 0 vddk q3 qb3 vddk 0 latch
XL4 lp ln t4 t3 0 vddk q4 qb4 vddk 0 latch
XL5 lp ln t5 t2 0 vddk q5 qb5 vddk 0 latch
XL6 lp ln t6 t1 0 vddk q6 qb6 vddk 0 latch

.save v(lp) v(ln) v(vddc)

.control
set num_threads=1
tran 0.5n 4u 0 2.5n

* lines while the latches would strobe
meas tran vsup avg v(vddc) from=0.1u to=0.2u
let k = 0
while k < 4
  let t0 = k * 1u + 0.55u
  let t1 = k * 1u + 0.65u
  meas tran lp_$&k avg v(lp) from=$&t0 to=$&t1
  meas tran ln_$&k avg v(ln) from=$&t0 to=$&t1
  let k = k + 1
end

* unit of sum at 8 active cells, common mode at 0 and 16
let unit_mv = (lp_2 - ln_2 - lp_1 + ln_1) / 8 * 1e3
let cm_0_v = (lp_0 + ln_0) / 2
let cm_16_v = (lp_3 + ln_3) / 2
echo unit_mv $&unit_mv > column.txt
echo cm_0_v $&cm_0_v >> column.txt
echo cm_16_v $&cm_16_v >> column.txt
.endc
.end
