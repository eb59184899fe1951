nikread whole circuit, 24 column patterns

.include design/cimcol.sp
.include design/core.sp
.include design/nikread.sp
.include benches/column_stimulus.inc

* supply and clock
VDD vdd 0 {vdd}
VCLK clk_src 0 PULSE(0 {vdd} 0 0.3n 0.3n 124.7n 250n)
RCLK clk_src CLK 200

* Simulator aid, drives nothing: its corners put time points 2.5 and 1.4 ns before every rising
* clock edge, so that no long step ends on the edge. Without it some runs stopped with
* 'timestep too small' at the first step after a rising edge (design notes, Runs that give no
* figure).
VAID aid 0 PULSE(0 1 247.5n 0.1n 0.1n 1n 250n)
RAID aid 0 1k

* read-out
Xdut A0 A1 A2 A3 A4 A5 A6 A7 A8 A9 A10 A11 A12 A13 A14 A15
+ W0 W1 W2 W3 W4 W5 W6 W7 W8 W9 W10 W11 W12 W13 W14 W15
+ CLK EN CAP Q0 Q1 Q2 Q3 Q4 Q5 Q6 vdd 0 nikread

* encoder, compiled from logic/encoder.sv by make
.model encoder_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/encoder.vvp"]
.model to_logic adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd})
.model to_level dac_bridge(out_low=0 out_high={vdd})
Abits [CLK EN CAP Q6 Q5 Q4 Q3 Q2 Q1 Q0] [dclk den dcap dq6 dq5 dq4 dq3 dq2 dq1 dq0] to_logic
Aencoder [dclk den dcap dq6 dq5 dq4 dq3 dq2 dq1 dq0] [dd2 dd1 dd0] encoder_rtl
Alevels [dd2 dd1 dd0] [D2 D1 D0] to_level

* encoder inputs, about one flip-flop D pin and its route each
XCQ0 Q0 0 cparasitic c=3f
XCQ1 Q1 0 cparasitic c=3f
XCQ2 Q2 0 cparasitic c=3f
XCQ3 Q3 0 cparasitic c=3f
XCQ4 Q4 0 cparasitic c=3f
XCQ5 Q5 0 cparasitic c=3f
XCQ6 Q6 0 cparasitic c=3f
XCCAP CAP 0 cparasitic c=12f

.control
* Keep the analog timestep control when the encoder's bridges are present; ngspice would
* otherwise cut trtol to 1 and double the number of timepoints.
set xtrtol=7
save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(d0) v(d1) v(d2) v(xdut.lp) v(xdut.ln) i(vdd)

* Take at most 10 ns a step. The aid above keeps the step short into each rising clock edge,
* so the step elsewhere can be 10 ns.
tran 1n 37u 0 10n
let charge = integ(-i(vdd))
wrdata column.txt v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(d0) v(d1) v(d2)
+ v(xdut.lp) v(xdut.ln) charge
.endc
.end
