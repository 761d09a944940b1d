"""Test benches for Alkeep cells in ngspice: truth table + delays, and DC benches.

Every bench is one ngspice session (one model load). Cell ports follow the
contract: inputs, outputs, VPWR VGND KAPWR VBN VPB VNB. VPWR, KAPWR and VPB
are held at VDD and VGND, VNB at 0 by separate sources so each current is
measured; VBN is 0 V unless a bias is given.
"""
from __future__ import annotations

import itertools
import math
import re
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable, Mapping

from . import BUILD, spice
from .errors import AlkeepError

SUPPLY_PORTS = ("VPWR", "VGND", "KAPWR", "VBN", "VPB", "VNB")
VDD = 1.8            # the supply every sign-off bench runs at (tt and ss)
LOW, HIGH = 0.2, 0.8  # logic thresholds as fractions of VDD; between them is X


# ---------------------------------------------------------------- netlist ports

def subckt_ports(netlist_path: Path, subckt: str) -> tuple[list[str], int]:
    """Port names of `.subckt subckt` in a netlist file (continuations joined), and its line."""
    path = Path(netlist_path)
    if not path.is_file():
        raise AlkeepError(f"netlist not found: {path}")
    lines = path.read_text().splitlines()
    for num, line in enumerate(lines, 1):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == subckt.lower():
            tokens = words[2:]
            for more in lines[num:]:
                if not more.startswith("+"):
                    break
                tokens += more[1:].split()
            return [t for t in tokens if "=" not in t], num
    raise AlkeepError(f"{path}: no .subckt {subckt}")


def check_ports(netlist_path: Path, subckt: str, signals: list[str]) -> None:
    """The subckt's ports must be signals then SUPPLY_PORTS, in that order."""
    ports, line = subckt_ports(netlist_path, subckt)
    want = list(signals) + list(SUPPLY_PORTS)
    if [p.upper() for p in ports] != [p.upper() for p in want]:
        raise AlkeepError(f"{netlist_path}:{line}: .subckt {subckt} ports are {' '.join(ports)}; "
                          f"expected {' '.join(want)}")


def _node(port: str) -> str:
    return "n_" + re.sub(r"\W", "_", port.lower())


def _supply_sources(vdd: float, vbn: float, vpwr: float | None = None, vpb: float | None = None) -> str:
    """vpwr: the switched rail's voltage when it differs from VDD (0: the domain asleep); vpb: the
    n-well's (default VDD: a KAPWR well; a VPWR well collapses with VPWR)."""
    vpwr = vdd if vpwr is None else vpwr
    vpb = vdd if vpb is None else vpb
    return (f"VVPWR n_vpwr 0 dc {vpwr:g}\nVKAPWR n_kapwr 0 dc {vdd:g}\nVVPB n_vpb 0 dc {vpb:g}\n"
            f"VVGND n_vgnd 0 dc 0\nVVNB n_vnb 0 dc 0\nVVBN n_vbn 0 dc {vbn:g}\n")


def _instance(subckt: str, signals: list[str]) -> str:
    nodes = [_node(s) for s in signals] + [_node(p) for p in SUPPLY_PORTS]
    return f"XDUT {' '.join(nodes)} {subckt}\n"


def _header(title: str, netlist_path: Path, corner: str, temp: float) -> str:
    return (f"* alkeep bench: {title} ({corner}, {temp:g} C)\n" + spice.model_lines(corner)
            + spice.options_line(temp=temp) + f".include {Path(netlist_path).resolve()}\n")


def _workdir(workdir, subckt: str, corner: str, kind: str) -> Path:
    return Path(workdir) if workdir else BUILD / "bench" / f"{subckt}_{corner}_{kind}"


def _level(volts: float, vdd: float):
    """Logic value of a voltage: 0, 1, or None (X) between the thresholds."""
    if volts <= LOW * vdd:
        return 0
    if volts >= HIGH * vdd:
        return 1
    return None


# ---------------------------------------------------------------- truth table

Function = Mapping[str, "str | Callable[..., bool]"] | Callable[..., Mapping[str, bool]]


def expected_outputs(function: Function, inputs: list[str], outputs: list[str], state: dict) -> dict:
    """Evaluate `function` (output -> expression or callable, or one callable) on an input state."""
    env = {name: bool(state[name]) for name in inputs}
    if callable(function):
        got = function(**env)
        return {o: int(bool(got[o])) for o in outputs}
    result = {}
    for out in outputs:
        if out not in function:
            raise AlkeepError(f"function has no expression for output {out}")
        rule = function[out]
        if callable(rule):
            result[out] = int(bool(rule(**env)))
            continue
        try:
            result[out] = int(bool(eval(compile(rule, f"<{out}>", "eval"), {"__builtins__": {}}, dict(env))))
        except Exception as exc:  # a bad expression is a user error
            raise AlkeepError(f"cannot evaluate {out} = {rule!r}: {exc}") from None
    return result


def arc_sequence(inputs: list[str]) -> list[dict]:
    """Input states: for each input and each setting of the others, that input 0, 1, 0.

    Every combination appears, and every input rises and falls under every side condition.
    """
    states = []
    for pin in inputs:
        others = [i for i in inputs if i != pin]
        for values in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, values))
            for v in (0, 1, 0):
                states.append({**side, pin: v} if others else {pin: v})
    return [{i: s[i] for i in inputs} for s in states]


@dataclass
class Delay:
    output: str
    step: int
    edge: str  # "rise" or "fall" of the output
    cause: str  # input(s) that changed, e.g. "A+" or "A+,B-"
    seconds: float | None  # None: no transition within the step


@dataclass
class BenchResult:
    cell: str
    corner: str
    vdd: float
    load: float
    passed: bool
    failures: list[str]
    steps: list[dict]  # inputs, expected, volts, logic per step
    delays: list[Delay]
    supply: dict  # average currents (A) per source, VPWR current at each step's end
    runtime: float
    workdir: Path

    def worst(self, edge: str | None = None) -> float | None:
        vals = [d.seconds for d in self.delays if d.seconds is not None and (edge is None or d.edge == edge)]
        return max(vals) if vals else None

    def summary(self) -> str:
        tr, tf = self.worst("rise"), self.worst("fall")
        fmt = lambda t: "-" if t is None else f"{t * 1e12:.1f} ps"
        verdict = "PASS" if self.passed else f"FAIL ({len(self.failures)}: {self.failures[0]})"
        return (f"{self.cell} {self.corner}: {verdict}; worst tplh {fmt(tr)}, tphl {fmt(tf)}; "
                f"avg I(VPWR) {self.supply['avg']['VPWR'] * 1e6:.3g} uA; {self.runtime:.2f} s")


def truth_table_bench(netlist_path, subckt: str, inputs: list[str], outputs: list[str],
                      function: Function, corner: str, vdd: float = 1.8, *, load: float = 2e-15,
                      step: float = 2e-9, slew: float = 50e-12, max_step: float | None = None,
                      vbn: float = 0.0, temp: float = 27.0, workdir=None,
                      vpwr: float | None = None) -> BenchResult:
    """Every input combination in one transient; sample outputs at each step's end; 50% delays.

    `step` is each state's duration, `slew` the inputs' 0-100% ramp, `load` the capacitance
    on each output, `max_step` the transient's largest time step (default slew/50: delays
    within ~0.1% of a 1 ps run; a 10x larger step shifted a 22 ps delay by 1%). A sample between 0.2 and 0.8 VDD is an X (a failure); a delay is
    measured wherever the expected output changes and must complete within its step.
    """
    inputs, outputs = list(inputs), list(outputs)
    if not inputs:
        raise AlkeepError(f"{subckt}: no inputs; use the dc_bench helpers for cells without logic")
    check_ports(netlist_path, subckt, inputs + outputs)
    states = arc_sequence(inputs)
    expected = [expected_outputs(function, inputs, outputs, s) for s in states]
    n = len(states)
    t_end = n * step
    half = vdd / 2

    deck = [_header(f"truth table of {subckt}", netlist_path, corner, temp), _supply_sources(vdd, vbn, vpwr)]
    for pin in inputs:
        pts = [(0.0, states[0][pin] * vdd)]
        for k in range(1, n):
            if states[k][pin] != states[k - 1][pin]:
                pts += [(k * step, states[k - 1][pin] * vdd), (k * step + slew, states[k][pin] * vdd)]
        pwl = " ".join(f"{t:.6g} {v:g}" for t, v in pts)
        deck.append(f"VIN_{pin} {_node(pin)} 0 PWL({pwl})\n")
    for out in outputs:
        deck.append(f"CL_{out} {_node(out)} 0 {load:g}\n")
    deck.append(_instance(subckt, inputs + outputs))

    max_step = max_step or slew / 50
    ctl = [".control", f"tran {max_step:.4g} {t_end:.6g} 0 {max_step:.4g}"]
    delays: list[Delay] = []
    for k in range(n):
        t_sample = k * step + 0.95 * step
        for out in outputs:
            ctl.append(f"meas tran s_{out}_{k} find v({_node(out)}) at={t_sample:.6g}")
        ctl.append(f"meas tran is_{k} find i(VVPWR) at={t_sample:.6g}")
        if k == 0:
            continue
        cause = ",".join(f"{p}{'+' if states[k][p] else '-'}" for p in inputs if states[k][p] != states[k - 1][p])
        for out in outputs:
            if expected[k][out] != expected[k - 1][out]:
                edge = "rise" if expected[k][out] else "fall"
                ctl.append(f"meas tran d_{out}_{k} trig at={k * step + slew / 2:.6g} "
                           f"targ v({_node(out)}) val={half:g} {edge}=1 td={k * step:.6g}")
                delays.append(Delay(out, k, edge, cause, None))
    for src in ("VVPWR", "VKAPWR", "VVPB", "VVGND"):
        ctl.append(f"meas tran q_{src} integ i({src}) from=0 to={t_end:.6g}")
    ctl += [".endc", ".end", ""]
    wd = _workdir(workdir, subckt, corner, "truth")
    values = spice.run_deck("".join(deck) + "\n".join(ctl), wd, "truth_table")

    failures: list[str] = []
    rows = []
    for k, state in enumerate(states):
        volts, logic = {}, {}
        for out in outputs:
            v = values.get(f"s_{out}_{k}".lower())
            if v is None:
                raise AlkeepError(f"{wd}: no sample of {out} at step {k}")
            volts[out], logic[out] = v, _level(v, vdd)
            label = " ".join(f"{p}={state[p]}" for p in inputs)
            if logic[out] is None:
                failures.append(f"step {k} ({label}): {out} = {v:.3f} V is X")
            elif logic[out] != expected[k][out]:
                failures.append(f"step {k} ({label}): {out} = {logic[out]} ({v:.3f} V), expected {expected[k][out]}")
        rows.append({"inputs": state, "expected": expected[k], "volts": volts, "logic": logic})
    for d in delays:
        t = values.get(f"d_{d.output}_{d.step}".lower())
        if not delay_in_step(t, step, slew):
            failures.append(f"step {d.step} ({d.cause}): no {d.output} {d.edge} within the step")
        else:
            d.seconds = t
    supply = {"avg": {}, "step_end_vpwr": [-(values.get(f"is_{k}") or 0.0) for k in range(n)]}
    for src, port in (("VVPWR", "VPWR"), ("VKAPWR", "KAPWR"), ("VVPB", "VPB"), ("VVGND", "VGND")):
        q = values.get(f"q_{src.lower()}")
        sign = 1 if src == "VVGND" else -1  # positive: current delivered (VDD) / sunk (VGND)
        supply["avg"][port] = sign * q / t_end if q is not None else math.nan
    return BenchResult(subckt, corner, vdd, load, not failures, failures, rows, delays, supply,
                       values["_runtime"], wd)


def delay_in_step(seconds, step: float, slew: float) -> bool:
    """truth_table_bench's timing gate: an output edge completes (50 %) within its step, counted
    from the input's 50 % point (step - slew / 2 at most), and after it (more than 0)."""
    return seconds is not None and 0 < seconds <= step - slew / 2


def run_corners(netlist_path, subckt: str, inputs, outputs, function, corners=("tt", "ss"),
                vdd: float = 1.8, workdir=None, **kwargs) -> dict[str, BenchResult]:
    """truth_table_bench at each corner: one ngspice session, so one model load, per corner."""
    results = {}
    for corner in corners:
        wd = Path(workdir) / corner if workdir else None
        results[corner] = truth_table_bench(netlist_path, subckt, inputs, outputs, function, corner,
                                            vdd, workdir=wd, **kwargs)
    return results


# ---------------------------------------------------------------- dc_bench helpers

@dataclass
class DcResult:
    cell: str
    corner: str
    kind: str
    passed: bool
    failures: list[str]
    values: dict = field(default_factory=dict)
    runtime: float = 0.0
    workdir: Path | None = None


def dc_bench_tie(netlist_path, subckt: str, levels: Mapping[str, int], corner: str, vdd: float = 1.8,
                 *, load_ohms: float = 100e3, vbn: float = 0.0, temp: float = 27.0, workdir=None) -> DcResult:
    """Tie cell: each output (levels: name -> 1 for HI, 0 for LO) loaded by load_ohms to the
    opposite rail must stay beyond the 0.8/0.2 VDD thresholds. Values: volts per output."""
    outputs = list(levels)
    check_ports(netlist_path, subckt, outputs)
    deck = [_header(f"tie levels of {subckt}", netlist_path, corner, temp), _supply_sources(vdd, vbn)]
    for out, lvl in levels.items():
        deck.append(f"RL_{out} {_node(out)} {'0' if lvl else 'n_rail_hi'} {load_ohms:g}\n")
    deck.append(f"VRAIL n_rail_hi 0 dc {vdd:g}\n")
    deck.append(_instance(subckt, outputs))
    ctl = [".control", "op"] + [f"print v({_node(o)})" for o in outputs] + [
        "let ivpwr = -i(VVPWR)", "print ivpwr", ".endc", ".end", ""]
    wd = _workdir(workdir, subckt, corner, "tie")
    values = spice.run_deck("".join(deck) + "\n".join(ctl), wd, "tie")
    result = DcResult(subckt, corner, "tie", True, [], {}, values["_runtime"], wd)
    for out, lvl in levels.items():
        v = values.get(f"v({_node(out)})")
        result.values[out] = v
        if v is None or _level(v, vdd) != (1 if lvl else 0):
            result.failures.append(f"{out} = {v} V with {load_ohms:g} ohm load; expected {'HI' if lvl else 'LO'}")
    result.values["I(VPWR)"] = values.get("ivpwr")
    result.passed = not result.failures
    return result


def dc_bench_leakage(netlist_path, subckt: str, inputs: list[str], outputs: list[str], corner: str,
                     vdd: float = 1.8, *, max_leak: float | None = None, states: list[dict] | None = None,
                     vbn: float = 0.0, temp: float = 27.0, workdir=None) -> DcResult:
    """Static current from VPWR (and KAPWR, VPB) for each input state (default: all).

    Each state is its own operating point after `reset`, so no state starts from the
    previous one's solution. Values: {"states": [{inputs, VPWR, KAPWR, VPB, VGND}], "max": A}.
    """
    inputs, outputs = list(inputs), list(outputs)
    check_ports(netlist_path, subckt, inputs + outputs)
    if states is None:
        states = [dict(zip(inputs, v)) for v in itertools.product((0, 1), repeat=len(inputs))]
    deck = [_header(f"leakage of {subckt}", netlist_path, corner, temp), _supply_sources(vdd, vbn)]
    for pin in inputs:
        deck.append(f"VIN_{pin} {_node(pin)} 0 dc 0\n")
    deck.append(_instance(subckt, inputs + outputs))
    ctl = [".control"]
    for k, state in enumerate(states):
        ctl.append("reset")
        ctl += [f"alter VIN_{p} dc={vdd * state[p]:g}" for p in inputs]
        ctl += ["op", f"let lk_vpwr_{k} = -i(VVPWR)", f"let lk_kapwr_{k} = -i(VKAPWR)",
                f"let lk_vpb_{k} = -i(VVPB)", f"let lk_vgnd_{k} = i(VVGND)",
                f"print lk_vpwr_{k} lk_kapwr_{k} lk_vpb_{k} lk_vgnd_{k}"]
    ctl += [".endc", ".end", ""]
    wd = _workdir(workdir, subckt, corner, "leak")
    values = spice.run_deck("".join(deck) + "\n".join(ctl), wd, "leakage")
    rows = []
    for k, state in enumerate(states):
        row = {"inputs": state}
        for port in ("VPWR", "KAPWR", "VPB", "VGND"):
            v = values.get(f"lk_{port.lower()}_{k}")
            if v is None:
                raise AlkeepError(f"{wd}: no leakage value for {port} in state {state}")
            row[port] = v
        rows.append(row)
    worst = max(r["VPWR"] + r["KAPWR"] + r["VPB"] for r in rows)
    result = DcResult(subckt, corner, "leakage", True, [], {"states": rows, "max": worst},
                      values["_runtime"], wd)
    result.failures += leakage_failures(rows, max_leak)
    result.passed = not result.failures
    return result


def leakage_failures(rows, max_leak: float | None) -> list[str]:
    """dc_bench_leakage's gate: each state's current from VDD (VPWR + KAPWR + VPB) at most max_leak."""
    out = []
    for r in rows:
        total = r["VPWR"] + r["KAPWR"] + r["VPB"]
        if exceeds(total, max_leak):
            out.append(f"state {r['inputs']}: {total:.3g} A from VDD > {max_leak:.3g} A")
    return out


def dc_bench_decap(netlist_path, subckt: str, corner: str, vdd: float = 1.8, *,
                   min_cap: float | None = None, freq: float = 1e6, vbn: float = 0.0,
                   temp: float = 27.0, workdir=None) -> DcResult:
    """Decap cell: small-signal capacitance seen from VPWR (others AC-grounded) at `freq`,
    C = -Im(I(VPWR)) / (2 pi f). Values: {"C": farads, "G": siemens (loss)}."""
    check_ports(netlist_path, subckt, [])
    deck = [_header(f"decap of {subckt}", netlist_path, corner, temp),
            _supply_sources(vdd, vbn).replace(f"VVPWR n_vpwr 0 dc {vdd:g}", f"VVPWR n_vpwr 0 dc {vdd:g} ac 1"),
            _instance(subckt, [])]
    ctl = [".control", f"ac lin 1 {freq:g} {freq:g}",
           f"let cdec = -imag(i(VVPWR)) / (2 * pi * {freq:g})", "let gdec = -real(i(VVPWR))",
           "print cdec gdec", ".endc", ".end", ""]
    wd = _workdir(workdir, subckt, corner, "decap")
    values = spice.run_deck("".join(deck) + "\n".join(ctl), wd, "decap")
    c = values.get("cdec")
    if c is None:
        raise AlkeepError(f"{wd}: no capacitance measured")
    result = DcResult(subckt, corner, "decap", True, [], {"C": c, "G": values.get("gdec")}, values["_runtime"], wd)
    if falls_short(c, min_cap):
        result.failures.append(f"decap {c * 1e15:.3g} fF < {min_cap * 1e15:.3g} fF")
    result.passed = not result.failures
    return result


def dc_bench_switch(netlist_path, subckt: str, control: str, corner: str, vdd: float = 1.8, *,
                    load_current: float = 100e-6, max_ron: float | None = None,
                    max_off: float | None = None, max_awake: float | None = None,
                    temp: float = 27.0, workdir=None) -> DcResult:
    """Power header from KAPWR to VPWR under `control` (high = off, asleep).

    On: control at 0, `load_current` drawn from VPWR; R_on = (KAPWR - VPWR) / I.
    Off: control at VDD, VPWR held at 0 V; the off-leakage is the current out of KAPWR and
    of the n-well (VPB, which the taps tie to KAPWR): channel plus drain-junction leakage.
    Awake: control at 0, no load, VPWR left to the header (at KAPWR): the current into VGND and
    the p-well (VNB), what the header's active discharge (an nfet from VPWR to VGND on the same
    control) leaks while the domain runs (channel plus drain junction).
    Values: {"Ron": ohm, "Ioff": A, "Iawake": A}."""
    check_ports(netlist_path, subckt, [control])
    head = _header(f"switch {subckt}", netlist_path, corner, temp) + spice.LEAKAGE_OPTIONS
    src = (f"VKAPWR n_kapwr 0 dc {vdd:g}\nVVPB n_vpb 0 dc {vdd:g}\nVVGND n_vgnd 0 dc 0\n"
           f"VVNB n_vnb 0 dc 0\nVVBN n_vbn 0 dc 0\nVCTL {_node(control)} 0 dc 0\n"
           f"ILOAD n_vpwr 0 dc {load_current:g}\nVOFF n_vpwr_off 0 dc 0\nSOFF n_vpwr n_vpwr_off sw_ctl 0 swoff\n"
           f"VSWC sw_ctl 0 dc 0\n.model swoff sw vt=0.5 ron=1e-3 roff=1e15\n")
    ctl = [".control", "op", "let ron = (v(n_kapwr) - v(n_vpwr)) / " + f"{load_current:g}", "print ron",
           "reset", f"alter VCTL dc={vdd:g}", "alter ILOAD dc=0", "alter VSWC dc=1", "op",
           "let ioff = -i(VKAPWR) - i(VVPB)", "print ioff",
           "reset", "alter VCTL dc=0", "alter ILOAD dc=0", "alter VSWC dc=0", "op",
           "let iawake = i(VVGND) + i(VVNB)", "print iawake", ".endc", ".end", ""]
    wd = _workdir(workdir, subckt, corner, "switch")
    values = spice.run_deck(head + src + _instance(subckt, [control]) + "\n".join(ctl), wd, "switch")
    ron, ioff, iawake = values.get("ron"), values.get("ioff"), values.get("iawake")
    result = DcResult(subckt, corner, "switch", True, [], {"Ron": ron, "Ioff": ioff, "Iawake": iawake},
                      values["_runtime"], wd)
    if ron is None or ioff is None or iawake is None:
        result.failures.append("no R_on / I_off / awake current measured")
    else:
        result.failures += limit_failures([("R_on", ron, max_ron, "ohm"), ("I_off", ioff, max_off, "A"),
                                           ("awake VPWR-VGND leakage", iawake, max_awake, "A")])
    result.passed = not result.failures
    return result


def exceeds(value, limit) -> bool:
    """The comparison of every upper bound of the benches: a value above its limit fails (equal
    passes), a missing value (None or NaN) fails, no limit (None) never fails."""
    return limit is not None and (value is None or not value <= limit)


def falls_short(value, limit) -> bool:
    """The comparison of every lower bound of the benches: a value below its limit fails (equal
    passes), a missing value (None or NaN) fails, no limit (None) never fails."""
    return limit is not None and (value is None or not value >= limit)


def limit_failures(checks) -> list[str]:
    """A failure for each (name, value, limit, unit) whose value exceeds its (upper) limit."""
    return [f"{name} {value:.4g} {unit} > {limit:.4g}" if value is not None else f"no {name} measured"
            for name, value, limit, unit in checks if exceeds(value, limit)]


def tran_bench_switch(netlist_path, subckt: str, control: str, corner: str, vdd: float = 1.8, *,
                      load_cap: float = 1e-12, load_current: float = 10e-6,
                      max_collapse: float | None = None, max_recover: float | None = None,
                      temp: float = 27.0, workdir=None) -> DcResult:
    """The header's job in time: VPWR carries `load_cap` (the domain's rail and cell capacitance)
    and draws `load_current` through a resistor (VDD / load_current, the domain running).
    Sleep at 10 ns: collapse = time until VPWR falls below 10 % of VDD. Wake at 10 us:
    recover = time until VPWR rises above 90 % of VDD. Values in s: {"collapse", "recover"}."""
    check_ports(netlist_path, subckt, [control])
    head = _header(f"switch transient {subckt}", netlist_path, corner, temp)
    t_sleep, t_wake, edge = 10e-9, 10e-6, 100e-12
    src = (f"VKAPWR n_kapwr 0 dc {vdd:g}\nVVPB n_vpb 0 dc {vdd:g}\nVVGND n_vgnd 0 dc 0\n"
           f"VVNB n_vnb 0 dc 0\nVVBN n_vbn 0 dc 0\n"
           f"VCTL {_node(control)} 0 pwl(0 0 {t_sleep:g} 0 {t_sleep + edge:g} {vdd:g} "
           f"{t_wake:g} {vdd:g} {t_wake + edge:g} 0)\n"
           f"CLOAD n_vpwr 0 {load_cap:g}\nRLOAD n_vpwr 0 {vdd / load_current:g}\n"
           f".ic v(n_vpwr)={vdd:g}\n")
    ctl = [".control", f"tran 100p {t_wake + 1e-6:g} uic",
           f"meas tran t_low when v(n_vpwr)={0.1 * vdd:g} fall=1",
           f"meas tran t_high when v(n_vpwr)={0.9 * vdd:g} rise=1 from={t_wake:g}",
           "print t_low t_high", ".endc", ".end", ""]
    wd = _workdir(workdir, subckt, corner, "switch_tran")
    values = spice.run_deck(head + src + _instance(subckt, [control]) + "\n".join(ctl), wd, "switch_tran")
    t_low, t_high = values.get("t_low"), values.get("t_high")
    collapse = t_low - t_sleep if t_low is not None else None
    recover = t_high - t_wake if t_high is not None else None
    result = DcResult(subckt, corner, "switch_tran", True, [], {"collapse": collapse, "recover": recover},
                      values["_runtime"], wd)
    if collapse is None or recover is None:
        result.failures.append("VPWR did not collapse below 10 % or recover above 90 % of VDD")
    else:
        result.failures += limit_failures([("collapse", collapse, max_collapse, "s"),
                                           ("recover", recover, max_recover, "s")])
    result.passed = not result.failures
    return result


CLAMP_MAX_KAPWR = 1e-9   # A: what a clamp held with its data input floating may draw from KAPWR


def dc_bench_clamp(netlist_path, subckt: str, inputs: list[str], outputs: list[str], floating: str,
                   held: Mapping[str, int], expect: Mapping[str, int], corner: str, vdd: float = 1.8, *,
                   vpwr: float = 0.0, vpb: float | None = None, hold_ohm: float | None = None,
                   max_current: float = CLAMP_MAX_KAPWR, temp: float = 27.0, workdir=None,
                   name: str = "clamp") -> DcResult:
    """Isolation clamp: `floating` input left at a stated mid-rail level through 1 Tohm (the
    worst case of a floating net), the other inputs at `held`, VPWR at `vpwr` (0: the sleeping
    domain) and the n-well VPB at `vpb` (default VDD: a KAPWR well; a VPWR well collapses with
    VPWR): each output must sit at its `expect` level and the always-on current stay below
    max_current. hold_ohm: each output also loaded by that resistance to the opposite rail (its
    own source, not KAPWR), so a clamp that does not drive its output fails. Values: output volts,
    the KAPWR current, and the rails as simulated ("VPWR", "VPB" volts; "I(VPB)", "I(<held input>)"
    currents delivered by their sources)."""
    check_ports(netlist_path, subckt, list(inputs) + list(outputs))
    deck = [_header(f"clamp {subckt}", netlist_path, corner, temp), _supply_sources(vdd, 0.0, vpwr, vpb)]
    for pin in inputs:
        if pin == floating:
            deck.append(f"RFLOAT {_node(pin)} n_mid 1e12\nVMID n_mid 0 dc {vdd / 2:g}\n")
        else:
            deck.append(f"VIN_{pin} {_node(pin)} 0 dc {vdd * held[pin]:g}\n")
    if hold_ohm is not None:
        deck.append(f"VHOLD n_hold_hi 0 dc {vdd:g}\n")
        for out, lvl in expect.items():
            deck.append(f"RHOLD_{out} {_node(out)} {'0' if lvl else 'n_hold_hi'} {hold_ohm:g}\n")
    deck.append(_instance(subckt, list(inputs) + list(outputs)))
    held_pins = [p for p in inputs if p != floating]
    ctl = [".control", "op"] + [f"print v({_node(o)})" for o in outputs] + [
        "let ikap = -i(VKAPWR)", "print ikap", "let ivpb = -i(VVPB)", "print ivpb",
        "let vrail = v(n_vpwr)", "let vwell = v(n_vpb)", "print vrail vwell"]
    for k, pin in enumerate(held_pins):
        ctl += [f"let iheld{k} = -i(VIN_{pin})", f"print iheld{k}"]
    ctl += [".endc", ".end", ""]
    wd = _workdir(workdir, subckt, corner, "clamp")
    values = spice.run_deck("".join(deck) + "\n".join(ctl), wd, name)
    result = DcResult(subckt, corner, "clamp", True, [], {}, values["_runtime"], wd)
    against = f" against {hold_ohm:g} ohm" if hold_ohm is not None else ""
    for out, lvl in expect.items():
        v = values.get(f"v({_node(out)})")
        result.values[out] = v
        if v is None or _level(v, vdd) != lvl:
            result.failures.append(f"{out} = {v} V with {floating} floating, VPWR {vpwr:g} V{against}; expected {lvl}")
    ikap = values.get("ikap")
    result.values["I(KAPWR)"] = ikap
    result.values.update({"I(VPB)": values.get("ivpb"), "VPWR": values.get("vrail"), "VPB": values.get("vwell")})
    result.values.update({f"I({pin})": values.get(f"iheld{k}") for k, pin in enumerate(held_pins)})
    if exceeds(ikap, max_current):
        result.failures.append(f"KAPWR current {ikap} A with {floating} floating > {max_current:g}")
    result.passed = not result.failures
    return result


def dc_bench_asleep(netlist_path, subckt: str, inputs: list[str], outputs: list[str], corner: str,
                    states: list[dict], vdd: float = 1.8, *, vpwr: float = 0.0, vpb: float | None = None,
                    max_current: float | None = None, temp: float = 27.0, workdir=None,
                    nodeset: Mapping[str, float] | None = None) -> DcResult:
    """Always-on current with the switched domain asleep (VPWR at `vpwr`, the n-well VPB at `vpb`,
    default VDD: a KAPWR well; a cell in a VPWR well has its well collapse with VPWR): for each input state
    (input -> 0, 1, or None: floating, held at mid-rail through 1 Tohm as in dc_bench_clamp), one
    operating point after `reset`; the current delivered by KAPWR plus the KAPWR-tied well (VPB;
    a collapsed well's current is reported as "VPB" but not counted in "total"), and what each
    input draws from its driver ("IN", the 1 Tohm float resistor's share taken off: an always-on
    domain drives a clamp's enable high asleep).
    nodeset: internal nodes of the subckt -> volts, a `.nodeset` on the DUT for every operating
    point (a latch's stored state: without it a symmetric latch lands on its metastable point);
    their voltages are reported per state ("nodes"), for the caller to check the state held.
    Values: {"states": [{inputs, KAPWR, VPB, total, IN, <outputs>, nodes}], "max": A}."""
    inputs, outputs = list(inputs), list(outputs)
    nodeset = dict(nodeset or {})
    well_on_kapwr = vpb is None or vpb == vdd
    check_ports(netlist_path, subckt, inputs + outputs)
    deck = [_header(f"asleep current of {subckt}", netlist_path, corner, temp), spice.LEAKAGE_OPTIONS,
            _supply_sources(vdd, 0.0, vpwr, vpb), f"VMID n_mid 0 dc {vdd / 2:g}\n"]
    deck += [f".nodeset v(xdut.{node})={volts:g}\n" for node, volts in nodeset.items()]
    for pin in inputs:
        deck.append(f"VIN_{pin} n_drv_{pin.lower()} 0 dc 0\nRIN_{pin} n_drv_{pin.lower()} {_node(pin)} 1\n"
                    f"RFLOAT_{pin} n_mid {_node(pin)} 1e12\n")
    deck.append(_instance(subckt, inputs + outputs))
    ctl = [".control"]
    for k, state in enumerate(states):
        ctl.append("reset")
        for p in inputs:   # a floating input: its 1 ohm driver becomes 1e18 ohm
            ctl.append(f"alter RIN_{p} {1e18 if state.get(p) is None else 1:g}")
            ctl.append(f"alter VIN_{p} dc={vdd * (state.get(p) or 0):g}")
        ctl += ["op", f"let as_kapwr_{k} = -i(VKAPWR)", f"let as_vpb_{k} = -i(VVPB)",
                f"print as_kapwr_{k} as_vpb_{k}"]
        for j, p in enumerate(inputs):   # into the DUT's input: the driver's current less the 1 Tohm's
            ctl += [f"let as_in{j}_{k} = -i(VIN_{p}) - (v({_node(p)}) - v(n_mid)) / 1e12", f"print as_in{j}_{k}"]
        ctl += [f"let as_v_{o.lower()}_{k} = v({_node(o)})" for o in outputs]
        ctl += [f"print as_v_{o.lower()}_{k}" for o in outputs]
        for j, node in enumerate(nodeset):
            ctl += [f"let as_n{j}_{k} = v(xdut.{node})", f"print as_n{j}_{k}"]
    ctl += [".endc", ".end", ""]
    wd = _workdir(workdir, subckt, corner, "asleep")
    values = spice.run_deck("".join(deck) + "\n".join(ctl), wd, "asleep")
    rows = []
    for k, state in enumerate(states):
        kap, vpb = values.get(f"as_kapwr_{k}"), values.get(f"as_vpb_{k}")
        if kap is None or vpb is None:
            raise AlkeepError(f"{wd}: no asleep current in state {state}")
        # the well counts as always-on current only when it sits on KAPWR (at VDD)
        row = {"inputs": state, "KAPWR": kap, "VPB": vpb, "total": asleep_total(kap, vpb, well_on_kapwr),
               "IN": {p: values.get(f"as_in{j}_{k}") for j, p in enumerate(inputs)}}
        for o in outputs:
            row[o] = values.get(f"as_v_{o.lower()}_{k}")
        row["nodes"] = {node: values.get(f"as_n{j}_{k}") for j, node in enumerate(nodeset)}
        rows.append(row)
    worst = max(r["total"] for r in rows)
    result = DcResult(subckt, corner, "asleep", True, [], {"states": rows, "max": worst},
                      values["_runtime"], wd)
    result.failures += asleep_failures(rows, max_current, well_on_kapwr)
    result.passed = not result.failures
    return result


def asleep_total(kapwr: float, vpb: float, well_on_kapwr: bool) -> float:
    """The always-on current asleep: KAPWR's, plus the well's when the well sits on KAPWR."""
    return kapwr + (vpb if well_on_kapwr else 0.0)


def asleep_failures(rows, max_current: float | None, well_on_kapwr: bool = True) -> list[str]:
    """dc_bench_asleep's gate: each state's always-on current ("total") at most max_current."""
    return [f"asleep state {r['inputs']}: {r['total']:.3g} A from KAPWR{'+VPB' if well_on_kapwr else ''} "
            f"> {max_current:.3g} A" for r in rows if exceeds(r["total"], max_current)]
