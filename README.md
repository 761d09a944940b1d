# Alkeep

A source-coupled-logic (SCL) standard-cell library for SKY130, and a sleepable 16-bit LFSR
macro built from it. On a fresh machine of the project's kind (Magic, Netgen, KLayout,
ngspice, Icarus Verilog and the sky130A kit in `$PDK_ROOT` already there):

```
make build     # creates .venv (Hdl21, sky130-hdl21, ...), builds every cell and signs it off
make test      # the test suite (CI runs exactly this, through .ci/run)
```

## Commands
- `alkeep cells build [CELL...] [--jobs N]`: Hdl21 netlists and our stick files written out as
  Magic `.mag`, GDS, CDL, LEF and Verilog under `build/cells/<name>/`, then sign-off of each
  cell; the whole-library run also writes `reports/signoff.md`.
- `alkeep cells check CELL...`: Magic DRC (`drc(full)`) and the kit's KLayout deck
  (`sky130A_mr.drc`, feol/beol/offgrid on) on the cell and its X mirror between tap cells,
  netgen LVS of the Magic extraction against the Hdl21 netlist, and a tt/ss ngspice run of
  the extraction with parasitic C against the cell's Verilog model. One verdict line per cell;
  exit status 1 if any fails.
- `alkeep cells list`; `alkeep cells picture` renders `docs/template.png` from built cells.
- The whole-library build also writes the committed views: `views/alkeep.lef` (every cell's
  Magic-written LEF), `views/alkeep_site.lef` (our SITE), `views/alkeep.v` (Verilog models) and
  the Liberty files `views/alkeep_tt_025C_1v80.lib`, `views/alkeep_ss_100C_1v60.lib`
  (`docs/liberty.md`). Tests regenerate them and compare.
- `python -m alkeep.block`: the routed block of every row cell (OpenROAD, our site and tap,
  met2 KAPWR/VBN rails), merged to GDS and signed off (both DRC engines, netgen LVS).
- `make corners` (`alkeep corners`, not in CI): row-cell truth tables at ff 27 C, tt -40/125 C,
  ss 125 C on the extracted netlists, and the kit LFSR16 baseline's sleep current at ff/tt/ss x
  -40/25/125 C; writes `reports/corners.md`.
- `python -m alkeep.kitlfsr`-level API (`alkeep/kitlfsr.py`): the same LFSR16 in
  sky130_fd_sc_hd through ORFS, Magic-extracted, with our ngspice leakage bench
  (`reports/kit-lfsr16.md`), the baseline for `alkeep sleep-leak`.
- SCL cells (`cells/scl_*`, `layout: pending`): Hdl21 schematics over load (dt, cm) x tail
  (t1/t2/t4), pre-layout benches in `alkeep/scl.py` (`scl.sim_report`), pass marks in
  `tests/test_5_scl.py`, findings in `reports/scl-prelayout.md` (the current-mirror load is the
  one to lay out first).
- Not yet built (open issues): `alkeep sim` (waits for SCL layouts: it must run on extracted netlists),
  `alkeep tile`, `alkeep sleep-leak`.

## Layout of the repository
The flow is a pipeline, one module a stage:

| stage | module |
|---|---|
| source: cell registry, stick parser, Hdl21 schematics | `alkeep/cells.py`, `alkeep/stick.py`, `alkeep/devices.py`, `cells/<name>/` |
| rules and template data | `rules/sky130_template.yaml` (every value with its kit rule ID), `alkeep/rules.py` |
| layout: stick -> Magic | `alkeep/layout.py`, `alkeep/placement.py` (rows, arrays) |
| schematic netlist | `alkeep/netlist.py` |
| sign-off | `alkeep/signoff/` (Magic DRC, KLayout DRC, netgen LVS), `alkeep/check.py` (the per-cell and library run) |
| extraction | `alkeep/extract.py` |
| characterization / simulation | `alkeep/spice.py` (trimmed model copy, ngspice runs), `alkeep/bench.py`, `alkeep/model.py` (Verilog model in Icarus) |
| views | `alkeep/views.py` (Verilog, CDL, LEF via Magic) |
| reports | `alkeep/report.py`, `reports/` |

A cell is one folder: `cells/<name>/cell.yaml` (ports, kind, function as Verilog
expressions, variants), `cells/<name>/<name>.stick` (layout source, `docs/stick-format.md`)
and `cells/<name>/schematic.py` (its Hdl21 schematic, the LVS reference, written from the
circuit and not from the layout). Variants (e.g. fill widths) are parameters in `cell.yaml`.
The template is described in `docs/template.md`.

Tests are numbered by level: `test_0` CLI, `test_1` rules, `test_2` stick parser and
converter, `test_4` sign-off tools, per-cell and library sign-off and damaged copies,
`test_5` simulation benches. Every check has a damaged input that must fail.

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
- Liberty is written with liberty-parser (reads and writes the kit's Liberty; GPL-3.0) and
  accepted only when OpenSTA's `read_liberty` prints no warning.
- The Verilog model of every cell is run in Icarus Verilog to get the truth table the
  extracted netlist must reproduce; `buf` is a Verilog keyword, so the CMOS buffer is `cbuf`.

Generated output lives in `build/` (git-ignored); run-time copies of kit files in
`~/.cache/alkeep`.
