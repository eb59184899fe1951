* replica X against n-well forward bias
.param rsrc=10k

* supply, mid reference and enable
VDD vdd 0 {vdd}
VMID vmid0 0 {vdd/2}
RMID vmid0 vmid {rsrc}
VEN en0 0 {vdd}
REN en0 en {rsrc}

* forward bias of the well below VDD
VFB vdd nw 0

XREP vmid nw x en vdd 0 replica
* OTA input as load
CX x 0 20f

* X against VMID, bench probe only
EDIFF xd 0 x vmid 1

.dc VFB 0 0.35 0.005
.meas dc fbb_needed_v when v(xd)=0
.meas dc x_minus_vmid_at_0_mv find par('1000*v(xd)') at=0
.meas dc x_minus_vmid_at_350_mv find par('1000*v(xd)') at=0.35
.meas dc i_replica_ua find par('-1e6*i(VDD)') at=0
.control
set num_threads=1
run
.endc
.end
