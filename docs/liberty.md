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
- Every cell of kind logic, tie, decap, tap, fill, switch, isolation, retention. Area from the LEF `SIZE`.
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
- Isolation clamps (kind isolation: isolo, isosrc): `is_isolation_cell : true`; the enable pin
  named by cell.yaml `clamp: enable` (isolo SLEEP_B, clamping at 0; isosrc ISO, clamping at 1)
  carries `isolation_cell_enable_pin : true`, the data input `isolation_cell_data_pin : true`;
  function, arcs and leakage as a logic cell's. Their related power is the cell's supply, not
  their kind: isolo (`supply: kapwr`) relates its pins, internal power and `power_down_function`
  (`!KAPWR + VGND`) to KAPWR; isosrc, on the switched supply in a VPWR well (no `supply`: VPWR),
  relates them to VPWR (`!VPWR + VGND`), as the kit's source-side sky130_fd_sc_hd__lpflow_inputiso0p
  does. Leakage is the awake figure (every rail at VDD); the asleep current (VPWR collapsed) is in
  reports/library.md ('our asleep').
- Tie: `function : "1"` on HI, `"0"` on LO, leakage.
- Tap, fill, decap: `dont_use`, `dont_touch`, `is_tap_cell`/`is_filler_cell`/`is_decap_cell`,
  pg_pins only, leakage (the kit lists no taps or fills in its Liberty, and decaps with
  pg_pins only).

## Sequential cells (`alkeep/seqchar.py`)
- rdff (CMOS library): `retention_cell`, `retention_pin (save|restore, 0)` on SAVE/RESTORE;
  `ff (IQ, IQN) { clocked_on : CLK; next_state : D; }`; Q `function : IQ` with a `rising_edge`
  arc from CLK (6 x 6, clock transition x load, D at 80 ps); D carries `setup_rising` and
  `hold_rising` (`constraint_template`: clock transition x D transition, 3 x 3 at 30 ps,
  200 ps, 1.2 ns; Q loaded by 4 fF). D, CLK and Q relate to VPWR, SAVE/RESTORE to KAPWR.
  Leakage (`liberty.seq_leakage`): the settled static power of six clocked (D, CLK, Q) states,
  SAVE/RESTORE idle. A DC operating point of the cell alone can land on a latch's metastable point
  (tens of uW of contention), and a transient read soon after an edge is not static: floating
  nodes of off stacks settle through leakage for tens of us (D = CLK = Q = 0 at tt: 3.9 nW 15-20 ns
  after CLK falls, 0.55 nW at 150-200 ns, 0.245 nW at 9-10 us, 0.2435 nW settled). So one
  transient walks D and CLK through the states (`seq_states`, 20 ns each) and takes Q's and every
  internal node's voltage at the end of each; then one DC operating point per state
  (`seq_operating_points`, gmin 1e-15, abstol 1e-15) with those voltages as `.nodeset`s settles
  in that state: the limit of an infinite hold. Refused (error, nothing written) when Q is not at
  the state in the transient or the operating point, or when a node the transient left within
  10 % of VDD of a rail moves by more than 25 % of VDD (a latch flipped, ~VDD, or a landing on the
  metastable point, ~VDD/2; rdff's largest move is 13 %: a floating stack node the falling clock
  lifted to 1.91 V settles at 1.68 V). The shadow latch keeps the state the first operating point
  gives it (the other shadow state moves a state's power by at most 0.05 % at tt, 0.22 % at ss).
  Measured, rdff (nW; the "old" column is the earlier 20 ns transient's last 5 ns):

  | state D CLK Q | tt old | tt settled | ss old | ss settled |
  |---|---|---|---|---|
  | 0 1 0 | 0.708 | 0.708 | 4.837 | 4.837 |
  | 0 0 0 | 3.915 | 0.243 | 5.303 | 1.835 |
  | 1 0 0 | 0.704 | 0.704 | 4.838 | 4.838 |
  | 1 1 1 | 0.626 | 0.477 | 3.368 | 3.423 |
  | 1 0 1 | 0.613 | 0.474 | 3.315 | 3.229 |
  | 0 0 1 | 0.600 | 0.478 | 3.325 | 3.435 |
  | cell_leakage_power | 1.194 | 0.514 | 4.164 | 3.599 |

  A long hold of each state (`liberty.seq_state_leakage`: gear, steps growing to 1/200 of the
  hold) gives the same within 1.1 % after 10 us, 0.07 % after 100 us and 0.03 % after 200 us;
  its cost (1-3 s a state) is why the writer takes the operating point (~0.3 s for all states).
- SCL libraries: scl_latch_cm_t1 (`latch (IQ, IQN) { enable : CLK; data_in : D; }`, CLK -> Q
  `rising_edge` (the opening), D -> Q `combinational` while CLK = 1, `setup_falling` /
  `hold_falling` on D) and scl_dff_cm_t1 (`ff`, `rising_edge`, `setup_rising` / `hold_rising`),
  thresholds at the library's SCL levels, complements (D_N, CLK_N, Q_N) without arcs. Constraint
  tables 2 x 2 (library slews 2 and 4: 0.8 and 15 x VSW x 1 fF / ISS). In the libraries of
  `SCL_SEQ_LIBS` only: tt 1 nA, ss 10 nA, ss 100 nA; tt 10 nA and tt 100 nA keep their
  combinational contents and say "Not in this file: sequential SCL cells" (CPU time: with the
  latch and flop a library took ~45 min on this loaded machine, one core each). Not
  characterized anywhere: the t2/t4 latches and flops (`SCL_SEQ_TAILS`).
- Clock-to-Q: one transient per point: CLK pulses with D low (Q low), D rises while CLK is
  low, CLK rises (Q rises), ..., CLK rises (Q falls); delay CLK 50 % -> Q 50 % (SCL: the
  library threshold), energy drawn in the window (SCL: beyond the static current).
- Setup/hold pass criterion: Q ends at the captured value and the clock-to-Q delay (latch
  setup: D-to-Q) is at most 1.1 x the relaxed one; latch hold: Q moves less than 10 % of the
  swing after the closing edge. Offsets between 50 % (threshold) crossings of D and the
  capturing edge. Search: -B fails and +B passes (else an error), then regula falsi / secant /
  bisection, one offset per search a round, until the bracket is 2B / 256 or the passing end
  within 1 % of the limit; the passing end is written. One instance per transient (36 instances
  in one transient took 20 x the time of one, each). Cost: rdff ~2 min a corner on 3 cores.

## SCL libraries of the dt (DTPMOS-load) cells: not generated yet
`liberty.scl_libraries(load="dt")` / `write_scl_liberty(..., load="dt")` write
`views/alkeep_scl_dt_<corner>_<ISS>.lib` with levels and thresholds from the dt t1 chain
(replica bias on scl_buf_dt_t1); `SCL_LOADS_WRITTEN` is `("cm",)` until they are generated
(~11 min of CPU per library on 2 cores; not done in this round). Operating points measured
(replica, extracted netlists):

| corner | ISS | VBN (V) | hi (V) | lo (V) | VSW (mV) | dt library |
|---|---|---|---|---|---|---|
| tt 25 C 1.8 V | 1 nA | 0.3735 | 1.7794 | 1.5822 | 197 | possible |
| tt | 10 nA | 0.4684 | 1.7878 | 1.4699 | 318 | possible |
| tt | 100 nA | 0.5730 | 1.7920 | 1.3548 | 437 | possible |
| ss 100 C 1.6 V | 1 nA | 0.3016 | 1.5765 | 1.4950 | 82 | skipped (`SCL_DT_SKIPPED`): VSW below 4 n UT (~0.17 V), as cm's 84 mV; no common thresholds for t1..t4 |
| ss | 10 nA | 0.4207 | 1.5802 | 1.3748 | 206 | possible |
| ss | 100 nA | 0.5485 | 1.5864 | 1.2410 | 345 | possible |

Unlike cm (hi = VDD within 0.1 mV), the dt chain's hi sits 8-23 mV below VDD.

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
  power = sum of V x I delivered by VPWR, KAPWR, VPB, VBN: the settled static power (flops: from
  the states a clocked transient reaches, above). Values under 1 fW are solver noise and are
  written as 0.
- Speed: every arc of every cell is one instance of one netlist; all points run in one
  `.control` block (alter ramps and loads, tran, meas, destroy all), so one model load per
  ngspice session. `chgtol=1e-20 reltol=1e-5` and 20 ps largest step: within 0.3 % (timing)
  and 0.7 % (energy) of a 0.1 ps fixed-step run in 1/20 of its time (the default chgtol,
  1e-14 C, is above any charge in a cell and lets 20 ps steps cut transitions by 25 %).

## Checks (`tests/test_6_liberty.py`, `tests/test_6_liberty_scl.py`)
1. Regeneration equals the committed CMOS views: same structure, numbers within
   |x - y| <= 1e-3 max(|x|, |y|) + 1e-6 (file units ns, pF, nW, pJ). ngspice is
   deterministic on one machine; the tolerance only absorbs floating-point noise.
   The SCL libraries are not regenerated whole in CI, one row of each (check 6; "SCL regeneration" below).
2. OpenSTA `read_liberty` of each view (CMOS and SCL) prints no line with "Warning" or "Error"
   and exits normally.
3. Independent re-simulation of every entry kind (`alkeep/libcheck.py`): decks of their own,
   separate from the characterizer's sweep, at one point off the grid (load: the geometric
   middle of the third and fourth, 6.3 fF CMOS; input transition: the third, 80 ps CMOS; at
   the middle of both transitions the bilinear interpolation alone was off by up to 5 % (inv)
   and 9 % (SCL t4 cell_fall), most of a 10 % gate; a delay is close to linear in the load).
   - CMOS (tt, ss): every arc of every combinational cell (inv, cbuf, cbuf_ao, isolo, isosrc),
     every side state, in one transient: `cell_rise`, `cell_fall`, `rise_transition`,
     `fall_transition` (worst side state, as written), `rise_power` / `fall_power` (the edge of
     the output, mean over side states); every input pin's `rise_capacitance`,
     `fall_capacitance`, `capacitance` (a header's SLEEP ramped alone); every `leakage_power`
     matched by its `when` (a value under another `when`, a `when` the cell does not have, and a
     missing one fail) and `cell_leakage_power` of every cell (tie, tap, fill, decap, headers
     asleep with VPWR collapsed): one DC operating point per state in a second session. rdff's
      leakage: check 5; its clock-to-Q and setup: check 4.
   - SCL (every committed library): one deck per library with its own replica-bias servo (VBN
     and the levels, not the file's voltage_map) and the file's thresholds; the first arc of
     every combinational cell (every side state) with the same entries and its pins'
     capacitances (the complement pin carries the same values), and `cell_leakage_power` of
     every cell (latch and flop included; true inputs low) in a second session.
   Tolerances, one place (`libcheck.TOLERANCES`, `SCL_TOLERANCES`): 10 % on every kind (the
   client's gate on delays) plus an absolute floor: internal power 2e-5 pJ (CMOS) and 1e-4 pJ
   (SCL: internal energy is the charge beyond the static current, under 2 % of what the window
   draws, and the tables carry its noise: neighbouring entries along the load axis jump by up
   to 7e-5 pJ), leakage 1e-6 nW (the writer's 1 fW floor). Agreement today (tt and ss, all
   five SCL libraries): delays within 1.7 % (CMOS) and 3.2 % (SCL), transitions 1.4 % and
   3.8 %, capacitances 0.18 % and 0.41 %, leakage 0.13 % and 0.91 %, CMOS internal power
   3.1 %; SCL internal power within the floor (relative deviations up to 90 % on entries of
   5e-5 pJ). So a factor of 2, a swapped rise/fall, a leakage under the wrong `when` and min
   for max over side states (where they differ by more than 10 %) fail; SCL internal power
   entries under ~1.1e-4 pJ (all of them at 1 nA) are checked only to the floor.
   Simulate once, compare many: `cmos_sims` / `scl_sims` return what the
   benches measured and `libcheck.problems(file, sims)` compares any file with them.
4. rdff: one clock-to-Q value (Q rise, off-grid clock transition and load) and one setup value
   (D rise, off-grid clock transition, the first D transition) re-simulated by
   `liberty.seq_independent` (own waveforms, one ngspice session per transient, plain bisection
   of +-2W around the table value) within 10 % of the tables, per corner (today: clock-to-Q
   0.1 %, setup 1.2 % tt, 4.5 % ss); `liberty.seq_compare` compares a file with one run's
   values. `tests/test_6_liberty_scl.py` does the same for scl_latch_cm_t1 and scl_dff_cm_t1
   in every library that has them (tt 1 nA, ss 10 nA, ss 100 nA).

5. rdff's leakage: each state's `leakage_power` and `cell_leakage_power` within 1 %
   (`liberty.SEQ_LEAK_TOLERANCE`) of an independent settled measurement per corner
   (`liberty.rdff_settled_leakage`, `leakage_problems`): a deck of its own per state
   (`seq_state_leakage`: from CLK low with D at Q's value, CLK rises, D and CLK move to the state,
   then a 200 us hold, gear, steps growing to 1 us), the mean power over 180-200 us after the last
   edge, refused unless it is within 0.5 % of the 80-100 us mean and Q is at the state. ~5 s of
   CPU a corner (one session a state; six states in one session took 3 x longer).

6. SCL regeneration, one row (`libcheck.scl_row_regeneration`, `tests/test_6_liberty_scl.py`):
   row 2 (the check's input transition, every load) of every arc table of every combinational
   cell and the latch's D -> Q, and every cell's `cell_leakage_power`, regenerated by the
   writer's own deck (`scl_sweep_deck` with every probe of the library, one session per row as
   `write_scl_liberty` runs it, so a row equals a full regeneration's), equal the committed
   library within the regeneration tolerance of check 1. Not covered by it: the other rows, pin
   capacitances (means over the whole sweep), the latch's and flop's clock-to-Q and setup/hold.

Damaged inputs that must fail: one table changed by 0.5 % (check 1); a stray `(` and a missing
`{` (check 2); for check 3: `tests/fixtures/c-4-transitions-swapped` (a writer that swapped every
arc's rise and fall transition tables; fails on every combinational cell's transitions) and
`tests/fixtures/c-3-scl-lib-halved` (scl_mux2_cm_t1's first cell_rise halved; fails naming it),
a `cell_rise` halved, inv's rise/fall transitions, internal power edges and delays swapped, its
two leakage values swapped between their `when`s, a `when` renamed; for every gate (a delay, a
transition, a CMOS internal power, a capacitance, a leakage, cell_leakage_power, SCL delay,
transition, capacitance and leakage; rdff's clock-to-Q and setup) a copy scaled 1.12 and 0.88
fails and 1.08 and 0.92 passes (each test first asserts today's agreement within 1.5 %: the four scalings test the gate alone only while the agreement is within 1.79 %); rdff's
setup and clock-to-Q halved, the SCL latch's setup and flop's clock-to-Q halved (check 4).

Also for check 5: rdff's D = CLK = Q = 0 leakage at its old 20 ns value (3.91 nW) and two of its
states' values under each other's `when`; the writer's operating point started from another
state's voltages (Q check) or with Q's start alone moved (lands near the metastable point:
moved-node check); a 1 us hold (not settled) and a state that RESTORE held high does not hold
(the hold's checks).

## SCL regeneration: cost, and why CI regenerates one row
Measured on this machine shared with other builds (load 25-35 on 8 cores; an idle machine is
faster by perhaps 2x), `write_scl_liberty` with one job: tt 1 nA (12 combinational cells, latch,
flop) 1663 s of CPU: combinational sweep 1273 s, latch and flop 388 s, bias and leakage 1 s; the
result equals the committed library (0 differences); tt 10 nA (12 combinational cells) 1146 s,
all of it the sweep, equal too. Of the sweep, row 0 (the fastest input
transition, 0.2 units) took about 800 s and rows 1-4 ~60-115 s each (tt 10 nA: rows 2, 3, 4 alone
75, 61, 88 s). The five libraries in all (ss 1 nA is not written): ~5 x 1150-1270 + 3 x 390 s, about 2 CPU-hours, an
hour on 2 cores: CI (~45 min on 2 cores, limit 60) cannot regenerate them. One row of each, in CI:
~440 s of CPU (255 s on 2 cores).

Where the time goes: the sweep's largest time step is min(ramp / 10, tau / 16) over the whole
half period (ramp + 15 tau): at the fastest input transition the ramp bound holds for the whole
settle window, ~4,200 time points at 0.5 fF and ~27,000 at 25 fF (tt 1 nA). With tau / 16 alone
point (0, 0) of tt 1 nA ran in 14 s instead of 66 s, but its delays and transitions moved by up
to 0.6 % (beyond the 1e-3 regeneration tolerance): a faster writer needs regenerated views and a
check against a fine-step run first (not done).

