Column law: unit of sum and line common mode

.include design/cimcol.sp
.include design/core.sp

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
* conversion (p, m): (0, 0) (4, 4) (8, 0) (8, 8) (16, 0) (0, 16)
VA1 a1s 0 PWL(0 0 1.1u 0 1.101u {vdd})
VW1 w1s 0 PWL(0 0 1.1u 0 1.101u {vdd} 5.1u {vdd} 5.101u 0)
VA2 a2s 0 PWL(0 0 1.1u 0 1.101u {vdd})
VW2 w2s 0 PWL(0 0 2.1u 0 2.101u {vdd} 5.1u {vdd} 5.101u 0)
VA3 a3s 0 PWL(0 0 3.1u 0 3.101u {vdd})
VW3 w3s 0 PWL(0 0 4.1u 0 4.101u {vdd} 5.1u {vdd} 5.101u 0)
RA1 a1s a1 1k
RW1 w1s w1 1k
RA2 a2s a2 1k
RW2 w2s w2 1k
RA3 a3s a3 1k
RW3 w3s w3 1k

XCOL a1 a1 a1 a1 a2 a2 a2 a2 a3 a3 a3 a3 a3 a3 a3 a3
+ w1 w1 w1 w1 w2 w2 w2 w2 w3 w3 w3 w3 w3 w3 w3 w3
+ drv pre vpre lp ln vddc 0 cimcol

* the seven latches in reset as the lines' load, taps at mid-supply through the ladder's impedance
VT tsrc 0 {vdd/2}
RT0 tsrc t0 30k
RT1 tsrc t1 30k
RT2 tsrc t2 30k
RT3 tsrc t3 30k
RT4 tsrc t4 30k
RT5 tsrc t5 30k
RT6 tsrc t6 30k
RT7 tsrc t7 30k
* own supply, so that the cell power is the column's alone
VCORE vddk 0 {vdd}
XCORE lp ln t0 t1 t2 t3 t4 t5 t6 t7 tsrc 0 0 vddk x q0 q1 q2 q3 q4 q5 q6 vddk 0 core

.option method=gear reltol=1e-4
.save v(lp) v(ln) v(vddc) i(vcol)

.control
set num_threads=1
tran 0.5n 6u

* lines while the latches would strobe
meas tran vsup avg v(vddc) from=0.1u to=0.2u
let k = 0
while k < 6
  let t0 = k * 1u + 0.55u
  let t1 = k * 1u + 0.65u
  meas tran lp_$&k avg v(lp) from=$&t0 to=$&t1
  meas tran ln_$&k avg v(ln) from=$&t0 to=$&t1
  let k = k + 1
end

* unit of sum at 8 and 16 active cells, against the ladder's step
let unit_mv = (lp_2 - ln_2 - lp_1 + ln_1) / 8 * 1e3
let unit16_mv = (lp_4 - ln_4 - lp_5 + ln_5) / 32 * 1e3
let gain_error_pct = (unit_mv / (2e3 * vsup / 37.5) - 1) * 100
let cm_0_v = (lp_0 + ln_0) / 2
let cm_8_v = (lp_1 + ln_1) / 2
let cm_16_v = (lp_3 + ln_3) / 2
let lp_max_v = lp_4
let zero_sum_mv = (lp_3 - ln_3) * 1e3
echo "unit_mv = $&unit_mv"
echo "unit16_mv = $&unit16_mv"
echo "gain_error_pct = $&gain_error_pct"
echo "cm_0_v = $&cm_0_v"
echo "cm_8_v = $&cm_8_v"
echo "cm_16_v = $&cm_16_v"
echo "lp_max_v = $&lp_max_v"
echo "zero_sum_mv = $&zero_sum_mv"

* cell power at full activity, one conversion of (8, 8) and of (16, 0) at 1 MS/s
* (8, 8) costs more because its lines move less under the lifted plates
let pcol_w = -i(vcol) * v(vddc)
meas tran emix integ pcol_w from=3.2u to=4.05u
meas tran eone integ pcol_w from=4.2u to=5.05u
let eworst = emix
if eone > emix
  let eworst = eone
end
let cell_power_uw = eworst / 1u / 16 * 1e6
echo "cell_power_uw = $&cell_power_uw"
.endc

.end
