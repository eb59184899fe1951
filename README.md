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
| core | design/core.sp | seven latches and the replica on one n-well |
| nikread | design/nikread.sp | top level, no devices of its own |
| encoder | logic/encoder.sv | bubble-correcting thermometer encoder and output register |

## Ports

| port | direction | function |
|---|---|---|
| A0 to A15 | input | activations, may change only while PRE is high |
| W0 to W15 | input | weights (1 is +1, 0 is -1) |
| CLK | input | 4 MHz clock, four periods a conversion |
| EN | input | high to operate; low powers down the ladder, replica and OTA and holds NW at VDD |
| CAP | output | high in the last phase of a conversion; the encoder loads Q0 to Q6 at its end |
| Q0 to Q6 | output | latch decisions, Q_j high when LP - LN lies above threshold j |
| VDD, VSS | supply | 1.14 to 1.26 V |

The encoder (clk, rst_n, cap, q[6:0], d[2:0]) takes CLK, EN and CAP and gives the code on d
(two's complement, -4 to +3) one clock edge after each conversion. Codes are valid 20 us after
EN rises.

## Operation

A conversion takes four CLK periods (S0 to S3). In S0 (PRE high) the column lines are refreshed
to VPRE and the latches are in reset. DRV rises in the middle of S1 and moves the plates of the
active cells, so LP - LN becomes 64 mV for each unit of column sum at 1.2 V. The latches decide
on the rising edge that starts S2 (STB), their SR stages hold the result, and the encoder loads
it at the edge that ends S3 (CAP). DRV falls in the middle of S3 and the lines return to VPRE.
Threshold j lies at (j - 3.5) x 64 mV, so the code is the column sum clipped to -4 to +3.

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

## Documents

| document | content |
|---|---|
| doc/design_review.rst | the plan's review: failing cases, fixes and the runs that cover them |
| doc/design_notes.rst | design failures met, with cause and fix |
| doc/column.rst | compute cell, column law, line budget and sequencer |
| doc/comparator.rst | latch, replica, core and the comparator benches |
| doc/loop.rst | ladder, OTA and the body-control loop |

## Use

| command | what it does |
|---|---|
| `make test` | the test command: pytest, then `signoff run` on each configuration in signoff/ |
| `make run` | the whole circuit at typical, printing the 24 codes |
| `signoff sim signoff/nikread.toml BENCH --corner tt` | one bench at one corner |
