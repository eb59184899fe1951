threshold model: every latch's threshold at five common modes, loop closed
.include header.spice
.include cells.spice

* The core ties all seven latches to one input pair, so their searches would run one after
* another. The latches are placed here as design/core.sp places them (same taps, strobe, NW,
* replica and loads), each with its own pair of lines, so all seven are bisected at once.

* supply and enable
VDD vdd 0 {vdd}
VEN enx 0 {vdd}
REN enx en 1k

* strobe at 1 MS/s with 0.1 ns edges, high for 250 ns
VSTB stbx 0 pulse(0 {vdd} 100n 0.1n 0.1n 250n 1u)
RSTB stbx stb 200

* ladder, replica and OTA on the latches' n-well
XL en vpre vmid t0 t1 t2 t3 t4 t5 t6 t7 vdd 0 ladder
XREP vmid nw x en vdd 0 replica
XO x vmid en nw vdd 0 ota

* seven latches, latch j compares against T_j and T_(7-j)
XL0 inp0 inn0 t0 t7 stb nw q0 qb0 vdd 0 latch
XL1 inp1 inn1 t1 t6 stb nw q1 qb1 vdd 0 latch
XL2 inp2 inn2 t2 t5 stb nw q2 qb2 vdd 0 latch
XL3 inp3 inn3 t3 t4 stb nw q3 qb3 vdd 0 latch
XL4 inp4 inn4 t4 t3 stb nw q4 qb4 vdd 0 latch
XL5 inp5 inn5 t5 t2 stb nw q5 qb5 vdd 0 latch
XL6 inp6 inn6 t6 t1 stb nw q6 qb6 vdd 0 latch

* encoder inputs
CQ0 q0 0 5f
CQ1 q1 0 5f
CQ2 q2 0 5f
CQ3 q3 0 5f
CQ4 q4 0 5f
CQ5 q5 0 5f
CQ6 q6 0 5f

* each latch's lines from sources through the refresh path, loaded by the line capacitance
VP0 lpx0 0 0.6
VN0 lnx0 0 0.6
RLP0 lpx0 inp0 10k
RLN0 lnx0 inn0 10k
CLP0 inp0 0 1.2p
CLN0 inn0 0 1.2p
VP1 lpx1 0 0.6
VN1 lnx1 0 0.6
RLP1 lpx1 inp1 10k
RLN1 lnx1 inn1 10k
CLP1 inp1 0 1.2p
CLN1 inn1 0 1.2p
VP2 lpx2 0 0.6
VN2 lnx2 0 0.6
RLP2 lpx2 inp2 10k
RLN2 lnx2 inn2 10k
CLP2 inp2 0 1.2p
CLN2 inn2 0 1.2p
VP3 lpx3 0 0.6
VN3 lnx3 0 0.6
RLP3 lpx3 inp3 10k
RLN3 lnx3 inn3 10k
CLP3 inp3 0 1.2p
CLN3 inn3 0 1.2p
VP4 lpx4 0 0.6
VN4 lnx4 0 0.6
RLP4 lpx4 inp4 10k
RLN4 lnx4 inn4 10k
CLP4 inp4 0 1.2p
CLN4 inn4 0 1.2p
VP5 lpx5 0 0.6
VN5 lnx5 0 0.6
RLP5 lpx5 inp5 10k
RLN5 lnx5 inn5 10k
CLP5 inp5 0 1.2p
CLN5 inn5 0 1.2p
VP6 lpx6 0 0.6
VN6 lnx6 0 0.6
RLP6 lpx6 inp6 10k
RLN6 lnx6 inn6 10k
CLP6 inp6 0 1.2p
CLN6 inn6 0 1.2p

.control
set num_threads=1
save vdd nw vpre t0 t1 t2 t3 t4 t5 t6 t7 q0 q1 q2 q3 q4 q5 q6 qb0 qb1 qb2 qb3 qb4 qb5 qb6 inp0 inn0 inp1 inn1 inp2 inn2 inp3 inn3 inp4 inn4 inp5 inn5 inp6 inn6 stb

* settle the loop, then record the taps and each latch's tap difference RP - RN
op
let fbb = v(vdd) - v(nw)
echo $&fbb > fbb.txt
foreach node t0 t1 t2 t3 t4 t5 t6 t7 vpre
  let tap = v($node)
  echo $node $&tap >> taps.txt
end
let ref0 = v(t0) - v(t7)
let ref1 = v(t1) - v(t6)
let ref2 = v(t2) - v(t5)
let ref3 = v(t3) - v(t4)
let ref4 = v(t4) - v(t3)
let ref5 = v(t5) - v(t2)
let ref6 = v(t6) - v(t1)
setplot const

* Bisect all seven latches together at each common mode. Each search starts from a 128 mV
* bracket about the latch's tap difference, moves it out by 128 mV while both ends give one
* decision (at most four times), then halves it seven times to 1 mV. One transient runs every
* conversion and pauses in each reset phase to read the SR outputs and set the next inputs.
* The first strobe is left unread, because the operating point leaves the latch outputs,
* which float in reset, at arbitrary levels. A transient that ends before its pause is written
* to stopped.txt and a bracket that never closes to missed.txt.
* The largest time step is 2.5 ns, as in the offset bench, against stops at a strobe edge.
let conv = 1
let stopped = 0
foreach cm 0.45 0.525 0.6 0.675 0.75
  foreach j 0 1 2 3 4 5 6
    let lo$j = op1.ref$j - 0.064
    let hi$j = op1.ref$j + 0.064
    let n$j = 0
    let moves$j = 0
  end
  let busy = 7
  while busy > 0
    if stopped > 0
      break
    end

    * set every unfinished latch's next input
    foreach j 0 1 2 3 4 5 6
      if n$j < 9
        if n$j = 0
          let vd$j = lo$j
        end
        if n$j = 1
          let vd$j = hi$j
        end
        if n$j > 1
          let vd$j = (lo$j + hi$j) / 2
        end
        let vpos = $cm + vd$j / 2
        let vneg = $cm - vd$j / 2
        alter vp$j dc = vpos
        alter vn$j dc = vneg
      end
    end

    * run to the next reset phase
    let tread = conv * 1e-6 + 500e-9
    set tr = "$&tread"
    stop when time = $tr
    if conv = 1
      tran 5n 150u 0 2.5n
    else
      resume
    end
    let last = length(time) - 1
    let tnow = time[last]
    if tnow < tread - 1e-9
      echo thresholds: transient stopped at $&tnow s before the strobe read at $tr s
      echo $&tnow $tr > stopped.txt
      let stopped = 1
      break
    end

    * read each decision and narrow its bracket
    let busy = 0
    foreach j 0 1 2 3 4 5 6
      if n$j < 9
        let qd = v(q$j)[last] - v(qb$j)[last]
        let vnow = vd$j
        echo $&vnow $&qd >> record{$j}_{$cm}.txt
        let step = 1
        if n$j = 0
          if qd > 0
            let hi$j = lo$j
            let lo$j = lo$j - 0.128
            let moves$j = moves$j + 1
            let step = 0
          end
        end
        if n$j = 1
          if qd < 0
            let lo$j = hi$j
            let hi$j = hi$j + 0.128
            let moves$j = moves$j + 1
            let step = 0
          end
        end
        if n$j > 1
          if qd > 0
            let hi$j = vd$j
          else
            let lo$j = vd$j
          end
        end
        let n$j = n$j + step
        if moves$j > 4
          echo thresholds: latch $j at $cm V, threshold not found within 576 mV of its tap difference
          echo $j $cm >> missed.txt
          let n$j = 9
        end
        if n$j < 9
          let busy = busy + 1
        end
      end
    end
    delete all
    let conv = conv + 1
  end
end
echo conversions $&conv

* write the lines and strobe of the whole transient, for the kick
if stopped = 0
  wrdata lines.txt v(stb) v(inp0) v(inn0) v(inp1) v(inn1) v(inp2) v(inn2) v(inp3) v(inn3) v(inp4) v(inn4) v(inp5) v(inn5) v(inp6) v(inn6)
end
.endc
.end
