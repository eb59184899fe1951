body-control loop start-up
.include design/core.sp

* supply; enable rises at 1 us from the powered-down state, taps at 0 V
VDD vdd 0 {vdd}
* ladder and OTA on supplies of their own, for their settled currents
VDDL vddl 0 {vdd}
VDDO vddo 0 {vdd}
VEN enx 0 pwl(0 0 1u 0 1.01u {vdd})
REN enx en 1k
* The strobe stays low: a strobed run moved NW by under 0.1 mV at the strobe instants, and its
* edge kicks on NW and the taps would need sampling to be timed.
VSTB stbx 0 0
RSTB stbx stb 1k

* column lines, refreshed to VPRE through the refresh path
RLP vpre lp 10k
RLN vpre ln 10k
CLP lp 0 1.2p
CLN ln 0 1.2p

* loop: ladder, core with the replica, OTA
XL en vpre vmid t0 t1 t2 t3 t4 t5 t6 t7 vddl 0 ladder
XC lp ln t0 t1 t2 t3 t4 t5 t6 t7 vmid stb en nw x q0 q1 q2 q3 q4 q5 q6 vdd 0 core
XO x vmid en nw vddo 0 ota
CNW nw 0 50f

* encoder inputs
CQ6 q6 0 5f
CQ5 q5 0 5f
CQ4 q4 0 5f
CQ3 q3 0 5f
CQ2 q2 0 5f
CQ1 q1 0 5f
CQ0 q0 0 5f

.control
set num_threads=1
save nw vmid vpre t0 t7 vdd VDDL#branch VDDO#branch
tran 10n 40u

* final values from the last 2 us
meas tran nw_end avg v(nw) from=38u to=40u
meas tran vmid_end avg v(vmid) from=38u to=40u
meas tran vpre_end avg v(vpre) from=38u to=40u
meas tran t0_end avg v(t0) from=38u to=40u
meas tran t7_end avg v(t7) from=38u to=40u
meas tran i_ladder avg i(VDDL) from=38u to=40u
meas tran i_ota avg i(VDDO) from=38u to=40u

* NW within 2 mV, taps and VMID within 1 mV
let nw_err = abs(v(nw) - nw_end)
let vmid_err = abs(v(vmid) - vmid_end)
let vpre_err = abs(v(vpre) - vpre_end)
let t0_err = abs(v(t0) - t0_end)
let t7_err = abs(v(t7) - t7_end)
meas tran nw_in when nw_err=2m fall=last
meas tran vmid_in when vmid_err=1m fall=last
meas tran vpre_in when vpre_err=1m fall=last
meas tran t0_in when t0_err=1m fall=last
meas tran t7_in when t7_err=1m fall=last

* time from the enable edge, the latest tap for the taps
let taps_in = vpre_in
let taps_in = (t0_in gt taps_in) * t0_in + (t0_in le taps_in) * taps_in
let taps_in = (t7_in gt taps_in) * t7_in + (t7_in le taps_in) * taps_in
let t_settle_us = (nw_in - 1u) * 1e6
let t_vmid_us = (vmid_in - 1u) * 1e6
let t_taps_us = (taps_in - 1u) * 1e6
let fbb_end_v = v(vdd)[length(v(vdd)) - 1] - nw_end
print t_settle_us
print t_taps_us
print t_vmid_us
let i_ladder_ua = -i_ladder * 1e6
let i_ota_ua = -i_ota * 1e6
print fbb_end_v
print i_ladder_ua
print i_ota_ua

* waveforms for the datasheet's start-up plot, after every figure is printed
set wr_singlescale
set wr_vecnames
wrdata loopstart.txt v(t0) v(t7) v(vpre) v(nw)
.endc
.end
