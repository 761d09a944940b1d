# Numeric gates

Every pass/fail decision on a measured number is one named function or constant in `alkeep/`,
and the flow and the tests call that function; no test re-implements a gate. For each limit a
test feeds the function a value just past it (must fail) and one just inside (must pass), on each
side the limit has, with the limit as the project states it written in the test (README,
cell.yaml comments, docs): a limit loosened in the code or in cell.yaml, or a comparison turned
round, fails a test. The values are synthetic (no simulation): the gates' inputs from real
benches are exercised by the tests of each bench.

Upper bounds use `bench.exceeds` (above fails, equal passes, a missing or NaN value fails) and
lower bounds `bench.falls_short`.

| gate | limit | where | each side pinned by |
|---|---|---|---|
| committed Liberty = regeneration | \|x - y\| <= 1e-3 max(\|x\|, \|y\|) + 1e-6 (file units) | `liberty.numbers_agree` (RTOL, ATOL), `liberty.compare` | test_6_liberty: `test_regeneration_compare_relative_limit` (+-0.2 % fail, +-0.05 % pass, positive and negative values, both orders), `test_committed_view_compare_each_side` (the committed tt view with one table scaled the same), `test_regeneration_compare_absolute_limit` (0 against +-1.2e-6 fail, +-0.8e-6 pass) |
| setup/hold trial | delay <= 1.1 x relaxed; latch hold: excursion < 10 % of the swing; Q on the captured side | `seqchar.pass_limit`, `margin`, `trial_passes` (SLOWDOWN, HOLD_GLITCH) | test_6_liberty: `test_setup_hold_criterion_each_side` (1.11 / 1.09; 0.11 / 0.09) |
| characterization settled | CMOS: within 1 % of VDD of the rail; SCL: < 1 % of VSW over the last 2 tau | `liberty.settled` (SETTLED, SCL_SETTLED) | test_6_liberty: `test_settling_guard_each_side` (+-1.05 % / +-0.95 %) |
| trimmed models = kit library | relative 1e-3 per probe value | `spice.same_models` (MODEL_RTOL) | test_5_spice: `test_model_comparison_limit_each_side` (+-0.2 % / +-0.05 %, each probe) |
| LEF SIZE = layout boundary | 1e-6 um, x and y | `lefcheck.size_matches` (SIZE_TOL) | test_6_views: `test_lef_size_against_boundary_each_side` (+-2e-6 / +-0.5e-6, one grid step) |
| LEF pin rect on its net's paint | no area off the paint | `lefcheck.check_lef_pins` | test_7_block: `test_lef_pin_one_grid_step_off_its_paint` (grown 5 nm: fail; shrunk 5 nm: pass) |
| SCL swing | VSW > 4 n UT (UT = kT/q) | `scl.swing_ok`, `vsw_min` (also c2s's output) | test_5_scl: `test_swing_mark_each_side` (0.98 / 1.02 x, 27 C and 100 C) |
| SCL delay | tp ISS / (VSW C) in 0.45 .. 1.525 | `scl.in_delay_band` (DELAY_BAND) | test_5_scl: `test_delay_band_each_side` (0.44, 0.46, 1.51, 1.53) |
| SCL PDP | PDP / (ln2 VDD VSW C) in (0.6, 2.5) | `scl.pdp_ok` (PDP_RATIO) | test_5_scl: `test_pdp_ratio_each_side` |
| SCL power is tail current | VDD x I_tail within 1 % | `scl.power_is_tail_current` (POWER_RTOL) | test_5_scl: `test_power_is_tail_current_each_side` (+-1.2 % / +-0.8 %) |
| SCL mean tail current | ISS within 5 % | `scl.tail_current_ok` (TAIL_RTOL) | test_5_scl: `test_tail_current_each_side` |
| SCL truth-table level | +-0.5 x the reference swing, X between | `scl.diff_logic` (TRUTH_THRESHOLD) | test_5_scl: `test_truth_threshold_each_side` |
| scl_bias accuracy | tail unit = IREF within 10 %, either sign | `scl.bias_ok` (BIAS_ACCURACY) | test_4_limits: `test_bias_accuracy_each_side` |
| dt output-level symmetry | 5 % either way | `scl.levels_symmetric` (LEVEL_SYMMETRY) | test_4_scl_buf: `test_level_symmetry_limit_each_side` |
| header R_on, I_off, awake leakage, collapse, recover | 6 kohm / finger, 100 pA x fingers, 10 pA, 100 ns (1 pF; never looser than 1.2 x the domain's own discharge), 20 ns / fingers | `check.switch_limits` (cell.yaml `spec`), `bench.limit_failures` | test_4_limits: `test_header_bounds_each_side` (header_2, header_4; 1.05 / 0.95 x), `test_header_collapse_bound_is_the_active_discharge` |
| decap capacitance | >= 2 fF | `check.DECAP_MIN_CAP`, `bench.falls_short` | test_4_limits: `test_decap_capacitance_limit_each_side` |
| static current from VDD (VPWR + KAPWR + VPB) | decap 1 nA, tap/fill 1 pA | `check.DECAP_MAX_LEAK`, `NO_DEVICE_MAX_LEAK`, `bench.leakage_failures` | test_4_limits: `test_leakage_limit_each_side` (on each rail alone and spread) |
| clamp's KAPWR current, data input floating | 1 nA | `bench.CLAMP_MAX_KAPWR` | test_4_limits: `test_clamp_kapwr_current_limit_each_side` |
| always-on current asleep | 1 pA (isolo, cbuf_ao, isosrc; cell.yaml) | `bench.asleep_failures`, `asleep_total` | test_4_limits: `test_always_on_asleep_limit_each_side`, `test_asleep_total_counts_the_well_only_on_kapwr` |
| rdff KAPWR current asleep | 100 pA, either sign (cell.yaml) | `retention.sleep_current_failures` | test_4_limits: `test_rdff_asleep_kapwr_limit_each_side` |
| retention bench: VPWR asleep, clock-to-Q | \|VPWR\| <= 10 mV; 0 < t < 5 ns | `retention.vpwr_collapsed`, `clk_to_q_ok` | test_4_limits: `test_retention_*_each_side` |
| CMOS logic level (truth tables, tie, clamp, retention) | 0 <= 0.2 VDD, 1 >= 0.8 VDD, X between | `bench._level` (LOW, HIGH) | test_4_limits: `test_logic_thresholds_each_side` |
| truth-table output edge | within its step (step - slew / 2), after the input | `bench.delay_in_step` | test_4_limits: `test_truth_table_delay_within_its_step_each_side` |
| s2c output | >= 0.9 VDD / <= 0.1 VDD | `converter.full_rail` | test_4_limits: `test_s2c_full_rail_each_side` |
| cell, block, tile verdicts | DRC markers 0 (Magic, KLayout; -1 = not run), route violations 0, LVS match | `check.CellReport.passed`, `block.BlockReport.passed`, `tile.TileReport.passed` | `test_cell_verdict_counts_each_side` (test_4_limits), `test_block_verdict_counts_each_side` (test_7_block), `test_tile_verdict_counts_each_side` (test_8_tile) |
| macro output sample | 1 > 0.8 VDD, 0 < 0.2 VDD | `macro.sample_bit` | test_9_macro: `test_output_sample_thresholds_each_side` |
| macro asleep | latches 0.9 VDD apart; VPWR < 0.5 VDD; 0 < I(KAPWR) (<= 100 pA for lfsr4); headers <= KAPWR | `macro.latch_held`, `macro.asleep_failures` (also `alkeep sleep-leak`'s verdict) | test_9_macro: `test_asleep_gate_each_side`, `test_latch_held_threshold_each_side` |
| kit benches' logic levels | 0 < 0.1 VDD, 1 > 0.9 VDD, else an error | `kitcells._level`, `kitlfsr._read_q` | `test_bench_logic_levels_each_side` (test_5_kitcells), `test_state_read_levels_each_side` (test_8_kit_lfsr) |

Not gates of this kind, or not pinned here: the independent Liberty re-simulation (10 %, its own
tests), the kit-copy XOR, seq_leakage's state check in liberty.py, the SCL replica operating
point's 1e-3 check (a characterization guard), the setup/hold search's stopping rule (NEAR,
RESOLUTION: its precision, covered by the rdff regeneration compare), the kit-cell benches'
timing windows, and the measurement sanity bands written in tests (e.g. the slope factor within
1.40..1.60, the kit cells' "sane ranges").
