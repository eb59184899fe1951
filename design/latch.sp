* nikread four-input rail-to-rail latch
.subckt latch INP INN RP RN STB NW Q QB VDD VSS

* strobe buffers, so both tails switch one gate delay after STB
* minimum length, PMOS twice the NMOS width for even edges
XMI1P STBB STB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMI1N STBB STB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMI2P STBD STBB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMI2N STBD STBB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* tail switches, eight fingers so that the replica takes one
* wide at minimum length, so the tail drop leaves both quads conducting
XMPT PT STBB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=8 as=0.91p ad=0.76p ps=9.64u pd=7.04u
XMNT NT STBD VSS VSS sg13_lv_nmos w=2.4u l=0.13u ng=8 as=0.546p ad=0.456p ps=6.64u pd=5.44u

* PMOS quad in the controlled well (side A: INP, RN; side B: INN, RP)
* 2 um long against the corner spread of the body-bias balance; 5.25 times the NMOS width
* centres fs_cold and sf_hot in the clamp; two fingers for a common-centroid quad
XMP1 PA INP PT NW sg13_lv_pmos w=2.1u l=2u ng=2 as=0.714p ad=0.399p ps=5.56u pd=2.86u
XMP2 PA RN PT NW sg13_lv_pmos w=2.1u l=2u ng=2 as=0.714p ad=0.399p ps=5.56u pd=2.86u
XMP3 PB INN PT NW sg13_lv_pmos w=2.1u l=2u ng=2 as=0.714p ad=0.399p ps=5.56u pd=2.86u
XMP4 PB RP PT NW sg13_lv_pmos w=2.1u l=2u ng=2 as=0.714p ad=0.399p ps=5.56u pd=2.86u

* NMOS quad
* same length as the PMOS quad; narrow, so that with the PMOS quad at 5.25 times this width
* each latch loads a line with about 40 fF
XMN1 NA INP NT VSS sg13_lv_nmos w=0.4u l=2u ng=2 as=0.136p ad=0.076p ps=2.16u pd=1.16u
XMN2 NA RN NT VSS sg13_lv_nmos w=0.4u l=2u ng=2 as=0.136p ad=0.076p ps=2.16u pd=1.16u
XMN3 NB INN NT VSS sg13_lv_nmos w=0.4u l=2u ng=2 as=0.136p ad=0.076p ps=2.16u pd=1.16u
XMN4 NB RP NT VSS sg13_lv_nmos w=0.4u l=2u ng=2 as=0.136p ad=0.076p ps=2.16u pd=1.16u

* cross-coupled pairs; the PMOS pair shares the well so the loop also trims it
* 0.5 um long for matching at a small output load, four fingers so the replica takes one,
* PMOS to NMOS width as in the quads. A larger pair lowers the offset sigma but slows the
* decision at ss_cold (Comparator core: design notes, section Third cut).
XMP5 OA OB PA NW sg13_lv_pmos w=3.2u l=0.5u ng=4 as=0.848p ad=0.608p ps=6.92u pd=4.72u
XMP6 OB OA PB NW sg13_lv_pmos w=3.2u l=0.5u ng=4 as=0.848p ad=0.608p ps=6.92u pd=4.72u
XMN5 OA OB NA VSS sg13_lv_nmos w=0.6u l=0.5u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u
XMN6 OB OA NB VSS sg13_lv_nmos w=0.6u l=0.5u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u

* shorting switch parks both outputs near mid supply in reset
* minimum size, ample for 750 ns of reset
XMSN OA STBB OB VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSP OA STBD OB VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* sense inverters, powered only while STB is high so that nothing draws current from
* the parked outputs; the weak PMOS keeps the switching point low
* minimum size, the smallest load on OA and OB
XMHA HA STBB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIAP DA OA HA VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMIAN DA OA VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMDA DA STBB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMHB HB STBB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIBP DB OB HB VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMIBN DB OB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMDB DB STBB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* SR stage: set and reset stacks in series with a strobe device
* twice the keeper width at minimum length, so a stack overrides the keeper
XMS1 SB DA SM VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMS2 SM STBD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMR1 S DB RM VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMR2 RM STBD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* keeper, weak against a stack with its gate at the rail
* minimum width, 0.5 um long
XMK1P S SB VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMK1N S SB VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMK2P SB S VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMK2N SB S VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* output buffers
* as the strobe buffers, for one encoder input and its route
XMQP Q SB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMQN Q SB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMQBP QB S VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMQBN QB S VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends latch
