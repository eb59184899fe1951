* reference ladder
.subckt ladder EN VPRE VMID T0 T1 T2 T3 T4 T5 T6 T7 VDD VSS

* enable inverter
XMPI enb EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNI enb EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u

* main string, 1.2 Mohm
* Every length is (R - 320 ohm) / 3238 ohm/um for w = 0.5 um. The top leg is 1 kohm short to
* leave room for the enable switch.
XMPE top enb VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRTOP top T7 VSS rhigh w=0.5e-6 l=150.31e-6
XR6 T7 T6 VSS rhigh w=0.5e-6 l=9.784e-6
XR5 T6 T5 VSS rhigh w=0.5e-6 l=9.784e-6
XR4 T5 T4 VSS rhigh w=0.5e-6 l=9.784e-6
XR3 T4 T3 VSS rhigh w=0.5e-6 l=9.784e-6
XR2 T3 T2 VSS rhigh w=0.5e-6 l=9.784e-6
XR1 T2 T1 VSS rhigh w=0.5e-6 l=9.784e-6
XR0 T1 T0 VSS rhigh w=0.5e-6 l=9.784e-6
XRPRE T0 VPRE VSS rhigh w=0.5e-6 l=11.637e-6
XRBOT VPRE VSS VSS rhigh w=0.5e-6 l=138.88e-6

* tap decoupling, 1 pF a tap and 6 pF on VPRE for the line refresh
XC7 T7 VSS cap_cmim w=25.8e-6 l=25.8e-6
XC6 T6 VSS cap_cmim w=25.8e-6 l=25.8e-6
XC5 T5 VSS cap_cmim w=25.8e-6 l=25.8e-6
XC4 T4 VSS cap_cmim w=25.8e-6 l=25.8e-6
XC3 T3 VSS cap_cmim w=25.8e-6 l=25.8e-6
XC2 T2 VSS cap_cmim w=25.8e-6 l=25.8e-6
XC1 T1 VSS cap_cmim w=25.8e-6 l=25.8e-6
XC0 T0 VSS cap_cmim w=25.8e-6 l=25.8e-6
XCPRE VPRE VSS cap_cmim w=63.2e-6 l=63.2e-6

* mid-supply divider, 3 Mohm
XMPM mtop enb VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRMH mtop VMID VSS rhigh w=0.5e-6 l=461.97e-6
XRML VMID VSS VSS rhigh w=0.5e-6 l=463.1e-6
XCMID VMID VSS cap_cmim w=18.3e-6 l=18.3e-6

* precharge pulse, about 4 us from a 2 Mohm, 2.9 pF delay
XRD EN dly VSS rhigh w=0.5e-6 l=617.6e-6
XCD dly VSS cap_cmim w=44e-6 l=44e-6
XMPD dlyb dly VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMND dlyb dly VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
XMPA preb EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPB preb dlyb VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNA preb EN nand VSS sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
XMNB nand dlyb VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
XMPP pre preb VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* A weak pull-down makes PRE fall slowly, so the switches' channel charge leaves through the
* low-ohmic string rather than onto the taps.
XMNP pre preb VSS VSS sg13_lv_nmos w=0.15u l=2u as=0.05p ad=0.05p ps=0.98u pd=0.98u

* precharge string, a twentieth of the main one
* Lengths match the main legs at w = 8.48 um (161.9 ohm/um); the top leg leaves room for its
* switch. The bottom stays on VSS, so that a leaking top switch cannot lift the string and push
* current into the taps through the tap switches.
XMPS ptop preb VDD VDD sg13_lv_pmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XQTOP ptop p7 VSS rhigh w=8.48e-6 l=149.33e-6
XQ6 p7 p6 VSS rhigh w=8.48e-6 l=9.765e-6
XQ5 p6 p5 VSS rhigh w=8.48e-6 l=9.765e-6
XQ4 p5 p4 VSS rhigh w=8.48e-6 l=9.765e-6
XQ3 p4 p3 VSS rhigh w=8.48e-6 l=9.765e-6
XQ2 p3 p2 VSS rhigh w=8.48e-6 l=9.765e-6
XQ1 p2 p1 VSS rhigh w=8.48e-6 l=9.765e-6
XQ0 p1 p0 VSS rhigh w=8.48e-6 l=9.765e-6
XQPRE p0 pp VSS rhigh w=8.48e-6 l=11.62e-6
XQBOT pp VSS VSS rhigh w=8.48e-6 l=138.86e-6

* tap switches, small transmission gates so that the two halves' charge cancels on the taps
XMS7 p7 pre T7 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMT7 p7 preb T7 VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS6 p6 pre T6 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMT6 p6 preb T6 VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS5 p5 pre T5 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMT5 p5 preb T5 VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS4 p4 pre T4 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMT4 p4 preb T4 VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS3 p3 pre T3 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMT3 p3 preb T3 VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS2 p2 pre T2 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMT2 p2 preb T2 VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS1 p1 pre T1 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMT1 p1 preb T1 VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS0 p0 pre T0 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMT0 p0 preb T0 VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSP pp pre VPRE VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMTP pp preb VPRE VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends ladder
