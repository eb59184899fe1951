n-well current with the latches decided
.include design/core.sp

* supply and enable; the strobe rises once the loop has settled and stays high
VDD vdd 0 {vdd}
VEN enx 0 {vdd}
REN enx en 1k
VSTB stbx 0 pwl(0 0 30u 0 30.002u {vdd})
RSTB stbx stb 1k

* equal lines, so latches 0 to 3 decide high and 4 to 6 low with a 32 mV margin each
RLP vpre lp 10k
RLN vpre ln 10k
CLP lp 0 1.2p
CLN ln 0 1.2p

* loop: ladder, core with the replica, OTA
XL en vpre vmid t0 t1 t2 t3 t4 t5 t6 t7 vdd 0 ladder
XC lp ln t0 t1 t2 t3 t4 t5 t6 t7 vmid stb en nw x q0 q1 q2 q3 q4 q5 q6 vdd 0 core
XO x vmid en nwo vdd 0 ota
CNW nw 0 50f
* current into the core's well
VW nwo nw 0

* Start the operating point near the loop's balance: from a cold start the latches' floating
* reset nodes make gmin stepping fail, and source stepping costs ten seconds.
.nodeset v(nw)={vdd-0.2} v(nwo)={vdd-0.2} v(x)={vdd/2}

* encoder inputs
CQ6 q6 0 5f
CQ5 q5 0 5f
CQ4 q4 0 5f
CQ3 q3 0 5f
CQ2 q2 0 5f
CQ1 q1 0 5f
CQ0 q0 0 5f

.control
set num_threads=1
save nw vdd q0 q1 q2 q3 q4 q5 q6 VW#branch
tran 10n 40u

* static well current well after the decision
meas tran i_well avg i(VW) from=38u to=40u
meas tran nw_end avg v(nw) from=38u to=40u
let i_well_na = abs(i_well) * 1e9
let fbb_v = v(vdd)[length(v(vdd)) - 1] - nw_end

* count latches whose output sits within a fifth of the supply of a rail
let rail = v(vdd)[length(v(vdd)) - 1]
let last = length(v(q0)) - 1
let decided = 0
foreach node q0 q1 q2 q3 q4 q5 q6
  let level = v($node)[last]
  let decided = decided + ((level lt 0.2 * rail) + (level gt 0.8 * rail) gt 0)
end
print fbb_v
print decided

* give no well current unless every latch has decided
if decided eq 7
  print i_well_na
else
  echo well: only $&decided of 7 latches decided, no well current printed
end
.endc
.end
