Compute cell with split plate pair
.subckt cimcell A W DRV LP LN VDD VSS

* weight complement
XM1 WB W VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
XM2 WB W VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u

* beta_N = !(A.W.DRV), DRV next to the output so the stack below stays charged
XM3 BN DRV VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
XM4 BN W VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
XM5 BN A VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
XM6 BN DRV NP1 VSS sg13_lv_nmos w=0.15u l=0.13u ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
XM7 NP1 W NP2 VSS sg13_lv_nmos w=0.15u l=0.13u ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
XM8 NP2 A VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u

* beta_P = !(A.!W.DRV)
XM9 BP DRV VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
XM10 BP WB VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
XM11 BP A VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
XM12 BP DRV NN1 VSS sg13_lv_nmos w=0.15u l=0.13u ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
XM13 NN1 WB NN2 VSS sg13_lv_nmos w=0.15u l=0.13u ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
XM14 NN2 A VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u

* alpha plates, inverted beta drives
* minimum width: a plate settles in a few ns against 125 ns of margin, and wider devices only add switched charge
XM15 AP BN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
XM16 AP BN VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
XM17 AN BP VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
XM18 AN BP VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u

* plate sections, top plates on the lines
* alpha 8.76 um square is 117 fF, 0.0423 of a 2.76 pF line; the 0.41 pF beside the cells
* was measured on the lines before the strobe in the whole-circuit bench
XC1 LP AP cap_cmim w=8.76u l=8.76u
XC2 LN AN cap_cmim w=8.76u l=8.76u
* beta 4.44 um square is 30.3 fF, 0.26 of alpha
XC3 LP BP cap_cmim w=4.44u l=4.44u
XC4 LN BN cap_cmim w=4.44u l=4.44u

* bottom plates to substrate
* Metal5 plate at about 30 aF/um2 with fringe, plus the driver's wire
XC5 AP VSS cparasitic c=3.3f
XC6 AN VSS cparasitic c=3.3f
XC7 BP VSS cparasitic c=1.3f
XC8 BN VSS cparasitic c=1.3f

.ends cimcell
