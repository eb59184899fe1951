mid-tap comparator offset with the body-control loop
* supply and enable
VDD vdd 0 {vdd}
VEN enx 0 {vdd}
REN enx en 1k

* strobe at 1 MS/s with 0.1 ns edges, high for 250 ns
VSTB stbx 0 pulse(0 {vdd} 100n 0.1n 0.1n 250n 1u)
RSTB stbx stb 200

* mid taps and VMID from sources through the ladder's impedance and decoupling
VT3 t3x 0 {vdd/2 - 0.5*vdd/37.5}
VT4 t4x 0 {vdd/2 + 0.5*vdd/37.5}
VMID vmidx 0 {vdd/2}
RT3 t3x t3 150k
RT4 t4x t4 150k
RMID vmidx vmid 1.5meg
CT3 t3 0 1p
CT4 t4 0 1p
CMID vmid 0 0.3p

* column lines from sources through the refresh path, loaded by the line capacitance
VP lpx 0 {vcm}
VN lnx 0 {vcm}
RLP lpx inp 10k
RLN lnx inn 10k
CLP inp 0 1.2p
CLN inn 0 1.2p

* mid latch (RP = T3, RN = T4), replica and OTA on one well
XL3 inp inn t3 t4 stb nw q3 qb3 vdd 0 latch
XREP vmid nw x en vdd 0 replica
XO x vmid en nw vdd 0 ota
* well strip and the six latches left out
CNW nw 0 150f
CQ3 q3 0 5f
CQB3 qb3 0 5f

.control
set num_threads=1
save q3 qb3 vdd nw t3 t4 inp inn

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

* bisect the threshold from a 192 mV bracket in nine conversions of one transient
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
  let tread = n * 1e-6 + 500e-9
  set tr = "$&tread"
  stop when time = $tr
  if n = 0
    tran 10n 10u
  else
    resume
  end
  let last = length(time) - 1
  let qd = v(q3)[last] - v(qb3)[last]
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
