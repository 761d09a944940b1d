# SCL cells before layout (schematic netlists)

Cells `scl_buf`, `scl_nand2`, `scl_xor2`, `scl_mux2`, `scl_latch` (variants `<cell>_{dt,cm}_t{1,2,4}`)
and `scl_bias`, all `layout: pending`. Benches in `alkeep/scl.py`; pass marks in
`tests/test_5_scl.py`; the full table is what `scl.sim_report` writes (reports/scl.md).
Setup: combined (continuous) models through the trimmed copy, 27 C, VDD 1.8 V, gmin 1e-15,
one ngspice run per cell, corner and ISS. ISS below is the cell's tail current (a tK variant
draws K x the unit current). Document 1 = shared/reference/000_1ce6c720a1e21ce6.txt.

## Slope factor n (nfet_01v8, own Id-Vgs sweeps)
W 1 um, Vds 0.9 V, Vsb 0, least-squares fit of ln Id over 10 pA - 1 nA (`scl.slope_factor`):

| corner | L 0.15 (pairs) | L 1.0 (tails) | 4 n UT (L 0.15) |
|---|---|---|---|
| tt | 1.491 | 1.333 | 154 mV |
| ss | 1.373 | 1.332 | 142 mV |

At Vsb 1 V (where the pairs' sources sit) n is 1.33 (tt) / 1.26 (ss); the pass mark uses the
Vsb 0 value, which is the stricter one.

## Measurement method
- VSW: stage 5 of a 6-stage chain (fan-out 1), 300 tau after an edge, the smaller of both states
  (tau = VSW C / ISS measured in the same run). A DT load's off side charges only by the off
  branch's leakage: at 100 nA its swing 300 tau after an edge is up to 25% below the DC value
  (431 -> 362 mV, scl_buf_dt_t1 tt). The CM load has no such tail (DC = dynamic).
- Gain: largest small-signal slope of stage 1's transfer over 21 input levels around balance
  (op + ac, exact derivatives); "at balance" in brackets. A CM load peaks off balance.
- C: Im(1/Z)/2 pi f at 1 GHz at each output, both outputs and both states averaged; it holds
  the stage's drains and loads, what its pair couples in, and the next stage's gates. No
  wiring, and no island n-well capacitance (not in a schematic).
- Delay: differential 0 crossing of stage 5 after stage 4, mean of both edges. Power: VDD x
  stage 5's supply current over one period (equal to VDD x its tail current to 1%).
- Tail bias: an ideal replica servo on a static copy of the cell; scl_bias checked separately.

## DTPMOS load: which reading to build
Document 1 Fig. 3(b)/5, line 73: gate tied to body.
- (a) gate = body = drain (variants `_dt_`, pfet_01v8 0.51/0.15 in its own island): stage gain
  1.07-1.33 over all cells, corners and ISS; the chain settles to its own swing of 78-387 mV.
  Fails VSW > 4nUT at 1 nA: nand2 (78 mV tt, 137 mV ss), xor2 (110 mV tt), mux2 (105 mV tt),
  and nand2_t2 at 2 nA tt (134 mV); the latch does not hold at 1 nA tt (Q follows D with CLK
  low). pfet_01v8_hvt loads gave gain < 1 (the swing decays along a chain), longer L too (0.90-1.0).
- (b) gate = body = VP from a replica (Fig. 5/11; bench-only `dt_vp`, ideal amplifier, VP
  clamped to VDD-0.6..VDD: without the clamp it latched at VP = 0 with mA of well current):
  scl_buf t1, target 0.3/0.4/0.5 V:

| | tt 1 nA | tt 10 nA | tt 100 nA | ss 1 nA | ss 10 nA | ss 100 nA |
|---|---|---|---|---|---|---|
| VSW, 0.4 V target (mV) | 399 | 400 | 403 | 400 | 401 | 403 |
| gain max (balance), 0.4 V | 4.21 (1.73) | 4.18 (1.41) | 3.95 (1.40) | 4.37 (1.36) | 4.27 (1.17) | 3.93 (1.17) |
| C (fF) | 1.12 | 1.20 | 1.30 | 1.18 | 1.26 | 1.36 |
| PDP (fJ), 0.4 V | 0.50 | 0.53 | 0.59 | 0.51 | 0.56 | 0.64 |
| VP (V) | 1.598 | 1.478 | 1.356 | 1.541 | 1.425 | 1.306 |
| well current per gate | 0.6 pA | 17 pA | 0.53 nA | 2.8 pA | 76 pA | 2.2 nA |

  The source-to-well junction is forward biased by VDD - VP = 0.2-0.5 V; at 100 nA ss the well
  takes 2.2% of ISS, and the vertical PNP of that junction is not in the models.

**Decision: build the current-mirror load now; keep reading (a) out of the library below
4 nA per gate (or drop it); reading (b) is worth a VP rail only if ~2x lower PDP is needed.**
Numbers: CM passes every mark at tt/ss 1-100 nA for all five cells and t1/t2/t4 (VSW 257-688 mV,
gain 6.3-11.6, 2.6-4.6 at balance), needs no bias beyond VBN and no island (loads on VPB), so no
8-site minimum width. Reading (b) halves the PDP of CM (scl_buf 0.50-0.64 fJ at 0.4 V against
1.04-2.46 fJ) with a set swing, and because its loads' wells sit on VP (an AC ground) the output
node carries no well capacitance; reading (a) puts its island (about 3.5 fF, SCL-NOTES) on the
output, which would take its 1.1-2.1 fF schematic C past CM's. A VP rail is a template change
(a third met2 rail of 0.28 um, e.g. on track 6; a row-level replica amplifier with clamp or
start-up; loads of a cell may share one VP well instead of an island per output), and the
forward-biased junction needs a measured PNP gain first. I propose it; I did not add a port.

## scl_buf, both loads (t1)
VSW (dynamic / DC), gain max (balance), C, delay, power, PDP, and the eq. (1)/(6) ratios:

| load | corner | ISS | VSW mV | gain | C fF | tp | P | PDP | tp ISS/(VSW C) | PDP/(ln2 VDD VSW C) |
|---|---|---|---|---|---|---|---|---|---|---|
| dt (a) | tt | 1 nA | 166 / 166 | 1.14 (1.14) | 1.10 | 203 ns | 1.79 nW | 0.36 fJ | 1.11 | 1.59 |
| dt (a) | tt | 10 nA | 293 / 307 | 1.30 (1.30) | 1.15 | 34.5 ns | 17.8 nW | 0.62 fJ | 0.98 | 1.40 |
| dt (a) | tt | 100 nA | 362 / 431 | 1.27 (1.18) | 1.24 | 4.97 ns | 177 nW | 0.88 fJ | 0.93 | 1.32 |
| dt (a) | ss | 1 nA | 207 / 212 | 1.18 (1.18) | 1.15 | 261 ns | 1.78 nW | 0.46 fJ | 1.07 | 1.52 |
| dt (a) | ss | 10 nA | 305 / 356 | 1.32 (1.32) | 1.21 | 39.9 ns | 17.7 nW | 0.71 fJ | 0.93 | 1.32 |
| dt (a) | ss | 100 nA | 363 / 479 | 1.29 (1.17) | 1.30 | 5.58 ns | 176 nW | 0.98 fJ | 0.90 | 1.26 |
| cm | tt | 1 nA | 258 | 6.40 (4.50) | 2.64 | 580 ns | 1.80 nW | 1.04 fJ | 0.85 | 1.23 |
| cm | tt | 10 nA | 397 | 8.58 (4.47) | 2.69 | 86.8 ns | 18.0 nW | 1.56 fJ | 0.81 | 1.17 |
| cm | tt | 100 nA | 541 | 9.33 (3.71) | 2.78 | 12.1 ns | 180 nW | 2.17 fJ | 0.80 | 1.16 |
| cm | ss | 1 nA | 319 | 8.56 (3.98) | 2.68 | 706 ns | 1.80 nW | 1.27 fJ | 0.83 | 1.19 |
| cm | ss | 10 nA | 459 | 10.87 (4.16) | 2.73 | 101 ns | 18.0 nW | 1.82 fJ | 0.81 | 1.16 |
| cm | ss | 100 nA | 605 | 11.56 (3.39) | 2.83 | 13.7 ns | 180 nW | 2.46 fJ | 0.80 | 1.15 |

Over all 180 points: tp ISS/(VSW C) 0.90-1.43 (dt), 0.71-0.87 (cm); PDP/(ln2 VDD VSW C)
1.26-2.03 (dt), 1.03-1.26 (cm). The ratios use the DC VSW (eq. 1: VSW = ISS R_L, line 56).
Delay band (pass mark) 0.45-1.52: at least 0.5 tau (ideal input step, each output slewing
VSW/2 at no more than ISS/C), at most 2 ln2 tau (an RC node's ln2 tau, plus up to ln2 tau more
since the input is itself an RC edge of the same tau), 10% either side for C taken at the
static states. Every point is inside; a 1 Gohm input RC (planted) is not.

## Against document 1
| | document 1 | here (schematic, 1-100 nA) |
|---|---|---|
| DTSCL stage gain | ~42 (Fig. 6(b), line 112) | 1.07-1.33 reading (a); 2.2-5.3 max, 1.0-2.8 at balance, reading (b) |
| CM SCL stage gain | ~8.2 (Fig. 9(b), line 126, at 1 mA) | 6.3-11.6 max slope, 2.6-4.6 at balance |
| Table 1, DTSCL, 1/10/100 pA | P 0.110/1.52/5.23 nW, tp 5200/900/56 ns, PDP 570/1371/2929 aJ | dt t1 buf 1/10/100 nA: P 1.79/17.8/177 nW, tp 203/34.5/4.97 ns, PDP 363/616/880 aJ |
| Table 2, CM, 0.01-10 mA | P 16.4 uW-8.43 mW, tp 70-0.073 ps, PDP 1151/834/592/616 aJ | cm t1 buf 1/10/100 nA: PDP 1040/1560/2170 aJ (tt) |
| Table 3 | STSCL 1286, DTSCL 570, CM 592 aJ | dt 296-2590 aJ, cm 1040-3930 aJ (all cells) |

Implied VDD = P/ISS, for comparison only (not a pass mark): Table 1 gives 110, 152 and 52 V;
Table 2 gives 1.64, 1.11, 0.83 and 0.84 V, changing row to row. Here it is 1.80 V throughout
(P = VDD ISS to 1%). Table 1's delays give tp ISS = 5-9 aC, i.e. 20-40 aF at 0.2-0.3 V,
below one minimum gate; dt scl_buf here: 203-497 aC. Table 3's DTSCL row (10 pA, 0.1523 nW, 900 ns)
carries Table 1's 1 pA PDP (569.71); 0.1523 nW x 900 ns is 137 aJ.

## Tail bias
scl_bias (IREF into a pair replica over a tail unit; a follower from IREF drives VBN, loaded by
a diode tail unit) lifts the reference tail's drain to 0.8-1.05 V (a gate's tail node: 0.9-1.15 V;
a diode-connected reference: 0.37-0.6 V): tail current within
+7.9/+2.3/+0.1% (tt) and +5.2/+0.4/-0.1% (ss) of ISS at 1/10/100 nA, against +19.5/+14.3/+7.8%
and +18.5/+13.2/+6.7% for a simple diode mirror (SCL-NOTES: 10-34%). It draws ~2 x IREF. Its
loop stability with a row's VBN capacitance is not yet checked.

## Device sizes for the layout
Widths on the 0.17 um grid, nfets within tracks 1-4.5 (1.19 um), pfets 6.5-11.5.
- Pairs: nfet_01v8 W 0.51, L 0.15 (W 1.02 gave about the same gain with 55% more C; L 0.25
  and 0.5 did not raise the DT gain).
- Tail unit: nfet_01v8 W 0.51, L 1.0, gate VBN; t1/t2/t4 = 1/2/4 units in parallel (tail ratio
  1:2:4, each unit matched to scl_bias's reference unit).
- CM load: diode pfet_01v8 W 1.02, L 0.15 plus cross-coupled pfet_01v8 W 0.51, L 0.15 per output
  (mirror ratio 1/2), bodies on VPB.
- DT load (if built): pfet_01v8 W 0.51, L 0.15, gate = body = drain, one island per output.
- scl_bias: mref 0.51/1.0, mc 0.51/0.15, mf 0.51/0.15, mb 0.51/1.0.

## Found on the way
- An internal net `s` (the tail) in scl_mux2 was its `S` input to SPICE (case-blind): the tail
  is now `ntail`, and `scl.case_collisions` checks every netlist.
- ngspice-45 links libgomp: two runs sharing two cores took 78 s each for a 2 s deck until
  OMP_WAIT_POLICY=passive (the benches set it; `spice.run_deck` should too).
- Under `ngbehavior=hsa` every op and dc point is solved from scratch (~170 iterations; the same
  sweep took 14x fewer without hs, same results): the benches use `.option noopiter` (30% less)
  and small-signal gains instead of dense dc sweeps.

## Timings
`scl.sim_report`, all 30 variants x tt, ss x 1n, 10n, 100n (180 points: chain, gain and truth
runs) plus the bias check: 263-279 s on 2 cores (`taskset -c 0,1`, jobs=2; other sessions were
loading the machine), ~510 s of tool CPU, i.e. about 2.8 s of CPU a point (chain ~1.0, gain
~1.2, truth ~0.5). `tests/test_5_scl.py`: 17 tests in 83-102 s (14 variants x 2 corners x 3 ISS,
2 jobs). sim_report also takes `temps` (the Makefile's `corners` target: ff, -40/125 C,
100p-1u): at 125 C and 100 pA the scl_buf chain has no swing left (leakage).
