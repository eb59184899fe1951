Conversion phase sequencer
.subckt seq CLK EN PRE DRV STB CAP VDD VSS

* Johnson counter, S0 = 00, S1 = 01, S2 = 11, S3 = 10 (Q1 Q0)
XFF0 Q0 Q0B CLK Q1B EN VDD VSS sg13g2_dfrbp_1
XFF1 Q1 Q1B CLK Q0 EN VDD VSS sg13g2_dfrbp_1

* drive phase retimed on the falling edge
* DRV = S1 or S2 = Q0, so it rises in the middle of S1 and falls in the middle of S3
XINV0 CLKB CLK VDD VSS sg13g2_inv_1
XFF2 DRV DRVB CLKB Q0 EN VDD VSS sg13g2_dfrbp_1

* state decodes
* one counter bit changes a state, so no two-bit decode can glitch
XPRE PRE Q1 Q0 VDD VSS sg13g2_nor2_1
* STB drives seven latch tails and SR stages, so it gets the double-strength gate
XSTB STB Q1 Q0 VDD VSS sg13g2_and2_2
XCAP CAP Q1 Q0B VDD VSS sg13g2_and2_1

.ends seq
