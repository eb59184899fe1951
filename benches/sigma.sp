mid-tap comparator offset on the whole core with the body-control loop
.include benches/threshold_circuit.inc

* A 1 Tohm shunt from every node to ground lets ss_cold sample 14 run through. Without it
* that run stopped with 'timestep too small' at a strobe edge, with every largest step from
* 2 to 10 ns. It is a simulator setting (design notes, Stops at the first step of an edge).
.options rshunt=1e12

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
