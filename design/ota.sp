* body-control OTA
.subckt ota INP INN EN NW VDD VSS

* enable inverter
XMPI enb EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNI enb EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u

* bias, about 0.1 uA from 7 Mohm of rhigh, cascode gate tapped 8/14 up the string
XMPE rb0 enb VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRB1 rb0 rb1 VSS rhigh w=0.5e-6 l=154.3e-6
XRB2 rb1 rb2 VSS rhigh w=0.5e-6 l=154.3e-6
XRB3 rb2 rb3 VSS rhigh w=0.5e-6 l=154.3e-6
XRB4 rb3 rb4 VSS rhigh w=0.5e-6 l=154.3e-6
XRB5 rb4 rb5 VSS rhigh w=0.5e-6 l=154.3e-6
XRB6 rb5 rb6 VSS rhigh w=0.5e-6 l=154.3e-6
XRB7 rb6 rb7 VSS rhigh w=0.5e-6 l=154.3e-6
XRB8 rb7 rb8 VSS rhigh w=0.5e-6 l=154.3e-6
XRB9 rb8 rb9 VSS rhigh w=0.5e-6 l=154.3e-6
XRB10 rb9 rb10 VSS rhigh w=0.5e-6 l=154.3e-6
XRB11 rb10 rb11 VSS rhigh w=0.5e-6 l=154.3e-6
XRB12 rb11 rb12 VSS rhigh w=0.5e-6 l=154.3e-6
XRB13 rb12 rb13 VSS rhigh w=0.5e-6 l=154.3e-6
XRB14 rb13 nb VSS rhigh w=0.5e-6 l=154.3e-6
XMNB nb nb VSS VSS sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* hold the mirror off while disabled
XMNBX nb enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u

* tail, twice the bias
XMNT1 tail nb VSS VSS sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNT2 tail nb VSS VSS sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* input pair and mirror
* The output is taken on the INP side, so that NW rises with INP after the inverting second stage.
XMN1 c1 INP tail VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN2 c2 INN tail VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* Cascode the pair, because the long lv NMOS has an Early voltage near 1 V at this current.
XMN1C out1 rb6 c1 VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN2C mir rb6 c2 VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP3 mir mir VDD VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP4 out1 mir VDD VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* park the first stage high while disabled
XMPO out1 EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u

* output pull-up, three mirror units for about 0.3 uA at 0.2 V of forward bias
XMP6A NW out1 VDD VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP6B NW out1 VDD VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP6C NW out1 VDD VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output load and clamp
* Five units above NW and thirteen below set the lowest NW to 13/18 of VDD, so the forward bias
* never exceeds 0.35 V even at 1.26 V. The pull-up can only raise NW towards VDD.
XRU1 VDD ru1 VSS rhigh w=0.5e-6 l=37.9e-6
XRU2 ru1 ru2 VSS rhigh w=0.5e-6 l=37.9e-6
XRU3 ru2 ru3 VSS rhigh w=0.5e-6 l=37.9e-6
XRU4 ru3 ru4 VSS rhigh w=0.5e-6 l=37.9e-6
XRU5 ru4 NW VSS rhigh w=0.5e-6 l=37.9e-6
XRD1 NW rd1 VSS rhigh w=0.5e-6 l=37.9e-6
XRD2 rd1 rd2 VSS rhigh w=0.5e-6 l=37.9e-6
XRD3 rd2 rd3 VSS rhigh w=0.5e-6 l=37.9e-6
XRD4 rd3 rd4 VSS rhigh w=0.5e-6 l=37.9e-6
XRD5 rd4 rd5 VSS rhigh w=0.5e-6 l=37.9e-6
XRD6 rd5 rd6 VSS rhigh w=0.5e-6 l=37.9e-6
XRD7 rd6 rd7 VSS rhigh w=0.5e-6 l=37.9e-6
XRD8 rd7 rd8 VSS rhigh w=0.5e-6 l=37.9e-6
XRD9 rd8 rd9 VSS rhigh w=0.5e-6 l=37.9e-6
XRD10 rd9 rd10 VSS rhigh w=0.5e-6 l=37.9e-6
XRD11 rd10 rd11 VSS rhigh w=0.5e-6 l=37.9e-6
XRD12 rd11 rd12 VSS rhigh w=0.5e-6 l=37.9e-6
XRD13 rd12 rdx VSS rhigh w=0.5e-6 l=37.9e-6
XMND rdx EN VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Miller compensation with nulling resistor
XRZ out1 cz VSS rhigh w=0.5e-6 l=200e-6
XCC cz NW cap_cmim w=25e-6 l=25e-6
* bottom plate of the Miller cap on NW, about 600 um2 of Metal5 over substrate
XCCP NW VSS cparasitic c=5f

* well decoupling, bottom plate on VDD
XCNW NW VDD cap_cmim w=36.5e-6 l=36.5e-6

* pull NW to VDD while disabled
XMPU NW EN VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends ota
