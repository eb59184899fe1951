* Sixteen-cell compute column
.subckt cimcol A0 A1 A2 A3 A4 A5 A6 A7 A8 A9 A10 A11 A12 A13 A14 A15 W0 W1 W2 W3 W4 W5 W6 W7 W8 W9 W10 W11 W12 W13 W14 W15 DRV PRE VPRE LP LN VDD VSS

* cells
XCELL0 A0 W0 DRV LP LN VDD VSS cimcell
XCELL1 A1 W1 DRV LP LN VDD VSS cimcell
XCELL2 A2 W2 DRV LP LN VDD VSS cimcell
XCELL3 A3 W3 DRV LP LN VDD VSS cimcell
XCELL4 A4 W4 DRV LP LN VDD VSS cimcell
XCELL5 A5 W5 DRV LP LN VDD VSS cimcell
XCELL6 A6 W6 DRV LP LN VDD VSS cimcell
XCELL7 A7 W7 DRV LP LN VDD VSS cimcell
XCELL8 A8 W8 DRV LP LN VDD VSS cimcell
XCELL9 A9 W9 DRV LP LN VDD VSS cimcell
XCELL10 A10 W10 DRV LP LN VDD VSS cimcell
XCELL11 A11 W11 DRV LP LN VDD VSS cimcell
XCELL12 A12 W12 DRV LP LN VDD VSS cimcell
XCELL13 A13 W13 DRV LP LN VDD VSS cimcell
XCELL14 A14 W14 DRV LP LN VDD VSS cimcell
XCELL15 A15 W15 DRV LP LN VDD VSS cimcell

* refresh clock complement
XM1 PREB PRE VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
XM2 PREB PRE VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u

* line refresh to VPRE
* 0.3 um NMOS carries the refresh at 0.45 V, where the PMOS is near threshold; about 10 kohm against 1.7 pF
XM3 LP PRE VPRE VSS sg13_lv_nmos w=0.3u l=0.13u ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
XM4 LP PREB VPRE VDD sg13_lv_pmos w=0.3u l=0.13u ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
XM5 LN PRE VPRE VSS sg13_lv_nmos w=0.3u l=0.13u ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
XM6 LN PREB VPRE VDD sg13_lv_pmos w=0.3u l=0.13u ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u

* line wiring
* about 300 um a line along the cells and to the latches, at 0.12 fF/um, and the pair's mutual coupling
XC1 LP VSS cparasitic c=36f
XC2 LN VSS cparasitic c=36f
XC3 LP LN cparasitic c=3f
XC4 VPRE VSS cparasitic c=10f
XC5 DRV VSS cparasitic c=25f
XC6 PRE VSS cparasitic c=10f

.ends cimcol
