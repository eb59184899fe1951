Sequencer phases with the column as load

.include design/cimcol.sp

* supplies, sequencer apart from its loads
VSEQ vdds 0 {vdd}
VCOL vddc 0 {vdd}

* 4 MHz clock and enable through driver impedance
VCLK clks 0 PULSE(0 {vdd} 100n 0.5n 0.5n 124.5n 250n)
RCLK clks clk 200
VEN ens 0 PWL(0 0 60n 0 61n {vdd})
REN ens en 1k

* VPRE as a decoupled ladder tap
VVP vps 0 {0.375*vdd}
RVP vps vpre 200k
XCVP vpre 0 cap_cmim w=50u l=50u

* (8, 8): every cell active, weights alternating, so both lines move
VA as 0 {vdd}
RA as act 1k
VWP wps 0 {vdd}
RWP wps wpos 1k
VWN wns 0 0
RWN wns wneg 1k

XSEQ clk en pre drv stb cap vdds 0 seq
XCOL act act act act act act act act act act act act act act act act
+ wpos wneg wpos wneg wpos wneg wpos wneg wpos wneg wpos wneg wpos wneg wpos wneg
+ drv pre vpre lp ln vddc 0 cimcol

* seven latch inputs on each line, 30 fF each until the latch is measured
CLP lp 0 210f
CLN ln 0 210f

* seven latches on STB, an assumed 8 fF each plus 35 fF of wire; the encoder on CAP
XCSTB stb 0 cparasitic c=91f
XCCAP cap 0 cparasitic c=10f

.option method=gear reltol=1e-4
.save v(clk) v(pre) v(drv) v(stb) v(cap) v(lp) v(ln) v(vdds) i(vseq)

.control
set num_threads=1
tran 0.2n 3.9u 0 2n

* average sequencer power over three conversions
let pseq_w = -i(vseq) * v(vdds)
meas tran pseq avg pseq_w from=0.85u to=3.85u
let power_uw = pseq * 1e6
echo "power_uw = $&power_uw"

* waveforms for the phase checks
set wr_singlescale
set wr_vecnames
wrdata seq_phases.txt v(clk) v(pre) v(drv) v(stb) v(cap) v(lp) v(ln)
.endc

.end
