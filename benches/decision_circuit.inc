* decision-time circuit: loop closed, lines from sources, SR stages loaded
.include design/core.sp

* supply and enable
VDD vdd 0 {vdd}
VEN enx 0 {vdd}
REN enx en 1k

* Strobe at 1 MS/s, high for 250 ns, with 0.2 ns edges. With 0.1 ns edges the run at ss_cold
* and 0.45 V stopped with 'timestep too small' at a strobe edge after 58 conversions.
VSTB stbx 0 pulse(0 {vdd} 100n 0.2n 0.2n 250n 1u)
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

* give the operating point a start for each latch's outputs, which float in reset
.nodeset v(xc.xl0.oa)={vdd/2} v(xc.xl0.ob)={vdd/2} v(xc.xl0.pa)={0.7*vdd} v(xc.xl0.pb)={0.7*vdd}
+ v(xc.xl0.na)={0.35*vdd} v(xc.xl0.nb)={0.35*vdd}
.nodeset v(xc.xl1.oa)={vdd/2} v(xc.xl1.ob)={vdd/2} v(xc.xl1.pa)={0.7*vdd} v(xc.xl1.pb)={0.7*vdd}
+ v(xc.xl1.na)={0.35*vdd} v(xc.xl1.nb)={0.35*vdd}
.nodeset v(xc.xl2.oa)={vdd/2} v(xc.xl2.ob)={vdd/2} v(xc.xl2.pa)={0.7*vdd} v(xc.xl2.pb)={0.7*vdd}
+ v(xc.xl2.na)={0.35*vdd} v(xc.xl2.nb)={0.35*vdd}
.nodeset v(xc.xl3.oa)={vdd/2} v(xc.xl3.ob)={vdd/2} v(xc.xl3.pa)={0.7*vdd} v(xc.xl3.pb)={0.7*vdd}
+ v(xc.xl3.na)={0.35*vdd} v(xc.xl3.nb)={0.35*vdd}
.nodeset v(xc.xl4.oa)={vdd/2} v(xc.xl4.ob)={vdd/2} v(xc.xl4.pa)={0.7*vdd} v(xc.xl4.pb)={0.7*vdd}
+ v(xc.xl4.na)={0.35*vdd} v(xc.xl4.nb)={0.35*vdd}
.nodeset v(xc.xl5.oa)={vdd/2} v(xc.xl5.ob)={vdd/2} v(xc.xl5.pa)={0.7*vdd} v(xc.xl5.pb)={0.7*vdd}
+ v(xc.xl5.na)={0.35*vdd} v(xc.xl5.nb)={0.35*vdd}
.nodeset v(xc.xl6.oa)={vdd/2} v(xc.xl6.ob)={vdd/2} v(xc.xl6.pa)={0.7*vdd} v(xc.xl6.pb)={0.7*vdd}
+ v(xc.xl6.na)={0.35*vdd} v(xc.xl6.nb)={0.35*vdd}

