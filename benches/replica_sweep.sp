* replica X against n-well forward bias, in the whole core
.include design/core.sp
.param rsrc=10k

* supply, mid reference and enable
VDD vdd 0 {vdd}
VMID vmid0 0 {vdd/2}
RMID vmid0 vmid {rsrc}
VEN en0 0 {vdd}
REN en0 en {rsrc}

* latches in reset, inputs and taps at mid supply
VSTB stb 0 0
VIN in0 0 {vdd/2}
RINP in0 inp {rsrc}
RINN in0 inn {rsrc}
RT0 in0 t0 {rsrc}
RT1 in0 t1 {rsrc}
RT2 in0 t2 {rsrc}
RT3 in0 t3 {rsrc}
RT4 in0 t4 {rsrc}
RT5 in0 t5 {rsrc}
RT6 in0 t6 {rsrc}
RT7 in0 t7 {rsrc}

* forward bias of the well below VDD
VFB vdd nw 0

XC inp inn t0 t1 t2 t3 t4 t5 t6 t7 vmid stb en nw x q0 q1 q2 q3 q4 q5 q6 vdd 0 core
* OTA input as load
CX x 0 20f

* X against VMID, bench probe only
EDIFF xd 0 x vmid 1

.dc VFB 0 0.35 0.005
.meas dc fbb_needed_v when v(xd)=0
.meas dc x_minus_vmid_at_0_mv find par('1000*v(xd)') at=0
.meas dc x_minus_vmid_at_350_mv find par('1000*v(xd)') at=0.35
.control
set num_threads=1
run
.endc
.end
