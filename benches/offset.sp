comparator systematic offset at every tap, loop closed
.include benches/threshold_circuit.inc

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

* Find each threshold from a 256 mV bracket about its tap difference, moving the bracket out
* by 256 mV while both ends give one decision, then bisect it eight times, in one transient
* that pauses in each reset phase to read the SR outputs and set the next input. The
* first strobe is left unread, because the operating point leaves the latch outputs, which
* float in reset, at arbitrary levels. A transient that ends before its pause is written to
* stopped.txt and a bracket that never closes to missed.txt, so the post tells a simulator stop
* from a search miss.
* The largest time step is 2.5 ns, because with 5 ns some runs stopped with 'timestep too
* small' at a strobe edge. It is a simulator setting (design notes, Stops at the first step of
* an edge).
let conv = 1
let stopped = 0
foreach tap 0 1 2 3 4 5 6
  let lo = op1.ref_tap{$tap} - 0.128
  let hi = op1.ref_tap{$tap} + 0.128
  let n = 0
  let moves = 0
  while n < 10
    if stopped > 0
      break
    end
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
    let tread = conv * 1e-6 + 500e-9
    set tr = "$&tread"
    stop when time = $tr
    if conv = 1
      tran 5n 120u 0 2.5n
    else
      resume
    end
    let last = length(time) - 1
    let tnow = time[last]
    if tnow < tread - 1e-9
      echo offset: transient stopped at $&tnow s before the strobe read at $tr s
      echo $&tnow $tr > stopped.txt
      let stopped = 1
      break
    end
    let qd = v(q{$tap})[last] - v(xc.qb{$tap})[last]
    set qval = "$&qd"
    set vdval = "$&vd"
    echo $vdval $qval >> record{$tap}.txt
    let step = 1

    * move the bracket out while its ends agree
    if n = 0
      if qd > 0
        let hi = lo
        let lo = lo - 0.256
        let moves = moves + 1
        let step = 0
      end
    end
    if n = 1
      if qd < 0
        let lo = hi
        let hi = hi + 0.256
        let moves = moves + 1
        let step = 0
      end
    end
    if n > 1
      if qd > 0
        let hi = vd
      else
        let lo = vd
      end
    end
    if moves > 2
      echo offset: tap $tap threshold not found within 896 mV of its tap difference
      echo $tap >> missed.txt
      let n = 10
    end
    delete all
    let conv = conv + 1
    let n = n + step
  end
end
echo conversions = $&conv
.endc
.end
