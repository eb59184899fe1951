mid-tap comparator offset on the whole core with the body-control loop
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
save q3 xc.qb3 vdd nw t3 t4 inp inn

* settle the loop; the sample's mismatch stays for every strobe
op
let fbb = v(vdd) - v(nw)
let vcm_in = (v(inp) + v(inn)) / 2
let ref_tap3 = v(t3) - v(t4)
set fbbval = "$&fbb"
set refval = "$&ref_tap3"
echo fbb_v = $fbbval
echo $refval > reference3.txt
setplot const
let vcm0 = op1.vcm_in

* Bisect the mid latch's threshold from a 192 mV bracket in nine conversions of one
* transient, after a first strobe that is left unread because the operating point leaves the
* latch outputs, which float in reset, at arbitrary levels. A transient that ends before its
* pause is written to stopped.txt.
let lo = op1.ref_tap3 - 0.096
let hi = op1.ref_tap3 + 0.096
let n = 0
while n < 9
  if n = 0
    let vd = lo
  end
  if n = 1
    let vd = hi
  end
  if n > 1
    let vd = (lo + hi) / 2
  end
  let vpos = vcm0 + vd / 2
  let vneg = vcm0 - vd / 2
  alter vp dc = vpos
  alter vn dc = vneg
  let tread = n * 1e-6 + 1.5e-6
  set tr = "$&tread"
  stop when time = $tr
  if n = 0
    tran 10n 11u
  else
    resume
  end
  let last = length(time) - 1
  let tnow = time[last]
  if tnow < tread - 1e-9
    echo sigma: transient stopped at $&tnow s before the strobe read at $tr s
    echo $&tnow $tr > stopped.txt
    break
  end
  let qd = v(q3)[last] - v(xc.qb3)[last]
  set qval = "$&qd"
  set vdval = "$&vd"
  echo $vdval $qval >> record3.txt
  if n > 1
    if qd > 0
      let hi = vd
    else
      let lo = vd
    end
  end
  delete all
  let n = n + 1
end
echo conversions = $&n
.endc
.end
