# Kit baseline: lfsr16 from sky130_fd_sc_hd cells

What `alkeep sleep-leak lfsr16` compares against. Code: `alkeep/kitlfsr.py`
(`build_kit_lfsr(progress)`, `kit_lfsr_leakage(corner, temp)`, `kit_lfsr_leakage_temps`,
`corners()` for `make corners`). Tests: `tests/test_8_kit_lfsr.py`. Outputs only in `build/kit_lfsr16/`.

## Block
- RTL `flow/lfsr16/lfsr16.v`: a 16-bit Fibonacci LFSR, x^16 + x^15 + x^13 + x^4 + 1. It shifts left,
  and its reset is asynchronous and active low, to the seed 0xACE1. In Icarus it matches a Python
  reference model and goes through 65535 distinct states, then returns to the seed (0.3 s).
- ORFS, sky130hd (`flow/lfsr16/config.mk`):
  - Fixed die 60x60 um and core 5..55 um. The met4/met5 straps are 27 um apart, so the core must be
    wider than one pitch.
  - `DONT_BUFFER_PORTS=1`. Left at the default, ORFS adds 17 clkdlybuf4s50_1 port buffers.
  - `GPL_TIMING_DRIVEN=0` and `GPL_ROUTABILITY_DRIVEN=0`. With them on, global placement took 18 s
    and 17 s.
  - Steps run: synth, floorplan (with tapcell and pdn), place (gp_skip_io, iop, gp, resize, dp),
    cts, grt, route, fillcell, fill, merge (KLayout), report.
  - Result: 0 route DRC violations and 0 setup/hold violations at 10 ns.
- Cells: 8 dfrtp_1, 8 dfstp_1, 2 xnor2_1, 1 xor2_1, 3 clkbuf_4 and 1 clkbuf_8 (CTS), plus 30 tapvpwrvgnd_1
  and fill cells.
- Area:
  - core (DEF rows): 2432.3 um^2
  - logic cells (kit LEF SIZE): 473.0 um^2
  - taps: 37.5 um^2
  - logic and taps together: 510.5 um^2, which is ORFS's "Design area 510 um^2 21% utilization".
- Magic extraction (kit sky130A tech): the GDS is flattened and extracted with C and coupling, then
  `ext2spice cthresh 0`, in ~1 s. It gives 560 transistors: 280 pfet_01v8_hvt, 232 nfet_01v8 and
  48 special_nfet_01v8. That equals, model by model, the kit SPICE of the placed cells (checked).
  The special_nfets are only in the flops: 4 per dfrtp, 2 per dfstp.

## Models
The bench uses the full combined library (`.lib .../combined/sky130.lib.spice <corner>`), not the
trimmed copy. The hd flops use `sky130_fd_pr__special_nfet_01v8`, and the kit SPICE also lists
special_pfet_01v8_hvt. Their models come through `corners/<c>.spice` from the libs.ref/sky130_fd_pr
per-corner pm3 files, with their own slope parameters. The trimmed copy is not built from those
files. The library is loaded once per ngspice session per corner, which takes ~5 s. `spice.py` is unchanged.

## Bench (VDD = 1.8 V, VSS = 0, clk = 0, rst_n = 1.8 V, gmin 1e-15)
ORFS's PDN names the supplies VDD/VSS (VPWR/VPB → VDD, VGND/VNB → VSS).

How the states are set:
- A clocked transient (tt, 25 C) runs reset and then 0, 3 and 11 clocks, giving the states
  ace1, 670c and 0c54. In each state, q must equal the reference model.
- Every block net that sits within 20 % of a rail becomes a `.nodeset`: 238–262 per state.
- The leakage deck holds three copies of the block, one per state, each with its own VDD source.
  It runs one `op` per temperature.
- After each op, q must still be the expected state, and each current must lie in 0.001–1000 nA.

Why the transient alone was not used:
- Without nodesets, the op settles into a metastable state with 13 µA through VDD.
- Transient currents at nA level were noise: −0.25 to +1400 nA at the same hold.

Solver: with ~740 nodesets, ngspice's default SPARSE solver spent 43 s loading the matrix (44.9 s of
analysis). `.option klu` took 6 s and gave the same currents to within 0.05 %.

Current from VDD per state, in nA (power = 1.8 V × I; clk and rst_n draw 0):

| corner | T (C) | ace1 | 670c | 0c54 | mean nA | mean nW |
|---|---|---|---|---|---|---|
| tt | 25 | 0.1806 | 0.2070 | 0.1984 | 0.195 | 0.352 |
| ss | 25 | 0.1723 | 0.2043 | 0.1925 | 0.190 | 0.341 |
| ff | 25 | 0.2435 | 0.2584 | 0.2561 | 0.253 | 0.455 |
| tt | −40 | 0.1756 | 0.2018 | 0.1934 | 0.190 | 0.343 |
| ss | −40 | 0.1712 | 0.2031 | 0.1914 | 0.189 | 0.339 |
| ff | −40 | 0.1837 | 0.2021 | 0.1977 | 0.195 | 0.350 |
| tt | 125 | 4.977 | 4.899 | 4.930 | 4.94 | 8.88 |
| ss | 125 | 1.909 | 1.949 | 1.917 | 1.93 | 3.47 |
| ff | 125 | 56.79 | 54.33 | 56.18 | 55.8 | 100.4 |

- Within one session, temperatures run one after another (−40, 25, 125). tt 25 C gives the same
  numbers to 4 digits whether it runs alone or after −40 C, so no operating point carries over.
- At 25 C and below, the leakage barely depends on the corner or the temperature. I traced this to
  the off pfet_01v8_hvt model. With |Vgd| = |Vbd| = 1.8 V, a W=0.42 device leaks 2.26 pA. That is the
  same at −40 C and 25 C, and the same with ad=0 or with junction areas. At 0.9 V it leaks only
  11 fA, so the term looks like GIDL rather than subthreshold current. An off nfet_01v8 W=0.42
  leaks 0.04 pA at tt. This term comes with full-swing CMOS.
- Kit Liberty (`sky130_fd_sc_hd__tt_025C_1v80.lib`), cell_leakage_power summed over the placed
  cells: 0.202 nW (0.112 nA). Against the simulation (0.352 nW at tt 25 C), that is 1.7x too low.
  The kit has no ss 25 C 1.8 V Liberty to compare.
- TOOLCHAIN.md says dfxtp_1 leaks 31 pA. A lone kit dfxtp_1 (kit SPICE, tt 25 C) leaks 31.4 pA at
  gmin 1e-12 but 7.1 pA at gmin 1e-15. The 31 pA figure, and the "several times" Liberty gap that
  goes with it, are largely the gmin.

Active current: tt 25 C, clock at 1 MHz (0.1 ns edges), cycles 2–5 averaged, Magic C included.
The block draws 0.875 µA (1.58 µW, 1.58 pJ per cycle), and its state after the run is checked.

## Runtimes
- This machine had 8 cores and a load average of ~8 from other sessions.
- ORFS from scratch:
  - 44 s with NUM_CORES=2 and no pinning.
  - 66 s with NUM_CORES=8.
  - 122 s when pinned to 2 cores (`taskset -c 0,1`).
- Extraction: 1 s.
- State transient: 12–14 s (81 s when pinned to 2 cores, before KLU was used in the transients).
- Leakage: 11–14 s per corner for one temperature, and 19–22 s for three temperatures.
- Active bench: 10–13 s.
- `build_kit_lfsr` with ORFS already up to date: 51 s.
- `tests/test_8_kit_lfsr.py`, with ORFS in it, from an empty build folder: 100 s.

## Tool trouble
- ngspice stopped on Magic's capacitor notes: `c3109 a_8914_3311# vss 0.00188f **floating` →
  `unknown parameter (*)` → `Error: incomplete or empty netlist`. The bench netlist strips the
  ` **FLOATING` suffix.
- Once, a damaged netlist (every second pfet's source/drain moved to an unconnected net) stopped
  the state transient with `Warning: Dynamic gmin stepping failed`, which run_deck treats as fatal.
  The tests do not use this case.
- The kit Liberty has no `tapvpwrvgnd_1` or `fill_*` cells. Their areas come from the kit LEF.
