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

The encoder loads at the CLK edge on which CAP falls, and CAP falls a gate delay or two after
that edge at the read-out's pin (the sequencer's flip-flop and AND gate). CLK must therefore
reach the encoder's flip-flops, their hold time included, before CAP's fall does, so the clock
insertion delay to the encoder must stay below CAP's fall delay. The input delays in
logic/flow/constraint.sdc (50 ns on every input, minimum and maximum alike) are setup figures,
so the flow's hold check on CAP does not test this.

## Operation

A conversion takes four CLK periods (S0 to S3). In S0 (PRE high) the column lines are refreshed
to VPRE and the latches are in reset. DRV rises in the middle of S1 and moves the plates of the
active cells, so LP - LN becomes 64 mV for each unit of column sum at 1.2 V. The latches decide
on the rising edge that starts S2 (STB), their SR stages hold the result, and the encoder loads
it at the edge that ends S3 (CAP). DRV falls in the middle of S3 and the lines return to VPRE.
Threshold j lies at (j - 3.5) x 64 mV, so the code is the column sum clipped to -4 to +3.

## Results

<!-- results start: made by tools/results.py, do not edit by hand -->
Made by `signoff run signoff/nikread.toml` on commit 8b7383e. The Status column says which netlist each figure comes from.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole circuit, transistors, typical: patterns of the 24 whose code is not the ideal clipped code | at most 0 | 5 | patterns | tt | 5 | 5 | missed on the schematic |
| whole circuit, transistors, every corner with fixed-seed mismatch: largest code error over the 24 patterns | at most 1 | 1 | LSB | tt sample 1 | 1 | 1 | met on the schematic |
| comparator systematic offset, 0.6 V common mode, worst of the seven taps, body-control loop closed | at most 30 | 22.5 | mV | sf_hot vcm=0.6 | 5.5 | 22.5 | met on the schematic |
| outer-tap threshold shift over 0.45 to 0.75 V input common mode | at most 25 | 202 | mV | sf_hot | 107 | 202 | missed on the schematic |
| comparator offset sigma at the mid tap, untrimmed | at most 10 | 12.381 | mV | fs_cold vcm=0.6, sigma of 30 samples | 11.088 | 12.381 | missed on the schematic |
| stretch: comparator offset sigma at the mid tap | at most 7 | 12.381 | mV | fs_cold vcm=0.6, sigma of 30 samples | 11.088 | 12.381 | missed on the schematic (stretch) |
| decision time at 10 mV overdrive, 1.14 V and 0 C, input common mode 0.45 and 0.75 V | at most 5 | 4.45 | ns | ss_cold temp=0 vcm=0.45 vdd=1.14 | 1.99 | 4.45 | met on the schematic |
| body-control loop phase margin | at least 50 |  | deg |  |  |  | not measured |
| n-well settled after enable (start-up of the body-control loop) | at most 20 | 10.71 | us | fs_cold | 4.0791 | 10.71 | met on the schematic |
| n-well junction current with the loop settled, at 85 C | at most 100 | 12.24 | nA | fs_cold temp=85 | 0.1225 | 12.24 | met on the schematic |
| power at typical, 1.2 V, 1 MS/s, transistors, loop settled | at most 12 | 7.327 | uW | tt | 7.327 | 7.327 | met on the schematic |
| stretch: power at typical, 1.2 V, 1 MS/s | at most 8 | 7.327 | uW | tt | 7.327 | 7.327 | met on the schematic (stretch) |
| largest difference between model and transistor thresholds, all taps, fitted at the same corner | at most 20 | 8.608 | mV | sf_hot | 4.017 | 8.608 | met on the schematic |
| self-checking bench of the encoder against its reference model | at most 0 | 0 | mismatches | tt | 0 | 0 | met |
| outputs still unknown after reset, in Icarus | at most 0 | 0 | outputs | tt | 0 | 0 | met |
| violations after detailed routing in the kit's stock OpenROAD flow | at most 0 | 0 | violations | tt | 0 | 0 | met |
| worst setup slack at the slow and fast corners with a 5% derate | at least 0 | 198.03 | ns | tt | 198.03 | 198.03 | met |
| worst hold slack at the slow and fast corners with a 5% derate | at least 0 | 0.09611 | ns | tt | 0.09611 | 0.09611 | met |
| fitted common-mode step of the column law, k_cm in VCM = VPRE + k_cm VDD n | at least 0.0118, at most 0.0196 | 0.016676 |  | tt | 0.016676 | 0.016676 | met on the schematic |
| settled forward bias of the PMOS quads' n-well, inside the 0 to 0.35 V clamp | at least 0.02, at most 0.33 | 0.023537 | V | sf_hot | 0.023537 | 0.31657 | met on the schematic |
| comparator systematic offset with slow transistors at 0 C and 1.26 V, 0.6 V common mode | at most 30 | 26.5 | mV | ss_cold vcm=0.6 vdd=1.26 | 26.5 | 26.5 | met on the schematic |
| body-control loop phase margin with fast transistors at 0 C and 1.14 V | at least 50 |  | deg |  |  |  | not measured |
| N+ active areas in the substrate with any part farther than 20 um from a substrate tie (LU.b), drawn core | at most 0 | 0 | areas | tt | 0 | 0 | met |
| wide-metal spacing violations (M1.e, M1.f, Mn.e, Mn.f, TM2.bR) on the drawn core | at most 0 | 0 | violations | tt | 0 | 0 | met |
| DRV edges in the worst conversion, column and seven latch strobes as load | at least 2, at most 2 | 2 | edges | tt | 2 | 2 | met on the schematic |
| conversions whose phases are missing, doubled or out of order | at most 0 | 0 | conversions | tt | 0 | 0 | met on the schematic |
| largest movement of LP or LN from 1 ns before to 5 ns after STB rises | at most 1 | 0.004377 | mV | ff_hot | 0.002284 | 0.004377 | met on the schematic |
| shortest of the four non-overlap gaps PRE-DRV, DRV-STB, STB-DRV, DRV-PRE | at least 115 | 124.9 | ns | tt | 124.9 | 124.9 | met on the schematic |
| longest of the four non-overlap gaps | at most 135 | 125.2 | ns | ss_cold | 125.1 | 125.2 | met on the schematic |
| sequencer supply power at 4 MHz, driving the column, the refresh switches and seven strobes | at most 0.8 | 0.73909 | uW | tt | 0.73909 | 0.73909 | met on the schematic |
| unit of sum against the ladder step 2 VDD / 37.5, the core in reset as the lines' load | at least -3.5, at most 3.5 | 11.616 | % | ss_cold | -1.2317 | 11.616 | missed on the schematic |
| power of one cell at full activity, worst of (8, 8) and (16, 0), 1 MS/s | at most 0.12 | 0.17859 | uW | tt | 0.17859 | 0.17859 | missed on the schematic |
| replica output minus VMID with the loop closed, tens of mV on either clamp | at least -5, at most 5 | -52.328 | mV | fs_cold | -52.328 | 47.316 | missed on the schematic |
| T0, T7 and VPRE within 1 mV of their settled values after enable, from 0 V | at most 10 | 8.8572 | us | sf_hot | 2.4956 | 8.8572 | met on the schematic |
| ladder supply current with the taps settled | at most 1.5 | 1.4007 | uA | tt | 1.4007 | 1.4007 | met on the schematic |
| OTA supply current with the loop settled | at most 1.2 | 1.0566 | uA | tt | 1.0566 | 1.0566 | met on the schematic |
<!-- results end -->

The table above is nikread.toml's, from the whole run on commit 8b7383e (`../shared/tools/ci-clean`).
Every row it shares with the whole run on commit 17678bc, from which doc/datasheet.rst takes its
figures and plots, has the same figures. The rows offset_slow_high_supply and
loop_margin_fast_cold hold two crossings of doc/crossings.rst. The extracted decision times below
come from signoff/core.toml in the same run, on the compact core floorplan.
The table's comparator and whole-circuit rows are judged on the schematic core, because
nikread.toml lists the latch and replica, not the drawn core, so both systematic-offset figures
in the table are the schematic core's. The drawn core fails the 30 mV systematic-offset row,
because every latch's threshold on it moves towards positive inputs (see the list below).
signoff/core.toml judges the drawn core: it passes DRC and LVS, and the decision-time row there
is run on the extracted netlist. A row marked "not measured" had a run that gave no figure, and
it stands on the pending list with its reason. The model bench meets model_agreement at every
corner (4.0 to 8.6 mV against 20 mV, schematic); doc/datasheet.rst gives its figures and the
error budget. The main open items are these:

- The outer-tap threshold shift over the common-mode range (103 to 176 mV in the model bench,
  107 to 202 mV in the cmshift bench) is far above its limit with the released first-cut
  latch. On the schematic core the same spread makes codes of plus and minus 2 and 3 read one
  code nearer zero at 2 to 5 active cells (five of the 24 patterns at tt), so whole_typ fails
  with the 24 patterns that span the density range. Fifteen third-cut attempts are recorded in
  doc/comparator.rst, and none was released. The error budget at the outer tap passes 96 mV at
  every corner for the same reason.
- The drawn core decides in 4.4 to 10.3 ns on its extracted netlist against 5 ns, because of
  the wiring on the latch's outputs and its SR-stage nets (doc/layout.rst).
- The drawn core fails the systematic-offset row and whole_corners. In every slice the wiring
  between each latch output and the other side's quad drains is unequal (doc/layout.rst,
  Wiring per net), so the common-mode step of OA and OB at the strobe pushes the two sides
  apart before the pair regenerates, and every threshold moves towards positive inputs. With
  the drawn core the whole circuit reads positive sums one code low at tt and misses 1 LSB
  with mismatch at the slow, cold corners.
- The body-control loop regulates at tt, ss_cold and ff_hot but rests on its clamp at fs_cold
  and sf_hot. doc/comparator.rst gives the analysis.
- Every run of every transistor bench now gives a figure. The column bench puts time points
  just before each rising clock edge as a simulator aid, and on the schematic core all 25
  mismatch runs read every pattern within 1 LSB (doc/design_notes.rst, Runs that give no
  figure).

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
| doc/datasheet.rst | operating conditions and characteristics |
| doc/design_review.rst | the plan's review: failing cases, fixes and the runs that cover them |
| doc/design_notes.rst | design failures met, with cause and fix |
| doc/column.rst | compute cell, column law, line budget and sequencer |
| doc/comparator.rst | latch, replica, core and the comparator benches |
| doc/loop.rst | ladder, OTA and the body-control loop |
| doc/layout.rst | the drawn core: floorplan, wells, ties, matching and its checks |
| doc/crossings.rst | runs at the crossings of process, supply and passives, outside CI but for two rows of the whole run |

## Use

| command | what it does |
|---|---|
| `make test` | the test command: pytest, then `signoff run` on each configuration in signoff/ |
| `make run` | the whole circuit at typical, printing the 24 codes |
| `make gds` | draws the comparator core into build/gds/core.gds |
| `make plots` | the datasheet's plots from the run folders of `signoff run` (doc/*.png) |
| `make model-records` | the model's code table with 300 mismatch draws, thresholds against common mode and the error budget at every corner, from the model bench's run folder (`MODEL_RUN=FOLDER` for another), written to doc/model_records.rst |
| `python3 -m nikread.model CORNER FIT_JSON ...` | the error budget at the outer tap from fitted model parameters |
| `signoff sim signoff/nikread.toml BENCH --corner tt` | one bench at one corner |
| `$PYTHON_EXE layout/rules.py GDS CELL` | the project's own LU.b and wide-metal spacing check on a drawn cell, printed as figures |
