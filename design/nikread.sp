* nikread top level

* Wire loads are estimates for a column about 60 um wide and 120 um tall, with the core
* beside the column: about 0.1 fF/um of minimum-width metal over the route lengths.
.subckt nikread A0 A1 A2 A3 A4 A5 A6 A7 A8 A9 A10 A11 A12 A13 A14 A15
+ W0 W1 W2 W3 W4 W5 W6 W7 W8 W9 W10 W11 W12 W13 W14 W15
+ CLK EN CAP Q0 Q1 Q2 Q3 Q4 Q5 Q6 VDD VSS

* phases
Xseq CLK EN PRE DRV STB CAP VDD VSS seq

* cell column
Xcol A0 A1 A2 A3 A4 A5 A6 A7 A8 A9 A10 A11 A12 A13 A14 A15
+ W0 W1 W2 W3 W4 W5 W6 W7 W8 W9 W10 W11 W12 W13 W14 W15
+ DRV PRE VPRE LP LN VDD VSS cimcol

* references
Xladder EN VPRE VMID T0 T1 T2 T3 T4 T5 T6 T7 VDD VSS ladder

* seven latches and the replica on one n-well
Xcore LP LN T0 T1 T2 T3 T4 T5 T6 T7 VMID STB EN NW X Q0 Q1 Q2 Q3 Q4 Q5 Q6 VDD VSS core

* n-well control
Xota X VMID EN NW VDD VSS ota

* routes between blocks
XCw_pre PRE VSS cparasitic c=6f
XCw_drv DRV VSS cparasitic c=6f
XCw_stb STB VSS cparasitic c=10f
XCw_cap CAP VSS cparasitic c=4f
XCw_vpre VPRE VSS cparasitic c=8f
XCw_vmid VMID VSS cparasitic c=4f
XCw_x X VSS cparasitic c=3f
.ends nikread
