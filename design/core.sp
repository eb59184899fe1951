* nikread comparator core
.include design/latch.sp
.include design/replica.sp
.subckt core INP INN T0 T1 T2 T3 T4 T5 T6 T7 VMID STB EN NW X Q0 Q1 Q2 Q3 Q4 Q5 Q6 VDD VSS

* seven latches, latch j compares against T_j and T_(7-j)
XL0 INP INN T0 T7 STB NW Q0 QB0 VDD VSS latch
XL1 INP INN T1 T6 STB NW Q1 QB1 VDD VSS latch
XL2 INP INN T2 T5 STB NW Q2 QB2 VDD VSS latch
XREP VMID NW X EN VDD VSS replica
XL3 INP INN T3 T4 STB NW Q3 QB3 VDD VSS latch
XL4 INP INN T4 T3 STB NW Q4 QB4 VDD VSS latch
XL5 INP INN T5 T2 STB NW Q5 QB5 VDD VSS latch
XL6 INP INN T6 T1 STB NW Q6 QB6 VDD VSS latch

* wire loads, estimated for a row of eight 16 um cells on Metal2 at 0.2 fF/um
CWINP INP VSS 26f
CWINN INN VSS 26f
CWSTB STB VSS 26f
* each tap runs to two latches about half the row apart
CWT0 T0 VSS 13f
CWT1 T1 VSS 13f
CWT2 T2 VSS 13f
CWT3 T3 VSS 13f
CWT4 T4 VSS 13f
CWT5 T5 VSS 13f
CWT6 T6 VSS 13f
CWT7 T7 VSS 13f
CWX X VSS 5f
CWVMID VMID VSS 5f
* n-well strip to substrate (about 128 um by 8 um at 0.1 fF/um2 plus sidewall) and its strap
CWNW NW VSS 130f
.ends core
