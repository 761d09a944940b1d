"""Simulation stage: trimmed models equal the kit library; benches pass good cells and fail damaged ones."""
import re
import shutil
from pathlib import Path

import pytest

from alkeep import bench, pdk, spice
from alkeep.errors import AlkeepError, SourceError

CASES = Path(__file__).parent / "cases" / "spice"
NAND2 = dict(subckt="tnand2", inputs=["A", "B"], outputs=["Y"], function={"Y": "not (A and B)"})
INV = dict(subckt="tinv", inputs=["A"], outputs=["Y"], function={"Y": "not A"})


# ---------------------------------------------------------------- models

@pytest.fixture(scope="module")
def probes(tmp_path_factory):
    """Probe results with the trimmed copy and the full combined library, at tt and ss."""
    out = {}
    for corner in ("tt", "ss"):
        for full in (False, True):
            wd = tmp_path_factory.mktemp(f"probe_{corner}_{'full' if full else 'trim'}")
            out[corner, full] = spice.probe_models(spice.model_lines(corner, full=full), wd)
    return out


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_trimmed_models_equal_full_library(probes, corner):
    trimmed, full = probes[corner, False], probes[corner, True]
    assert spice.same_models(trimmed, full) == []
    assert trimmed["ioff_hvt"] > 0 and trimmed["tphl"] > 0
    # what makes the copy load faster, counted rather than timed (a run's seconds follow the
    # machine's load): it holds fewer model cards than the kit's device file (tt: 144 of 373)
    assert _fewer_model_cards(corner)


def _kit_device_text(corner: str) -> str:
    """The kit's device file (spice.DEVICE_FILE) as the corner's section includes it."""
    path = next(p for p in spice.parse_lib(pdk.combined_models())[corner].includes if p.name == spice.DEVICE_FILE)
    return path.read_text(errors="replace")


def _fewer_model_cards(corner: str) -> bool:
    cards = lambda text: len(re.findall(r"^\s*\.model\s", text, re.M | re.I))
    return cards(spice.models(corner).read_text()) < cards(_kit_device_text(corner))


def test_copy_of_every_device_has_no_fewer_model_cards(tmp_path, monkeypatch):
    """Damaged copy: a trimming that keeps every device subcircuit of the kit's file."""
    every = tuple(re.findall(r"^\s*\.subckt\s+(\S+)", _kit_device_text("tt"), re.M | re.I))
    assert len(every) > len(spice.DEVICES)
    monkeypatch.setattr(spice, "DEVICES", every)
    monkeypatch.setattr(pdk, "cache_dir", lambda: tmp_path)
    assert not _fewer_model_cards("tt")


def test_model_comparison_fails_on_wrong_models(probes):
    # damaged: the ss copy offered as the tt library
    assert spice.same_models(probes["ss", False], probes["tt", True]) != []


PROBE = {"tphl": 20e-12, "tplh": 30e-12, "tchain": 400e-12, "ioff_hvt": 2e-12}


@pytest.mark.parametrize("key", ["tphl", "tplh", "tchain", "ioff_hvt"])   # every probe counts
@pytest.mark.parametrize("factor, agree", [(1.002, False), (0.998, False), (1.0005, True), (0.9995, True)])
def test_model_comparison_limit_each_side(key, factor, agree):
    """README: the trimmed copy equals the full library; relative 1e-3 on each probe value."""
    changed = {**PROBE, key: PROBE[key] * factor}
    assert (spice.same_models(PROBE, changed) == []) is agree
    assert (spice.same_models(changed, PROBE) == []) is agree


def test_trimmed_copy_holds_only_the_cell_devices():
    text = spice.models("tt").read_text().lower()
    subckts = [l.split()[1] for l in text.splitlines() if l.startswith(".subckt")]
    assert subckts == [d.lower() for d in spice.DEVICES]
    assert pdk.cache_dir() in spice.models("tt").parents
    statements = [l.split()[0] for l in text.splitlines() if l.startswith(".")]
    assert not {".include", ".lib", ".endl"} & set(statements)


def _copy_kit(dst: Path) -> Path:
    """Minimal run-time copy of the combined library (outside the repo) for rebuild tests."""
    src = pdk.combined_models()
    (dst / "continuous").mkdir(parents=True)
    shutil.copy(src, dst / src.name)
    for name in ("parameters_fet_tt", "parameters_res_nom", "parameters_cap_nom", "models_global", "models_fet"):
        shutil.copy(src.parent / "continuous" / f"{name}.spice", dst / "continuous")
    return dst / src.name


def test_trimmed_copy_rebuilt_when_kit_changes(tmp_path, monkeypatch):
    monkeypatch.setenv("ALKEEP_CACHE", str(tmp_path / "cache"))
    lib = _copy_kit(tmp_path / "kit")
    first = spice.models("tt", source=lib)
    assert spice.models("tt", source=lib) == first
    with open(lib.parent / "continuous" / "parameters_fet_tt.spice", "a") as f:
        f.write(".param alkeep_changed = 1\n")
    second = spice.models("tt", source=lib)
    assert second != first and "alkeep_changed" in second.read_text()
    (lib.parent / "continuous" / "models_fet.spice").unlink()
    with pytest.raises(AlkeepError, match="models_fet.spice"):
        spice.models("tt", source=lib)


def test_lib_parser_rejects_broken_sections(tmp_path):
    good = tmp_path / "good.lib"
    good.write_text("* x\n.lib tt\n.param a=1\n.include sub/p.spice\n.endl tt\n")
    sections = spice.parse_lib(good)
    assert sections["tt"].params == [".param a=1"]
    assert sections["tt"].includes == [tmp_path / "sub" / "p.spice"]
    bad = tmp_path / "bad.lib"
    bad.write_text(".lib tt\n.param a=1\n.lib ss\n.endl ss\n")
    with pytest.raises(SourceError, match=r"bad.lib:3"):
        spice.parse_lib(bad)
    bad.write_text(".lib tt\n.param a=1\n")
    with pytest.raises(SourceError, match="no .endl"):
        spice.parse_lib(bad)
    with pytest.raises(AlkeepError, match="unknown corner"):
        spice.models("xx")


def test_subckt_blocks_rejects_unterminated(tmp_path):
    f = tmp_path / "m.spice"
    f.write_text(".subckt a d g s b\nM1 d g s b x\n.ends a\n")
    assert "M1" in spice.subckt_blocks(f, ["a"])["a"]
    f.write_text(".subckt a d g s b\nM1 d g s b x\n.ends a\n.subckt b d g s b\n")
    with pytest.raises(SourceError, match="no .ends"):
        spice.subckt_blocks(f, ["b"])
    f.write_text(".subckt a d g s b\n.ends a\n")
    with pytest.raises(AlkeepError, match="no .subckt for b"):
        spice.subckt_blocks(f, ["b"])


# ---------------------------------------------------------------- run_deck

def test_run_deck_parses_meas_and_print(tmp_path):
    deck = """* rc
V1 a 0 PWL(0 0 1n 1)
R1 a b 1k
C1 b 0 1p
.control
tran 10p 10n
meas tran tcross when v(b)=0.5 rise=1
meas tran never when v(b)=5 rise=1
let twice = 2 * tcross
print twice
.endc
.end
"""
    values = spice.run_deck(deck, tmp_path)
    assert 1e-9 < values["tcross"] < 3e-9
    assert values["twice"] == pytest.approx(2 * values["tcross"])
    assert values["never"] is None  # a failed meas is recorded, not dropped


def test_run_deck_raises_with_ngspice_errors(tmp_path):
    with pytest.raises(AlkeepError, match="unknown subckt"):
        spice.run_deck("* bad\nX1 a b nosuchcell\n.control\nop\n.endc\n.end\n", tmp_path)


def test_parse_output_ignores_tables():
    text = "Node  Voltage\nvdd  1.8\nDoing analysis at TEMP = 27.000000 and TNOM = 27.0\n" \
           "d1                  =  2.26e-11 targ=  1.04e-09 trig=  1.02e-09\nv(y) = 1.5e+00\n"
    assert spice.parse_output(text) == {"d1": 2.26e-11, "v(y)": 1.5}


# ---------------------------------------------------------------- truth table

def test_nand2_truth_table_passes(tmp_path):
    r = bench.truth_table_bench(CASES / "nand2.spice", corner="tt", workdir=tmp_path, **NAND2)
    assert r.passed, r.failures
    assert {(s["inputs"]["A"], s["inputs"]["B"]) for s in r.steps} == {(0, 0), (0, 1), (1, 0), (1, 1)}
    assert all(s["logic"]["Y"] == s["expected"]["Y"] for s in r.steps)
    # every input both rises and falls Y; all delays measured, tens of ps with 2 fF
    assert {(d.cause, d.edge) for d in r.delays} == {("A+", "fall"), ("A-", "rise"), ("B+", "fall"), ("B-", "rise")}
    assert all(5e-12 < d.seconds < 200e-12 for d in r.delays)
    assert r.supply["avg"]["VPWR"] > 0


def test_nand2_that_is_a_nor2_fails(tmp_path):
    r = bench.truth_table_bench(CASES / "nand2_is_nor2.spice", corner="tt", workdir=tmp_path, **NAND2)
    assert not r.passed
    assert any("A=1 B=0" in f and "expected 1" in f for f in r.failures)


def test_nand2_with_cut_inner_node_fails(tmp_path):
    r = bench.truth_table_bench(CASES / "nand2_cut.spice", corner="tt", workdir=tmp_path, **NAND2)
    assert not r.passed
    assert any("A=1 B=1" in f for f in r.failures)
    assert any("no Y fall" in f for f in r.failures)


def test_contention_gives_x_and_fails(tmp_path):
    r = bench.truth_table_bench(CASES / "inv_contention.spice", corner="tt", workdir=tmp_path, **INV)
    assert not r.passed
    assert any("is X" in f for f in r.failures)


def test_too_slow_output_fails_delay_check(tmp_path):
    # damaged use: 20 pF on the output; the transition cannot finish in a 2 ns step
    r = bench.truth_table_bench(CASES / "inv.spice", corner="tt", workdir=tmp_path, load=20e-12, **INV)
    assert not r.passed
    assert any("within the step" in f for f in r.failures)


def test_ports_out_of_contract_order_rejected(tmp_path):
    with pytest.raises(AlkeepError, match="expected A B Y VPWR VGND KAPWR VBN VPB VNB"):
        bench.truth_table_bench(CASES / "nand2_ports.spice", corner="tt", workdir=tmp_path, **NAND2)


def test_function_forms():
    state = {"A": 1, "B": 1}
    assert bench.expected_outputs({"Y": "not (A and B)"}, ["A", "B"], ["Y"], state) == {"Y": 0}
    assert bench.expected_outputs({"Y": lambda A, B: A or B}, ["A", "B"], ["Y"], state) == {"Y": 1}
    assert bench.expected_outputs(lambda A, B: {"Y": A ^ B}, ["A", "B"], ["Y"], state) == {"Y": 0}
    with pytest.raises(AlkeepError, match="cannot evaluate"):
        bench.expected_outputs({"Y": "not C"}, ["A", "B"], ["Y"], state)


def test_run_corners_inverter(tmp_path):
    results = bench.run_corners(CASES / "inv.spice", corners=("tt", "ss"), workdir=tmp_path, **INV)
    assert all(r.passed for r in results.values())
    # ss is slower than tt on both edges
    for edge in ("rise", "fall"):
        assert results["ss"].worst(edge) > results["tt"].worst(edge)
    # same delay as the model probe's inverter at the same load/slew is not asserted; report it
    for c, r in results.items():
        print(r.summary())


# ---------------------------------------------------------------- dc benches

def test_tie_levels(tmp_path):
    r = bench.dc_bench_tie(CASES / "tie.spice", "ttie", {"HI": 1, "LO": 0}, "tt", workdir=tmp_path / "ok")
    assert r.passed, r.failures
    assert r.values["HI"] > 0.9 * 1.8 and r.values["LO"] < 0.1 * 1.8
    bad = bench.dc_bench_tie(CASES / "tie_cut.spice", "ttie", {"HI": 1, "LO": 0}, "tt", workdir=tmp_path / "bad")
    assert not bad.passed and any(f.startswith("LO") for f in bad.failures)


def test_leakage(tmp_path):
    r = bench.dc_bench_leakage(CASES / "nand2.spice", "tnand2", ["A", "B"], ["Y"], "tt",
                               max_leak=5e-9, workdir=tmp_path / "ok")
    assert r.passed, r.failures
    assert len(r.values["states"]) == 4 and 0 < r.values["max"] < 5e-9
    bad = bench.dc_bench_leakage(CASES / "inv_contention.spice", "tinv", ["A"], ["Y"], "tt",
                                 max_leak=5e-9, workdir=tmp_path / "bad")
    assert not bad.passed and any("A': 1" in f for f in bad.failures)


def test_leakage_loop_matches_fresh_session(tmp_path):
    # each state's operating point must not depend on the states run before it
    looped = bench.dc_bench_leakage(CASES / "nand2.spice", "tnand2", ["A", "B"], ["Y"], "tt",
                                    workdir=tmp_path / "loop")
    for k, row in enumerate(looped.values["states"]):
        fresh = bench.dc_bench_leakage(CASES / "nand2.spice", "tnand2", ["A", "B"], ["Y"], "tt",
                                       states=[row["inputs"]], workdir=tmp_path / f"fresh{k}")
        assert fresh.values["states"][0]["VPWR"] == pytest.approx(row["VPWR"], rel=1e-6)


def test_decap(tmp_path):
    r = bench.dc_bench_decap(CASES / "decap.spice", "tdecap", "tt", min_cap=20e-15, workdir=tmp_path / "ok")
    assert r.passed, r.failures
    # two W=2 L=1 gates at ~8-9 fF/um2 give a few tens of fF
    assert 20e-15 < r.values["C"] < 100e-15
    bad = bench.dc_bench_decap(CASES / "decap_cut.spice", "tdecap", "tt", min_cap=20e-15, workdir=tmp_path / "bad")
    assert not bad.passed


_BEHAVIOR_DECK = "* behaviour\nV1 a 0 1\nR1 a 0 1k\n.control\nop\necho behavior=$ngbehavior\n.endc\n.end\n"


def _behaviors(folder, n=24):
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(max_workers=8) as pool:
        list(pool.map(lambda k: spice.run_deck(_BEHAVIOR_DECK, folder, f"d{k}"), range(n)))
    return [("behavior=hsa" in (folder / f"d{k}.log").read_text()) for k in range(n)]


def test_parallel_decks_in_one_folder_all_read_the_kit_settings(tmp_path):
    """Decks run side by side in one folder (the Liberty sweeps do): each ngspice must read
    .spiceinit whole (ngbehavior=hsa). A non-atomic rewrite let some read it empty."""
    assert all(_behaviors(tmp_path))


def test_deck_with_an_empty_spiceinit_is_seen(tmp_path, monkeypatch):
    """The check above can fail: a deck that reads an empty .spiceinit (what the race gave) has no
    ngbehavior."""
    monkeypatch.setattr(spice, "_write_spiceinit", lambda folder: (folder / ".spiceinit").write_text(""))
    with pytest.raises(AlkeepError, match="ngbehavior"):
        _behaviors(tmp_path, 2)


# A deck without an operating point: node `island` has no DC path (a cut diffusion in the damaged
# macro of test_9 is one). The transient would take a while if it were run.
_NO_OP_DECK = """* no operating point
I1 0 island 1
C1 island 0 1n
V2 a 0 PWL(0 0 1u 1)
R2 a b 1k
C2 b 0 1p
.control
tran 1n 200u
meas tran vb find v(b) at=100u
.endc
.end
"""


NO_TRANSIENT_OP = "optran 1 1 1 0 10u 0\n"


def _no_op_run(folder) -> tuple[bool, bool]:
    """(ngspice tried a transient operating point, the analysis ran) for _NO_OP_DECK; run_deck
    must raise naming the failure either way."""
    with pytest.raises(AlkeepError, match="source stepping failed"):
        spice.run_deck(_NO_OP_DECK, folder, "no_op")
    log = (folder / "no_op.log").read_text()
    return "Transient op started" in log, re.search(r"^vb\s+=", log, re.M) is not None


def test_missing_operating_point_stops_ngspice(tmp_path):
    """ngspice stops where its operating-point ladder fails (SPICEINIT's optran line): no
    transient operating point, no analysis run from it; run_deck raises naming the failure."""
    assert NO_TRANSIENT_OP in spice.SPICEINIT
    assert _no_op_run(tmp_path) == (False, False)


def test_missing_operating_point_check_can_fail(tmp_path, monkeypatch):
    """Damaged copy: the project's settings less the optran line (ngspice's default, transient
    operating point on) run the analysis from the transient's end state; the check above sees it."""
    monkeypatch.setattr(spice, "SPICEINIT", spice.SPICEINIT.replace(NO_TRANSIENT_OP, ""))
    assert _no_op_run(tmp_path) == (True, True)
