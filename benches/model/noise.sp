threshold model: input noise of the mid latch biased as at the strobe
.include header.spice
.include cells.spice

* supply, enable and a strobe held high
VDD vdd 0 {vdd}
VEN en 0 {vdd}
VSTB stb 0 {vdd}

* ladder for the taps; NW held where the loop settled in the threshold run
* The OTA is left out because its operating point needs source stepping at sf_hot, which
* leaves the latch decided. Its noise reaches both sides of the latch alike through NW.
.include bias.spice
XL en vpre vmid t0 t1 t2 t3 t4 t5 t6 t7 vdd 0 ladder
VNW nw 0 {nw_bias}

* latch 3 with its lines at its own tap voltages, so that both sides balance
XL3 inp inn t3 t4 stb nw q3 qb3 vdd 0 latch
CQ3 q3 0 5f
VINP inp 0 0.6 ac 1
VINN inn 0 0.6
* Start both outputs at mid-supply, or the operating point can settle on a decided state.
.nodeset v(xl3.oa)={vdd/2} v(xl3.ob)={vdd/2}

* two 100 kohm rhigh in series on their own, to show that the resistor model makes thermal noise
VRH rha 0 0.1 ac 1
XRH1 rha rhb 0 rhigh w=0.5e-6 l=30.78e-6
XRH2 rhb 0 0 rhigh w=0.5e-6 l=30.78e-6
CRH rhb 0 10f

.control
set num_threads=1
option sparse

* move the lines onto the taps, so the latch settles at its balance point
op
let tap3 = v(t3)
let tap4 = v(t4)
alter vinp dc = tap3
alter vinn dc = tap4
op
let skew = v(xl3.oa) - v(xl3.ob)
let common = (v(xl3.oa) + v(xl3.ob)) / 2
let resistance = 0.1 / abs(i(vrh))
echo $&skew $&common > balance.txt
echo $&resistance > rhigh.txt

* latch spectra from 1 kHz to 100 GHz, output across the cross-coupled nodes
noise v(xl3.oa, xl3.ob) vinp dec 20 1k 100g
setplot previous
wrdata latch_noise.txt onoise_spectrum inoise_spectrum

* rhigh spectrum at the middle node, well below its pole
noise v(rhb) vrh dec 5 1meg 10meg
setplot previous
wrdata rhigh_noise.txt onoise_spectrum
.endc
.end
