# Alkeep

A source-coupled-logic (SCL) standard-cell library for SKY130, and a sleepable 16-bit LFSR
macro built from it. On a fresh machine of the project's kind (Magic, Netgen, KLayout,
ngspice, Icarus Verilog and the sky130A kit in `$PDK_ROOT` already there):

```
make build     # creates .venv (Hdl21, sky130-hdl21, ...), builds every cell and signs it off
make test      # the test suite (CI runs exactly this, through .ci/run)
```

`make test` runs pytest on two pytest-xdist workers (`--dist loadfile`: a test file stays on one
worker); each worker builds into a folder of its own (`ALKEEP_BUILD`, set by tests/conftest.py), so
no two processes write one build file. Most of our tools run one process each, so on the 2-core CI
machine two workers keep both cores busy. tests/conftest.py hands the longest files out first
(`_LONG_FIRST`, seconds measured on 2 cores) and switches off pytest-xdist's own reordering (by
number of tests), which had put the longest file fourth; tests/test_0_schedule.py runs xdist's
scheduler on the suite's real collection to check the order. No test bounds wall-clock time (it
follows the machine's cores and load): the routed designs must reach 0 detailed-route violations and
sign off, and their summaries report OpenROAD's seconds and detailed-route iterations
(`drt_iterations`) for the record; OpenROAD's route is the same at any thread count (the every-cell
block's DEF at 2 and 4 threads, measured once: identical, 48 iterations; no test holds it). Each tool call's timeout is a guard
against a hang, never a speed check: at least ten times what the call takes here on 2 cores (Magic,
OpenROAD and ngspice one hour or more; their longest calls in CI take 165, 204 and 157 s). ngspice
stops where it finds no operating point (its transient operating point, a last rung that ran the
whole analysis only for us to refuse it, is off in `spice.SPICEINIT`).

CI's own budget (60 minutes on 2 cores) is the time `.ci/run` prints at its end, and on this kind of
machine it is met only while the host runs fast enough. The suite is CPU-bound (both cores busy
throughout, 196 % CPU; ngspice, Magic, KLayout, netgen and OpenROAD work), so its time follows the
cores' speed, and this machine's host does not keep one speed: the same single-core job (building
and extracting the 54 cells) took 55 s at 05:40 UTC, 85-89 s from 07:50 and 100 s at 09:40
(2026-12-17). Measured on 2 of its cores, a clean clone (`CI=true taskset -c 6,7 bash .ci/run`,
nothing else on those cores), 556 tests passing: 41.1 minutes with the host at its 55 s speed (40.3
before this round's mend), 55.2 minutes (6,503 CPU-seconds) at its 85-89 s speed, 59.2 minutes at
that speed while another full run and router experiments shared the host; at the 100 s speed it took
66.8 minutes (7,860 CPU-seconds), all tests passing. What holds: `.ci/run` passes, with every check
in force and no verdict that depends on the machine's speed, and ends within 60 minutes on two cores
it has to itself while the host is no more than about 1.6 times slower than its fastest seen. What
does not: on a slower host, or a 2-core machine that also runs other heavy work, it takes longer
than 60 minutes; cutting the suite's CPU (below) is the open part of issue 13. Where the CPU goes
(per file, CPU-seconds of the 59.2-minute run): test_9 macro 1,274 s, test_6 Liberty 1,257 s (the
CMOS regeneration, rdff's setup/hold searches most of it), test_4 library sign-off 948 s, test_4
rdff 757 s, test_7 block 584 s, test_5 SCL 577 s, test_6 SCL Liberty 311 s, the other 28 files 1,200
s (6,907 in all).

## Commands
- `alkeep cells build [CELL...] [--jobs N]`: Hdl21 netlists and our stick files written out as
  Magic `.mag`, GDS, CDL, LEF and Verilog under `build/cells/<name>/`, then sign-off of each
  cell; the whole-library run also writes `reports/signoff.md`.
- `alkeep cells check CELL...`: Magic DRC (`drc(full)`) and the kit's KLayout deck
  (`sky130A_mr.drc`, feol/beol/offgrid on) on the cell and its X mirror between tap cells,
  netgen LVS of the Magic extraction against the Hdl21 netlist, and a tt/ss ngspice run of
  the extraction with parasitic C against the cell's Verilog model. For rdff the retention bench's
  stimulus (clocks, saves, VPWR off and on, RESTORE with CLK low, clocks after) also runs on its
  Verilog model in Icarus (USE_POWER_PINS): the extracted Q must match the model, and the model the
  cell's definition, at every check (`{corner}_Q_checks_matching_model`). One verdict line per cell;
  exit status 1 if any fails.
- The abutment array (`alkeep/abutment.py`): every ordered pair of cells `t a b b' a' t` between
  taps, with mirrored rows above and below; a pair is left out only when the merged geometry
  within 2 x nwell.2a of each of its junctions already stands in the array (exactly the same
  shapes, so the same faults), and every cell still stands in it on the left and on the right
  (1139 of 2209 pairs today). It is laid out in blocks of rows at most 150 um long: on one long
  row the kit deck's li.3 space check took 22 minutes (one huge merged li1 rail polygon).
- `alkeep cells list`; `alkeep cells picture` renders `docs/template.png` from built cells.
- The whole-library build also writes the committed views: `views/alkeep.lef` (every cell's
  Magic-written LEF), `views/alkeep_site.lef` (our SITE), `views/alkeep.v` (Verilog models: every
  module drives each of its outputs from cell.yaml's `function` or `model`, and the cell registry
  refuses a cell that leaves one undriven; header_2, header_4, scl_bias, tap, tap_vpwr, fill_1/2/4
  and decap have no logic output and are port-only modules, as the kit's power and tap cells are:
  a header's only output is the switched VPWR rail and scl_bias's the analog bias VBN, so they are
  checked in ngspice instead: header R_on, off-current, collapse and recovery; scl_bias tail current
  against IREF) and
  the Liberty files `views/alkeep_tt_025C_1v80.lib`, `views/alkeep_ss_100C_1v60.lib`
  (`docs/liberty.md`). Tests regenerate the CMOS Liberty views and compare; the SCL libraries
  are regenerated in CI one row each (`libcheck.scl_row_regeneration`; a whole regeneration is
  ~2 CPU-hours, so the build does it, not CI). Every entry kind of every cell of every Liberty
  file (delays, transitions, internal power, pin capacitance, leakage per `when`) is
  re-simulated by an independent bench (`alkeep/libcheck.py`) and compared within 10 %
  (docs/liberty.md, Checks); rdff's clock-to-Q and setup by `liberty.seq_independent`. rdff's `leakage_power` per state is its
  settled static power (a DC operating point per state, started from a clocked transient's node
  voltages, `liberty.seq_leakage`), checked against a 200 us hold per state within 1 %.
- `alkeep sim [--corners tt,ss] [--iss 1n,10n,100n] [--cells ...]`: the SCL benches (chain: swing,
  DC gain, node C, delay, power, PDP against eq. (1)/(6); truth table against the Verilog model;
  tail-bias accuracy) on the Magic-extracted netlists of every laid-out SCL variant, models
  loaded once per ngspice run; document 1's Tables 1-3 read at run time from the reference text
  and set beside ours; each SCL function beside its nearest kit cell (`alkeep/kitcells.py`, our
  ngspice run of the kit SPICE). Writes `reports/scl.md` and PNG plots in `reports/scl/`.
- `alkeep tile DESIGN.yaml [--placer tiler|openroad]`: a macro described in YAML
  (`tests/cases/lfsr16.yaml`; `alkeep/design.py`: `repeat` blocks, `${...}` templates, errors with
  file and line) tiled in rows by our deterministic tiler (taps within LU.2/LU.3, fill, mirrored
  rows, a packing density for routing room) or placed by OpenROAD, then powered and routed by
  OpenROAD (`flow/block/pnr.tcl`), merged to GDS and signed off (Magic DRC, kit KLayout deck,
  netgen LVS against the Verilog expanded to our Hdl21 cell netlists); macro LEF from Magic.
  Two well domains (floorplan `wells: split`, the default; docs/template.md "Well domains"):
  always-on cells (cell.yaml `well: kapwr`) in row pairs whose n-well `tap` ties to KAPWR, the
  switched cells in pairs whose n-well `tap_vpwr` ties to VPWR, so asleep no switched p+ junction
  leaks into KAPWR; each instance's VPB is its row's net in the LVS reference. `wells: kapwr` and
  the OpenROAD placer keep one KAPWR well. A clean route is kept under the key of its inputs
  (`block.route_key`: pnr.tcl, the settings, the contents of the LEFs, Verilog and placement), so
  a run whose abstracts are unchanged (a cell damaged inside, say) is not routed again.
  Outputs in `build/tile/<name>/`.
- `alkeep sleep-leak NAME [--corners tt,ss] [--temps 25,125] [--no-transient]`: the tiled macro
  extracted flat (the kit baseline is built first where it is missing). Per corner and
  temperature (`alkeep/macro.py`): the settled asleep currents by rail (`asleep`: sleep and iso
  high, IREF off, every other input low, 2 ms from an initial state with each retention latch set; a DC
  operating point is not used, it lands on the latches' metastable point), beside the same LFSR
  in sky130_fd_sc_hd (`alkeep/kitlfsr.py`), with the ratio; then one sleep/retain/wake transient
  (`run`: reset, clock, save, sleep with VPWR switched off and IREF off, wake, restore, clock on;
  every state against the LFSR model from the YAML's polynomial and seed; active current, wake
  time and energy). lfsr16's transient runs for over an hour; `--no-transient` skips it.
  Writes `reports/sleep-leak.md`.
- The every-cell block (`alkeep/block.py`, `flow/block/every_cell.v`): OpenROAD place and route
  of every library cell but one, merged GDS signed off; run by the whole build and by the tests.
  The exception is `tap_vpwr`, the tap of a switched (VPWR) n-well: the block is one KAPWR well
  (its taps tie the n-well to KAPWR), and a tap_vpwr there would short VPWR to KAPWR through the
  well. tap_vpwr is placed, routed and signed off in the tiled macros instead (two well domains:
  `tests/cases/lfsr4.yaml` in test_9, the tiler's designs in test_8); `block.library_cells()` is
  the one list of what the block holds, and test_7 requires the routed block to hold every
  library cell but tap_vpwr. reports/library.md's 'routed' column is the every-cell block's, so it
  says "no" for tap_vpwr.
- `make corners` (`alkeep corners`, not in CI): row-cell truth tables at ff 27 C, tt -40/125 C,
  ss 125 C; the SCL t1 cells over 100p..1u per decade at ff/tt/ss x -40/27/125 C
  (`reports/scl-corners.md`); the macro's sleep leakage at ff, -40 C, 125 C; the kit LFSR16
  baseline at ff/tt/ss x -40/25/125 C. Writes `reports/corners.md`.
- Reports written by the whole build: `reports/signoff.md` (per cell), `reports/library.md`
  (every cell: sign-off, array, routed in the block, area, kit peer; inv, cbuf, cbuf_ao, isolo, isosrc and rdff
  measured by the kit cells' own benches on their extractions beside the peer: FO1 delay, energy, static
  current awake, and asleep (VPWR 0 V) for the always-on cells, the isolation clamps and headers, tt 25 C); committed Liberty views
  per corner, and SCL Liberty per corner and ISS (`views/alkeep_scl_*`, `docs/liberty.md`);
  `alkeep cells build --keep-scl-liberty` skips the slow SCL sweeps for quick rebuilds.

## Cells
Template cells: inv, cbuf (and cbuf_ao on KAPWR), tie, tap (and tap_vpwr: VPB on VPWR), fill_1/2/4, decap; power cells:
header_2/header_4 (pfet_01v8_hvt from KAPWR to VPWR, and an nfet_01v8 that discharges VPWR to VGND asleep), isolo (isolation clamp on KAPWR, X = A & SLEEP_B), isosrc
(source-side isolation clamp on the switched VPWR in a VPWR well, X = A & !ISO, ISO from the always-on
domain; draws nothing from KAPWR asleep), rdff (retention flop, shadow latch on KAPWR: its hvt
pull-ups in an n-well island of the cell's own tied to KAPWR, the switched pfets in the row well, so
it sits in switched rows). SCL cells (`cells/scl_*`): scl_buf, scl_nand2, scl_xor2, scl_mux2,
scl_latch, each over load (dt: DTPMOS loads in n-well islands under a row-well strip,
`rowwell top`; cm: current mirror) x tail (t1/t2/t4: 1, 2, 4 units of nfet_01v8 0.51/1.0 on VBN),
30 cells; scl_dff (cm and dt x t1/t2/t4; cm_t4 and dt carry a tap between their latches, as two
latches they are wider than LU.2/LU.3 allow), scl_bias (VBN from IREF), c2s and s2c (CMOS<->SCL). `alkeep cells list` prints the
library; a variant marked `layout: pending` in its cell.yaml is a schematic only.

## What the SCL cells meet, and where they do not
Pass marks of `alkeep sim` (document 1): VSW above 4 n UT (n of nfet_01v8 L 0.15 fitted per corner:
154 mV at tt, 142 mV at ss, 27 C), tp ISS/(VSW C) inside `scl.DELAY_BAND`, and the truth table of
the cell's Verilog model. Measured on the Magic-extracted cells (reports/scl.md), 27 C:
- current-mirror (cm) cells: every pass mark at tt and ss, unit tail current 1, 10 and 100 nA.
  Not at the ss Liberty corner (100 C, 1.6 V) at 1 nA: the t1 chain swings 84 mV there, below
  4 n UT, so that library is not written (docs/liberty.md).
- DTPMOS-load (dt) cells, document 1's reading (a) (gate = body = drain; stage gain 1.1-1.3):
  every pass mark at 10 and 100 nA at tt and ss. At the low end of the sweep they do NOT meet
  the bound: at 1 nA per tail unit scl_nand2_dt_t1 (tt 78 mV, ss 137 mV), scl_xor2_dt_t1 (tt
  110 mV) and scl_mux2_dt_t1 (tt 105 mV) swing below 4 n UT, scl_nand2_dt_t2 does too (tt,
  134 mV), and scl_latch_dt_t1 does not hold its state at tt or ss. The buffers, the t4 variants
  and the other t2 variants meet every mark at 1 nA. So the claim "every SCL cell reaches the
  swing bound at tt and ss" holds for the cm cells and for the dt cells from 10 nA only; a dt
  design at 1 nA needs the cm load or t4 tails. The stacked dt gates lose swing because their
  low stage gain cannot restore a level along a chain; the cure (document 1's replica-biased
  load, reading (b), `scl.vp_setup`) is an experiment here, not a cell.
- `alkeep sim` exits 1 and names every point that misses a pass mark (also listed under "Pass
  marks" in its report), so the full sweep `alkeep sim --corners tt,ss --iss 1n,10n,100n`
  exits 1 today, on the points above. `scl.STATED_MISSES` holds these points; test_5_scl checks
  on the extracted dt cells at 1 nA that exactly they miss, so this paragraph cannot go stale.

## Layout of the repository
The flow is a pipeline, one module a stage:

| stage | module |
|---|---|
| source: cell registry, stick parser, Hdl21 schematics | `alkeep/cells.py`, `alkeep/stick.py`, `alkeep/devices.py`, `cells/<name>/` |
| rules and template data | `rules/sky130_template.yaml` (every value with its kit rule ID), `alkeep/rules.py` |
| layout: stick -> Magic | `alkeep/layout.py`, `alkeep/placement.py` (rows, arrays) |
| schematic netlist | `alkeep/netlist.py` |
| sign-off | `alkeep/signoff/` (Magic DRC, KLayout DRC, netgen LVS), `alkeep/abutment.py` (the array), `alkeep/check.py` (the per-cell and library run) |
| extraction | `alkeep/extract.py` |
| characterization / simulation | `alkeep/spice.py` (trimmed model copy, ngspice runs), `alkeep/bench.py`, `alkeep/model.py` (Verilog model in Icarus) |
| views | `alkeep/views.py` (Verilog, CDL, LEF via Magic), `alkeep/liberty.py`, `alkeep/libcheck.py` (independent Liberty check) |
| SCL benches | `alkeep/scl.py`, `alkeep/sim.py` (`alkeep sim`), `alkeep/converter.py`, `alkeep/retention.py`, `alkeep/paper.py` |
| macro | `alkeep/design.py` (YAML), `alkeep/tile.py` (tiler), `alkeep/block.py` (OpenROAD, merge, sign-off), `alkeep/macro.py` (transient), `alkeep/sleepleak.py` |
| baselines | `alkeep/kitcells.py`, `alkeep/kitlfsr.py` |
| reports | `alkeep/report.py`, `alkeep/library_report.py`, `reports/` |

A cell is one folder: `cells/<name>/cell.yaml` (ports, kind, function as Verilog
expressions, variants; an isolation cell's `clamp`: its enable pin, the level that clamps, the
VPWR levels its sign-off clamp test holds the output at), `cells/<name>/<name>.stick` (layout source, `docs/stick-format.md`)
and `cells/<name>/schematic.py` (its Hdl21 schematic, the LVS reference, written from the
circuit and not from the layout). Variants (e.g. fill widths) are parameters in `cell.yaml`.
The template is described in `docs/template.md`.

Tests are numbered by level: `test_0` CLI, `test_1` rules, `test_2` stick parser and
converter, `test_4` sign-off tools, per-cell and library sign-off and damaged copies (and
tiny routed designs per cell), `test_5` simulation benches (SCL pre-layout, kit cells, the
reference tables), `test_6` Liberty and views (and the rdff model in Icarus against tests/cases/verilog/tb_rdff.v and the client's case c-2), `test_7` the every-cell block, `test_8` the
tiler and the kit LFSR baseline, `test_9` the macro (lfsr4: tiled and OpenROAD-placed, both
signed off; sleep/retain/wake on the extracted tiled macro, every state against the LFSR model;
the planted retention fault, every rdff with its shadow save node cut, must fail the bench after
wake while the good macro passes: `test_save_node_cut_fails_the_bench`, an ordinary test, no
xfail; where ngspice finds no DC operating point for the damaged macro the run is repeated with a
1e15 ohm shunt on every node and says so, and the good macro must need none). Every check has a
damaged input that must fail. Every numeric gate is one named function or constant in `alkeep/`
that the flow and the tests both call (`docs/gates.md` lists each with its limit); for each side
of each limit a test feeds it a value just past the limit, which must fail, and one just inside,
which must pass (`test_4_limits` holds the sign-off benches' gates).

## Choices
- Simulation uses ngspice on `libs.tech/combined/sky130.lib.spice` (continuous models),
  through a trimmed copy built at run time in `~/.cache/alkeep` (a test proves it equals the
  full library at tt and ss), so one model load costs ~0.2 s instead of ~5 s.
- LVS uses netgen with the kit setup; the verdict requires "Circuits match uniquely", no
  property errors, no pin-matching failure, empty bad nets/elements (see ../shared/TOOLCHAIN.md).
- Libraries: Hdl21 and sky130-hdl21 for schematics (netlisted to SPICE), gdstk for GDS
  assembly, KLayout's Python module for the kit-cell XOR and pictures, PyYAML for data,
  Magic's own `lef write` for LEF. The stick format is ours (no library fits it); its parser
  is small and reports file and line.
- The kit-copy check (`alkeep/kitcompare.py`, `docs/kit-compare.md`) XORs diff, poly, li1 and met1
  against every sky130_fd_sc_hd cell with our cell turned (R0/MY/MX/R180) and aligned on the devices
  themselves, not on the boundary: a kit cell copied anywhere into our row, mirrored, or with
  unrelated shapes beside it shows diff+poly XOR 0; a copy one grid step off does not. Not caught: a
  copy whose kit polygons are cut up or merged with touching added shapes, or turned by 90 degrees.
- Liberty is written with liberty-parser (reads and writes the kit's Liberty; GPL-3.0) and
  accepted only when OpenSTA's `read_liberty` prints no warning.
- The macro transient runs with `trtol=1 chgtol=1e-18` (`alkeep/macro.py`, STEP_CONTROL): with
  ngspice's default charge tolerance (1e-14 C, more than an rdff latch node holds) microsecond
  steps let the flops' latches flip between time points, and the states after wake were noise.
- Headers collapse VPWR actively: an nfet_01v8 (W 0.51, L 0.5) from VPWR to VGND on SLEEP, so
  header and discharge form an inverter from SLEEP to VPWR. Without it VPWR fell only through the
  switched domain's own leakage (0.59 V after 2 ms asleep in the sleepable LFSR at tt 25 C, enough
  for retention-flop latches to hold through "sleep"). Sign-off transient: a 1 pF, 10 uA domain;
  VPWR below 10 % within cell.yaml's `collapse_s_per_farad` x 1 pF (100 ns; measured 20 ns at ss,
  the domain's own discharge takes 414 ns), back above 90 % within 20 ns / fingers of wake; the
  discharge's awake leakage (VPWR to VGND, SLEEP low) within `iawake_amp`.
- The Verilog model of every cell is run in Icarus Verilog to get the truth table the
  extracted netlist must reproduce; `buf` is a Verilog keyword, so the CMOS buffer is `cbuf`.

Generated output lives in `build/` (git-ignored); run-time copies of kit files in
`~/.cache/alkeep`.
