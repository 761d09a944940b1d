"""Independent check of the committed Liberty views: every entry kind of every cell with arcs,
re-simulated by benches of this module and compared with the file.

Independent of the characterizer (alkeep.liberty's sweep, alkeep.seqchar): decks written here,
one point off the tables' grid (load: the geometric middle of the third and fourth, where the
tables are interpolated as OpenSTA does; input transition: the third, see cmos_point), every
instance in one transient, the CMOS input's 50 % crossing taken from the ramp itself, longer
settling, and for the SCL libraries the bias and
levels from a replica servo in the same deck (not the file's voltage_map). What the benches
share with the writer is the meaning of each entry, which the file and docs/liberty.md state:
  cell_rise / cell_fall      50 % input -> 50 % output (SCL: the file's thresholds), the worst
                             (largest) side state of the arc
  rise_ / fall_transition    20-80 % of the output edge (SCL: of the swing), worst side state
  rise_ / fall_power         energy of an output rise / fall: from the related supply (CMOS:
                             VDD x charge, less C_load x VDD^2 for a rise; SCL: beyond the static
                             current), mean over side states
  capacitance                |charge into the input| / swing, per input edge (rise_/fall_),
                             their mean (capacitance), over the arcs of the pin
  leakage_power (when)       the power drawn by VPWR, KAPWR and VPB in that state (CMOS: one DC
                             operating point per state; a header asleep has VPWR collapsed;
                             rdff's, a flop's, by liberty.rdff_settled_leakage: a 200 us hold)
  cell_leakage_power         the mean of those (SCL: VDD x the static current, true inputs low)
Sequential timing (clock-to-Q, setup) stays with liberty.seq_independent.

Simulate once, compare many: `cmos_sims` and `scl_sims` return what the
benches measured (`Sim`, in file units: ns, pF, pJ, nW); `problems(lib, sims)` compares a file
with them, so a damaged copy of a file is checked without simulating again.
"""
from __future__ import annotations

import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from liberty.types import Group

from . import liberty, spice
from .errors import AlkeepError

# Tolerances, one place: kind -> (relative, absolute floor in file units, reason). An entry
# passes when |table - re-simulated| <= relative x |re-simulated| + floor. Every relative bound
# is 10 %: the client's gate for delays ("one arc a cell re-simulates within 10 % of its
# table"), kept for the other kinds because it is what the benches can promise at an
# interpolated off-grid point (bilinear interpolation of a 6 x 6 / 5 x 5 table: measured 1-5 %
# on delays) and it still catches a factor of 2, a swapped rise/fall (inv: transitions 0.0514 /
# 0.0329 ns, powers 8.4 / -1.9 fJ), a leakage under the wrong `when` (inv: 0.508 / 0.0002 nW),
# and min for max over side states where they differ by more than 10 %.
TOLERANCES = {
    "delay": (0.10, 0.0, "the client's CI gate (10 %); agreement today 0.1-5 %"),
    "transition": (0.10, 0.0, "as delays: the same measurement's other half"),
    "power": (0.10, 2e-5, "10 % as delays; floor 0.02 fJ (2e-5 pJ): an energy that is a small "
                          "difference of two charges (a CMOS output fall: the gate charge returned "
                          "to VPWR, -1.9 fJ on inv) carries that much integration noise"),
    "capacitance": (0.10, 0.0, "10 %: the file's value is a mean over the sweep, the bench's one "
                               "point; the Miller charge moves it by less than 2 %"),
    "leakage": (0.10, 1e-6, "10 %: a DC operating point is exact to the solver's tolerances; floor "
                            "1 fW (1e-6 nW): the writer's LEAK_FLOOR_W, below which values are noise "
                            "and written as 0"),
}
# SCL libraries: internal energy is the charge an edge draws beyond the static current, under
# 2 % of what the window draws; the tables carry its noise (neighbouring entries along the load
# axis jump by up to 7e-5 pJ: scl_buf_cm_t4 fall_power, tt 10 nA), so a floor of 1e-4 pJ. A
# factor of 2 is still caught on entries above ~1.1e-4 pJ (most; t1-t4 at the check point:
# 1e-4 .. 9e-4 pJ), and a swapped edge (rise and fall differ in sign or by 2-10x).
SCL_TOLERANCES = {**TOLERANCES, "power": (0.10, 1e-4, "SCL: 10 % as delays; floor 1e-4 pJ, the tables' noise")}
ENTRY_KIND = {"cell_rise": "delay", "cell_fall": "delay", "rise_transition": "transition",
              "fall_transition": "transition", "rise_power": "power", "fall_power": "power",
              "capacitance": "capacitance", "rise_capacitance": "capacitance",
              "fall_capacitance": "capacitance", "leakage_power": "leakage", "cell_leakage_power": "leakage"}
UNIT = {"delay": "ns", "transition": "ns", "power": "pJ", "capacitance": "pF", "leakage": "nW"}


@dataclass
class Sim:
    """What an independent bench measured of one cell, in file units (ns, pF, pJ, nW)."""
    cell: str
    slew: float = 0.0     # ns: the arcs' input transition (20-80 %)
    load: float = 0.0     # pF on the output (SCL: on each of the pair)
    arcs: dict = field(default_factory=dict)      # (pin, output) -> {table name: value}
    pins: dict = field(default_factory=dict)      # pin -> {"rise_capacitance": pF, "fall_capacitance": pF}
    leakage: list = field(default_factory=list)   # [(state {pin: bit}, nW)]; cell_leakage_power: their mean
    static: float | None = None                   # nW: an SCL cell's cell_leakage_power


def _q(v) -> str:
    return str(v).strip('"')


def _first(g: Group, kind: str, pred=lambda x: True):
    return next((x for x in g.groups if x.group_name == kind and pred(x)), None)


def when_state(when: str) -> dict:
    """{pin: bit} of a Liberty `when` made of & and ! ("!D&CLK" -> {D: 0, CLK: 1})."""
    out = {}
    for lit in _q(when).split("&"):
        lit = lit.strip()
        if lit:
            out[lit.lstrip("!").strip()] = 0 if lit.startswith("!") else 1
    return out


def when_text(state: dict) -> str:
    return "&".join(p if v else f"!{p}" for p, v in state.items())


def problems(lib, sims, tolerances: dict | None = None) -> list[str]:
    """Entries of a Liberty file (path or Group) beyond TOLERANCES from the simulated values.
    Each problem names the cell, the arc or pin or `when`, and the entry."""
    return comparisons(lib, sims, tolerances)[0]


def comparisons(lib, sims, tolerances: dict | None = None) -> tuple[list[str], list[tuple]]:
    """(problems, [(cell, where, entry, table, re-simulated)] of every entry compared)."""
    seen = []
    g = lib if isinstance(lib, Group) else liberty.read(lib)
    tol = tolerances or (SCL_TOLERANCES if str(g.args[0]).startswith("alkeep_scl") else TOLERANCES)
    delay_t = _first(g, "lu_table_template", lambda t: str(t.args[0]) == "delay_template")
    power_t = _first(g, "power_lut_template")
    cells = {str(c.args[0]): c for c in g.get_groups("cell")}
    out = []
    for s in sims:
        cg = cells.get(s.cell)
        if cg is None:
            out.append(f"{s.cell}: not in the Liberty file")
            continue

        def check(where, entry, want, got):
            rel, floor, _ = tol[ENTRY_KIND[entry]]
            unit = UNIT[ENTRY_KIND[entry]]
            seen.append((s.cell, where.strip(), entry, want, got))
            if want is None:
                out.append(f"{s.cell} {where}{entry}: not in the file (re-simulated {got:.4g} {unit})")
            elif not abs(want - got) <= rel * abs(got) + floor:
                out.append(f"{s.cell} {where}{entry}: table {want:.4g} {unit} vs re-simulated {got:.4g} {unit} "
                           f"(> {rel:.0%})")

        pins = {str(p.args[0]): p for p in cg.get_groups("pin")}
        for (pin, o), vals in s.arcs.items():
            opin = pins.get(o)
            rel_pin = lambda t: _q(t.get("related_pin")) == pin
            timing = opin and _first(opin, "timing", lambda t: rel_pin(t) and str(t.get("timing_type") or "combinational") == "combinational")
            power = opin and _first(opin, "internal_power", rel_pin)
            for entry, got in vals.items():
                grp, template = (power, power_t) if entry.endswith("_power") else (timing, delay_t)
                table = grp and _first(grp, entry)
                want = liberty.interpolate(table, s.slew, s.load, template) if table is not None else None
                check(f"{pin}->{o} ", entry, want, got)
        for pin, caps in s.pins.items():
            pg = pins.get(pin)
            caps = {**caps, "capacitance": (caps["rise_capacitance"] + caps["fall_capacitance"]) / 2}
            for entry, got in caps.items():
                want = pg.get(entry) if pg is not None else None
                check(f"pin {pin} ", entry, None if want is None else float(_q(want)), got)
        if s.leakage:
            file_leak = [(when_state(lg.get("when") or ""), float(_q(lg["value"]))) for lg in cg.get_groups("leakage_power")]
            simulated = [st for st, _ in s.leakage if st]
            for state, got in s.leakage:
                if not state:
                    continue
                want = next((v for st, v in file_leak if st == state), None)
                check(f'when "{when_text(state)}" ', "leakage_power", want, got)
            for st, v in file_leak:
                if st not in simulated:
                    out.append(f'{s.cell} when "{when_text(st)}" leakage_power: {v:.4g} nW for a state the bench '
                               f'does not have (states: {", ".join(when_text(x) for x in simulated)})')
            mean = sum(v for _, v in s.leakage) / len(s.leakage)
            check("", "cell_leakage_power", float(_q(cg["cell_leakage_power"])) if cg.get("cell_leakage_power") is not None else None, mean)
        if s.static is not None:
            check("", "cell_leakage_power", float(_q(cg["cell_leakage_power"])) if cg.get("cell_leakage_power") is not None else None, s.static)
    return out, seen


def scaled(lib, cell: str, entry: str, factor: float, related: str | None = None, when: str | None = None) -> Group:
    """A copy of a Liberty file (Group) with one entry of one cell multiplied by `factor`: a table
    (entry = cell_rise, rise_power, ..., of the first timing / internal_power group, or of the one
    whose related_pin is `related`), a pin attribute (entry = capacitance of pin `related`),
    a leakage_power value (when = its `when` text) or cell_leakage_power."""
    import copy
    g = copy.deepcopy(lib if isinstance(lib, Group) else liberty.read(lib))
    cg = g.get_group("cell", cell)

    def scale_attr(grp, name):
        for a in grp.attributes:
            if a.name == name:
                if name == "values":
                    from liberty.types import EscapedString
                    a.value = [EscapedString(", ".join(f"{float(x) * factor:.6g}" for x in str(r.value if hasattr(r, "value") else r).strip('"').split(",")))
                               for r in a.value]
                else:
                    a.value = f"{float(_q(a.value)) * factor:.6g}"
                return
        raise AlkeepError(f"{cell}: no attribute {name}")

    if entry == "cell_leakage_power":
        scale_attr(cg, entry)
    elif entry == "leakage_power":
        lg = next(l for l in cg.get_groups("leakage_power") if when_state(l["when"]) == when_state(when))
        scale_attr(lg, "value")
    elif entry.endswith("capacitance"):
        scale_attr(cg.get_group("pin", related), entry)
    else:
        kind = "internal_power" if entry.endswith("_power") else "timing"
        grp = next(t for p in cg.get_groups("pin") for t in p.get_groups(kind)
                   if related is None or _q(t.get("related_pin")) == related)
        scale_attr(grp.get_group(entry), "values")
    return g


def swapped(lib, cell: str, a: str, b: str, related: str | None = None) -> Group:
    """A copy with tables `a` and `b` of one timing / internal_power group exchanged (a writer that
    wrote each under the other's name), or two leakage_power values exchanged (a, b: `when`s)."""
    import copy
    g = copy.deepcopy(lib if isinstance(lib, Group) else liberty.read(lib))
    cg = g.get_group("cell", cell)
    if a in ENTRY_KIND:
        kind = "internal_power" if a.endswith("_power") else "timing"
        grp = next(t for p in cg.get_groups("pin") for t in p.get_groups(kind)
                   if related is None or _q(t.get("related_pin")) == related)
        ta, tb = grp.get_group(a), grp.get_group(b)
        ta.group_name, tb.group_name = b, a
    else:
        la, lb = (next(l for l in cg.get_groups("leakage_power") if when_state(l["when"]) == when_state(w)) for w in (a, b))
        va, vb = (next(x for x in l.attributes if x.name == "value") for l in (la, lb))
        va.value, vb.value = vb.value, va.value
    return g


# ================================================================ CMOS library

SETTLE_NS, SETTLE_NS_PER_PF = 2.0, 1000.0   # this bench's quiet time after a ramp: 4x the writer's


def cmos_point() -> tuple[float, float]:
    """(input transition ns, load pF) of the check: off the grid in load (the geometric middle of
    the third and fourth), on the third input transition. A delay is close to linear in the load,
    not in the input transition: at the middle of slews 3-4 the bilinear interpolation alone was
    off by up to 5 % (CMOS inv) and 9 % (SCL t4 cell_fall), most of a 10 % gate."""
    s, l = liberty.SLEWS_NS, liberty.LOADS_PF
    return s[2], math.sqrt(l[2] * l[3])


def cmos_sims(cells, c, workdir: Path) -> list[Sim]:
    """Every arc (all side states) of every combinational cell at cmos_point() in one transient,
    input pins without an arc (a header's SLEEP) ramped alone (one session), and every input state
    of every non-sequential cell at one DC operating point (a second session)."""
    c = liberty.corner(c)
    subjects = [liberty.subject(x) for x in cells]
    subjects = [s for s in subjects if not liberty.is_sequential(s)]
    slew, load = cmos_point()
    vdd = c.vdd
    ramp = slew / (liberty.SLEW_HIGH - liberty.SLEW_LOW)
    half = ramp + SETTLE_NS + SETTLE_NS_PER_PF * load
    t1, t2, t_end = 0.2, 0.2 + half, 0.2 + 2 * half
    pwl = f"PWL(0 0 {t1:.6g}n 0 {t1 + ramp:.6g}n {vdd:g} {t2:.6g}n {vdd:g} {t2 + ramp:.6g}n 0)"
    head = liberty._header("independent check", c, [s.netlist for s in subjects]) + f"VVBN n_vbn 0 dc {c.vbn:g}\n"
    deck, ldeck = [head, liberty.ACCURACY], [head, spice.LEAKAGE_OPTIONS]
    ctl, lctl = [".control"], [".control", "op"]
    probes, leaks = [], []

    def inst(k, s, signals: dict, supplies: dict):
        nodes = []
        for p in liberty.netlist_ports(s):
            if p in signals:
                nodes.append(signals[p])
            elif p in supplies:
                nodes.append(supplies[p])
            else:
                nodes.append({"VGND": "0", "VNB": "0", "VBN": "n_vbn"}[p])
        return f"XI{k} {' '.join(nodes)} {s.name}\n"

    k = 0
    # ---- leakage: one instance per state, its own VPWR, KAPWR, VPB sources
    for s in subjects:
        for state in liberty.input_states(s):
            vpwr = 0.0 if s.kind == "switch" and state.get(s.inputs[0]) else vdd   # header asleep
            sup = {}
            for port, v in (("VPWR", vpwr), ("KAPWR", vdd), ("VPB", vdd)):
                ldeck.append(f"VL{k}_{port} l{k}_{port.lower()} 0 dc {v:g}\n")
                sup[port] = f"l{k}_{port.lower()}"
            sig = {}
            for pin in s.inputs:
                sig[pin] = f"l{k}_{pin.lower()}"
                ldeck.append(f"VL{k}_IN{pin} {sig[pin]} 0 dc {vdd * state[pin]:g}\n")
            for o in s.outputs:
                sig[o] = f"l{k}_{o.lower()}"
            ldeck.append(inst(k, s, sig, sup))
            terms = " + ".join(f"{v:g} * (-i(VL{k}_{port}))" for port, v in (("VPWR", vpwr), ("KAPWR", vdd), ("VPB", vdd)) if v)
            lctl += [f"let lk{k} = {terms}", f"print lk{k}"]
            leaks.append((s, state, k))
            k += 1
    ctl.append(f"tran {ramp / 100:.4g}n {t_end:.6g}n 0 {min(ramp / 10, liberty.MAX_STEP_NS):.4g}n")
    # ---- arcs: one instance per side state; inputs without an arc ramped alone, unloaded
    arcs = {s.name: liberty.arcs_of(s) for s in subjects}
    for s in subjects:
        timed = {a.pin for a in arcs[s.name]}
        runs = [(a, side, hi) for a in arcs[s.name] for side, hi in a.sides]
        runs += [(None, {p: 0 for p in s.inputs if p != pin}, pin) for pin in s.inputs if pin not in timed]
        for arc, side, hi in runs:
            pin = arc.pin if arc else hi
            sig, sup = {}, {}
            for port in ("VPWR", "KAPWR", "VPB"):
                deck.append(f"VT{k}_{port} t{k}_{port.lower()} 0 dc {vdd:g}\n")
                sup[port] = f"t{k}_{port.lower()}"
            for p in s.inputs:
                sig[p] = f"t{k}_{p.lower()}"
                deck.append(f"VT{k}_IN{p} {sig[p]} 0 " + (pwl if p == pin else f"dc {vdd * side[p]:g}") + "\n")
            for o in s.outputs:
                sig[o] = f"t{k}_{o.lower()}"
                if arc and o == arc.output:
                    deck.append(f"CT{k} {sig[o]} 0 {load:g}p\n")
            deck.append(inst(k, s, sig, sup))
            supply = f"VT{k}_{s.supply}"
            for w, (a, b) in enumerate(((t1, t2), (t2, t_end))):
                ctl.append(f"meas tran c{w}_{k} integ i(VT{k}_IN{pin}) from={a:.6g}n to={b:.6g}n")
                if arc is None:
                    continue
                oedge = ("rise" if hi else "fall") if w == 0 else ("fall" if hi else "rise")
                lo_v, hi_v = (0.2 * vdd, 0.8 * vdd) if oedge == "rise" else (0.8 * vdd, 0.2 * vdd)
                vout = f"v({sig[arc.output]})"
                ctl += [f"meas tran d{w}_{k} trig at={a + ramp / 2:.6g}n targ {vout} val={vdd / 2:g} {oedge}=1 td={a:.6g}n",
                        f"meas tran s{w}_{k} trig {vout} val={lo_v:g} {oedge}=1 td={a:.6g}n "
                        f"targ {vout} val={hi_v:g} {oedge}=1 td={a:.6g}n",
                        f"meas tran e{w}_{k} integ i({supply}) from={a:.6g}n to={b:.6g}n",
                        f"meas tran f{w}_{k} find {vout} at={b - 0.002:.6g}n"]
            probes.append((s, arc, side, hi, pin, k))
            k += 1
    ctl += [".endc", ".end", ""]
    lctl += [".endc", ".end", ""]
    # two sessions (the trimmed models load in ~0.2 s): at leakage's abstol (1e-15) the transient
    # stalls, and idle instances cost as much per time point as switching ones
    values = spice.run_deck("".join(deck) + "\n".join(ctl), workdir, f"independent_{c.library}")
    values.update(spice.run_deck("".join(ldeck) + "\n".join(lctl), workdir, f"independent_leakage_{c.library}"))

    def get(name):
        v = values.get(name)
        if v is None:
            raise AlkeepError(f"{workdir}/independent_{c.library}.log: no value for {name}")
        return v

    sims = {s.name: Sim(s.name, slew, load) for s in subjects}
    for s, state, n in leaks:
        v = get(f"lk{n}")
        sims[s.name].leakage.append((state, 0.0 if abs(v) < liberty.LEAK_FLOOR_W else v * 1e9))
    acc, caps = {}, {}
    for s, arc, side, hi, pin, n in probes:
        cap = caps.setdefault((s.name, pin), {"rise_capacitance": [], "fall_capacitance": []})
        cap["rise_capacitance"].append(abs(get(f"c0_{n}")) / vdd * 1e12)
        cap["fall_capacitance"].append(abs(get(f"c1_{n}")) / vdd * 1e12)
        if arc is None:
            continue
        a = acc.setdefault((s.name, arc.pin, arc.output), {})
        for w in (0, 1):
            oedge = ("rise" if hi else "fall") if w == 0 else ("fall" if hi else "rise")
            final = get(f"f{w}_{n}")
            if abs(final - (vdd if oedge == "rise" else 0.0)) > 0.01 * vdd:
                raise AlkeepError(f"{s.name} {arc.pin}->{arc.output}: output at {final:.3f} V, not settled after its {oedge}")
            energy = -get(f"e{w}_{n}") * vdd - (load * 1e-12 * vdd ** 2 if oedge == "rise" else 0.0)
            a.setdefault(f"cell_{oedge}", []).append(get(f"d{w}_{n}") * 1e9)
            a.setdefault(f"{oedge}_transition", []).append(get(f"s{w}_{n}") * 1e9)
            a.setdefault(f"{oedge}_power", []).append(energy * 1e12)
    for (name, pin, o), a in acc.items():
        sims[name].arcs[pin, o] = {e: (sum(v) / len(v) if e.endswith("_power") else max(v)) for e, v in a.items()}
    for (name, pin), cap in caps.items():
        sims[name].pins[pin] = {e: sum(v) / len(v) for e, v in cap.items()}
    return list(sims.values())




# ================================================================ SCL libraries


@dataclass(frozen=True)
class SclBench:
    """What the SCL bench takes from a file: its name (ISS, load type), thresholds, axes, cells."""
    library: str
    iss: float
    load_type: str
    vdd: float
    mid_in: float
    mid_out: float
    s_lo: float
    s_hi: float
    slew: float     # ns, the off-grid input transition aimed at
    load: float     # pF
    cells: tuple


def scl_bench(lib) -> SclBench:
    g = lib if isinstance(lib, Group) else liberty.read(lib)
    f = lambda name: float(_q(g[name]))
    vdd = f("nom_voltage")
    name = str(g.args[0])
    iss = next(i for i in liberty.SCL_ISS if name.endswith("_" + liberty.scl_name(i)))
    t = _first(g, "lu_table_template", lambda x: str(x.args[0]) == "delay_template")
    slews, loads = liberty._numbers(t["index_1"]), liberty._numbers(t["index_2"])
    return SclBench(name, iss, "dt" if name.startswith("alkeep_scl_dt_") else "cm", vdd,
                    f("input_threshold_pct_rise") / 100 * vdd, f("output_threshold_pct_rise") / 100 * vdd,
                    f("slew_lower_threshold_pct_rise") / 100 * vdd, f("slew_upper_threshold_pct_rise") / 100 * vdd,
                    slews[2], math.sqrt(loads[2] * loads[3]),   # as cmos_point()
                    tuple(str(x.args[0]) for x in g.get_groups("cell")))


SCL_SETTLE_TAUS = 20   # half period after the ramp, in t1 time constants (the writer's 15, and more)


def scl_sims(lib, c, workdir: Path) -> list[Sim]:
    """The first arc (all side states) of every combinational cell of an SCL library in one
    transient, and the static power of every cell at one operating point (a second session): VBN from a replica servo (scl_buf t1 at its own output
    levels, tail held at ISS), inputs ramped between the replica's levels over slew / 0.6 by
    B sources (a 0 V source in series measures the pin's charge), the complement driven as the
    complement, side inputs at the levels, Y and Y_N each loaded."""
    from . import cells as registry, scl
    c = liberty.corner(c)
    b = scl_bench(lib)
    subs = [liberty.scl_subject(registry.find(n)) for n in b.cells]
    ref = liberty.scl_subject(registry.find(liberty.SCL_REFERENCES[b.load_type]))
    vsw = (b.s_hi - b.s_lo) / (liberty.SCL_SLEW_HIGH - liberty.SCL_SLEW_LOW)
    tau = vsw * (liberty.SCL_C_SELF_PF + b.load) * 1e-12 / b.iss * 1e9        # ns, a t1 output
    ramp = b.slew / (liberty.SCL_SLEW_HIGH - liberty.SCL_SLEW_LOW)
    half = ramp + SCL_SETTLE_TAUS * tau
    t1, t2, t_end = 0.05 * half, 1.05 * half, 2.05 * half
    sup = {"VPWR": "n_vdd", "KAPWR": "n_vdd", "VPB": "n_vdd", "VGND": "0", "VNB": "0", "VBN": "n_vbn"}
    deck = [liberty._header("SCL independent check", c, [s.netlist for s in subs] + [ref.netlist]), liberty.ACCURACY,
            f"VDD n_vdd 0 {c.vdd:g}\nVA r_a 0 {c.vdd:g}\nVAN r_an 0 0\n",
            liberty._scl_instance(ref, "ref", {"A": "r_a", "A_N": "r_an", "Y": "r_y", "Y_N": "r_yn"}, sup),
            "BA p_a 0 V = v(r_y)\nBAN p_an 0 V = v(r_yn)\nVREPG n_g 0 0\n",
            liberty._scl_instance(ref, "rep", {"A": "p_a", "A_N": "p_an", "Y": "p_y", "Y_N": "p_yn"}, {**sup, "VGND": "n_g"}),
            f"IBREF 0 n_err {b.iss:g}\nFBREP n_err 0 VREPG 1\nRERR n_err 0 1e13\nCERR n_err 0 1\nEVBN n_vbn 0 n_err 0 1\n",
            f"VLOG n_l 0 PWL(0 0 {t1:.6g}n 0 {t1 + ramp:.6g}n 1 {t2:.6g}n 1 {t2 + ramp:.6g}n 0)\n"]
    sdeck = list(deck)
    lvl = lambda bit: "v(p_y)" if bit else "v(p_yn)"
    ctl, sctl = [".control"], [".control", "op", "print v(n_vbn) v(p_y) v(p_yn)"]
    meas, statics, probes = [], [], []
    k = 0
    for s in subs:
        pairs = scl.diff_pairs(s.inputs)
        # ---- static power: true inputs low, complements high; own VPWR, KAPWR, VPB sources
        sig = {}
        for t, cp in pairs:
            sig[t], sig[cp] = f"l{k}_{t.lower()}", f"l{k}_{cp.lower()}"
            sdeck.append(f"BL{k}_{t} {sig[t]} 0 V = {lvl(0)}\nBL{k}_{cp} {sig[cp]} 0 V = {lvl(1)}\n")
        for o in s.outputs:
            sig[o] = f"l{k}_{o.lower()}"
        own = {}
        for port in ("VPWR", "KAPWR", "VPB"):
            sdeck.append(f"VL{k}_{port} l{k}_{port.lower()} 0 dc {c.vdd:g}\n")
            own[port] = f"l{k}_{port.lower()}"
        sdeck.append(liberty._scl_instance(s, f"L{k}", sig, {**sup, **own}))
        sctl += [f"let lk{k} = {c.vdd:g} * (-i(VL{k}_VPWR) - i(VL{k}_KAPWR) - i(VL{k}_VPB))", f"print lk{k}"]
        statics.append((s, k))
        k += 1
        if liberty.scl_seq_kind(s.cell):
            continue      # latch, flop: clock-to-Q and setup in liberty.scl_seq_independent
        # ---- the first arc: one instance per side state (every arc of every cell doubled the
        # CPU time of a deck whose cost is the number of switching instances)
        for arc in liberty.scl_arcs(s)[:1]:
            for side, hi in arc.sides:
                sig = {}
                for t, cp in pairs:
                    sig[t], sig[cp] = f"t{k}_{t.lower()}", f"t{k}_{cp.lower()}"
                    if t == arc.pin:
                        deck.append(f"BT{k}_{t} t{k}_src 0 V = v(p_yn) + (v(p_y) - v(p_yn)) * v(n_l)\n"
                                    f"VT{k}_IN t{k}_src {sig[t]} 0\n"
                                    f"BT{k}_{cp} {sig[cp]} 0 V = v(p_y) - (v(p_y) - v(p_yn)) * v(n_l)\n")
                    else:
                        deck.append(f"BT{k}_{t} {sig[t]} 0 V = {lvl(side[t])}\nBT{k}_{cp} {sig[cp]} 0 V = {lvl(1 - side[t])}\n")
                for o in s.outputs:
                    sig[o] = f"t{k}_{o.lower()}"
                    deck.append(f"CT{k}_{o} {sig[o]} 0 {b.load:g}p\n")
                deck.append(f"VT{k}_VPWR t{k}_vpwr 0 dc {c.vdd:g}\n")
                deck.append(liberty._scl_instance(s, f"T{k}", sig, {**sup, "VPWR": f"t{k}_vpwr"}))
                vin, vout = f"v({sig[arc.pin]})", f"v({sig[arc.output]})"
                for w, (a, e) in enumerate(((t1, t2), (t2, t_end))):
                    iedge = "rise" if w == 0 else "fall"
                    oedge = ("rise" if hi else "fall") if w == 0 else ("fall" if hi else "rise")
                    ia, ib = (b.s_lo, b.s_hi) if iedge == "rise" else (b.s_hi, b.s_lo)
                    oa, ob = (b.s_lo, b.s_hi) if oedge == "rise" else (b.s_hi, b.s_lo)
                    meas += [f"meas tran is{w}_{k} trig {vin} val={ia:.9g} {iedge}=1 td={a:.6g}n "
                            f"targ {vin} val={ib:.9g} {iedge}=1 td={a:.6g}n",
                            f"meas tran d{w}_{k} trig {vin} val={b.mid_in:.9g} {iedge}=1 td={a:.6g}n "
                            f"targ {vout} val={b.mid_out:.9g} {oedge}=1 td={a:.6g}n",
                            f"meas tran s{w}_{k} trig {vout} val={oa:.9g} {oedge}=1 td={a:.6g}n "
                            f"targ {vout} val={ob:.9g} {oedge}=1 td={a:.6g}n",
                            f"meas tran e{w}_{k} integ i(VT{k}_VPWR) from={a:.6g}n to={e:.6g}n",
                            f"meas tran i{w}_{k} find i(VT{k}_VPWR) at={e - 0.001 * tau:.6g}n",
                            f"meas tran c{w}_{k} integ i(VT{k}_IN) from={a:.6g}n to={e:.6g}n",
                            f"meas tran f{w}_{k} find {vout} at={e - 0.001 * tau:.6g}n"]
                probes.append((s, arc, hi, k))
                k += 1
    step = min(ramp / 50, tau / 4 / 20)
    ctl += [f"tran {step:.4g}n {t_end:.6g}n 0 {min(ramp / 20, tau / 4 / 8):.4g}n", *meas, ".endc", ".end", ""]
    sctl += [".endc", ".end", ""]
    # two sessions: idle instances in the transient cost as much per time point as switching ones
    values = spice.run_deck("".join(deck) + "\n".join(ctl), workdir, f"independent_{b.library}")
    values.update(spice.run_deck("".join(sdeck) + "\n".join(sctl), workdir, f"independent_static_{b.library}"))

    def get(name):
        v = values.get(name)
        if v is None:
            raise AlkeepError(f"{workdir}/independent_{b.library}.log: no value for {name}")
        return v

    slew_in = [get(f"is{w}_{n}") * 1e9 for _, _, _, n in probes for w in (0, 1)]
    sims = {s.name: Sim(s.name, sum(slew_in) / len(slew_in) if slew_in else b.slew, b.load) for s in subs}
    for s, n in statics:
        sims[s.name].static = get(f"lk{n}") * 1e9
    acc, caps = {}, {}
    for s, arc, hi, n in probes:
        a = acc.setdefault((s.name, arc.pin, arc.output), {})
        cap = caps.setdefault((s.name, arc.pin), {"rise_capacitance": [], "fall_capacitance": []})
        dur = (t2 - t1) * 1e-9
        for w in (0, 1):
            oedge = ("rise" if hi else "fall") if w == 0 else ("fall" if hi else "rise")
            final = get(f"f{w}_{n}")
            if (final > b.s_hi) != (oedge == "rise") or (final < b.s_lo) != (oedge == "fall"):
                raise AlkeepError(f"{s.name} {arc.pin}->{arc.output}: output at {final:.4f} V after its {oedge}")
            a.setdefault(f"cell_{oedge}", []).append(get(f"d{w}_{n}") * 1e9)
            a.setdefault(f"{oedge}_transition", []).append(get(f"s{w}_{n}") * 1e9)
            a.setdefault(f"{oedge}_power", []).append((-get(f"e{w}_{n}") + get(f"i{w}_{n}") * dur) * c.vdd * 1e12)
            cap["rise_capacitance" if w == 0 else "fall_capacitance"].append(abs(get(f"c{w}_{n}")) / vsw * 1e12)
    for (name, pin, o), a in acc.items():
        sims[name].arcs[pin, o] = {e: (sum(v) / len(v) if e.endswith("_power") else max(v)) for e, v in a.items()}
    for (name, pin), cap in caps.items():
        sims[name].pins[pin] = sims[name].pins[pin + "_N"] = {e: sum(v) / len(v) for e, v in cap.items()}
    return list(sims.values())


def scl_all_sims(paths_corners, workdir: Path, jobs: int = 2) -> dict:
    """{path: [Sim]} of several SCL libraries, `jobs` sessions at a time."""
    items = list(paths_corners)
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        got = pool.map(lambda pc: scl_sims(pc[0], pc[1], Path(workdir) / Path(pc[0]).stem), items)
        return {p: s for (p, _), s in zip(items, got)}


# ================================================================ SCL: one row regenerated

SCL_REGEN_ROW = 2   # the input transition of the independent check (scl_bench): there the tables
                    # are both regenerated exactly and re-simulated independently


@dataclass
class SclRow:
    """One row of an SCL library regenerated by the writer's own sweep (scl_row_regeneration)."""
    row: int
    tables: dict      # (cell, pin, output) -> liberty.ArcTables (only row `row` filled)
    leakage: dict     # cell -> W


def scl_row_regeneration(lib, c, workdir: Path, row: int = SCL_REGEN_ROW) -> SclRow:
    """The writer's own regeneration of one row (input transition `row`, every load) of every arc
    table of an SCL library (cell_rise/fall, rise/fall_transition, rise/fall_power of every
    combinational arc and a latch's D -> Q) and every cell's cell_leakage_power. The deck is the
    writer's (liberty.scl_sweep_deck with every probe of the library, as write_scl_liberty runs
    it: one session per row), so the numbers equal a full regeneration's; `row_differences`
    compares a file with it. Not covered: the other rows, pin capacitances (means over the whole
    sweep), the latch's and flop's clock-to-Q and setup/hold (liberty.scl_seq_independent checks
    one value of each)."""
    from . import cells as registry
    c = liberty.corner(c)
    b = scl_bench(lib)
    subjects, arcs = [], []
    for name in b.cells:
        s = liberty.scl_snapshot(liberty.scl_subject(registry.find(name)), workdir)
        kind = liberty.scl_seq_kind(s.cell)
        arcs += [liberty.scl_latch_arc(s)] if kind == "latch" else ([] if kind else liberty.scl_arcs(s))
        subjects.append(s)
    ref = next((s for s in subjects if s.name == liberty.SCL_REFERENCES[b.load_type]), None)
    op = liberty.scl_operating_point(ref, c, b.iss, workdir, b.load_type)
    tables = liberty.scl_characterize_arcs({s.name: s for s in subjects}, arcs, c, op, workdir, 1, rows=(row,))
    return SclRow(row, tables, liberty.scl_leakage(subjects, c, op, workdir))


def row_differences(lib, regen: SclRow) -> list[str]:
    """Entries of a file's row `regen.row` (and cell_leakage_power) that differ from the
    regeneration beyond liberty.RTOL / ATOL, the tolerance of the CMOS views' regeneration test."""
    g = lib if isinstance(lib, Group) else liberty.read(lib)
    rtol, atol, row = liberty.RTOL, liberty.ATOL, regen.row
    differ = lambda x, y: abs(x - y) > rtol * max(abs(x), abs(y)) + atol
    cells = {str(x.args[0]): x for x in g.get_groups("cell")}
    out = []
    for (cell, pin, o), t in regen.tables.items():
        opin = cells[cell].get_group("pin", o)
        timing = _first(opin, "timing", lambda x: _q(x.get("related_pin")) == pin and str(x.get("timing_type")) == "combinational")
        power = _first(opin, "internal_power", lambda x: _q(x.get("related_pin")) == pin)
        for entry in ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power"):
            grp = power if entry.endswith("_power") else timing
            table = grp and _first(grp, entry)
            if table is None:
                out.append(f"{cell} {pin}->{o} {entry}: not in the file")
                continue
            file_row = liberty._numbers([table["values"][row]])
            for k, (x, y) in enumerate(zip(file_row, getattr(t, entry)[row])):
                if differ(x, y):
                    out.append(f"{cell} {pin}->{o} {entry}[{row}][{k}]: file {x:g} vs regenerated {y:g}")
    for name, w in regen.leakage.items():
        x = float(_q(cells[name]["cell_leakage_power"]))
        if differ(x, w * 1e9):
            out.append(f"{name} cell_leakage_power: file {x:g} vs regenerated {w * 1e9:g}")
    return out
