# nikread

nikread is the read-out for one column of a charge-domain compute-in-memory macro on IHP SG13G2
(sg13_lv devices, 1.2 V). Sixteen cells each multiply a 1-bit activation by a weight of plus or
minus one on a cap_cmim pair, and the column's differential voltage is quantised by seven
four-input rail-to-rail dynamic latches against an rhigh ladder. The result is the clipped
column sum (-4 to +3) as a 3-bit two's-complement code at 1 MS/s, for under 12 uW.

The latches stack an NMOS and a PMOS input quad in one branch, so they work over the column's
whole common-mode range (0.45 to 0.75 V). A replica half-latch and a two-stage Miller OTA drive
the shared n-well of the PMOS quads, which keeps NMOS and PMOS transconductance matched over
process and temperature.

## Block diagram

```
 A[15:0], W[15:0]
      |
   cimcol (16 x cimcell) --LP, LN--> core: 7 x latch + SR ---Q[6:0]---> encoder ---> D[2:0]
      ^ PRE, DRV                      ^ T0..T7     | NW (shared n-well)
      |                               |            |
 CLK, EN --> seq --STB, CAP           ladder --VMID--> replica --X--> ota --> NW
```

| block | file | function |
|---|---|---|
| cimcell | design/cimcell.sp | one compute cell, split cap_cmim pair and plate drivers |
| cimcol | design/cimcol.sp | 16 cells, line refresh to VPRE |
| ladder | design/ladder.sp | rhigh taps T0 to T7, VPRE and VMID, with start-up precharge |
| latch | design/latch.sp | rail-to-rail dynamic latch with SR output stage |
| replica | design/replica.sp | half-latch at 0.6 V common mode sensing NMOS against PMOS strength |
| ota | design/ota.sp | two-stage Miller OTA driving the n-well, clamped to 0 to 0.35 V of forward bias |
| seq | design/seq.sp | phase sequencer from the 4 MHz clock |

## Results

<!-- results start: made by tools/results.py, do not edit by hand -->
No figure has been measured yet.
<!-- results end -->

## Tools

The project needs `signoff` (installed on the machine, see `signoff help`), ngspice, KLayout,
Icarus Verilog, Yosys, OpenROAD-flow-scripts and the IHP SG13G2 PDK under `$PDK_ROOT`. Python
3.11 with numpy, scipy, pytest and matplotlib runs the measurements and the model.

`signoff run` judges every figure against the limits of the specification, which are copied
unchanged into signoff/nikread.limits.toml. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending
list, signoff/pending, which CI prints.

## Use

| command | what it does |
|---|---|
| `make test` | the test command: pytest, then `signoff run` on each configuration in signoff/ |
| `make run` | the whole circuit at typical, printing the 24 codes |
| `signoff sim signoff/nikread.toml BENCH --corner tt` | one bench at one corner |
