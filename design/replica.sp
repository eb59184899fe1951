* nikread replica half-comparator
.subckt replica VMID NW X EN VDD VSS

* enable inverter
XMEP ENB EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMEN ENB EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* tails, one finger of the latch's eight
XMPT PT ENB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNT NT EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* input fingers at the mid supply, one for each four of a latch half
XMPI PA VMID PT NW sg13_lv_pmos w=1.05u l=2u ng=1 as=0.357p ad=0.357p ps=2.78u pd=2.78u
XMNI NA VMID NT VSS sg13_lv_nmos w=0.2u l=2u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u

* cross-coupled fingers, diode-connected in the half circuit
XMPC X X PA NW sg13_lv_pmos w=0.8u l=0.5u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMNC X X NA VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* park X low when disabled
XMOFF X ENB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends replica
