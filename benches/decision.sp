comparator decision time at 10 mV overdrive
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

.control
set num_threads=1
save stb q0 q1 q2 q3 q4 q5 q6 xc.qb0 xc.qb1 xc.qb2 xc.qb3 xc.qb4 xc.qb5 xc.qb6 vdd nw t0 t1 t2 t3 t4 t5 t6 t7 inp inn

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

let half = op1.v(vdd) / 2
set halfval = "$&half"
let t_worst = 0

* For each latch, bisect its threshold from a 256 mV bracket to 2 mV, then strobe at
* 10 mV below it (to store a zero), 10 mV above it (Q rises) and 10 mV below it again
* (Q falls), timing each change of Q from STB at mid supply. One transient runs every
* conversion and pauses in each reset phase to read Q and set the next input.
let conv = 0
foreach tap 0 1 2 3 4 5 6
  let lo = op1.ref_tap{$tap} - 0.128
  let hi = op1.ref_tap{$tap} + 0.128
  let n = 0
  while n < 12
    if n = 0
      let vd = lo
    end
    if n = 1
      let vd = hi
    end
    if n > 1
      let vd = (lo + hi) / 2
    end
    if n = 9
      let vd = (lo + hi) / 2 - 0.01
    end
    if n = 10
      let vd = (lo + hi) / 2 + 0.01
    end
    if n = 11
      let vd = (lo + hi) / 2 - 0.01
    end
    let vpos = vcm0 + vd / 2
    let vneg = vcm0 - vd / 2
    alter vp dc = vpos
    alter vn dc = vneg
    let tread = conv * 1e-6 + 500e-9
    let tstart = conv * 1e-6 + 50e-9
    set tr = "$&tread"
    set ts = "$&tstart"
    stop when time = $tr
    if conv = 0
      tran 10n 90u
    else
      resume
    end
    let last = length(time) - 1
    let qd = v(q{$tap})[last] - v(xc.qb{$tap})[last]
    if n > 1
      if n < 9
        if qd > 0
          let hi = vd
        else
          let lo = vd
        end
      end
    end
    if n = 10
      meas tran t_stb when v(stb)=$halfval rise=1 td=$ts
      meas tran t_q when v(q{$tap})=$halfval rise=1 td=$ts
      let t_decide = t_q - t_stb
      set tdval = "$&t_decide"
      echo tap $tap rise $tdval
      if t_decide > t_worst
        let t_worst = t_decide
      end
    end
    if n = 11
      meas tran t_stb when v(stb)=$halfval rise=1 td=$ts
      meas tran t_q when v(q{$tap})=$halfval fall=1 td=$ts
      let t_decide = t_q - t_stb
      set tdval = "$&t_decide"
      echo tap $tap fall $tdval
      if t_decide > t_worst
        let t_worst = t_decide
      end
    end
    delete all
    let conv = conv + 1
    let n = n + 1
  end
end
echo conversions = $&conv
let t_worst_ns = t_worst * 1e9
echo t_decide_ns = $&t_worst_ns
.endc
.end
