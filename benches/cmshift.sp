outer-tap threshold shift over input common mode
.include design/core.sp

* supply and enable
VDD vdd 0 {vdd}
VEN enx 0 {vdd}
REN enx en 1k

* strobe at 1 MS/s with 0.1 ns edges, high for 250 ns
VSTB stbx 0 pulse(0 {vdd} 100n 0.1n 0.1n 250n 1u)
RSTB stbx stb 200

* column lines from sources through the refresh path, loaded by the line capacitance
VP lpx 0 0.6
VN lnx 0 0.6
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
save q0 xc.qb0 q6 xc.qb6 vdd nw t0 t1 t6 t7

* settle the loop and read the taps' present differences
op
let fbb = v(vdd) - v(nw)
let ref_tap0 = v(t0) - v(t7)
let ref_tap6 = v(t6) - v(t1)
set fbbval = "$&fbb"
set ref0 = "$&ref_tap0"
set ref6 = "$&ref_tap6"
echo fbb_v = $fbbval
echo $ref0 > reference0.txt
echo $ref6 > reference6.txt
setplot const

* Find each outer threshold at each common mode from a 64 mV bracket about its tap
* difference, moving the bracket out by 64 mV while both ends agree, and bisect it to 1 mV.
* One transient runs all conversions: it pauses in each reset phase, reads the SR outputs
* and sets the next input, which settles through the line's RC well before the next strobe.
* The first strobe is left unread, because the operating point leaves the latch outputs,
* which float in reset, at arbitrary levels. A search that moves four times stops, and the
* post then finds no threshold in its record.
let conv = 0
foreach tap 0 6
  foreach cm 0.45 0.6 0.75
    if $tap = 0
      let ref = $ref0
    else
      let ref = $ref6
    end
    let lo = ref - 0.032
    let hi = ref + 0.032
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
      let vpos = $cm + vd / 2
      let vneg = $cm - vd / 2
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
      echo $vdval $qval >> record{$tap}_{$cm}.txt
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
end
echo conversions = $&conv
.endc
.end
