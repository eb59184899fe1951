* decision-time search, shared by the decision decks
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

* For each latch, find its threshold from a 64 mV bracket about its tap difference, moving
* the bracket out by 128 mV while both ends give one decision, and bisect it to 2 mV. Then
* strobe at 10 mV below the threshold unless Q is already low, 10 mV above it (Q rises) and
* 10 mV below it again (Q falls), timing each change of Q from STB at mid supply. One
* transient runs every conversion and pauses in each reset phase to read Q and set the input.
* The first strobe is left unread, because the operating point leaves the latch outputs,
* which float in reset, at arbitrary levels.
* The largest time step is 5 ns, because with 10 ns three runs stopped with 'timestep too
* small' at a strobe edge. It is a simulator setting (design notes, Stops at the first step of
* an edge).
let conv = 0
let found = 0
let stopped = 0
foreach tap 0 1 2 3 4 5 6
  let lo = op1.ref_tap{$tap} - 0.032
  let hi = op1.ref_tap{$tap} + 0.032
  let moves = 0
  let stage = 0
  while stage < 6
    if stopped > 0
      break
    end
    if stage = 0
      let vd = lo
    end
    if stage = 1
      let vd = hi
    end
    if stage = 2
      let vd = (lo + hi) / 2
    end
    if stage = 3
      let vd = (lo + hi) / 2 - 0.01
    end
    if stage = 4
      let vd = (lo + hi) / 2 + 0.01
    end
    if stage = 5
      let vd = (lo + hi) / 2 - 0.01
    end
    let vpos = vcm0 + vd / 2
    let vneg = vcm0 - vd / 2
    alter vp dc = vpos
    alter vn dc = vneg
    let tread = conv * 1e-6 + 1.5e-6
    let tstart = conv * 1e-6 + 1.05e-6
    set tr = "$&tread"
    set ts = "$&tstart"
    stop when time = $tr
    if conv = 0
      tran 10n 150u 0 5n
    else
      resume
    end
    let last = length(time) - 1
    let tnow = time[last]
    if tnow < tread - 1e-9
      echo decision: transient stopped at $&tnow s before the strobe read at $tr s
      let stopped = 1
      break
    end
    let qd = v(q{$tap})[last] - v(xc.qb{$tap})[last]
    let conv = conv + 1
    let goal = stage + 1

    * move the bracket out while its ends agree
    if stage = 0
      if qd > 0
        let hi = lo
        let lo = lo - 0.128
        let goal = 0
        let moves = moves + 1
      end
    end
    if stage = 1
      if qd < 0
        let lo = hi
        let hi = hi + 0.128
        let goal = 1
        let moves = moves + 1
      end
    end

    * bisect to 2 mV, then skip the first timing strobe when Q is already low
    if stage = 2
      if qd > 0
        let hi = vd
      else
        let lo = vd
      end
      let goal = 2
      if hi - lo < 0.0021
        let goal = 3
        if qd < 0
          let goal = 4
        end
      end
    end

    if stage = 4
      meas tran t_stb when v(stb)=$halfval rise=1 td=$ts
      let t_q = 0
      meas tran t_q when v(q{$tap})=$halfval rise=1 td=$ts
      let t_decide = t_q - t_stb
      set tdval = "$&t_decide"
      echo tap $tap rise $tdval
      if t_decide > 0
        if t_decide > t_worst
          let t_worst = t_decide
        end
        let found = found + 1
      end
    end
    if stage = 5
      meas tran t_stb when v(stb)=$halfval rise=1 td=$ts
      let t_q = 0
      meas tran t_q when v(q{$tap})=$halfval fall=1 td=$ts
      let t_decide = t_q - t_stb
      set tdval = "$&t_decide"
      echo tap $tap fall $tdval
      if t_decide > 0
        if t_decide > t_worst
          let t_worst = t_decide
        end
        let found = found + 1
      end
    end

    * give up on a latch whose threshold stays out of reach
    if moves > 3
      echo tap $tap threshold not found within 512 mV of its tap difference
      let goal = 6
    end
    let stage = goal
    delete all
  end
  let thr = (lo + hi) / 2
  echo tap $tap threshold $&thr
end
echo conversions = $&conv
* print the figure only when every latch was timed both ways
let t_worst_ns = t_worst * 1e9
if stopped > 0
  echo decision: the transient stopped (simulator stop), no figure
else
  if found = 14
    echo t_decide_ns = $&t_worst_ns
  else
    echo decision: only $&found of 14 edges timed (search miss), no figure
  end
end
.endc
