comparator systematic offset at every tap, loop closed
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

* give the operating point a start for each latch's outputs, which float in reset
.nodeset v(xc.xl0.oa)={vdd/2} v(xc.xl0.ob)={vdd/2} v(xc.xl0.psa)={0.7*vdd} v(xc.xl0.psb)={0.7*vdd}
+ v(xc.xl0.nsa)={0.35*vdd} v(xc.xl0.nsb)={0.35*vdd}
.nodeset v(xc.xl1.oa)={vdd/2} v(xc.xl1.ob)={vdd/2} v(xc.xl1.psa)={0.7*vdd} v(xc.xl1.psb)={0.7*vdd}
+ v(xc.xl1.nsa)={0.35*vdd} v(xc.xl1.nsb)={0.35*vdd}
.nodeset v(xc.xl2.oa)={vdd/2} v(xc.xl2.ob)={vdd/2} v(xc.xl2.psa)={0.7*vdd} v(xc.xl2.psb)={0.7*vdd}
+ v(xc.xl2.nsa)={0.35*vdd} v(xc.xl2.nsb)={0.35*vdd}
.nodeset v(xc.xl3.oa)={vdd/2} v(xc.xl3.ob)={vdd/2} v(xc.xl3.psa)={0.7*vdd} v(xc.xl3.psb)={0.7*vdd}
+ v(xc.xl3.nsa)={0.35*vdd} v(xc.xl3.nsb)={0.35*vdd}
.nodeset v(xc.xl4.oa)={vdd/2} v(xc.xl4.ob)={vdd/2} v(xc.xl4.psa)={0.7*vdd} v(xc.xl4.psb)={0.7*vdd}
+ v(xc.xl4.nsa)={0.35*vdd} v(xc.xl4.nsb)={0.35*vdd}
.nodeset v(xc.xl5.oa)={vdd/2} v(xc.xl5.ob)={vdd/2} v(xc.xl5.psa)={0.7*vdd} v(xc.xl5.psb)={0.7*vdd}
+ v(xc.xl5.nsa)={0.35*vdd} v(xc.xl5.nsb)={0.35*vdd}
.nodeset v(xc.xl6.oa)={vdd/2} v(xc.xl6.ob)={vdd/2} v(xc.xl6.psa)={0.7*vdd} v(xc.xl6.psb)={0.7*vdd}
+ v(xc.xl6.nsa)={0.35*vdd} v(xc.xl6.nsb)={0.35*vdd}

.control
set num_threads=1
save q0 q1 q2 q3 q4 q5 q6 xc.qb0 xc.qb1 xc.qb2 xc.qb3 xc.qb4 xc.qb5 xc.qb6 vdd nw t0 t1 t2 t3 t4 t5 t6 t7 inp inn

* settle the loop and read each latch's tap difference RP - RN
op
let fbb = v(vdd) - v(nw)
let vcm_in = (v(inp) + v(inn)) / 2
set fbbval = "$&fbb"
set cmval = "$&vcm_in"
echo fbb_v = $fbbval
echo input_cm_v = $cmval
let ref_tap0 = v(t0) - v(t7)
let ref_tap1 = v(t1) - v(t6)
let ref_tap2 = v(t2) - v(t5)
let ref_tap3 = v(t3) - v(t4)
let ref_tap4 = v(t4) - v(t3)
let ref_tap5 = v(t5) - v(t2)
let ref_tap6 = v(t6) - v(t1)
foreach tap 0 1 2 3 4 5 6
  let refnow = ref_tap{$tap}
  set refval = "$&refnow"
  echo $refval > reference{$tap}.txt
end
setplot const
let vcm0 = op1.vcm_in

* Find each threshold from a 64 mV bracket about its tap difference, moving the bracket out
* by 64 mV while both ends agree, and bisect it to 1 mV, in one transient that pauses in each
* reset phase to read the SR outputs and set the next input.
* The first strobe is left unread, because the operating point leaves the latch outputs,
* which float in reset, at arbitrary levels.
let conv = 0
foreach tap 0 1 2 3 4 5 6
  let lo = op1.ref_tap{$tap} - 0.032
  let hi = op1.ref_tap{$tap} + 0.032
  let moves = 0
  let stage = 0
  while stage < 3
    if stage = 2
      let vd = (lo + hi) / 2
    else
      if stage = 0
        let vd = lo
      else
        let vd = hi
      end
    end
    let vpos = vcm0 + vd / 2
    let vneg = vcm0 - vd / 2
    alter vp dc = vpos
    alter vn dc = vneg
    let tread = conv * 1e-6 + 1.5e-6
    set tr = "$&tread"
    stop when time = $tr
    if conv = 0
      tran 50n 200u
    else
      resume
    end
    let last = length(time) - 1
    let qd = v(q{$tap})[last] - v(xc.qb{$tap})[last]
    set qval = "$&qd"
    set vdval = "$&vd"
    echo $vdval $qval >> record{$tap}.txt
    let goal = stage + 1
    if stage = 0
      if qd > 0
        let hi = lo
        let lo = lo - 0.064
        let goal = 0
        let moves = moves + 1
      end
    end
    if stage = 1
      if qd < 0
        let lo = hi
        let hi = hi + 0.064
        let goal = 1
        let moves = moves + 1
      end
    end
    if stage = 2
      if qd > 0
        let hi = vd
      else
        let lo = vd
      end
      let goal = 2
      if hi - lo < 0.0011
        let goal = 3
      end
    end
    if moves > 4
      let goal = 3
    end
    let stage = goal
    delete all
    let conv = conv + 1
  end
end
echo conversions = $&conv
.endc
.end
