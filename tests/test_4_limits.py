"""Level 4: the numeric gates of the sign-off benches, each side of each limit. A measured value
just past a limit (5 % for currents, times and resistances; 0.01 VDD for logic levels) must fail
and one just inside must pass, fed through the very function sign-off uses (bench.exceeds /
falls_short / limit_failures / leakage_failures / asleep_failures, check.switch_limits,
retention.sleep_current_failures, scl.bias_ok, converter.full_rail, scl.swing_ok) with the limits
sign-off takes (cell.yaml `spec`, check.py and bench.py constants). The limits are written here as
the project states them (README, cell.yaml comments, docs): a limit loosened in code, or a
comparison turned round, fails a case below. No simulation: synthetic measured values."""
import math

import pytest

from alkeep import bench, cells, check, converter, retention, scl

PAST, INSIDE = 1.05, 0.95
VDD = 1.8


def _sides(limit):
    """(value, passes) just past and just inside an upper limit."""
    return [(PAST * limit, False), (INSIDE * limit, True)]


# ---------------------------------------------------------------- the comparisons

def test_upper_and_lower_bound_comparisons():
    assert bench.exceeds(1.05, 1.0) and not bench.exceeds(0.95, 1.0) and not bench.exceeds(1.0, 1.0)
    assert bench.exceeds(None, 1.0) and bench.exceeds(math.nan, 1.0)     # nothing measured fails
    assert not bench.exceeds(1e9, None)                                   # no limit given
    assert bench.falls_short(0.95, 1.0) and not bench.falls_short(1.05, 1.0) and not bench.falls_short(1.0, 1.0)
    assert bench.falls_short(None, 1.0) and bench.falls_short(math.nan, 1.0)
    assert not bench.falls_short(-1e9, None)


# ---------------------------------------------------------------- power headers

# README "Choices" and cells/header/cell.yaml: 6 kohm per finger, 100 pA off-current per finger,
# 10 pA awake leakage, VPWR below 10 % within 100 ns (1 pF domain), back above 90 % within
# 20 ns / fingers.
HEADER_STATED = {
    "header_2": {"R_on": 3000.0, "I_off": 200e-12, "awake": 10e-12, "collapse": 100e-9, "recover": 10e-9},
    "header_4": {"R_on": 1500.0, "I_off": 400e-12, "awake": 10e-12, "collapse": 100e-9, "recover": 5e-9},
}


@pytest.mark.parametrize("name", sorted(HEADER_STATED))
@pytest.mark.parametrize("what", ["R_on", "I_off", "awake", "collapse", "recover"])
def test_header_bounds_each_side(name, what):
    limits = check.switch_limits(cells.find(name))
    assert set(limits) == set(HEADER_STATED[name])
    for value, passes in _sides(HEADER_STATED[name][what]):
        failures = bench.limit_failures([(what, value, limits[what], "")])
        assert (failures == []) is passes, (name, what, value, limits[what], failures)


def test_header_collapse_bound_is_the_active_discharge():
    # the bound is collapse_s_per_farad x C (100 ns), not the 1.2 x 414 ns of a domain left to
    # its own RC: a 1 pF domain at 10 uA discharging alone (2.3 RC) must fail it
    cell = cells.find("header_2")
    own = 2.302585 * (VDD / cell.spec["domain_current_a"]) * cell.spec["domain_cap_f"]
    assert bench.limit_failures([("collapse", own, check.switch_limits(cell)["collapse"], "s")])


# ---------------------------------------------------------------- static current limits

def _row(total, split=(1.0, 0.0, 0.0)):
    """A leakage row whose current from VDD, total, is spread over VPWR, KAPWR, VPB by `split`."""
    return {"inputs": {}, "VPWR": split[0] * total, "KAPWR": split[1] * total, "VPB": split[2] * total,
            "VGND": total}


@pytest.mark.parametrize("limit, stated", [("NO_DEVICE_MAX_LEAK", 1e-12), ("DECAP_MAX_LEAK", 1e-9)])
@pytest.mark.parametrize("split", [(1, 0, 0), (0, 1, 0), (0, 0, 1), (0.4, 0.3, 0.3)])
def test_leakage_limit_each_side(limit, stated, split):
    """tap/fill: 1 pA between supplies that stay apart; decap: 1 nA (check.py); every rail counts."""
    for value, passes in _sides(stated):
        failures = bench.leakage_failures([_row(0.1 * stated), _row(value, split)], getattr(check, limit))
        assert (failures == []) is passes, (limit, split, value, failures)


def test_decap_capacitance_limit_each_side():
    """A decap holds at least 2 fF (check.py)."""
    assert bench.falls_short(0.95 * 2e-15, check.DECAP_MIN_CAP)
    assert not bench.falls_short(1.05 * 2e-15, check.DECAP_MIN_CAP)


def test_clamp_kapwr_current_limit_each_side():
    """An isolation clamp with its data input floating draws at most 1 nA from KAPWR."""
    assert bench.exceeds(PAST * 1e-9, bench.CLAMP_MAX_KAPWR)
    assert not bench.exceeds(INSIDE * 1e-9, bench.CLAMP_MAX_KAPWR)


@pytest.mark.parametrize("name", ["isolo", "cbuf_ao", "isosrc"])
def test_always_on_asleep_limit_each_side(name):
    """cell.yaml: 1 pA from KAPWR (plus the KAPWR-tied well) asleep, at 25 C."""
    cell = cells.find(name)
    on_kapwr = cell.well != "vpwr"
    assert cell.spec["asleep_temp_c"] == 25
    for value, passes in _sides(1e-12):
        rows = [{"inputs": {"A": 0}, "total": 0.1e-12}, {"inputs": {"A": 1}, "total": value}]
        failures = bench.asleep_failures(rows, cell.spec["ikapwr_asleep_max_amp"], on_kapwr)
        assert (failures == []) is passes, (name, value, failures)


def test_asleep_total_counts_the_well_only_on_kapwr():
    assert bench.asleep_total(0.6, 0.5, True) == pytest.approx(1.1)
    assert bench.asleep_total(0.6, 0.5, False) == pytest.approx(0.6)


@pytest.mark.parametrize("sign", [1, -1])
def test_rdff_asleep_kapwr_limit_each_side(sign):
    """cells/rdff/cell.yaml: 100 pA out of KAPWR asleep, per saved value, either sign."""
    limit = cells.find("rdff").spec["ikapwr_sleep_max_amp"]
    for value, passes in _sides(100e-12):
        failures = retention.sleep_current_failures({0: 1e-12, 1: sign * value}, limit)
        assert (failures == []) is passes, (sign, value, failures)


# ---------------------------------------------------------------- logic levels

@pytest.mark.parametrize("fraction, level", [(0.19, 0), (0.21, None), (0.79, None), (0.81, 1)])
def test_logic_thresholds_each_side(fraction, level):
    """A CMOS output (truth tables, tie cells, clamps, retention) is 0 at or below 0.2 VDD, 1 at or
    above 0.8 VDD, X between."""
    assert bench._level(fraction * VDD, VDD) == level


@pytest.mark.parametrize("want, volts, ok", [(1, 0.89 * VDD, False), (1, 0.91 * VDD, True),
                                             (0, 0.11 * VDD, False), (0, 0.09 * VDD, True)])
def test_s2c_full_rail_each_side(want, volts, ok):
    """s2c's output: at least 0.9 VDD for a 1, at most 0.1 VDD for a 0 (converter.py)."""
    assert converter.full_rail(volts, want) is ok


# ---------------------------------------------------------------- SCL bias accuracy

@pytest.mark.parametrize("err, ok", [(0.105, False), (-0.105, False), (0.095, True), (-0.095, True)])
def test_bias_accuracy_each_side(err, ok):
    """scl_bias: a tail unit carries IREF within 10 % at 1-100 nA (check._simulate_bias)."""
    assert scl.bias_ok(err) is ok


# ---------------------------------------------------------------- retention bench

@pytest.mark.parametrize("volts, ok", [(0.0105, False), (-0.0105, False), (0.0095, True), (-0.0095, True)])
def test_retention_vpwr_collapsed_each_side(volts, ok):
    """The retention bench's sleep counts only with VPWR within 10 mV of 0 V."""
    assert retention.vpwr_collapsed(volts) is ok


@pytest.mark.parametrize("seconds, ok", [(5.25e-9, False), (4.75e-9, True), (0.0, False), (-1e-12, False),
                                         (None, False)])
def test_retention_clock_to_q_window_each_side(seconds, ok):
    """Q must follow a clock edge within half the 10 ns period."""
    assert retention.clk_to_q_ok(seconds) is ok


# ---------------------------------------------------------------- sign-off counts

@pytest.mark.parametrize("field, value", [("magic_drc", 1), ("magic_drc", -1), ("klayout_drc", 1),
                                          ("klayout_drc", -1), ("lvs", "not run"), ("sim", {"tt": "pass"})])
def test_cell_verdict_counts_each_side(field, value):
    """A cell passes with no DRC marker of either engine (-1: not run), LVS matched and both
    corners simulated and passing; one marker or a missing check fails it."""
    good = dict(magic_drc=0, klayout_drc=0, lvs="match", sim={"tt": "pass", "ss": "pass"})
    assert check.CellReport("x", **good).passed
    assert not check.CellReport("x", **{**good, field: value}).passed


@pytest.mark.parametrize("seconds, ok", [(1.98e-9, False), (1.97e-9, True), (0.0, False), (-1e-12, False),
                                         (None, False)])
def test_truth_table_delay_within_its_step_each_side(seconds, ok):
    """truth_table_bench (2 ns steps, 50 ps ramps): an output edge within 1.975 ns of the input's
    50 % point, and after it."""
    assert bench.delay_in_step(seconds, 2e-9, 50e-12) is ok
