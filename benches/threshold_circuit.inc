* comparator threshold circuit: loop closed, lines from sources, SR stages loaded
.include design/core.sp

* supply and enable
VDD vdd 0 {vdd}
VEN enx 0 {vdd}
REN enx en 1k

* strobe at 1 MS/s with 0.1 ns edges, high for 250 ns
VSTB stbx 0 pulse(0 {vdd} 100n 0.1n 0.1n 250n 1u)
RSTB stbx stb 200

* column lines from sources through the refresh path, loaded by the line capacitance
VP lpx 0 {vcm}
VN lnx 0 {vcm}
RLP lpx inp 10k
RLN lnx inn 10k
CLP inp 0 1.2p
CLN inn 0 1.2p

* loop closed: ladder, core with the replica, OTA
XL en vpre vmid t0 t1 t2 t3 t4 t5 t6 t7 vdd 0 ladder
XC inp inn t0 t1 t2 t3 t4 t5 t6 t7 vmid stb en nw x q0 q1 q2 q3 q4 q5 q6 vdd 0 core
XO x vmid en nw vdd 0 ota

* encoder inputs
CQ0 q0 0 5f
CQ1 q1 0 5f
CQ2 q2 0 5f
CQ3 q3 0 5f
CQ4 q4 0 5f
CQ5 q5 0 5f
CQ6 q6 0 5f
