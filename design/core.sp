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

.ends core
