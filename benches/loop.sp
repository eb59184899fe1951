body-control loop gain
.include design/core.sp

* supply, enable and strobe
VDD vdd 0 {vdd}
VEN enx 0 {vdd}
REN enx en 1k
VSTB stbx 0 0
RSTB stbx stb 1k

* column lines parked at mid-supply through the refresh path
VCM cm 0 {vdd/2}
RLP cm lp 10k
RLN cm ln 10k
CLP lp 0 1.2p
CLN ln 0 1.2p

* loop: ladder, core with the replica, OTA
XL en vpre vmid t0 t1 t2 t3 t4 t5 t6 t7 vdd 0 ladder
XC lp ln t0 t1 t2 t3 t4 t5 t6 t7 vmid stb en nw x q0 q1 q2 q3 q4 q5 q6 vdd 0 core
XO x vmid en nwo vdd 0 ota
* NW wire between the OTA and the core's well strip
CNW nw 0 50f

* encoder inputs
CQ6 q6 0 5f
CQ5 q5 0 5f
CQ4 q4 0 5f
CQ3 q3 0 5f
CQ2 q2 0 5f
CQ1 q1 0 5f
CQ0 q0 0 5f

* break at NW, series voltage and shunt current injection (Tian)
Vinj nw nwo dc 0 ac 1
Iinj 0 nwo dc 0 ac 0

* Start the operating point near the loop's balance: from a cold start the latches' floating
* reset nodes make gmin stepping fail, and source stepping costs ten seconds.
.nodeset v(nw)={vdd-0.2} v(nwo)={vdd-0.2} v(x)={vdd/2}

.control
set num_threads=1
save nw nwo x vmid vdd Vinj#branch
op
let fbb_v = v(vdd) - v(nw)
let x_error_mv = (v(x) - v(vmid)) * 1e3
print fbb_v
print x_error_mv

* voltage injection: Tv = -v(nwo)/v(nw)
ac dec 20 1 100meg
let tv = -v(nwo)/v(nw)

* current injection into nwo: Ti = -ix/iy
alter Vinj acmag=0
alter Iinj acmag=1
ac dec 20 1 100meg
let iy = -i(Vinj)
let ix = iy - 1
let ti = -ix/iy

* combine, T = (Tv Ti - 1)/(Tv + Ti + 2)
let tt = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tre = real(tt)
let tim = imag(tt)
set wr_singlescale
set wr_vecnames
wrdata loop_ac.txt tre tim

* margin and low-frequency gain from the project's post script; it prints no margin without
* a unity crossing and nothing at all for a record it cannot read
shell PYTHONPATH=$ROOT python3 -m nikread.loopgain loop_ac.txt
.endc
.end
