# Liberty views

`alkeep/liberty.py` characterizes the built cells (`build/cells/<name>/<name>.pex.spice`,
Magic extraction with parasitic C) in ngspice and writes NLDM Liberty files. The committed
views are

| file | models | temperature | VDD |
|---|---|---|---|
| `views/alkeep_tt_025C_1v80.lib` | tt | 25 C | 1.80 V |
| `views/alkeep_ss_100C_1v60.lib` | ss | 100 C | 1.60 V (VDD - 11 %, hot: the slow corner) |

Models: the kit's combined (continuous) library, through the trimmed copy of `alkeep.spice`.
Regenerate with `write_views()` (or `write_liberty(cells, corner, out_path)`); about 1-2 s a
corner for the present library on one core.

## Contents
- Every cell of kind logic, tie, decap, tap, fill. Area from the LEF `SIZE`.
- pg_pins on every cell: VPWR `primary_power`, VGND `primary_ground`, KAPWR `backup_power`
  (the always-on met2 rail through every cell; switched-domain cells leave it unused), VBN
  `deeppwell` with `physical_connection : routing_pin`, VPB `nwell`, VNB `pwell`. Liberty has
  no pg_type for a gate bias: OpenSTA 3.1 reads the four well types as "bias" pins (checked:
  `internal_power`/`internal_ground` would make VBN a supply, `bias` is an error) and no Alkeep
  cell has a deep p-well, so VBN cannot be mistaken for VNB. `voltage_map (VBN, 0)` until the
  SCL cells fix the tail bias. VPWR/KAPWR relate to bias pin VPB, VGND to VNB.
- Logic cells: function from `cell.yaml` (Verilog to Liberty: `~` -> `!`, `1'b1` -> `1`),
  checked against the Verilog model's truth table; arcs from that truth table (an input/output
  pair that some side state switches; unateness from the states); `cell_rise`, `cell_fall`,
  `rise_transition`, `fall_transition` (worst side state), `internal_power` rise/fall (mean
  over side states), input `capacitance`/`rise_capacitance`/`fall_capacitance`,
  `leakage_power` per input state and `cell_leakage_power` (their mean).
- Tie: `function : "1"` on HI, `"0"` on LO, leakage.
- Tap, fill, decap: `dont_use`, `dont_touch`, `is_tap_cell`/`is_filler_cell`/`is_decap_cell`,
  pg_pins only, leakage (the kit lists no taps or fills in its Liberty, and decaps with
  pg_pins only).

## Tables: 6 x 6, input transition x output load
- Input transition (20-80 %): 0.01, 0.03, 0.08, 0.2, 0.5, 1.2 ns. The fastest output edge of
  the library is ~9 ps (inv fall, light load, tt); the slowest ~0.75 ns (inv rise at ss,
  60 fF). A path of our cells therefore stays inside the tables.
- Output load: 0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06 pF. An inv or cbuf input is
  ~2.7 fF; 60 fF is fanout 8 plus ~250 um of met1/met2 routing (~0.15 fF/um), beyond what an
  inv-strength cell should drive; `max_capacitance` is the last index.
- Thresholds: delay 50 %-50 %, transition 20 %-80 %; the input is a linear ramp of slew/0.6
  rail to rail.

## Measurements
- One transient per (slew, load) point: the input rises, settles, falls, settles. Each half
  period is the ramp + 0.5 ns + 50 ns/pF x load; the output must end within 1 % of VDD of its
  rail, or characterization stops with an error.
- Internal energy (pJ): VDD x charge from VPWR over the half period, minus C_load x VDD^2 for
  an output rise. With 1/2 C V^2 per toggle counted as switching power this adds up to the
  energy drawn per cycle. The fall value of the inverter is slightly negative (~-1.9 fJ at tt):
  the gate-to-source charge of the pfet returns to VPWR when the input rises; the sum over a
  cycle is positive.
- Pin capacitance: mean over the sweep of |charge into the input| / VDD per edge (Miller
  charge included).
- Leakage: one DC operating point of one instance per cell and input state (gmin 1e-15),
  power = sum of V x I delivered by VPWR, KAPWR, VPB, VBN. Values under 1 fW are solver noise
  and are written as 0.
- Speed: every arc of every cell is one instance of one netlist; all points run in one
  `.control` block (alter ramps and loads, tran, meas, destroy all), so one model load per
  ngspice session. `chgtol=1e-20 reltol=1e-5` and 20 ps largest step: within 0.3 % (timing)
  and 0.7 % (energy) of a 0.1 ps fixed-step run in 1/20 of its time (the default chgtol,
  1e-14 C, is above any charge in a cell and lets 20 ps steps cut transitions by 25 %).

## Checks (`tests/test_6_liberty.py`)
1. Regeneration equals the committed views: same structure, numbers within
   |x - y| <= 1e-3 max(|x|, |y|) + 1e-6 (file units ns, pF, nW, pJ). ngspice is
   deterministic on one machine; the tolerance only absorbs floating-point noise.
2. OpenSTA `read_liberty` of each view prints no line with "Warning" or "Error" and exits
   normally.
3. The first arc of each logic cell, re-simulated by `bench.truth_table_bench` (a separate
   deck: one slew, 126 ps, one load, 6.3 fF, off the grid), is within 10 % of the table
   interpolated bilinearly (measured: 1-5 %).

Damaged copies that must fail: one `cell_rise` table halved (check 3), a stray `(` and a
missing `{` (check 2), one table changed by 0.5 % (check 1).
