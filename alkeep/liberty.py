"""Liberty (NLDM) views of Alkeep cells, characterized in ngspice from their extracted netlists.

Corners (one file each): tt 25 C 1.80 V -> alkeep_tt_025C_1v80, ss 100 C 1.60 V -> alkeep_ss_100C_1v60
(slow devices, hot, VDD - 11%: the worst delay corner the kit also publishes). Models: the kit's
combined (continuous) library through alkeep.spice's trimmed copy; netlist: <name>.pex.spice
(Magic extraction with parasitic C).

Table axes (every NLDM table is SLEWS_NS x LOADS_PF, 6 x 6), chosen from the cells' real use:
- input transition, 20-80 % (the input is a linear ramp of slew/0.6 from rail to rail):
  10 ps (a strong driver at light load; our fastest output edge is ~9 ps) to 1.2 ns (beyond the
  slowest output edge the library makes, inv at ss at the largest load, ~0.75 ns, so a path of
  our cells stays inside the tables instead of extrapolating). Geometric steps.
- output load: 0.5 fF (a short wire; one inv or cbuf input is ~2.7 fF) to 60 fF (fanout 8 of
  such inputs plus ~250 um of met1/met2 routing at ~0.15 fF/um: more than a cell of inv
  strength should drive, and max_capacitance says so). Geometric steps.
Thresholds: delays 50 % to 50 %, transitions 20 % to 80 % (slew_derate_from_library 1).

Measured per sweep point, for every timing arc: delay and transition of each output edge, the
charge drawn from VPWR over each half period (internal energy = VDD * Q - C_load * VDD^2 for an
output rise, VDD * Q for a fall, so that internal + 1/2 C V^2 per toggle adds up to the energy
drawn per cycle) and the charge into the input (pin capacitance = mean |Q_in| / VDD over the
sweep, Miller charge included). Leakage: one DC operating point (gmin 1e-15) per input state,
power = sum over supplies of V * I delivered, settled (a flop's operating points start from the
node voltages of a clocked transient: seq_leakage); cell_leakage_power = mean over the states.

Speed: all arcs of all cells are instantiated in one netlist and all sweep points run in one
.control block (alter the ramps and loads, tran, meas, destroy all): one model load per ngspice
session; `jobs` sessions split the sweep points.

Growth: arcs come from ARC_KINDS (cell kind -> function listing arcs); each arc kind names the
measurement that fills its tables. Flops (setup/hold, clock-to-q) and power cells add entries.
"""
from __future__ import annotations

import itertools
import math
import re
import subprocess
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.types import Attribute, EscapedString, Group

from . import BUILD, bench, pdk, spice
from .errors import AlkeepError

# ---------------------------------------------------------------- corners and axes


@dataclass(frozen=True)
class Corner:
    process: str  # model corner: tt, ss, ...
    temp: float  # C
    vdd: float  # V, on VPWR, KAPWR and VPB
    vbn: float = 0.0  # SCL tail bias; no cell uses it yet (set it when SCL cells arrive)

    @property
    def name(self) -> str:
        return f"{self.process}_{self.temp:03.0f}C_{self.vdd:.2f}".replace("-", "n").replace(".", "v")

    @property
    def library(self) -> str:
        return f"alkeep_{self.name}"


CORNERS = {"tt": Corner("tt", 25.0, 1.80), "ss": Corner("ss", 100.0, 1.60)}
SLEWS_NS = (0.01, 0.03, 0.08, 0.2, 0.5, 1.2)  # 20-80 % input transition
LOADS_PF = (0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06)
SLEW_LOW, SLEW_HIGH = 0.2, 0.8  # transition thresholds (fraction of VDD)
SETTLE_NS, SETTLE_NS_PER_PF = 0.5, 200.0  # quiet time after each input ramp: a 200 kohm driver (isolo's hvt L 0.25 pull-up); the SETTLED check guards it
# Time-step control: the default chgtol (1e-14 C) is larger than any charge in a cell, so the
# truncation-error control never acts and 20 ps steps cut transitions by up to 25 %. With
# chgtol 1e-20, reltol 1e-5 and steps <= 20 ps the tables are within 0.3 % (timing) and 0.7 %
# (energy) of a 0.1 ps fixed-step run, in 1/20 of its time.
ACCURACY = ".option reltol=1e-5 chgtol=1e-20\n"
MAX_STEP_NS = 0.02
SETTLED = 0.01  # an output is settled within 1 % of VDD from its rail at the end of a half period
LEAK_FLOOR_W = 1e-15  # |leakage| below 1 fW is solver noise (gmin 1e-15 S): written as 0
RTOL, ATOL = 1e-3, 1e-6  # regeneration tolerance: relative, and absolute in file units (ns, pF, nW, pJ)
SUPPLY_PORTS = bench.SUPPLY_PORTS
PHYSICAL = {"tap": "is_tap_cell", "fill": "is_filler_cell", "decap": "is_decap_cell"}


def settled(value, target, scale: float, fraction: float = SETTLED) -> bool:
    """The characterizer's settling guard: value within fraction x scale of target (either side)."""
    return value is not None and target is not None and abs(value - target) <= fraction * scale


def corner(c) -> Corner:
    if isinstance(c, Corner):
        return c
    if c not in CORNERS:
        raise AlkeepError(f"unknown Liberty corner '{c}': use one of {', '.join(CORNERS)}")
    return CORNERS[c]


def view_path(c, folder: Path | None = None) -> Path:
    from . import REPO
    return Path(folder or REPO / "views") / f"{corner(c).library}.lib"


# ---------------------------------------------------------------- subjects and arcs


@dataclass
class Subject:
    """What characterization needs of a cell: ports, function, extracted netlist, area."""
    name: str
    kind: str
    inputs: list
    outputs: list
    function: dict  # output -> Verilog expression (cell.yaml)
    netlist: Path
    area: float  # um^2
    description: str = ""
    model: str = ""  # Verilog statements of a sequential model (cell.yaml `model:`)
    cell: object = None  # the registry cell (alkeep.cells.Cell), when there is one
    always_on: bool = False  # powered from KAPWR (cbuf_ao, isolo, header, rdff): pins relate to KAPWR

    @property
    def supply(self) -> str:
        """The pg_pin the cell's signal pins and internal power relate to."""
        return "KAPWR" if self.always_on else "VPWR"

    @property
    def ports(self):
        return self.inputs + self.outputs


def lef_area(lef: Path) -> float:
    m = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", Path(lef).read_text(), re.M)
    if not m:
        raise AlkeepError(f"{lef}: no SIZE line")
    return round(float(m.group(1)) * float(m.group(2)), 6)


def subject(cell) -> Subject:
    """A registry cell with its build outputs (needs `alkeep cells build`)."""
    if isinstance(cell, Subject):
        return cell
    pex, lef = cell.out(".pex.spice"), cell.out(".lef")
    for p in (pex, lef):
        if not p.is_file():
            raise AlkeepError(f"{p} missing: run `alkeep cells build {cell.name}` first")
    return Subject(cell.name, cell.kind, list(cell.inputs), list(cell.outputs), dict(cell.function),
                   pex, lef_area(lef), cell.description, cell.model, cell, is_always_on(cell))


# Kinds whose cells draw from KAPWR by what they are (a header's sources, a retention flop's shadow
# latch); any other cell is always-on when cell.yaml gives it `supply: kapwr` (cbuf_ao, isolo):
# an isolation clamp may be either (isolo on KAPWR; isosrc on the switched VPWR).
ALWAYS_ON_KINDS = ("switch", "retention")


def is_always_on(cell) -> bool:
    """Cells whose devices sit on the always-on KAPWR rail: headers, retention flops, and any
    cell (logic, isolation) whose cell.yaml `supply` is kapwr; its pins relate to KAPWR."""
    return cell.kind in ALWAYS_ON_KINDS or cell.params.get("supply") == "kapwr"


def netlist_ports(subj: Subject) -> list[str]:
    """Ports of the subject's netlist subckt. Signals must come first, in cell order; supplies
    follow, and a cell whose layout joins supplies (tap: VPB=KAPWR, VNB=VGND) lists fewer."""
    ports, line = bench.subckt_ports(subj.netlist, subj.name)
    ports = [p.upper() if p.upper() in SUPPLY_PORTS else p for p in ports]
    n = len(subj.ports)
    if ports[:n] != subj.ports or any(p not in SUPPLY_PORTS for p in ports[n:]):
        raise AlkeepError(f"{subj.netlist}:{line}: .subckt {subj.name} ports {' '.join(ports)}; expected "
                          f"{' '.join(subj.ports)} then supplies from {' '.join(SUPPLY_PORTS)}")
    return ports


def liberty_function(expr: str) -> str:
    """Verilog expression of cell.yaml in Liberty syntax."""
    text = expr.strip()
    text = re.sub(r"\b1'b1\b", "1", text)
    text = re.sub(r"\b1'b0\b", "0", text)
    text = text.replace("&&", "&").replace("||", "|").replace("~", "!")
    if re.search(r"[^\w\s!&|^()]", text):
        raise AlkeepError(f"function '{expr}' has an operator Liberty output does not support")
    return text


def eval_function(lib_expr: str, env: dict) -> int:
    """Value of a Liberty function (!, &, |, ^, 0, 1) on input bits."""
    py = lib_expr.replace("!", " not ").replace("&", " and ").replace("|", " or ").replace("^", " != ")
    return int(bool(eval(py, {"__builtins__": {}}, {k: bool(v) for k, v in env.items()})))


@dataclass
class Arc:
    """One input-to-output timing arc and the side-input states that make it switch."""
    cell: str
    pin: str
    output: str
    kind: str  # "combinational"
    sense: str  # positive_unate, negative_unate, non_unate
    sides: list  # [(side state {pin: bit}, output value with pin=1)]


def truth_table(subj: Subject) -> dict:
    """{input bits: {output: bit}} from the cell's Verilog model (Icarus), checked against the
    Liberty function written for it."""
    from . import model
    table = model.truth_table(subj.cell or subj)
    for bits, outs in table.items():
        env = dict(zip(subj.inputs, bits))
        for out in subj.outputs:
            if eval_function(liberty_function(subj.function[out]), env) != outs[out]:
                raise AlkeepError(f"{subj.name}: Liberty function of {out} disagrees with the Verilog model at {env}")
    return table


def combinational_arcs(subj: Subject, table: dict) -> list[Arc]:
    """Arcs of a combinational cell: each input/output pair that some side state sensitizes."""
    arcs = []
    for pin in subj.inputs:
        others = [p for p in subj.inputs if p != pin]
        for out in subj.outputs:
            sides = []
            for values in itertools.product((0, 1), repeat=len(others)):
                side = dict(zip(others, values))
                lo = table[tuple({**side, pin: 0}[p] for p in subj.inputs)][out]
                hi = table[tuple({**side, pin: 1}[p] for p in subj.inputs)][out]
                if lo != hi:
                    sides.append((side, hi))
            if sides:
                senses = {hi for _, hi in sides}
                sense = "non_unate" if len(senses) == 2 else ("positive_unate" if 1 in senses else "negative_unate")
                arcs.append(Arc(subj.name, pin, out, "combinational", sense, sides))
    return arcs


# Arc kinds per cell kind: flops and power cells add theirs here.
ARC_KINDS = {"logic": [combinational_arcs], "isolation": [combinational_arcs]}


def arcs_of(subj: Subject) -> list[Arc]:
    makers = ARC_KINDS.get(subj.kind, [])
    if not makers:
        return []
    table = truth_table(subj)
    return [a for make in makers for a in make(subj, table)]


# ---------------------------------------------------------------- transient sweep


def _ramp_ns(slew_ns: float) -> float:
    return slew_ns / (SLEW_HIGH - SLEW_LOW)


def _times(slew_ns: float, load_pf: float):
    """(start of the first ramp, start of the second, end) in ns for one sweep point: each half
    period is the ramp plus the time a weak (50 kohm) driver needs for the load, + 0.5 ns."""
    t1 = 0.1
    half = _ramp_ns(slew_ns) + SETTLE_NS + SETTLE_NS_PER_PF * load_pf
    return t1, t1 + half, t1 + 2 * half


def _supplies(c: Corner) -> str:
    return (f"VVGND n_vgnd 0 dc 0\nVKAPWR n_kapwr 0 dc {c.vdd:g}\nVVBN n_vbn 0 dc {c.vbn:g}\n"
            f"VVPB n_vpb 0 dc {c.vdd:g}\nVVNB n_vnb 0 dc 0\n")


def _header(title: str, c: Corner, netlists) -> str:
    lines = [f"* alkeep liberty: {title} ({c.library})\n", spice.model_lines(c.process),
             spice.options_line(temp=c.temp)]
    lines += [f".include {Path(n).resolve()}\n" for n in dict.fromkeys(str(n) for n in netlists)]
    return "".join(lines)


@dataclass
class Probe:
    """One simulated instance: an arc under one side state. Input rises at t1, falls at t2."""
    index: int
    arc: Arc
    side: dict
    out_at_rise: int  # output value after the input rises

    @property
    def edges(self):
        """(output edge, input edge, window) for the two halves: window 1 = after t1, 2 = after t2."""
        first = "rise" if self.out_at_rise else "fall"
        second = "fall" if self.out_at_rise else "rise"
        return [(first, "rise", 1), (second, "fall", 2)]


def _probes(arcs: list[Arc]) -> list[Probe]:
    probes = []
    for arc in arcs:
        for side, hi in arc.sides:
            probes.append(Probe(len(probes), arc, side, hi))
    return probes


def _pwl(slew_ns: float, load_pf: float, vdd: float) -> str:
    t1, t2, _ = _times(slew_ns, load_pf)
    r = _ramp_ns(slew_ns)
    pts = [(0, 0), (t1, 0), (t1 + r, vdd), (t2, vdd), (t2 + r, 0)]
    return " ".join(f"{t:.6g}n {v:g}" for t, v in pts)


def sweep_deck(subjects: dict, probes: list[Probe], c: Corner, points) -> tuple[str, list]:
    """One deck: every probe instantiated once; every (slew, load) point a tran in one .control."""
    deck = [_header("NLDM sweep", c, [subjects[p.arc.cell].netlist for p in probes]), ACCURACY, _supplies(c)]
    for p in probes:
        s = subjects[p.arc.cell]
        i = p.index
        deck.append(f"VDD{i} p{i}_vpwr 0 dc {c.vdd:g}\nVK{i} p{i}_kapwr 0 dc {c.vdd:g}\n")
        for pin in s.inputs:
            if pin == p.arc.pin:
                deck.append(f"VIN{i} p{i}_{pin.lower()} 0 PWL({_pwl(SLEWS_NS[0], LOADS_PF[0], c.vdd)})\n")
            else:
                deck.append(f"VS{i}_{pin} p{i}_{pin.lower()} 0 dc {c.vdd * p.side[pin]:g}\n")
        deck.append(f"CL{i} p{i}_{p.arc.output.lower()} 0 {LOADS_PF[0]:g}p\n")
        nodes = [f"p{i}_{q.lower()}" if q in s.ports or q in ("VPWR", "KAPWR") else f"n_{q.lower()}"
                 for q in netlist_ports(s)]
        deck.append(f"X{i} {' '.join(nodes)} {s.name}\n")
    ctl = [".control"]
    for j, k in points:
        slew, load = SLEWS_NS[j], LOADS_PF[k]
        t1, t2, t_end = _times(slew, load)
        for p in probes:
            ctl.append(f"alter @VIN{p.index}[pwl] = [ {_pwl(slew, load, c.vdd).replace('n ', 'e-9 ')} ]")
            ctl.append(f"alter CL{p.index} = {load:g}p")
        ctl.append(f"tran {_ramp_ns(slew) / 50:.4g}n {t_end:.6g}n 0 {MAX_STEP_NS:g}n")
        half = c.vdd / 2
        for p in probes:
            i, tag = p.index, f"{j}_{k}_{p.index}"
            vin, vout = f"v(p{i}_{p.arc.pin.lower()})", f"v(p{i}_{p.arc.output.lower()})"
            for oedge, iedge, w in p.edges:
                start, stop = (t1, t2) if w == 1 else (t2, t_end)
                lo, hi = (SLEW_LOW, SLEW_HIGH) if oedge == "rise" else (SLEW_HIGH, SLEW_LOW)
                ctl.append(f"meas tran d{w}_{tag} trig {vin} val={half:g} {iedge}=1 td={start:.6g}n "
                           f"targ {vout} val={half:g} {oedge}=1 td={start:.6g}n")
                ctl.append(f"meas tran t{w}_{tag} trig {vout} val={lo * c.vdd:g} {oedge}=1 td={start:.6g}n "
                           f"targ {vout} val={hi * c.vdd:g} {oedge}=1 td={start:.6g}n")
                supply = f"VK{i}" if subjects[p.arc.cell].always_on else f"VDD{i}"  # the related pg_pin
                ctl.append(f"meas tran q{w}_{tag} integ i({supply}) from={start:.6g}n to={stop:.6g}n")
                ctl.append(f"meas tran c{w}_{tag} integ i(VIN{i}) from={start:.6g}n to={stop:.6g}n")
                ctl.append(f"meas tran v{w}_{tag} find {vout} at={stop - 0.001:.6g}n")
        ctl.append("destroy all")
    ctl += [".endc", ".end", ""]
    return "".join(deck) + "\n".join(ctl), points


@dataclass
class ArcTables:
    """NLDM tables of one arc (rows: SLEWS_NS, columns: LOADS_PF), in ns and pJ."""
    arc: Arc
    cell_rise: list
    cell_fall: list
    rise_transition: list
    fall_transition: list
    rise_power: list
    fall_power: list
    pin_cap: dict  # {"rise": pF, "fall": pF}


def _grid():
    return [[None] * len(LOADS_PF) for _ in SLEWS_NS]


def characterize_arcs(subjects: dict, arcs: list[Arc], c: Corner, workdir: Path, jobs: int = 1) -> dict:
    """{(cell, pin, output): ArcTables}. Worst case (max) over side states for timing, mean for power."""
    probes = _probes(arcs)
    if not probes:
        return {}
    points = [(j, k) for j in range(len(SLEWS_NS)) for k in range(len(LOADS_PF))]
    # One session per input slew, whatever `jobs` is: each point then runs after the same
    # predecessors in the same session, so the numbers do not depend on the parallelism.
    chunks = [[p for p in points if p[0] == j] for j in range(len(SLEWS_NS))]
    jobs = max(1, min(jobs, len(chunks)))

    def run(n):
        text, _ = sweep_deck(subjects, probes, c, chunks[n])
        return spice.run_deck(text, workdir, f"sweep_{n}")

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(run, range(len(chunks))))
    values = {}
    for r in results:
        values.update(r)

    def get(name):
        v = values.get(name)
        if v is None:
            raise AlkeepError(f"{workdir}: no value for {name} (see sweep_*.log)")
        return v

    out = {}
    for arc in arcs:
        mine = [p for p in probes if p.arc is arc]
        t = {k: _grid() for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")}
        caps = {"rise": [], "fall": []}
        for j, k in points:
            load = LOADS_PF[k] * 1e-12
            acc = {key: [] for key in t}
            for p in mine:
                tag = f"{j}_{k}_{p.index}"
                for oedge, iedge, w in p.edges:
                    rail = c.vdd if oedge == "rise" else 0.0
                    final = get(f"v{w}_{tag}")
                    if not settled(final, rail, c.vdd):
                        raise AlkeepError(f"{p.arc.cell} {p.arc.pin}->{p.arc.output}: output at {final:.3f} V, not "
                                          f"settled at the end of the half period after the input {iedge} (slew {SLEWS_NS[j]} ns, "
                                          f"load {LOADS_PF[k]} pF)")
                    acc[f"cell_{oedge}"].append(get(f"d{w}_{tag}") * 1e9)
                    acc[f"{oedge}_transition"].append(get(f"t{w}_{tag}") * 1e9)
                    energy = -get(f"q{w}_{tag}") * c.vdd - (load * c.vdd ** 2 if oedge == "rise" else 0.0)
                    acc[f"{oedge}_power"].append(energy * 1e12)
                    caps[iedge].append(abs(get(f"c{w}_{tag}")) / c.vdd * 1e12)
            for key, vals in acc.items():
                t[key][j][k] = (sum(vals) / len(vals)) if key.endswith("power") else max(vals)
        cap = {e: sum(v) / len(v) for e, v in caps.items()}
        out[arc.cell, arc.pin, arc.output] = ArcTables(arc, **t, pin_cap=cap)
    return out


# ---------------------------------------------------------------- sequential cells (alkeep.seqchar)

SEQ_CLK_SLEWS_NS = SLEWS_NS[1::2]    # constraint tables: clock x data transition, 3 x 3
SEQ_D_SLEWS_NS = SLEWS_NS[1::2]
SEQ_D_SLEW_NS = SLEWS_NS[2]          # D's transition while the clock-to-Q tables are swept
SEQ_LOAD_PF = LOADS_PF[2]            # Q's load while setup and hold are searched (4 fF)
SEQ_KINDS = ("retention",)           # CMOS cell kinds with a flop (model: posedge CLK)


def is_sequential(subj: Subject) -> bool:
    return subj.kind in SEQ_KINDS


def cmos_env(c: Corner, netlists):
    from . import seqchar
    return seqchar.Env(
        "cmos", _header("sequential", c, netlists) + ACCURACY, 0.0, c.vdd,
        {"VGND": "0", "VNB": "0", "VPB": "n_vdd", "KAPWR": "n_vdd", "VBN": "n_vbn", "VPWR": "n_vdd"}, "VPWR",
        f"VVDD n_vdd 0 dc {c.vdd:g}\nVVBN n_vbn 0 dc {c.vbn:g}\n",
        settle=lambda load: SETTLE_NS + SETTLE_NS_PER_PF * load,
        scale=lambda load: 0.05 + 5.0 * load,      # ns: ~ a gate delay (50 ps) + 5 kohm x load
        step=lambda r, load: (r / 50, MAX_STEP_NS), slew_low=SLEW_LOW, slew_high=SLEW_HIGH, vsupply=c.vdd)


def cmos_seq(subj: Subject):
    """A retention flop as seqchar.Seq: D, CLK, Q; SAVE and RESTORE idle (0)."""
    from . import seqchar
    held = {p: 0 for p in subj.inputs if p in RETENTION_PINS}
    return seqchar.Seq(subj.name, "flop", subj.netlist, netlist_ports(subj), held=held)


@dataclass
class SeqTables:
    """Clock-to-Q tables (seqchar.C2Q) and setup/hold constraints of one sequential cell."""
    kind: str            # flop, latch
    c2q: object
    constraints: dict    # {"setup"|"hold": {"rise"|"fall": rows}}
    d_to_q: object = None   # latch: ArcTables of D -> Q while transparent (SCL)


SEQ_LEAK_STATES = [(0, 1, 0), (0, 0, 0), (1, 0, 0), (1, 1, 1), (1, 0, 1), (0, 0, 1)]   # (D, CLK, Q) in order
SEQ_LEAK_HOLD_NS = 20.0   # each state's hold in the transient that reaches them (not where leakage is read)
# A node that the transient leaves within SEQ_LEAK_RAIL x VDD of a rail and the operating point
# moves by more than SEQ_LEAK_FLIP x VDD: a latch flipped (~VDD), or a landing on its metastable
# point (~VDD / 2). rdff's largest such move is 0.13 VDD (tt): a floating pull-up stack node
# that the falling clock lifted to 1.91 V settles at 1.68 V.
SEQ_LEAK_RAIL, SEQ_LEAK_FLIP = 0.1, 0.25


def internal_nodes(netlist, subckt: str) -> list[str]:
    """Nodes of a flat .subckt (device and capacitor terminals) that are not its ports, in order."""
    ports = {p.lower() for p in bench.subckt_ports(netlist, subckt)[0]}
    text = spice.subckt_blocks(netlist, [subckt])[subckt.lower()]
    lines: list[str] = []
    for raw in text.splitlines()[1:-1]:
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif raw.strip() and not raw.lstrip().startswith("*"):
            lines.append(raw.split("$")[0])
    nodes: dict[str, None] = {}
    count = {"r": 2, "c": 2, "l": 2, "d": 2, "v": 2, "i": 2, "q": 3, "m": 4}
    for line in lines:
        words = line.split()
        kind = words[0][0].lower()
        if kind == "x":
            terms = [w for w in words[1:] if "=" not in w][:-1]
        elif kind in count:
            terms = words[1:1 + count[kind]]
        else:
            raise AlkeepError(f"{netlist}: .subckt {subckt}: element '{words[0]}' of an unknown kind")
        nodes.update((t, None) for t in terms if t.lower() not in ports and t != "0")
    return list(nodes)


def seq_leakage(subjects: list[Subject], c: Corner, workdir: Path) -> dict:
    """{cell: [(state, watts)]} of flops: the settled static power of each clocked state.

    A DC operating point of a bistable cell alone can land on its metastable point (contention:
    tens of uW), and a transient read soon after an edge is not static: the floating nodes of
    off stacks and the well settle through leakage for tens of microseconds (rdff, D=CLK=Q=0, tt:
    3.9 nW 15-20 ns after CLK falls, 0.25 nW after 10 us). So seq_states reaches the states by
    clocking and seq_operating_points settles each from there (a DC operating point: the limit of
    an infinite hold; a 200 us hold, seq_state_leakage, agrees within 0.03 %)."""
    if not subjects:
        return {}
    points = seq_states(subjects, c, workdir)
    out: dict = {s.name: [] for s in subjects}
    for (s, state, _), w in zip(points, seq_operating_points(points, c, workdir)):
        out[s.name].append((state, 0.0 if abs(w) < LEAK_FLOOR_W else w))
    return out


def seq_states(subjects: list[Subject], c: Corner, workdir: Path) -> list:
    """[(subject, state, volts)]: one transient walks D and CLK of each flop through the six
    (D, CLK, Q) states of SEQ_LEAK_STATES that clocking reaches (other inputs, SAVE and RESTORE,
    idle at 0), SEQ_LEAK_HOLD_NS each, and takes Q's and every internal node's voltage at the end
    of each hold; an AlkeepError when Q is not at the state."""
    srcs = {"VPWR": c.vdd, "VGND": 0.0, "KAPWR": c.vdd, "VBN": c.vbn, "VPB": c.vdd, "VNB": 0.0}
    nodes = {s.name: internal_nodes(s.netlist, s.name) for s in subjects}
    # gear integration: trapezoidal rings in the capacitor currents after an edge at long steps
    deck = [_header("sequential states", c, [s.netlist for s in subjects]), ACCURACY, ".option method=gear\n"]
    ctl = [".control", f"tran 0.01n {len(SEQ_LEAK_STATES) * SEQ_LEAK_HOLD_NS:g}n 0 1n"]
    for n, s in enumerate(subjects):
        for port, v in srcs.items():
            deck.append(f"VQ{n}_{port} q{n}_{port.lower()} 0 dc {v:g}\n")
        for pin in s.inputs:
            if pin in ("D", "CLK"):
                k = 0 if pin == "D" else 1
                pts, prev = [], SEQ_LEAK_STATES[0][k]
                for m, st in enumerate(SEQ_LEAK_STATES):
                    t = m * SEQ_LEAK_HOLD_NS
                    pts += [(t, prev), (t + 0.05, st[k])]
                    prev = st[k]
                deck.append(f"VQ{n}_IN_{pin} q{n}_{pin.lower()} 0 PWL({' '.join(f'{t:g}n {v * c.vdd:g}' for t, v in pts)})\n")
            else:
                deck.append(f"VQ{n}_IN_{pin} q{n}_{pin.lower()} 0 dc 0\n")
        deck.append(f"XQ{n} {' '.join(f'q{n}_{q.lower()}' for q in netlist_ports(s))} {s.name}\n")
        for m in range(len(SEQ_LEAK_STATES)):
            t = (m + 1) * SEQ_LEAK_HOLD_NS - 0.01
            ctl += [f"meas tran sq{n}_{m} find v(q{n}_q) at={t:g}n"]
            ctl += [f"meas tran sv{n}_{m}_{i} find v(xq{n}.{x}) at={t:g}n" for i, x in enumerate(nodes[s.name])]
    ctl += [".endc", ".end", ""]
    walk = spice.run_deck("".join(deck) + "\n".join(ctl), workdir, "seq_states")
    points = []
    for n, s in enumerate(subjects):
        for m, (d, clk, q) in enumerate(SEQ_LEAK_STATES):
            qv = walk.get(f"sq{n}_{m}")
            if qv is None or abs(qv - q * c.vdd) > SETTLED * c.vdd:
                raise AlkeepError(f"{workdir}/seq_states.log: {s.name} not in state D={d} CLK={clk} Q={q} (Q at {qv})")
            volts = {"Q": qv}
            for i, x in enumerate(nodes[s.name]):
                volts[x] = walk.get(f"sv{n}_{m}_{i}")
                if volts[x] is None:
                    raise AlkeepError(f"{workdir}/seq_states.log: no voltage of node {x} of {s.name}")
            state = {"D": d, "CLK": clk, **{p: 0 for p in s.inputs if p not in ("D", "CLK")}, "Q": q}
            points.append((s, state, volts))
    return points


def seq_operating_points(points: list, c: Corner, workdir: Path) -> list[float]:
    """Static power (W) of sequential cells in given states, each from given node voltages:
    points = [(subject, state {pin: 0|1, "Q": 0|1}, volts {"Q" or internal node: V})]. One DC
    operating point for all (gmin 1e-15, abstol 1e-15): an instance per point, inputs at the
    state, every node in volts given as a .nodeset, so that it settles in that stable state;
    power = sum of V * I delivered by VPWR, KAPWR, VPB and VBN. Refused (AlkeepError) when a
    node (Q included) given within SEQ_LEAK_RAIL x VDD of a rail moves by more than
    SEQ_LEAK_FLIP x VDD (a latch flipped, or a landing on its metastable point), or when Q is
    not at the state."""
    srcs = {"VPWR": c.vdd, "VGND": 0.0, "KAPWR": c.vdd, "VBN": c.vbn, "VPB": c.vdd, "VNB": 0.0}
    deck = [_header("sequential leakage", c, list(dict.fromkeys(str(s.netlist) for s, _, _ in points))),
            spice.LEAKAGE_OPTIONS]
    ctl = [".control", "op"]
    for k, (s, state, volts) in enumerate(points):
        for port, v in srcs.items():
            deck.append(f"VS{k}_{port} s{k}_{port.lower()} 0 dc {v:g}\n")
        for pin in s.inputs:
            deck.append(f"VS{k}_IN_{pin} s{k}_{pin.lower()} 0 dc {state.get(pin, 0) * c.vdd:g}\n")
        deck.append(f"XS{k} {' '.join(f's{k}_{p.lower()}' for p in netlist_ports(s))} {s.name}\n")
        for i, (x, v) in enumerate(volts.items()):
            node = f"s{k}_q" if x == "Q" else f"xs{k}.{x}"
            deck.append(f".nodeset v({node})={v:.6g}\n")
            ctl += [f"let sv{k}_{i} = v({node})", f"print sv{k}_{i}"]
        terms = " + ".join(f"{v:g} * (-i(VS{k}_{port}))" for port, v in srcs.items() if v != 0)
        ctl += [f"let sp{k} = {terms}", f"print sp{k}"]
    ctl += [".endc", ".end", ""]
    values = spice.run_deck("".join(deck) + "\n".join(ctl), workdir, "seq_leakage")
    out = []
    for k, (s, state, volts) in enumerate(points):
        where = f"{workdir}/seq_leakage.log: {s.name} in state {_when(state)}"
        for i, (x, before) in enumerate(volts.items()):
            after = values.get(f"sv{k}_{i}")
            at_rail = min(abs(before), abs(before - c.vdd)) <= SEQ_LEAK_RAIL * c.vdd
            if after is None or (at_rail and abs(after - before) > SEQ_LEAK_FLIP * c.vdd):
                raise AlkeepError(f"{where}: node {x} set to {before:.3f} V, {after} V at the operating point "
                                  f"(a latch flipped or metastable)")
        qv = values[f"sv{k}_{list(volts).index('Q')}"]
        if abs(qv - state["Q"] * c.vdd) > SETTLED * c.vdd:
            raise AlkeepError(f"{where}: Q at {qv:.3f} V at the operating point")
        if values.get(f"sp{k}") is None:
            raise AlkeepError(f"{where}: no power")
        out.append(values[f"sp{k}"])
    return out


# Settled-leakage check (seq_state_leakage). rdff: the two windows of a 200 us hold agree within
# 0.05 % (tt, ss; of a 100 us hold: 0.7 %), and the last is within 0.03 % of seq_leakage's
# operating point (10 us: 1.1 %, 100 us: 0.07 %).
SEQ_HOLD_US = 200.0         # each state held this long after its last edge
SEQ_HOLD_WINDOWS = ((0.4, 0.5), (0.9, 1.0))   # fractions of the hold: an earlier and the last window
SEQ_HOLD_SETTLED = 0.005    # settled: the two windows' mean powers agree within 0.5 % of the last


def seq_state_leakage(subj: Subject, state: dict, c, workdir: Path, hold_us: float = SEQ_HOLD_US,
                      settled: float = SEQ_HOLD_SETTLED) -> float:
    """Settled static power (W) of a flop in one (D, CLK, Q) state, independent of seq_leakage (no
    operating point, no nodesets, waveforms of its own): from CLK low with D at Q's value, CLK rises
    (Q captured), D moves to the state's value, CLK moves to the state's, other inputs held at the
    state's (0 if absent); then the state is held hold_us (gear; steps grow to hold / 200) and
    the power delivered by VPWR, KAPWR, VPB and VBN is averaged over SEQ_HOLD_WINDOWS. Returns the
    last window's mean; an AlkeepError when Q is not at the state at the end or the two windows
    differ by more than `settled` of the last (not settled). One ngspice session (~1-3 s for rdff):
    states in one session share its time steps and took 3 x the time of separate sessions."""
    c = corner(c)
    srcs = {"VPWR": c.vdd, "VGND": 0.0, "KAPWR": c.vdd, "VBN": c.vbn, "VPB": c.vdd, "VNB": 0.0}
    edges, ramp = (1.0, 3.0, 5.0), 0.05          # ns: CLK rises, D moves, CLK moves
    start = edges[-1] + ramp
    hold = hold_us * 1e3
    stop, step = start + hold, hold / 200
    q, d, clk = state["Q"], state["D"], state["CLK"]
    deck = [_header(f"settled leakage of {subj.name}", c, [subj.netlist]), ACCURACY, ".option method=gear\n"]
    for port, v in srcs.items():
        deck.append(f"VH_{port} h_{port.lower()} 0 dc {v:g}\n")
    waves = {"CLK": [(0, 0), (edges[0], 0), (edges[0] + ramp, 1), (edges[2], 1), (edges[2] + ramp, clk)],
             "D": [(0, q), (edges[1], q), (edges[1] + ramp, d)]}
    for pin in subj.inputs:
        if pin in waves:
            pts = " ".join(f"{t:g}n {v * c.vdd:g}" for t, v in waves[pin])
            deck.append(f"VH_IN_{pin} h_{pin.lower()} 0 PWL({pts})\n")
        else:
            deck.append(f"VH_IN_{pin} h_{pin.lower()} 0 dc {state.get(pin, 0) * c.vdd:g}\n")
    deck.append(f"XH {' '.join(f'h_{p.lower()}' for p in netlist_ports(subj))} {subj.name}\n")
    terms = " + ".join(f"{v:g} * (-i(VH_{port}))" for port, v in srcs.items() if v != 0)
    ctl = [".control", f"tran {step:g}n {stop:g}n 0 {step:g}n", f"let hp = {terms}",
           f"meas tran hq find v(h_q) at={stop:g}n"]
    for w, (a, b) in enumerate(SEQ_HOLD_WINDOWS):
        ctl.append(f"meas tran hw{w} avg hp from={start + a * hold:g}n to={start + b * hold:g}n")
    ctl += [".endc", ".end", ""]
    name = "hold_" + "_".join(f"{k}{v}" for k, v in state.items())
    values = spice.run_deck("".join(deck) + "\n".join(ctl), workdir, name)
    qv = values.get("hq")
    if qv is None or abs(qv - q * c.vdd) > SETTLED * c.vdd:
        raise AlkeepError(f"{workdir}/{name}.log: {subj.name} not in state {state} (Q at {qv})")
    early, last = values.get("hw0"), values.get("hw1")
    if early is None or last is None:
        raise AlkeepError(f"{workdir}/{name}.log: no power of {subj.name} in state {state}")
    if abs(early - last) > settled * abs(last):
        raise AlkeepError(f"{subj.name} in state {state} not settled after {hold_us:g} us: {early:.5g} W, then "
                          f"{last:.5g} W (more than {settled:.1%} apart)")
    return last


SEQ_LEAK_TOLERANCE = 0.01   # a file's leakage_power within 1 % of the settled power of a long hold


def seq_settled_leakage(subj: Subject, c, workdir: Path, jobs: int = 1, states=None, progress=None) -> dict:
    """{when: W}: seq_state_leakage of each state of a flop (default: the six of SEQ_LEAK_STATES,
    other inputs at 0), one ngspice session a state, `jobs` at a time; `when` as the writer spells it."""
    if states is None:
        states = [{"D": d, "CLK": clk, **{p: 0 for p in subj.inputs if p not in ("D", "CLK")}, "Q": q}
                  for d, clk, q in SEQ_LEAK_STATES]
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        watts = list(pool.map(lambda st: seq_state_leakage(subj, st, c, Path(workdir)), states))
    return {str(_when(st)).strip('"'): w for st, w in zip(states, watts)}


def leakage_problems(lib, cell_name: str, settled: dict, tolerance: float = SEQ_LEAK_TOLERANCE) -> list[str]:
    """Where a cell's leakage_power groups (per `when`) and cell_leakage_power in a Liberty file
    (lib: path or Group, leakage_power_unit 1nW) differ from settled {when: W} by more than
    `tolerance` of the settled value; a `when` missing from either side is a problem too."""
    g = lib if isinstance(lib, Group) else read(lib)
    unit = str(g["leakage_power_unit"]).strip('"')
    if unit != "1nW":
        return [f"leakage_power_unit {unit}, not 1nW"]
    cg = g.get_group("cell", cell_name)
    if cg is None:
        return [f"no cell {cell_name}"]
    listed = {str(l["when"]).strip('"'): float(l["value"]) * 1e-9 for l in cg.get_groups("leakage_power")}
    problems = [f"{cell_name} when {w}: in the file, not measured" for w in listed if w not in settled]
    for when, want in settled.items():
        have = listed.get(when)
        if have is None:
            problems.append(f"{cell_name} when {when}: no leakage_power")
        elif abs(have - want) > tolerance * abs(want):
            problems.append(f"{cell_name} when {when}: {have * 1e9:.6g} nW in the file, settled "
                            f"{want * 1e9:.6g} nW (beyond {tolerance:.0%})")
    mean = sum(settled.values()) / len(settled)
    have = float(cg["cell_leakage_power"]) * 1e-9
    if abs(have - mean) > tolerance * abs(mean):
        problems.append(f"{cell_name} cell_leakage_power: {have * 1e9:.6g} nW in the file, mean settled "
                        f"{mean * 1e9:.6g} nW (beyond {tolerance:.0%})")
    return problems


def rdff_settled_leakage(c, workdir: Path, jobs: int = 1) -> dict:
    """seq_settled_leakage of the retention flop (its extracted netlist) at a corner."""
    from . import cells as registry
    return seq_settled_leakage(subject(registry.find("rdff")), c, workdir, jobs)


def characterize_sequential(subjects: list[Subject], c: Corner, workdir: Path, jobs: int = 1, progress=print) -> dict:
    from . import seqchar
    mine = [s for s in subjects if is_sequential(s)]
    if not mine:
        return {}
    seqs = [cmos_seq(s) for s in mine]
    env = cmos_env(c, [s.netlist for s in mine])
    c2q = seqchar.clock_to_q(seqs, env, SLEWS_NS, LOADS_PF, SEQ_D_SLEW_NS, workdir / "seq", jobs)
    cons = seqchar.constraints(seqs, env, SEQ_CLK_SLEWS_NS, SEQ_D_SLEWS_NS, SEQ_LOAD_PF, workdir / "seq", jobs)
    return {s.name: SeqTables("flop", c2q[s.name], cons[s.name]) for s in mine}


# ---------------------------------------------------------------- leakage


def input_states(subj: Subject) -> list[dict]:
    return [dict(zip(subj.inputs, v)) for v in itertools.product((0, 1), repeat=len(subj.inputs))]


def measure_leakage(subjects: list[Subject], c: Corner, workdir: Path) -> dict:
    """{cell: [(state, watts)]}: one instance per cell and input state, one DC operating point
    (gmin 1e-15); power = sum of V * I delivered by VPWR, KAPWR, VPB and VBN."""
    deck = [_header("leakage", c, [s.netlist for s in subjects]), spice.LEAKAGE_OPTIONS]
    ctl = [".control", "op"]
    plan = []
    n = 0
    for s in subjects:
        for state in input_states(s):
            srcs = {"VPWR": c.vdd, "VGND": 0.0, "KAPWR": c.vdd, "VBN": c.vbn, "VPB": c.vdd, "VNB": 0.0}
            if s.kind == "switch" and state.get(s.inputs[0]):
                srcs["VPWR"] = 0.0   # header off: the switched rail has collapsed; KAPWR feeds the off-current
            for port, v in srcs.items():
                deck.append(f"VL{n}_{port} l{n}_{port.lower()} 0 dc {v:g}\n")
            for pin in s.inputs:
                deck.append(f"VL{n}_IN_{pin} l{n}_{pin.lower()} 0 dc {c.vdd * state[pin]:g}\n")
            nodes = [f"l{n}_{q.lower()}" for q in netlist_ports(s)]
            deck.append(f"XL{n} {' '.join(nodes)} {s.name}\n")
            terms = " + ".join(f"{v:g} * (-i(VL{n}_{port}))" for port, v in srcs.items() if v != 0)
            ctl += [f"let leak{n} = {terms}", f"print leak{n}"]
            plan.append((s.name, state, n))
            n += 1
    ctl += [".endc", ".end", ""]
    values = spice.run_deck("".join(deck) + "\n".join(ctl), workdir, "leakage")
    out: dict = {s.name: [] for s in subjects}
    for name, state, k in plan:
        v = values.get(f"leak{k}")
        if v is None:
            raise AlkeepError(f"{workdir}: no leakage for {name} in state {state}")
        out[name].append((state, 0.0 if abs(v) < LEAK_FLOOR_W else v))
    return out


def measure_pin_caps(subjects: list[Subject], pins: list[tuple[str, str]], c: Corner, workdir: Path,
                     slew_ns: float = 0.08) -> dict:
    """{(cell, pin): {"rise": pF, "fall": pF}} for input pins without a timing arc (a header's
    SLEEP, a retention cell's SAVE/RESTORE): the pin ramps 0 -> VDD -> 0 (others at 0) with the
    supplies at VDD; capacitance = |charge into the pin| / VDD per edge. One transient."""
    if not pins:
        return {}
    by_name = {s.name: s for s in subjects}
    t1, t2, t_end = _times(slew_ns, 0.0)
    deck = [_header("pin capacitance", c, [by_name[n].netlist for n, _ in pins]), ACCURACY, _supplies(c)]
    ctl = [".control", f"tran {_ramp_ns(slew_ns) / 50:.4g}n {t_end:.6g}n 0 {MAX_STEP_NS:g}n"]
    for n, (name, pin) in enumerate(pins):
        s = by_name[name]
        deck.append(f"VC{n}_VPWR c{n}_vpwr 0 dc {c.vdd:g}\nVC{n}_KAPWR c{n}_kapwr 0 dc {c.vdd:g}\n")
        for q in s.inputs:
            wave = f"PWL({_pwl(slew_ns, 0.0, c.vdd)})" if q == pin else "dc 0"
            deck.append(f"VC{n}_{q} c{n}_{q.lower()} 0 {wave}\n")
        nodes = [f"c{n}_{q.lower()}" if q in s.ports or q in ("VPWR", "KAPWR") else f"n_{q.lower()}"
                 for q in netlist_ports(s)]
        deck.append(f"XC{n} {' '.join(nodes)} {s.name}\n")
        ctl += [f"meas tran cr{n} integ i(VC{n}_{pin}) from={t1:.6g}n to={t2:.6g}n",
                f"meas tran cf{n} integ i(VC{n}_{pin}) from={t2:.6g}n to={t_end:.6g}n"]
    ctl += [".endc", ".end", ""]
    values = spice.run_deck("".join(deck) + "\n".join(ctl), workdir, "pincap")
    out = {}
    for n, key in enumerate(pins):
        got = [values.get(f"cr{n}"), values.get(f"cf{n}")]
        if None in got:
            raise AlkeepError(f"{workdir}: no pin charge for {key[0]}.{key[1]} (see pincap.log)")
        out[key] = {"rise": abs(got[0]) / c.vdd * 1e12, "fall": abs(got[1]) / c.vdd * 1e12}
    return out


# ---------------------------------------------------------------- writing


def _num(x: float) -> str:
    return f"{x:.6g}"


def _row(values) -> EscapedString:
    return EscapedString(", ".join(_num(v) for v in values))


def _table(kind: str, template: str, rows) -> Group:
    return Group(kind, [template], [Attribute("values", [_row(r) for r in rows])])


def _attrs(**kw) -> list[Attribute]:
    return [Attribute(k, v) for k, v in kw.items()]


def _when(state: dict) -> EscapedString:
    return EscapedString("&".join(p if v else f"!{p}" for p, v in state.items()))


def _pg_pins(subj: Subject) -> list[Group]:
    """The power intent of a cell's six rails (every cell has all six in its layout and LEF)."""
    e = EscapedString
    vpwr = dict(pg_type="primary_power", voltage_name="VPWR", related_bias_pin="VPB")
    if subj.kind == "switch":
        # A header's VPWR is its switched output: Liberty's coarse-grain switch rules make that
        # an internal_power pg_pin, direction output, with pg_function naming the supply it
        # passes (KAPWR) and switch_function the condition that turns it off (SLEEP high).
        vpwr = dict(pg_type="internal_power", voltage_name="VPWR", direction="output",
                    switch_function=e(subj.inputs[0]), pg_function=e("KAPWR"))
    pins = [
        # VPWR: the switched rail of the sleepable domain (the header's output).
        ("VPWR", vpwr),
        ("VGND", dict(pg_type="primary_ground", voltage_name="VGND", related_bias_pin="VNB")),
        # KAPWR: the always-on rail, a met2 rail through every cell; cbuf_ao, isolo, the headers
        # and rdff draw from it (their pins relate to it), the others leave it unused.
        ("KAPWR", dict(pg_type="backup_power", voltage_name="KAPWR", related_bias_pin="VPB")),
        # VBN: the SCL tails' gate bias, an analog voltage that carries no current. Liberty has no
        # analog-bias pg_type; OpenSTA 3.1 gives the bias direction only to the four well types
        # (internal_power/ground would make VBN a supply a power tool draws current from; a
        # signal pin with is_analog would disagree with the LEF's USE POWER rail). nwell/pwell
        # mean VPB/VNB, so deeppwell: no Alkeep cell has a deep p-well, the name cannot be taken
        # for a well tie, and routing_pin says it is reached by a routed rail, not the substrate.
        ("VBN", dict(pg_type="deeppwell", physical_connection="routing_pin", voltage_name="VBN")),
        ("VPB", dict(pg_type="nwell", physical_connection="device_layer", voltage_name="VPB")),
        ("VNB", dict(pg_type="pwell", physical_connection="device_layer", voltage_name="VNB")),
    ]
    return [Group("pg_pin", [name], _attrs(**{k: v if isinstance(v, EscapedString) or k == "direction"
                                                 else EscapedString(v) for k, v in a.items()}))
            for name, a in pins]


def _signal(subj: Subject, **kw) -> list[Attribute]:
    return _attrs(**kw, related_power_pin=EscapedString(subj.supply), related_ground_pin=EscapedString("VGND"))


def _kind_attributes(subj: Subject) -> list[Attribute]:
    attrs = []
    if subj.kind in PHYSICAL:
        attrs += _attrs(dont_use="true", dont_touch="true", **{PHYSICAL[subj.kind]: "true"})
    if subj.kind == "switch":
        attrs += _attrs(switch_cell_type="coarse_grain", dont_touch="true")
    if subj.kind == "isolation":
        attrs += _attrs(is_isolation_cell="true")
    if subj.kind == "retention":
        attrs.append(Attribute("retention_cell", EscapedString(subj.name)))
    if subj.always_on and subj.kind == "logic":
        attrs += _attrs(always_on="true")
    return attrs


def _input_kind_attributes(subj: Subject, pin: str) -> list[Attribute]:
    if subj.kind == "switch":
        return _attrs(switch_pin="true")
    if subj.kind == "isolation":
        enable = isolation_enable(subj)
        return _attrs(**{("isolation_cell_enable_pin" if pin == enable else "isolation_cell_data_pin"): "true"})
    if subj.kind == "retention" and pin in RETENTION_PINS:
        return [Attribute("retention_pin", [RETENTION_PINS[pin], "0"])]
    return []


def isolation_enable(subj: Subject) -> str:
    """An isolation cell's enable pin, from its cell.yaml `clamp` (isolo: SLEEP_B, isosrc: ISO)."""
    from . import cells
    if subj.cell is None:
        raise AlkeepError(f"{subj.name}: an isolation cell needs its registry cell (cell.yaml `clamp`)")
    return cells.clamp_state(subj.cell)[0].popitem()[0]


RETENTION_PINS = {"SAVE": "save", "RESTORE": "restore"}   # rdff: idle (0) while awake


def _constraint_groups(seq: "SeqTables", clock_edge: str) -> list[Group]:
    """setup/hold timing groups of D (related_pin CLK): rows clock transition, columns D's."""
    out = []
    for kind in ("setup", "hold"):
        t = seq.constraints[kind]
        out.append(Group("timing", [], [
            Attribute("related_pin", EscapedString("CLK")), Attribute("timing_type", f"{kind}_{clock_edge}")], [
            _table("rise_constraint", "constraint_template", t["rise"]),
            _table("fall_constraint", "constraint_template", t["fall"])]))
    return out


def _c2q_groups(c2q, related: str, supply: str, timing_type: str, sense: str = "non_unate") -> tuple:
    timing = Group("timing", [], [
        Attribute("related_pin", EscapedString(related)), Attribute("timing_sense", sense),
        Attribute("timing_type", timing_type)], [
        _table("cell_rise", "delay_template", c2q.cell_rise),
        _table("rise_transition", "delay_template", c2q.rise_transition),
        _table("cell_fall", "delay_template", c2q.cell_fall),
        _table("fall_transition", "delay_template", c2q.fall_transition)])
    power = Group("internal_power", [], [
        Attribute("related_pin", EscapedString(related)), Attribute("related_pg_pin", EscapedString(supply))], [
        _table("rise_power", "power_template", c2q.rise_power),
        _table("fall_power", "power_template", c2q.fall_power)])
    return timing, power


def seq_cell_group(subj: Subject, seq: "SeqTables", leakage: list, pin_caps: dict) -> Group:
    """A CMOS flop (rdff): ff group, clock-to-Q on Q, setup/hold on D, all on VPWR; SAVE and
    RESTORE (retention_pin) relate to KAPWR, the always-on rail that keeps the shadow latch."""
    attrs = [Attribute("area", _num(subj.area))] + _kind_attributes(subj)
    mean = sum(w for _, w in leakage) / len(leakage)
    attrs.append(Attribute("cell_leakage_power", _num(mean * 1e9)))
    groups = _pg_pins(subj)
    for state, w in leakage:
        groups.append(Group("leakage_power", [], [Attribute("when", _when(state)), Attribute("value", _num(w * 1e9))]))
    groups.append(Group("ff", [EscapedString("IQ"), EscapedString("IQN")], [
        Attribute("clocked_on", EscapedString("CLK")), Attribute("next_state", EscapedString("D"))]))
    rel = lambda pin: "KAPWR" if pin in RETENTION_PINS else "VPWR"
    for pin in subj.inputs:
        cap = seq.c2q.cap.get(pin) or pin_caps[subj.name, pin]
        extra = _attrs(clock="true") if pin == "CLK" else []
        g = Group("pin", [pin], _attrs(direction="input", capacitance=_num((cap["rise"] + cap["fall"]) / 2),
                                       rise_capacitance=_num(cap["rise"]), fall_capacitance=_num(cap["fall"]),
                                       max_transition=_num(SLEWS_NS[-1]), related_power_pin=EscapedString(rel(pin)),
                                       related_ground_pin=EscapedString("VGND")) + extra + _input_kind_attributes(subj, pin))
        if pin == "D":
            g.groups += _constraint_groups(seq, "rising")
        groups.append(g)
    for out in subj.outputs:
        timing, power = _c2q_groups(seq.c2q, "CLK", "VPWR", "rising_edge")
        groups.append(Group("pin", [out], _attrs(
            direction="output", max_capacitance=_num(LOADS_PF[-1]), max_transition=_num(SLEWS_NS[-1]),
            function=EscapedString("IQ"), power_down_function=EscapedString("!VPWR + VGND"),
            related_power_pin=EscapedString("VPWR"), related_ground_pin=EscapedString("VGND")), [timing, power]))
    return Group("cell", [subj.name], attrs, groups)


def cell_group(subj: Subject, tables: dict, leakage: list, pin_caps: dict | None = None, seq: dict | None = None) -> Group:
    """The Liberty cell group of one subject."""
    if seq and subj.name in seq:
        return seq_cell_group(subj, seq[subj.name], leakage, pin_caps or {})
    attrs = [Attribute("area", _num(subj.area))]
    groups = _pg_pins(subj)
    attrs += _kind_attributes(subj)
    mean = sum(w for _, w in leakage) / len(leakage)
    attrs.append(Attribute("cell_leakage_power", _num(mean * 1e9)))
    if subj.inputs:
        for state, w in leakage:
            groups.append(Group("leakage_power", [], [Attribute("when", _when(state)), Attribute("value", _num(w * 1e9))]))
    for pin in subj.inputs:
        mine = [t.pin_cap for key, t in tables.items() if key[0] == subj.name and key[1] == pin]
        if not mine and (subj.name, pin) in (pin_caps or {}):
            mine = [pin_caps[subj.name, pin]]
        if not mine:
            raise AlkeepError(f"{subj.name}: input {pin} has no timing arc")
        rise = sum(t["rise"] for t in mine) / len(mine)
        fall = sum(t["fall"] for t in mine) / len(mine)
        groups.append(Group("pin", [pin], _signal(
            subj, direction="input", capacitance=_num((rise + fall) / 2), rise_capacitance=_num(rise),
            fall_capacitance=_num(fall), max_transition=_num(SLEWS_NS[-1])) + _input_kind_attributes(subj, pin)))
    for out in subj.outputs:
        mine = [t for key, t in tables.items() if key[0] == subj.name and key[2] == out]
        limits = dict(max_capacitance=_num(LOADS_PF[-1]), max_transition=_num(SLEWS_NS[-1])) if mine else {}
        g = Group("pin", [out], _signal(subj, direction="output", **limits,
                                        function=EscapedString(liberty_function(subj.function[out])),
                                        power_down_function=EscapedString(f"!{subj.supply} + VGND")))
        for t in mine:
            g.groups.append(Group("timing", [], [
                Attribute("related_pin", EscapedString(t.arc.pin)),
                Attribute("timing_sense", t.arc.sense), Attribute("timing_type", t.arc.kind)], [
                _table("cell_rise", "delay_template", t.cell_rise),
                _table("rise_transition", "delay_template", t.rise_transition),
                _table("cell_fall", "delay_template", t.cell_fall),
                _table("fall_transition", "delay_template", t.fall_transition)]))
        for t in mine:
            g.groups.append(Group("internal_power", [], [
                Attribute("related_pin", EscapedString(t.arc.pin)),
                Attribute("related_pg_pin", EscapedString(subj.supply))], [
                _table("rise_power", "power_template", t.rise_power),
                _table("fall_power", "power_template", t.fall_power)]))
        groups.append(g)
    return Group("cell", [subj.name], attrs, groups)


def _axes(kind: str, name: str) -> Group:
    return Group(kind, [name], [
        Attribute("variable_1", "input_net_transition"), Attribute("variable_2", "total_output_net_capacitance"),
        Attribute("index_1", [_row(SLEWS_NS)]), Attribute("index_2", [_row(LOADS_PF)])])


def _constraint_axes(clk_slews, d_slews) -> Group:
    return Group("lu_table_template", ["constraint_template"], [
        Attribute("variable_1", "related_pin_transition"), Attribute("variable_2", "constrained_pin_transition"),
        Attribute("index_1", [_row(clk_slews)]), Attribute("index_2", [_row(d_slews)])])


def library_group(subjects: list[Subject], c: Corner, tables: dict, leakage: dict, pin_caps: dict | None = None,
                  seq: dict | None = None) -> Group:
    e = EscapedString
    attrs = _attrs(
        delay_model="table_lookup", time_unit=e("1ns"), voltage_unit=e("1V"), current_unit=e("1mA"),
        leakage_power_unit=e("1nW"), pulling_resistance_unit=e("1kohm"))
    attrs.append(Attribute("capacitive_load_unit", ["1", "pf"]))
    attrs += _attrs(
        nom_process="1", nom_temperature=_num(c.temp), nom_voltage=_num(c.vdd),
        default_operating_conditions=e(c.name),
        input_threshold_pct_rise="50", input_threshold_pct_fall="50",
        output_threshold_pct_rise="50", output_threshold_pct_fall="50",
        slew_lower_threshold_pct_rise=_num(SLEW_LOW * 100), slew_lower_threshold_pct_fall=_num(SLEW_LOW * 100),
        slew_upper_threshold_pct_rise=_num(SLEW_HIGH * 100), slew_upper_threshold_pct_fall=_num(SLEW_HIGH * 100),
        slew_derate_from_library="1", default_max_transition=_num(SLEWS_NS[-1]),
        default_cell_leakage_power="0", default_input_pin_cap="0", default_output_pin_cap="0",
        default_inout_pin_cap="0", default_fanout_load="1")
    for port, v in (("VPWR", c.vdd), ("VGND", 0.0), ("KAPWR", c.vdd), ("VBN", c.vbn), ("VPB", c.vdd), ("VNB", 0.0)):
        attrs.append(Attribute("voltage_map", [port, _num(v)]))
    groups = [Group("operating_conditions", [c.name], _attrs(
                  process="1", temperature=_num(c.temp), voltage=_num(c.vdd), tree_type=e("balanced_tree"))),
              _axes("lu_table_template", "delay_template"), _axes("power_lut_template", "power_template")]
    if seq:
        groups.append(_constraint_axes(SEQ_CLK_SLEWS_NS, SEQ_D_SLEWS_NS))
    groups += [cell_group(s, tables, leakage[s.name], pin_caps, seq) for s in subjects]
    return Group("library", [c.library], attrs, groups)


def header(c: Corner) -> str:
    return (f"/* {c.library}: Alkeep cells characterized by alkeep.liberty from their extracted netlists\n"
            f"   (Magic, parasitic C) with the SKY130 combined models, corner {c.process}, {c.temp:g} C, "
            f"VDD {c.vdd:g} V.\n"
            f"   Flops (rdff): clock-to-Q (rising_edge) over clock transition x load; setup_rising and\n"
            f"   hold_rising over clock transition x D transition, Q loaded by {SEQ_LOAD_PF * 1e3:g} fF, offsets\n"
            f"   between 50 % crossings; pass: Q ends at the captured value and its clock-to-Q delay is at\n"
            f"   most 1.1 x the relaxed one (alkeep.seqchar: bracketing search to 1/256 of its bound or\n"
            f"   within 1 % of the limit; the passing end is written). SAVE and RESTORE idle at 0.\n"
            f"   Leakage: settled static power, a DC operating point per state (gmin 1e-15); a flop's\n"
            f"   states are reached by a clocked transient whose node voltages start the operating\n"
            f"   point (nodesets), so it settles in that state.\n"
            f"   Generated: do not edit; `alkeep liberty` regenerates it "
            f"(equal within relative {RTOL:g}). */\n")


def characterize(cells, c, workdir: Path | None = None, jobs: int = 2, progress=print) -> str:
    """Liberty text of the cells at a corner."""
    c = corner(c)
    subjects = [subject(x) for x in cells]
    if not subjects:
        raise AlkeepError("no cells to characterize")
    by_name = {s.name: s for s in subjects}
    workdir = Path(workdir or BUILD / "liberty" / c.library)
    start = time.monotonic()
    arcs = [a for s in subjects for a in arcs_of(s)]
    tables = characterize_arcs(by_name, arcs, c, workdir, jobs)
    seq = characterize_sequential(subjects, c, workdir, jobs, progress)
    leakage = measure_leakage([s for s in subjects if s.name not in seq], c, workdir)
    leakage.update(seq_leakage([s for s in subjects if s.name in seq], c, workdir))
    timed = {(k[0], k[1]) for k in tables} | {(n, p) for n, t in seq.items() for p in t.c2q.cap}
    bare = [(s.name, p) for s in subjects for p in s.inputs if (s.name, p) not in timed]
    pin_caps = measure_pin_caps(subjects, bare, c, workdir)
    text = header(c) + str(library_group(subjects, c, tables, leakage, pin_caps, seq)) + "\n"
    progress(f"liberty {c.library}: {len(subjects)} cells, {len(arcs)} arcs, "
             f"{len(SLEWS_NS)}x{len(LOADS_PF)} points in {time.monotonic() - start:.1f} s")
    return text


def write_liberty(cells, corner_name, out_path, progress=print, jobs: int = 2, workdir=None) -> Path:
    """Characterize `cells` (registry cells or Subjects) at a corner ("tt", "ss") into out_path."""
    text = characterize(cells, corner_name, workdir, jobs, progress)
    out = Path(out_path)
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_name(out.name + ".tmp")
    tmp.write_text(text)
    tmp.replace(out)          # never a half-written view
    return out


def write_views(folder=None, corners=tuple(CORNERS), progress=print, jobs: int = 2, scl: bool = True) -> list[Path]:
    """The committed views (views/<library>.lib) from the built cells: the CMOS library per
    corner, and with `scl` the SCL libraries per corner and unit tail current (SCL_ISS)."""
    cells = library_cells()
    out = [write_liberty(cells, c, view_path(c, folder), progress, jobs) for c in corners]
    if scl:
        snap = Path(BUILD / "liberty" / "scl_netlists")
        for load in SCL_LOADS_WRITTEN:
            scl_cells = [scl_snapshot(scl_subject(x), snap) for x in scl_library_cells(progress, loads=(load,))]
            for c, iss in scl_libraries(corners, load):
                out.append(write_scl_liberty(scl_cells, c, iss, scl_view_path(c, iss, folder, load), progress, jobs,
                                             load=load))
    return out


def library_cells():
    """The registry cells a Liberty view holds: every cell of a characterized kind."""
    from . import cells
    return [c for c in cells.all_cells() if c.kind in LIBRARY_KINDS and laid_out(c)]


LIBRARY_KINDS = ("logic", "tie", "decap", "tap", "fill", "switch", "isolation", "retention")


def laid_out(cell) -> bool:
    """A cell with a stick layout (cells.names() also lists a cell whose folder has no
    .stick yet, e.g. rdff while its layout is drawn): only those have an extracted netlist."""
    return cell.stick.is_file()


# ---------------------------------------------------------------- checks


def read(path) -> Group:
    try:
        return parse_liberty(Path(path).read_text())
    except Exception as exc:
        raise AlkeepError(f"{path}: not readable as Liberty: {str(exc).splitlines()[0] if str(exc) else exc}")


def _numbers(value) -> list[float] | None:
    """Numbers of an attribute value, or None if it is not numeric."""
    vals = value if isinstance(value, list) else [value]
    out = []
    for v in vals:
        s = v.value if isinstance(v, EscapedString) else v
        if isinstance(s, (int, float)):
            out.append(float(s))
            continue
        for tok in str(s).split(","):
            try:
                out.append(float(tok))
            except ValueError:
                return None
    return out


def numbers_agree(u: float, v: float, rtol: float = RTOL, atol: float = ATOL) -> bool:
    """The regeneration gate on one number (compare): |u - v| <= rtol * max(|u|, |v|) + atol."""
    return abs(u - v) <= rtol * max(abs(u), abs(v)) + atol


def compare(a, b, rtol: float = RTOL, atol: float = ATOL) -> list[str]:
    """Differences between two Liberty files (paths or Groups): structure exactly, numbers within
    |x - y| <= rtol * max(|x|, |y|) + atol (file units)."""
    ga = a if isinstance(a, Group) else read(a)
    gb = b if isinstance(b, Group) else read(b)
    diffs: list[str] = []

    def walk(x: Group, y: Group, where: str):
        here = f"{where}/{x.group_name}({','.join(map(str, x.args))})"
        if x.group_name != y.group_name or [str(v) for v in x.args] != [str(v) for v in y.args]:
            diffs.append(f"{here}: group differs from {y.group_name}({','.join(map(str, y.args))})")
            return
        names_x, names_y = [t.name for t in x.attributes], [t.name for t in y.attributes]
        if names_x != names_y:
            diffs.append(f"{here}: attributes {names_x} vs {names_y}")
            return
        for ax, ay in zip(x.attributes, y.attributes):
            nx, ny = _numbers(ax.value), _numbers(ay.value)
            if nx is None or ny is None or len(nx) != len(ny):
                if str(ax.value) != str(ay.value):
                    diffs.append(f"{here}.{ax.name}: {ax.value} vs {ay.value}")
                continue
            for n, (u, v) in enumerate(zip(nx, ny)):
                if not numbers_agree(u, v, rtol, atol):
                    diffs.append(f"{here}.{ax.name}[{n}]: {u:g} vs {v:g}")
        if len(x.groups) != len(y.groups):
            diffs.append(f"{here}: {len(x.groups)} vs {len(y.groups)} groups")
            return
        for gx, gy in zip(x.groups, y.groups):
            walk(gx, gy, here)

    walk(ga, gb, "")
    return diffs


STA_BAD = re.compile(r"\b(warning|error)\b", re.I)


def sta_read(path) -> tuple[list[str], str]:
    """OpenSTA `read_liberty` of a file: (lines with a warning or error, whole output)."""
    path = Path(path).resolve()
    with tempfile.TemporaryDirectory() as tmp:
        script = Path(tmp) / "read.tcl"
        script.write_text(f"read_liberty {{{path}}}\nputs \"alkeep: read done\"\nexit\n")
        proc = subprocess.run([pdk.tool("sta"), "-no_init", "-no_splash", "-exit", str(script)],
                              capture_output=True, text=True, timeout=300)
    text = proc.stdout + proc.stderr
    bad = [l for l in text.splitlines() if STA_BAD.search(l)]
    if "alkeep: read done" not in proc.stdout or proc.returncode != 0:
        bad.append(f"sta exited {proc.returncode} before finishing read_liberty")
    return bad, text


def interpolate(table: Group, slew_ns: float, load_pf: float, template: Group) -> float:
    """Bilinear interpolation of an NLDM table (as OpenSTA does inside the axes)."""
    ix = _numbers(table.get("index_1") or template["index_1"])
    iy = _numbers(table.get("index_2") or template["index_2"])
    rows = [_numbers([r]) for r in table["values"]]

    def bracket(axis, x):
        n = max(0, min(len(axis) - 2, next((i for i in range(len(axis) - 1) if x <= axis[i + 1]), len(axis) - 2)))
        return n, (x - axis[n]) / (axis[n + 1] - axis[n])

    i, fx = bracket(ix, slew_ns)
    j, fy = bracket(iy, load_pf)
    v00, v01, v10, v11 = rows[i][j], rows[i][j + 1], rows[i + 1][j], rows[i + 1][j + 1]
    return (v00 * (1 - fx) * (1 - fy) + v01 * (1 - fx) * fy + v10 * fx * (1 - fy) + v11 * fx * fy)


# ================================================================ SCL libraries
#
# One library per corner and unit tail current ISS (1, 10, 100 nA): alkeep_scl_<corner>_<ISS>,
# e.g. alkeep_scl_tt_025C_1v80_10n. A tK variant's tail carries K x ISS.
#
# Bias and levels (scl_operating_point): scl.py's replica bias (alkeep.scl._common, bias =
# 'replica') at the corner's VDD: REF, scl_buf_cm_t1 with its inputs at the rails, drives REP,
# a second copy, at REF's output levels; an ideal servo sets VBN so that REP's tail carries ISS.
# REP's outputs are the levels a chain of t1 cells settles to: hi (near VDD) and lo = hi - VSW.
# That VBN is a DC source for every cell of the library (the bias cell holds VBN for a whole
# block, whatever the tails), and voltage_map (VBN, ...) states it.
#
# Thresholds (library-wide, % of the corner's VDD, from the t1 levels; t2/t4 outputs swing
# wider than t1's, so their levels lie outside these thresholds too): delay at the middle of the
# swing, (hi + lo) / 2, where a pair's differential voltage crosses 0 when its complement moves
# symmetrically; transition between lo + 20 % and lo + 80 % of VSW.
#
# Arcs: each true input to each true output (Y), its complement driven as the complement
# (V(A_N) = hi + lo - V(A)), side inputs held at hi or lo, Y and Y_N each loaded by the table's
# load (a differential net loads both sides alike). Inputs ramp linearly lo -> hi over
# slew / 0.6. The complement pins (A_N, Y_N) carry no arcs: STA times the true net of each pair.
#
# Tables (5 x 5), from the cells' real use: loads 0.5 fF (a short wire) to 25 fF (fan-out 8 of
# ~1 fF SCL inputs plus ~100 um of routing); input transitions in units of VSW x 1 fF / ISS
# (the edges scale so: 38.7 ns at tt 10 nA), SCL_SLEW_UNITS = 0.2 .. 60 of them: from half the
# fastest output edge of the library (t4 fall at 0.5 fF, ~0.41 units) to beyond the slowest (a t1
# rise at 25 fF, ~56 units), so a path of SCL cells stays inside the tables. With thresholds from
# the t1 levels, a t2/t4 output (lower lo) can cross the middle before a slow input does: a few
# cell_fall entries at the slowest input transitions are negative (Liberty allows it).
#
# Power: an SCL cell draws its tail current in every state: cell_leakage_power = VDD x the
# static supply current of one operating point, as simulated: VDD x ISS for t1 cells (the
# replica's); the t2/t4 cells' tail units, on the same VBN, carry a different current each
# (per unit against t1: tt -23 % at 1 nA, -5 % at 10 nA; ss +15 % at 100 nA): their extracted
# tails differ from t1's, a finding for the SCL layouts, written as simulated.
# internal_power = VDD x (charge from VPWR over the half period - static current x its length):
# what an edge costs beyond the static current. The tail current itself charges the output
# nodes, so a power tool's 1/2 C V^2 per toggle does not apply to SCL nets (it overstates).

SCL_ISS = (1e-9, 1e-8, 1e-7)
# Not written: ss 100 C 1.6 V at 1 nA. There the t1 chain swings only 84 mV (hi 1.594, lo 1.510 V;
# 4 n UT is ~0.17 V) and a t4 output (scl_mux2_cm_t4) rises to 1.571 V, short of the 80 %
# threshold of the t1 levels (1.577 V): no common thresholds exist, the cm gates barely switch.
SCL_SKIPPED = {("ss", 1e-9): "ss 1 nA: VSW 84 mV, t4 outputs do not reach the t1 levels' 80 % threshold"}


# dt (DTPMOS-load) libraries: levels and thresholds from the dt t1 chain (replica on scl_buf_dt_t1).
# Not written: ss 100 C 1.6 V at 1 nA, VSW 82 mV (hi 1.577, lo 1.495 V), the same reason as cm.
SCL_DT_SKIPPED = {("ss", 1e-9): "ss 1 nA: VSW 82 mV (dt t1 chain), below 4 n UT; no common thresholds for t1..t4"}
SCL_LOADS_WRITTEN = ("cm",)   # "dt" libraries: supported (scl_libraries(load="dt"), write_scl_liberty(...,
                              # load="dt")) but not generated yet: ~11 min of CPU each on 2 cores
SCL_REFERENCES = {"cm": "scl_buf_cm_t1", "dt": "scl_buf_dt_t1"}
SCL_CHECK_CELLS = {"cm": "scl_nand2_cm_t2", "dt": "scl_nand2_dt_t2"}


def scl_libraries(corners=tuple(CORNERS), load: str = "cm"):
    skipped = SCL_SKIPPED if load == "cm" else SCL_DT_SKIPPED
    return [(c, iss) for c in corners for iss in SCL_ISS if (c, iss) not in skipped]
SCL_LOADS_PF = (0.0005, 0.0015, 0.004, 0.01, 0.025)
SCL_SLEW_UNITS = (0.2, 0.8, 3.5, 15.0, 60.0)   # x VSW x 1 fF / ISS (20-80 % of VSW)
SCL_REFERENCE = "scl_buf_cm_t1"      # the replica and level reference
SCL_LOADS_READY = ("cm",)            # load types in these libraries (also taken while cell.yaml says
                                     # pending): levels and thresholds are the cm t1 chain's; a dt
                                     # load swings differently and needs libraries of its own
SCL_C_SELF_PF = 0.004                # a t1 output node's own capacitance (generous): time windows
SCL_SETTLE_TAUS = 15                 # half period after a ramp, in time constants VSW C / ISS
SCL_SETTLED = 0.01                   # an output moves < 1 % of VSW over the last 2 tau of a half period
SCL_SLEW_LOW, SCL_SLEW_HIGH = 0.2, 0.8


def scl_name(iss: float) -> str:
    return f"{iss * 1e9:g}n"


def scl_library(c, iss: float, load: str = "cm") -> str:
    """alkeep_scl_<corner>_<ISS> (cm loads), alkeep_scl_dt_<corner>_<ISS> (dt loads)."""
    return f"alkeep_scl_{'' if load == 'cm' else load + '_'}{corner(c).name}_{scl_name(iss)}"


def scl_view_path(c, iss: float, folder: Path | None = None, load: str = "cm") -> Path:
    from . import REPO
    return Path(folder or REPO / "views") / f"{scl_library(c, iss, load)}.lib"


def scl_library_cells(progress=print, build: bool = True, loads=SCL_LOADS_READY):
    """SCL cells for the libraries: every laid-out SCL variant (kind scl in cells.names()), and,
    until their folders leave `layout: pending`, the cm variants (t1/t2/t4) of every SCL cell
    whose <base>.stick exists and that build and extract (built here when the extracted netlist
    is missing). Cells with a Liberty model still missing (a flop with no stick; see
    scl_arcs) are left out with a message."""
    from . import cells as registry, check, extract
    names = [n for n in registry.names() if registry.find(n).kind == "scl"]
    for path in sorted(registry.CELLS_DIR.glob("scl_*/cell.yaml")):
        base = path.parent.name
        if not (path.parent / f"{base}.stick").is_file():
            continue
        names += [v for v in registry.names_in(path)
                  if re.fullmatch(rf"{base}_({'|'.join(loads)})_t[124]", v)]
    out = []
    for name in sorted(set(names)):
        cell = registry.find(name)
        if cell.kind != "scl" or not cell.stick.is_file() or cell.params.get("load") not in loads:
            continue
        if not cell.out(".pex.spice").is_file() or not cell.out(".lef").is_file():
            if not build:
                progress(f"liberty: {name} left out (not built)")
                continue
            try:
                check.build_cell(cell)
                extract.extract_pex(cell.out(".mag"), cell.name, cell.build, devices=True)
            except AlkeepError as exc:
                progress(f"liberty: {name} left out (build/extract failed: {str(exc)[:120]})")
                continue
        out.append(cell)
    return out


@dataclass
class SclPoint:
    """Operating point of a library: VBN from the replica bias, the chain's levels."""
    vdd: float
    iss: float
    vbn: float
    hi: float
    lo: float
    load: str = "cm"     # the load type whose t1 chain sets the levels (library name)

    @property
    def vsw(self):
        return self.hi - self.lo

    @property
    def mid(self):
        return (self.hi + self.lo) / 2

    def level(self, fraction):
        return self.lo + fraction * self.vsw


def _scl_supplies(c: Corner, vbn) -> dict:
    return {"VPWR": c.vdd, "VGND": 0.0, "KAPWR": c.vdd, "VBN": vbn, "VPB": c.vdd, "VNB": 0.0}


def _scl_instance(subj: Subject, inst: str, signals: dict, supplies: dict) -> str:
    nodes = [signals[q] if q in signals else supplies[q] for q in netlist_ports(subj)]
    return f"X{inst} {' '.join(nodes)} {subj.name}\n"


def scl_operating_point(ref: Subject, c: Corner, iss: float, workdir: Path, load: str = "cm") -> SclPoint:
    """VBN, hi and lo from the replica bias (one operating point), at the corner's VDD."""
    c = corner(c)
    a, an = ref.inputs[:2]
    y, yn = ref.outputs[:2]
    sup = {"VPWR": "n_vdd", "KAPWR": "n_vdd", "VPB": "n_vdd", "VGND": "0", "VNB": "0", "VBN": "n_vbn"}
    deck = [_header("SCL replica bias", c, [ref.netlist]), f"VDD n_vdd 0 {c.vdd:g}\n",
            f"VA r_a 0 {c.vdd:g}\nVAN r_an 0 0\n",
            _scl_instance(ref, "ref", {a: "r_a", an: "r_an", y: "r_y", yn: "r_yn"}, sup),
            "BA p_a 0 V = v(r_y)\nBAN p_an 0 V = v(r_yn)\n",
            _scl_instance(ref, "rep", {a: "p_a", an: "p_an", y: "p_y", yn: "p_yn"}, {**sup, "VGND": "n_g"}),
            "VREPG n_g 0 0\n",
            # the ideal servo of alkeep.scl._common (bias='replica'): V(n_err) = 1e13 x (ISS - I_tail)
            f"IBREF 0 n_err {iss:g}\nFBREP n_err 0 VREPG 1\nRERR n_err 0 1e13\nEVBN n_vbn 0 n_err 0 1\n",
            ".control\nop\nlet vbn = v(n_vbn)\nlet hi = v(p_y)\nlet lo = v(p_yn)\nlet itail = i(VREPG)\n"
            "print vbn hi lo itail\n.endc\n.end\n"]
    v = spice.run_deck("".join(deck), workdir, "bias")
    if any(v.get(k) is None for k in ("vbn", "hi", "lo", "itail")):
        raise AlkeepError(f"{workdir}/bias.log: no replica operating point")
    if abs(v["itail"] / iss - 1) > 1e-3 or not v["hi"] > v["lo"]:
        raise AlkeepError(f"{workdir}/bias.log: replica tail {v['itail']:g} A for {iss:g} A, levels {v['hi']:.3f}/{v['lo']:.3f} V")
    return SclPoint(c.vdd, iss, v["vbn"], v["hi"], v["lo"], load)


def scl_slews(op: "SclPoint") -> tuple:
    """Input transitions (ns) of a library: SCL_SLEW_UNITS x VSW x 1 fF / ISS, 4 digits."""
    unit = op.vsw * 1e-15 / op.iss * 1e9
    return tuple(float(f"{u * unit:.4g}") for u in SCL_SLEW_UNITS)


def scl_ternary(expr: str) -> str:
    """Verilog `S ? B : A` (optionally inside !( )) in Liberty syntax; others via liberty_function."""
    text = expr.strip()
    neg = re.fullmatch(r"!\((.*)\)", text.replace("~", "!"))
    inner = neg.group(1) if neg else text
    m = re.fullmatch(r"\s*(\w+)\s*\?\s*(\w+)\s*:\s*(\w+)\s*", inner)
    if not m:
        return liberty_function(expr)
    s, b, a = m.groups()
    body = f"({s} & {b}) | (!{s} & {a})"
    return f"!({body})" if neg else body


def scl_snapshot(subj: Subject, workdir: Path) -> Subject:
    """The subject on a copy of its extracted netlist in workdir: build/cells/<name> may be
    rebuilt (and its netlist removed) by another run while a sweep of many minutes goes on."""
    import shutil
    from dataclasses import replace
    if Path(subj.netlist).parent == Path(workdir) / "netlists":
        return subj
    dest = Path(workdir) / "netlists" / Path(subj.netlist).name
    dest.parent.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(subj.netlist, dest)
    out = replace(subj, netlist=dest)
    out.tail = getattr(subj, "tail", 1)
    return out


def scl_subject(cell) -> Subject:
    s = subject(cell)
    s.tail = int(cell.params.get("tail", 1))
    return s


def scl_arcs(subj: Subject) -> list[Arc]:
    """Arcs of a combinational SCL cell from its Verilog model on the true inputs."""
    from . import scl
    cell = subj.cell
    if cell.model or any("?" in f and re.search(rf"\b{o}\b", f) for o, f in cell.function.items()):
        # sequential: a latch/flop needs clock-to-Q and setup/hold arcs (not characterized yet)
        raise AlkeepError(f"{subj.name}: sequential SCL cell")
    ins = scl.true_pins(cell.inputs)
    out = cell.outputs[0]
    states = [dict(zip(ins, v)) for v in itertools.product((0, 1), repeat=len(ins))]
    got = scl.model_sequence(cell, states)
    table = {tuple(s[p] for p in ins): {out: g[out]} for s, g in zip(states, got)}
    pseudo = Subject(subj.name, "scl", ins, [out], {}, subj.netlist, subj.area)
    return combinational_arcs(pseudo, table)


def scl_sweep_deck(subjects: dict, probes: list[Probe], c: Corner, op: SclPoint, slews, loads, points) -> str:
    sup = {"VGND": "0", "VNB": "0", "VBN": "n_vbn", "KAPWR": "n_vdd", "VPB": "n_vdd"}
    deck = [_header("SCL NLDM sweep", c, [subjects[p.arc.cell].netlist for p in probes]), ACCURACY,
            f"VVDD n_vdd 0 dc {c.vdd:g}\nVVBN n_vbn 0 dc {op.vbn:.9g}\n"]
    t0 = _scl_times(slews[0], loads[0], op)
    for p in probes:
        s, i = subjects[p.arc.cell], p.index
        sig = {}
        for t, cp in zip(s.inputs[::2], s.inputs[1::2]):
            sig[t], sig[cp] = f"p{i}_{t.lower()}", f"p{i}_{cp.lower()}"
            if t == p.arc.pin:
                deck.append(f"VIN{i} {sig[t]} 0 PWL({_scl_pwl(slews[0], t0, op)})\n")
            else:
                deck.append(f"VS{i}_{t} {sig[t]} 0 dc {op.level(p.side[t]):.9g}\n")
            deck.append(f"BC{i}_{t} {sig[cp]} 0 V = {op.hi + op.lo:.9g} - v({sig[t]})\n")
        for o in s.outputs:
            sig[o] = f"p{i}_{o.lower()}"
            deck.append(f"CL{i}_{o} {sig[o]} 0 {loads[0]:g}p\n")
        deck.append(f"VDD{i} p{i}_vpwr 0 dc {c.vdd:g}\n")
        deck.append(_scl_instance(s, str(i), sig, {**sup, "VPWR": f"p{i}_vpwr"}))
    ctl = [".control"]
    for j, k in points:
        slew, load = slews[j], loads[k]
        t1, t2, t_end, tau = _scl_times(slew, load, op)
        for p in probes:
            s = subjects[p.arc.cell]
            ctl.append(f"alter @VIN{p.index}[pwl] = [ {_scl_pwl(slew, (t1, t2, t_end, tau), op, 'e-9')} ]")
            for o in s.outputs:
                ctl.append(f"alter CL{p.index}_{o} = {load:g}p")
        fastest = tau / 4   # a t4 cell's time constant at this load (t1's / 4)
        ctl.append(f"tran {min(_ramp_ns(slew) / 50, fastest / 20):.4g}n {t_end:.6g}n 0 "
                   f"{min(_ramp_ns(slew) / 10, fastest / 4):.4g}n")
        for p in probes:
            i, tag = p.index, f"{j}_{k}_{p.index}"
            vin, vout = f"v(p{i}_{p.arc.pin.lower()})", f"v(p{i}_{p.arc.output.lower()})"
            for oedge, iedge, w in p.edges:
                start, stop = (t1, t2) if w == 1 else (t2, t_end)
                lo, hi = (SCL_SLEW_LOW, SCL_SLEW_HIGH) if oedge == "rise" else (SCL_SLEW_HIGH, SCL_SLEW_LOW)
                ctl.append(f"meas tran d{w}_{tag} trig {vin} val={op.mid:.9g} {iedge}=1 td={start:.6g}n "
                           f"targ {vout} val={op.mid:.9g} {oedge}=1 td={start:.6g}n")
                ctl.append(f"meas tran t{w}_{tag} trig {vout} val={op.level(lo):.9g} {oedge}=1 td={start:.6g}n "
                           f"targ {vout} val={op.level(hi):.9g} {oedge}=1 td={start:.6g}n")
                ctl.append(f"meas tran q{w}_{tag} integ i(VDD{i}) from={start:.6g}n to={stop:.6g}n")
                ctl.append(f"meas tran i{w}_{tag} find i(VDD{i}) at={stop - 0.001 * tau:.6g}n")
                ctl.append(f"meas tran c{w}_{tag} integ i(VIN{i}) from={start:.6g}n to={stop:.6g}n")
                ctl.append(f"meas tran v{w}_{tag} find {vout} at={stop - 0.001 * tau:.6g}n")
                ctl.append(f"meas tran u{w}_{tag} find {vout} at={stop - 2 * tau:.6g}n")
        ctl.append("destroy all")
    ctl += [".endc", ".end", ""]
    return "".join(deck) + "\n".join(ctl)


def _scl_times(slew_ns: float, load_pf: float, op: SclPoint):
    """(t1, t2, t_end, tau) in ns: tau = VSW (C_self + C_load) / ISS, a t1 output's time constant."""
    tau = op.vsw * (SCL_C_SELF_PF + load_pf) * 1e-12 / op.iss * 1e9
    half = _ramp_ns(slew_ns) + SCL_SETTLE_TAUS * tau
    t1 = 0.05 * half
    return t1, t1 + half, t1 + 2 * half, tau


def _scl_pwl(slew_ns, times, op: SclPoint, unit="n") -> str:
    t1, t2 = times[0], times[1]
    r = _ramp_ns(slew_ns)
    pts = [(0, op.lo), (t1, op.lo), (t1 + r, op.hi), (t2, op.hi), (t2 + r, op.lo)]
    return " ".join(f"{t:.9g}{unit} {v:.9g}" for t, v in pts)


def scl_characterize_arcs(subjects: dict, arcs: list[Arc], c: Corner, op: SclPoint, workdir: Path,
                          jobs: int = 2, rows=None) -> dict:
    """{(cell, pin, output): ArcTables} at one library's operating point (ns, pF, pJ). `rows`:
    only those input transitions (indices; the other rows stay None, pin_cap is their mean):
    each row is a session of its own, so a row's numbers equal a full run's."""
    probes = _probes(arcs)
    slews, loads = scl_slews(op), SCL_LOADS_PF
    points = [(j, k) for j in range(len(slews)) for k in range(len(loads)) if rows is None or j in rows]
    chunks = [c_ for c_ in ([p for p in points if p[0] == j] for j in range(len(slews))) if c_]

    def run(n):
        return spice.run_deck(scl_sweep_deck(subjects, probes, c, op, slews, loads, chunks[n]), workdir, f"sweep_{n}")

    with ThreadPoolExecutor(max_workers=max(1, min(jobs, len(chunks)))) as pool:
        values = {}
        for r in pool.map(run, range(len(chunks))):
            values.update(r)

    def get(name):
        v = values.get(name)
        if v is None:
            raise AlkeepError(f"{workdir}: no value for {name} (see sweep_*.log)")
        return v

    out = {}
    for arc in arcs:
        mine = [p for p in probes if p.arc is arc]
        t = {k: [[None] * len(loads) for _ in slews] for k in
             ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")}
        caps = {"rise": [], "fall": []}
        for j, k in points:
            t1, t2, t_end, _ = _scl_times(slews[j], loads[k], op)
            acc = {key: [] for key in t}
            for p in mine:
                tag = f"{j}_{k}_{p.index}"
                for oedge, iedge, w in p.edges:
                    dur = (t2 - t1 if w == 1 else t_end - t2) * 1e-9
                    if not settled(get(f"v{w}_{tag}"), get(f"u{w}_{tag}"), op.vsw, SCL_SETTLED):
                        raise AlkeepError(f"{arc.cell} {arc.pin}->{arc.output}: output not settled at the end of "
                                          f"the half period after the input {iedge} (slew {slews[j]:g} ns, load {loads[k]:g} pF)")
                    acc[f"cell_{oedge}"].append(get(f"d{w}_{tag}") * 1e9)
                    acc[f"{oedge}_transition"].append(get(f"t{w}_{tag}") * 1e9)
                    excess = -get(f"q{w}_{tag}") + get(f"i{w}_{tag}") * dur   # charge beyond the static current
                    acc[f"{oedge}_power"].append(excess * c.vdd * 1e12)
                    caps[iedge].append(abs(get(f"c{w}_{tag}")) / op.vsw * 1e12)
            for key, vals in acc.items():
                t[key][j][k] = (sum(vals) / len(vals)) if key.endswith("power") else max(vals)
        out[arc.cell, arc.pin, arc.output] = ArcTables(arc, **t, pin_cap={e: sum(v) / len(v) for e, v in caps.items()})
    return out


def scl_leakage(subjects: list[Subject], c: Corner, op: SclPoint, workdir: Path) -> dict:
    """{cell: watts}: VDD x the static current from VPWR, KAPWR and VPB at one operating point
    (true inputs at lo, complements at hi): the tail current, drawn in every state."""
    deck = [_header("SCL static current", c, [s.netlist for s in subjects]), f"VVBN n_vbn 0 dc {op.vbn:.9g}\n"]
    ctl = [".control", "op"]
    for n, s in enumerate(subjects):
        sig = {}
        for q in ("VPWR", "KAPWR", "VPB"):
            deck.append(f"VL{n}_{q} l{n}_{q.lower()} 0 dc {c.vdd:g}\n")
        for k, pin in enumerate(s.inputs):
            sig[pin] = f"l{n}_{pin.lower()}"
            deck.append(f"VL{n}_IN_{pin} {sig[pin]} 0 dc {op.lo if k % 2 == 0 else op.hi:.9g}\n")
        for o in s.outputs:
            sig[o] = f"l{n}_{o.lower()}"
        sup = {"VPWR": f"l{n}_vpwr", "KAPWR": f"l{n}_kapwr", "VPB": f"l{n}_vpb", "VGND": "0", "VNB": "0", "VBN": "n_vbn"}
        deck.append(_scl_instance(s, f"L{n}", sig, sup))
        ctl += [f"let leak{n} = {c.vdd:g} * (-i(VL{n}_VPWR) - i(VL{n}_KAPWR) - i(VL{n}_VPB))", f"print leak{n}"]
    ctl += [".endc", ".end", ""]
    values = spice.run_deck("".join(deck) + "\n".join(ctl), workdir, "static")
    out = {}
    for n, s in enumerate(subjects):
        if values.get(f"leak{n}") is None:
            raise AlkeepError(f"{workdir}: no static current for {s.name}")
        out[s.name] = values[f"leak{n}"]
    return out


def scl_seq_cell_group(subj: Subject, seq: "SeqTables", tables: dict, leak_w: float, slews) -> Group:
    """An SCL latch or flop: latch/ff group on the true pins (IQ, IQN), clock-to-Q on Q
    (rising_edge: the flop's capture, the latch's opening), a latch's D -> Q (combinational,
    transparent), setup/hold on D (rising for the flop, falling, the closing edge, for the
    latch). The complements carry no arcs, as in the combinational SCL cells."""
    attrs = [Attribute("area", _num(subj.area)), Attribute("cell_leakage_power", _num(leak_w * 1e9))]
    groups = _pg_pins(subj)
    if seq.kind == "flop":
        groups.append(Group("ff", [EscapedString("IQ"), EscapedString("IQN")], [
            Attribute("clocked_on", EscapedString("CLK")), Attribute("next_state", EscapedString("D"))]))
    else:
        groups.append(Group("latch", [EscapedString("IQ"), EscapedString("IQN")], [
            Attribute("enable", EscapedString("CLK")), Attribute("data_in", EscapedString("D"))]))
    d_to_q = tables.get((subj.name, "D", "Q"))
    for t, cp in (("D", "D_N"), ("CLK", "CLK_N")):
        cap = seq.c2q.cap[t]
        if t == "D" and d_to_q is not None:    # the transparent arc's charge too
            cap = {e: (cap[e] + d_to_q.pin_cap[e]) / 2 for e in ("rise", "fall")}
        for pin, other in ((t, cp), (cp, t)):
            extra = _attrs(clock="true") if pin == "CLK" else []
            g = Group("pin", [pin], _signal(
                subj, direction="input", capacitance=_num((cap["rise"] + cap["fall"]) / 2),
                rise_capacitance=_num(cap["rise"]), fall_capacitance=_num(cap["fall"]),
                max_transition=_num(slews[-1]), complementary_pin=EscapedString(other)) + extra)
            if pin == "D":
                g.groups += _constraint_groups(seq, "rising" if seq.kind == "flop" else "falling")
            groups.append(g)
    for pin, other, fn in (("Q", "Q_N", "IQ"), ("Q_N", "Q", "IQN")):
        g = Group("pin", [pin], _signal(
            subj, direction="output", max_capacitance=_num(SCL_LOADS_PF[-1]), max_transition=_num(slews[-1]),
            function=EscapedString(fn), complementary_pin=EscapedString(other),
            power_down_function=EscapedString("!VPWR + VGND")))
        if pin == "Q":
            timing, power = _c2q_groups(seq.c2q, "CLK", "VPWR", "rising_edge")
            g.groups.append(timing)
            if d_to_q is not None:
                g.groups.append(Group("timing", [], [
                    Attribute("related_pin", EscapedString("D")), Attribute("timing_sense", "positive_unate"),
                    Attribute("timing_type", "combinational")], [
                    _table("cell_rise", "delay_template", d_to_q.cell_rise),
                    _table("rise_transition", "delay_template", d_to_q.rise_transition),
                    _table("cell_fall", "delay_template", d_to_q.cell_fall),
                    _table("fall_transition", "delay_template", d_to_q.fall_transition)]))
            g.groups.append(power)
            if d_to_q is not None:
                g.groups.append(Group("internal_power", [], [
                    Attribute("related_pin", EscapedString("D")), Attribute("related_pg_pin", EscapedString("VPWR"))], [
                    _table("rise_power", "power_template", d_to_q.rise_power),
                    _table("fall_power", "power_template", d_to_q.fall_power)]))
        groups.append(g)
    return Group("cell", [subj.name], attrs, groups)


def scl_cell_group(subj: Subject, tables: dict, leak_w: float, op: SclPoint, slews) -> Group:
    """An SCL cell: pg_pins, leakage, differential pins (arcs on the true pins)."""
    attrs = [Attribute("area", _num(subj.area)), Attribute("cell_leakage_power", _num(leak_w * 1e9))]
    groups = _pg_pins(subj)
    for t, cp in zip(subj.inputs[::2], subj.inputs[1::2]):
        mine = [x.pin_cap for key, x in tables.items() if key[0] == subj.name and key[1] == t]
        if not mine:
            raise AlkeepError(f"{subj.name}: input {t} has no timing arc")
        rise = sum(m["rise"] for m in mine) / len(mine)
        fall = sum(m["fall"] for m in mine) / len(mine)
        for pin, other in ((t, cp), (cp, t)):   # the pair is symmetric: the complement loads alike
            groups.append(Group("pin", [pin], _signal(
                subj, direction="input", capacitance=_num((rise + fall) / 2), rise_capacitance=_num(rise),
                fall_capacitance=_num(fall), max_transition=_num(slews[-1]),
                complementary_pin=EscapedString(other))))
    for o, on in zip(subj.outputs[::2], subj.outputs[1::2]):
        for pin, other in ((o, on), (on, o)):
            mine = [x for key, x in tables.items() if key[0] == subj.name and key[2] == pin]
            g = Group("pin", [pin], _signal(
                subj, direction="output", max_capacitance=_num(SCL_LOADS_PF[-1]), max_transition=_num(slews[-1]),
                function=EscapedString(scl_ternary(subj.function[pin])), complementary_pin=EscapedString(other),
                power_down_function=EscapedString("!VPWR + VGND")))
            for x in mine:
                g.groups.append(Group("timing", [], [
                    Attribute("related_pin", EscapedString(x.arc.pin)),
                    Attribute("timing_sense", x.arc.sense), Attribute("timing_type", x.arc.kind)], [
                    _table("cell_rise", "delay_template", x.cell_rise),
                    _table("rise_transition", "delay_template", x.rise_transition),
                    _table("cell_fall", "delay_template", x.cell_fall),
                    _table("fall_transition", "delay_template", x.fall_transition)]))
            for x in mine:
                g.groups.append(Group("internal_power", [], [
                    Attribute("related_pin", EscapedString(x.arc.pin)),
                    Attribute("related_pg_pin", EscapedString("VPWR"))], [
                    _table("rise_power", "power_template", x.rise_power),
                    _table("fall_power", "power_template", x.fall_power)]))
            groups.append(g)
    return Group("cell", [subj.name], attrs, groups)


def _scl_axes(kind: str, name: str, slews) -> Group:
    return Group(kind, [name], [
        Attribute("variable_1", "input_net_transition"), Attribute("variable_2", "total_output_net_capacitance"),
        Attribute("index_1", [_row(slews)]), Attribute("index_2", [_row(SCL_LOADS_PF)])])


def scl_library_group(subjects, c: Corner, op: SclPoint, tables: dict, leakage: dict, seq: dict | None = None) -> Group:
    e = EscapedString
    slews = scl_slews(op)
    pct = lambda v: _num(v / c.vdd * 100)
    attrs = _attrs(
        delay_model="table_lookup", time_unit=e("1ns"), voltage_unit=e("1V"), current_unit=e("1mA"),
        leakage_power_unit=e("1nW"), pulling_resistance_unit=e("1kohm"))
    attrs.append(Attribute("capacitive_load_unit", ["1", "pf"]))
    attrs += _attrs(
        nom_process="1", nom_temperature=_num(c.temp), nom_voltage=_num(c.vdd),
        default_operating_conditions=e(c.name),
        input_threshold_pct_rise=pct(op.mid), input_threshold_pct_fall=pct(op.mid),
        output_threshold_pct_rise=pct(op.mid), output_threshold_pct_fall=pct(op.mid),
        slew_lower_threshold_pct_rise=pct(op.level(SCL_SLEW_LOW)), slew_lower_threshold_pct_fall=pct(op.level(SCL_SLEW_LOW)),
        slew_upper_threshold_pct_rise=pct(op.level(SCL_SLEW_HIGH)), slew_upper_threshold_pct_fall=pct(op.level(SCL_SLEW_HIGH)),
        slew_derate_from_library="1", default_max_transition=_num(slews[-1]),
        default_cell_leakage_power="0", default_input_pin_cap="0", default_output_pin_cap="0",
        default_inout_pin_cap="0", default_fanout_load="1")
    for port, v in _scl_supplies(c, op.vbn).items():
        attrs.append(Attribute("voltage_map", [port, _num(v)]))
    groups = [Group("operating_conditions", [c.name], _attrs(
                  process="1", temperature=_num(c.temp), voltage=_num(c.vdd), tree_type=e("balanced_tree"))),
              _scl_axes("lu_table_template", "delay_template", slews),
              _scl_axes("power_lut_template", "power_template", slews)]
    if seq:
        _, _, cs, ds, _ = scl_seq_grids(op)
        groups.append(_constraint_axes(cs, ds))
    groups += [scl_seq_cell_group(s, seq[s.name], tables, leakage[s.name], slews) if s.name in (seq or {})
               else scl_cell_group(s, tables, leakage[s.name], op, slews) for s in subjects]
    return Group("library", [scl_library(c, op.iss, op.load)], attrs, groups)


def scl_header(c: Corner, op: SclPoint, subjects) -> str:
    slews = scl_slews(op)
    return (f"/* {scl_library(c, op.iss, op.load)}: Alkeep SCL cells characterized by alkeep.liberty from their extracted\n"
            f"   netlists (Magic, parasitic C), SKY130 combined models, corner {c.process}, {c.temp:g} C, VDD {c.vdd:g} V.\n"
            f"   Unit tail current ISS = {op.iss * 1e9:g} nA (a tK cell's tail carries K x ISS).\n"
            f"   Operating point (replica bias of alkeep.scl, bias='replica', on {SCL_REFERENCES[op.load]}): VBN = {op.vbn:.4f} V;\n"
            f"   t1 chain levels hi = {op.hi:.4f} V, lo = {op.lo:.4f} V (VSW = {op.vsw * 1e3:.1f} mV).\n"
            f"   Thresholds: delay at (hi + lo) / 2 = {op.mid:.4f} V; transition lo + 20 % .. lo + 80 % of VSW\n"
            f"   ({op.level(SCL_SLEW_LOW):.4f} .. {op.level(SCL_SLEW_HIGH):.4f} V); written as % of VDD.\n"
            f"   Arcs: true input -> true output, the complement driven as the complement; Y and Y_N each\n"
            f"   loaded by the table load. Input transition {slews[0]:g} .. {slews[-1]:g} ns, load\n"
            f"   {SCL_LOADS_PF[0] * 1e3:g} .. {SCL_LOADS_PF[-1] * 1e3:g} fF.\n"
            f"   Leakage = VDD x the simulated static supply current (the tail: drawn in every state;\n"
            f"   t1 cells VDD x ISS, t2/t4 cells as their tails carry it on this VBN).\n"
            f"   Internal energy = VDD x the charge an edge draws beyond the static current; the output\n"
            f"   nets are charged by the tail current, so 1/2 C V^2 per toggle does not apply to them.\n"
            + (f"   Not in this file: sequential SCL cells (scl_latch, scl_dff: clock-to-Q and setup/hold not\n"
               f"   characterized yet). Cells: {', '.join(s.name for s in subjects)}.\n"
               if not any(scl_seq_kind(s.cell) for s in subjects if s.cell is not None) else
               f"   Latch and flop (t1 only; t2/t4 variants not characterized: CPU time of the setup/hold\n"
            f"   search): latch/ff group on the true pins; clock-to-Q (rising_edge: the flop's capture,\n"
            f"   the latch's opening) over clock transition x load, D at {scl_slews(op)[2]:g} ns; the latch's\n"
            f"   D -> Q (combinational, CLK = 1); setup/hold on D (rising for the flop, falling, the latch's\n"
            f"   closing edge) over clock x D transition (2 x 2), Q and Q_N loaded by {SCL_LOADS_PF[2] * 1e3:g} fF.\n"
            f"   Pass criterion: Q ends at the captured value; flop and latch setup: the clock-to-Q (latch:\n"
            f"   D-to-Q) delay at most 1.1 x the relaxed one; latch hold: Q moves less than 10 % of VSW.\n"
            f"   Offsets between threshold crossings; search to 1/256 of its bound or 1 % of the limit.\n"
            f"   Cells: {', '.join(s.name for s in subjects)}.\n")
            + f"   Generated: do not edit; liberty.write_views regenerates it. */\n")


def scl_seq_kind(cell) -> str | None:
    """flop (a model with posedge CLK), latch (a `CLK ? D : Q` function), or None."""
    if cell.model and re.search(r"posedge\s+CLK", cell.model):
        return "flop"
    if any(re.fullmatch(r"\s*CLK\s*\?\s*!?D\s*:\s*\w+\s*", f) for f in cell.function.values()):
        return "latch"
    return None


def scl_seq(subj: Subject, kind: str):
    from . import seqchar
    return seqchar.Seq(subj.name, kind, subj.netlist, netlist_ports(subj),
                       complements={"D": "D_N", "CLK": "CLK_N"}, q_n="Q_N")


def scl_env(c: Corner, op: SclPoint, netlists):
    from . import seqchar
    tau = lambda load: op.vsw * (SCL_C_SELF_PF + load) * 1e-12 / op.iss * 1e9
    return seqchar.Env(
        "scl", _header("SCL sequential", c, netlists) + ACCURACY, op.lo, op.hi,
        {"VGND": "0", "VNB": "0", "VBN": "n_vbn", "KAPWR": "n_vdd", "VPB": "n_vdd"}, "VPWR",
        f"VVDD n_vdd 0 dc {c.vdd:g}\nVVBN n_vbn 0 dc {op.vbn:.9g}\n",
        settle=lambda load: SCL_SETTLE_TAUS * tau(load), scale=tau,
        step=lambda r, load: (min(r / 50, tau(load) / 80), min(r / 10, tau(load) / 16)),
        slew_low=SCL_SLEW_LOW, slew_high=SCL_SLEW_HIGH, vsupply=c.vdd, c2q_half=1.0)


def scl_latch_arc(subj: Subject) -> Arc:
    """A latch's D -> Q while transparent (CLK = 1): combinational, positive unate."""
    return Arc(subj.name, "D", "Q", "combinational", "positive_unate", [({"CLK": 1}, 1)])


SCL_SEQ_LIBS = {("tt", 1e-9), ("ss", 1e-8), ("ss", 1e-7)}   # (corner, ISS) with the latch and flop;
    # tt 10 nA and tt 100 nA wait (CPU: under this machine's load a library took ~45 min with them)
SCL_SEQ_TAILS = (1,)   # sequential SCL cells characterized: t1 only. A setup/hold search costs
                       # ~11 transients of ~1.5 s each; the t1 latch and flop take ~10 min of
                       # CPU per library already; t2/t4 latches and flops wait for a faster search.


def scl_seq_grids(op: SclPoint):
    """(clock-to-Q clock transitions (the 5 library slews), D transition while they are swept,
    constraint clock and D transitions (2 x 2: slews 2 and 4 of the library, 0.8 and 15 units,
    for CPU time), Q's load during the constraint search (4 fF))."""
    slews = scl_slews(op)
    return slews, slews[2], slews[1::2], slews[1::2], SCL_LOADS_PF[2]


def scl_characterize_sequential(subjects: list[Subject], kinds: dict, c: Corner, op: SclPoint, workdir: Path,
                                jobs: int = 2, progress=print) -> dict:
    from . import seqchar
    mine = [s for s in subjects if kinds.get(s.name)]
    if not mine:
        return {}
    seqs = [scl_seq(s, kinds[s.name]) for s in mine]
    env = scl_env(c, op, [s.netlist for s in mine])
    slews, d_slew, cs, ds, load = scl_seq_grids(op)
    c2q = seqchar.clock_to_q(seqs, env, slews, SCL_LOADS_PF, d_slew, workdir / "seq", jobs, static=True)
    cons = seqchar.constraints(seqs, env, cs, ds, load, workdir / "seq", jobs)
    return {s.name: SeqTables(kinds[s.name], c2q[s.name], cons[s.name]) for s in mine}


def scl_characterize(cells, c, iss: float, workdir: Path | None = None, jobs: int = 2, progress=print,
                     load: str = "cm") -> str:
    """Liberty text of the SCL cells at a corner and unit tail current."""
    c = corner(c)
    start = time.monotonic()
    workdir = Path(workdir or BUILD / "liberty" / scl_library(c, iss, load))
    subjects, arcs, kinds = [], [], {}
    for cell in cells:
        s = scl_snapshot(scl_subject(cell) if not isinstance(cell, Subject) else cell, workdir)
        try:
            kinds[s.name] = scl_seq_kind(s.cell) if s.cell is not None else None
            if kinds[s.name] and (c.process, iss) not in SCL_SEQ_LIBS:
                progress(f"liberty: {s.name} left out of {scl_library(c, iss, load)}: sequential cells are "
                         f"characterized only in SCL_SEQ_LIBS")
                continue
            if kinds[s.name] and getattr(s, "tail", 1) not in SCL_SEQ_TAILS:
                progress(f"liberty: {s.name} left out of {scl_library(c, iss, load)}: sequential tK variants are "
                         f"not characterized (SCL_SEQ_TAILS)")
                continue
            if kinds[s.name]:
                mine = [scl_latch_arc(s)] if kinds[s.name] == "latch" else []
            else:
                mine = scl_arcs(s)
        except AlkeepError as exc:
            progress(f"liberty: {s.name} left out of {scl_library(c, iss, load)}: {exc}")
            continue
        subjects.append(s)
        arcs += mine
    if not subjects:
        raise AlkeepError("no SCL cells to characterize")
    from . import cells as registry
    reference = SCL_REFERENCES[load]
    ref = next((s for s in subjects if s.name == reference), None) or scl_subject(registry.find(reference))
    op = scl_operating_point(ref, c, iss, workdir, load)
    by_name = {s.name: s for s in subjects}
    tables = scl_characterize_arcs(by_name, arcs, c, op, workdir, jobs)
    seq = scl_characterize_sequential(subjects, kinds, c, op, workdir, jobs, progress)
    leakage = scl_leakage(subjects, c, op, workdir)
    text = scl_header(c, op, subjects) + str(scl_library_group(subjects, c, op, tables, leakage, seq)) + "\n"
    progress(f"liberty {scl_library(c, iss, load)}: {len(subjects)} cells, {len(arcs)} arcs, VBN {op.vbn:.4f} V, "
             f"VSW {op.vsw * 1e3:.0f} mV, {time.monotonic() - start:.1f} s")
    return text


def write_scl_liberty(cells, c, iss: float, out_path, progress=print, jobs: int = 2, workdir=None,
                      load: str = "cm") -> Path:
    text = scl_characterize(cells, c, iss, workdir, jobs, progress, load)
    out = Path(out_path)
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_name(out.name + ".tmp")
    tmp.write_text(text)
    tmp.replace(out)
    return out


SCL_CHECK_CELL = "scl_nand2_cm_t2"   # the arc re-simulated per SCL library (stacked pairs, two tail units)
SCL_CHECK_DRIVER_PF = 0.004          # extra load on the driving stage: a mid-table input transition


def _attr_float(g: Group, name: str) -> float:
    return float(str(g[name]).strip('"'))


def scl_independent_arc(lib, c, workdir: Path, tolerance: float = 0.10, progress=print,
                        cell_name: str = SCL_CHECK_CELL, driver: bool = False) -> list[str]:
    """Re-simulate one arc of an SCL library in a separate deck and compare with its tables.

    Unlike the sweep: VBN comes from the replica servo in this deck (not the file's voltage_map),
    the levels from the replica's outputs, the thresholds are the file's own (input/output/slew
    percentages x nom_voltage), the point is off the grid (geometric middles of slews 3-4 and
    loads 3-4), the input's 20-80 % transition and the delay are measured here. The input is a
    linear ramp, as in the sweep and in the CMOS check; with `driver` it is instead a real SCL
    edge (a scl_buf_cm_t1 stage loaded by the cell and SCL_CHECK_DRIVER_PF): NLDM's one-number
    slew then misses the edge's shape (an RC edge crosses the middle at 34 % of its 20-80 %
    time, a ramp at 50 %), which `driver` shows. Returns the mismatches beyond `tolerance`.
    The tests use alkeep.libcheck instead (every cell, every entry kind); this stays for `driver`."""
    from . import cells as registry
    c = corner(c)
    g = lib if isinstance(lib, Group) else read(lib)
    vdd = _attr_float(g, "nom_voltage")
    mid_in = _attr_float(g, "input_threshold_pct_rise") / 100 * vdd
    mid_out = _attr_float(g, "output_threshold_pct_rise") / 100 * vdd
    s_lo = _attr_float(g, "slew_lower_threshold_pct_rise") / 100 * vdd
    s_hi = _attr_float(g, "slew_upper_threshold_pct_rise") / 100 * vdd
    iss = next(v for k, v in ((scl_name(i), i) for i in SCL_ISS) if str(g.args[0]).endswith("_" + k))
    load_type = "dt" if str(g.args[0]).startswith("alkeep_scl_dt_") else "cm"
    template = next(t for t in g.groups if t.group_name == "lu_table_template")
    names = [str(x.args[0]) for x in g.get_groups("cell")]
    if cell_name not in names:
        cell_name = names[0]
    cg = g.get_group("cell", cell_name)
    subj = scl_subject(registry.find(cell_name))
    drv = scl_subject(registry.find(SCL_REFERENCES[load_type]))
    arc = scl_arcs(subj)[0]
    side = arc.sides[0][0]
    y, yn = subj.outputs[:2]
    loads = _numbers(template["index_2"])
    load = math.sqrt(loads[2] * loads[3])
    sup = {"VPWR": "n_vdd", "KAPWR": "n_vdd", "VPB": "n_vdd", "VGND": "0", "VNB": "0", "VBN": "n_vbn"}
    deck = [_header("SCL independent arc", c, [subj.netlist, drv.netlist]), ACCURACY,
            f"VDD n_vdd 0 {c.vdd:g}\nVA r_a 0 {c.vdd:g}\nVAN r_an 0 0\n",
            _scl_instance(drv, "ref", {"A": "r_a", "A_N": "r_an", "Y": "r_y", "Y_N": "r_yn"}, sup),
            "BA p_a 0 V = v(r_y)\nBAN p_an 0 V = v(r_yn)\nVREPG n_g 0 0\n",
            _scl_instance(drv, "rep", {"A": "p_a", "A_N": "p_an", "Y": "p_y", "Y_N": "p_yn"}, {**sup, "VGND": "n_g"}),
            f"IBREF 0 n_err {iss:g}\nFBREP n_err 0 VREPG 1\nRERR n_err 0 1e13\nCERR n_err 0 1\nEVBN n_vbn 0 n_err 0 1\n",
            # input between the replica's levels (0 -> 1 -> 0): through a driver stage, or direct
            "VLOG n_l 0 PWL(0 0 1 0)\nBDA d_a 0 V = v(p_yn) + (v(p_y) - v(p_yn)) * v(n_l)\n"
            "BDAN d_an 0 V = v(p_y) - (v(p_y) - v(p_yn)) * v(n_l)\n"]
    if driver:
        deck += [_scl_instance(drv, "drv", {"A": "d_a", "A_N": "d_an", "Y": "x_a", "Y_N": "x_an"}, sup),
                 f"CDA x_a 0 {SCL_CHECK_DRIVER_PF:g}p\nCDAN x_an 0 {SCL_CHECK_DRIVER_PF:g}p\n"]
    else:
        deck.append("RDA d_a x_a 1m\nRDAN d_an x_an 1m\n")
    sig = {arc.pin: "x_a", arc.pin + "_N": "x_an", y: "x_y", yn: "x_yn"}
    for t, cp in zip(subj.inputs[::2], subj.inputs[1::2]):
        if t != arc.pin:
            sig[t], sig[cp] = f"x_{t.lower()}", f"x_{cp.lower()}"
            hi_node, lo_node = ("p_y", "p_yn") if side[t] else ("p_yn", "p_y")
            deck.append(f"BS{t} {sig[t]} 0 V = v({hi_node})\nBS{t}N {sig[cp]} 0 V = v({lo_node})\n")
    deck.append(_scl_instance(subj, "dut", sig, sup))
    deck.append(f"CLY x_y 0 {load:g}p\nCLYN x_yn 0 {load:g}p\n")
    vsw = 2 * (vdd - mid_in)   # hi is VDD within 0.1 mV (the cm load): a generous time constant
    tau = vsw * (SCL_C_SELF_PF + SCL_CHECK_DRIVER_PF + load) * 1e-12 / iss
    slews = _numbers(template["index_1"])
    half = 2 * SCL_SETTLE_TAUS * tau + (0 if driver else _ramp_ns(slews[-1]) * 1e-9)
    t1, t2, t_end = 0.1 * half, 1.1 * half, 2.1 * half
    ramp = tau / 5 if driver else _ramp_ns(math.sqrt(slews[2] * slews[3])) * 1e-9
    out_edge = "rise" if arc.sides[0][1] else "fall"
    other = "fall" if out_edge == "rise" else "rise"
    ctl = [".control", "op",   # the servo settles at the operating point; the transient starts there
           f"alter @VLOG[pwl] = [ 0 0 {t1:.6g} 0 {t1 + ramp:.6g} 1 {t2:.6g} 1 {t2 + ramp:.6g} 0 ]",
           f"tran {tau / 50:.4g} {t_end:.6g} 0 {tau / 20:.4g}"]
    for w, (iedge, oedge, start) in enumerate((("rise", out_edge, t1), ("fall", other, t2))):
        a, b = (s_lo, s_hi) if iedge == "rise" else (s_hi, s_lo)
        ctl += [f"meas tran slew{w} trig v(x_a) val={a:.9g} {iedge}=1 td={start:.6g} "
                f"targ v(x_a) val={b:.9g} {iedge}=1 td={start:.6g}",
                f"meas tran dly{w} trig v(x_a) val={mid_in:.9g} {iedge}=1 td={start:.6g} "
                f"targ v(x_y) val={mid_out:.9g} {oedge}=1 td={start:.6g}"]
    ctl += [".endc", ".end", ""]
    values = spice.run_deck("".join(deck) + "\n".join(ctl), workdir, "independent")
    pin_group = cg.get_group("pin", arc.output)
    timing = next(t for t in pin_group.get_groups("timing") if str(t["related_pin"]).strip('"') == arc.pin)
    problems = []
    for w, (iedge, oedge) in enumerate((("rise", out_edge), ("fall", other))):
        slew, got = values.get(f"slew{w}"), values.get(f"dly{w}")
        if slew is None or got is None:
            problems.append(f"{cell_name}: independent bench measured no {iedge} edge (see {workdir}/independent.log)")
            continue
        slew_ns, got_ns = slew * 1e9, got * 1e9
        want = interpolate(timing.get_group(f"cell_{oedge}"), slew_ns, load, template)
        err = (want - got_ns) / got_ns
        progress(f"{g.args[0]} {cell_name} {arc.pin}->{arc.output} cell_{oedge} at input {iedge} {slew_ns:.4g} ns, "
                 f"{load * 1e3:.2f} fF: table {want:.4g} ns, re-simulated {got_ns:.4g} ns ({err:+.1%})")
        if abs(want - got_ns) > tolerance * abs(got_ns):
            problems.append(f"{cell_name} {arc.pin}->{arc.output} cell_{oedge}: table {want:.4g} ns vs "
                            f"re-simulated {got_ns:.4g} ns (> {tolerance:.0%})")
    return problems


# ================================================================ sequential re-simulation check


SEQ_CHECK_STEPS = 10   # bisection halvings of the independent setup search (bracket 4W -> W / 256)


def _seq_run(seq, env, waves: dict, t_end: float, t_step, meas: list, workdir: Path, name: str) -> dict:
    """One transient of one instance in its own ngspice session (the independent check's runs)."""
    from . import seqchar
    deck = env.header + env.sources + seqchar.instance(seq, 0, env, waves, t_step[2]) + "\n".join(
        [".control", f"tran {t_step[0]:.4g}n {t_end:.6g}n 0 {t_step[1]:.4g}n"] + meas + [".endc", ".end", ""])
    return spice.run_deck(deck, workdir, name)


def _ramp_pts(t50, r, a, b):
    return [(t50 - r / 2, a), (t50 + r / 2, b)]


def seq_independent(lib, cell_name: str, seq, env, load_c2q: float, load_cons: float, workdir: Path,
                    tolerance: float = 0.10, progress=print) -> tuple[list[str], dict]:
    """Re-simulate one clock-to-Q value (Q rising) and one setup value (D rising) of a flop or
    latch and compare them with the file's tables, interpolated bilinearly at off-grid points
    (geometric middles of the second and third clock transitions and loads; setup: of the first
    and second clock transitions, at the first D transition). Separate from alkeep.seqchar's sweep and search: its own
    waveforms, one session per transient, a plain bisection (SEQ_CHECK_STEPS halvings of a bracket
    of +-2W around the table value, W = max(|table|, the cell's time scale)) with the criterion
    the file states (Q ends high, delay <= 1.1 x the relaxed delay at the bracket's top).
    Returns (problems beyond `tolerance`, the numbers)."""
    g = lib if isinstance(lib, Group) else read(lib)
    cg = g.get_group("cell", cell_name)
    dt = g.get_group("lu_table_template", "delay_template")
    ct = g.get_group("lu_table_template", "constraint_template")
    slews, loads = _numbers(dt["index_1"]), _numbers(dt["index_2"])
    cs, ds = _numbers(ct["index_1"]), _numbers(ct["index_2"])
    s_c = math.sqrt(slews[1] * slews[2])
    load = math.sqrt(loads[1] * loads[2]) if load_c2q is None else load_c2q
    # setup: off the grid in the clock transition, on the first D transition (at the middle of
    # both, the 3 x 3 table's interpolation put rdff's setup 3.6 % off at tt; here 1.2 %)
    s_cc, s_dd = math.sqrt(cs[0] * cs[1]), ds[0]
    q = cg.get_group("pin", "Q")
    c2q_t = next(t for t in q.get_groups("timing") if str(t["timing_type"]) == "rising_edge")
    want_c2q = interpolate(c2q_t.get_group("cell_rise"), s_c, load, dt)
    edge = "rising" if seq.kind == "flop" else "falling"
    st = next(t for t in cg.get_group("pin", "D").get_groups("timing") if str(t["timing_type"]) == f"setup_{edge}")
    want_setup = interpolate(st.get_group("rise_constraint"), s_cc, s_dd, ct)
    mid, lo_v, hi_v = env.mid, env.lo, env.hi
    # ---- clock-to-Q: reset Q low, D high while the clock is inactive, clock rises
    rc = s_c / (env.slew_high - env.slew_low)
    half = 2 * (rc + env.settle(load))
    t = [0.1 * half + rc + k * half for k in range(5)]
    clk = [(0, 0)] + _ramp_pts(t[0], rc, 0, 1) + _ramp_pts(t[1], rc, 1, 0) + _ramp_pts(t[3], rc, 0, 1)
    d = [(0, 0)] + _ramp_pts(t[2], rc, 0, 1)
    vq, vc, vd = f"v(p0_{seq.q.lower()})", f"v(p0_{seq.clk.lower()})", f"v(p0_{seq.d.lower()})"
    r = _seq_run(seq, env, {seq.d: d, seq.clk: clk}, t[4], (rc / 50, env.step(rc, load)[1], load),
                 [f"meas tran dly trig {vc} val={mid:.9g} rise=2 targ {vq} val={mid:.9g} rise=1 td={t[3] - rc:.6g}n"],
                 workdir, f"{cell_name}_c2q")
    got_c2q = (r.get("dly") or float("nan")) * 1e9
    # ---- setup, D rising: bisection between fail (low) and pass (high)
    rcc, rdd = s_cc / (env.slew_high - env.slew_low), s_dd / (env.slew_high - env.slew_low)
    w = max(abs(want_setup), env.scale(load_cons))
    lo, hi = want_setup - 2 * w, want_setup + 2 * w
    hh = max(rcc, rdd) + env.settle(load_cons)
    tc = 0.1 * hh + rcc + 2 * hh + hi + rdd
    t_end = tc + abs(lo) + rdd + hh

    def run(off, n):
        if seq.kind == "flop":   # pulse sets Q low, D rises at tc - off, capture at tc
            clk = [(0, 0)] + _ramp_pts(0.1 * hh + rcc, rcc, 0, 1) + _ramp_pts(1.1 * hh + rcc, rcc, 1, 0) + _ramp_pts(tc, rcc, 0, 1)
            trig = f"trig {vc} val={mid:.9g} rise=2"
        else:                    # transparent (Q low), D rises at tc - off, closes at tc
            clk = [(0, 0)] + _ramp_pts(0.1 * hh + rcc, rcc, 0, 1) + _ramp_pts(tc, rcc, 1, 0)
            trig = f"trig {vd} val={mid:.9g} rise=1"
        d = [(0, 0)] + _ramp_pts(tc - off, rdd, 0, 1)
        v = _seq_run(seq, env, {seq.d: d, seq.clk: clk}, t_end, (min(rcc, rdd) / 50, env.step(min(rcc, rdd), load_cons)[1], load_cons),
                     [f"meas tran dly {trig} targ {vq} val={mid:.9g} rise=1",
                      f"meas tran fin find {vq} at={t_end * 0.999:.6g}n"], workdir, f"{cell_name}_setup_{n}")
        return v.get("dly"), v.get("fin")

    ref, fin = run(hi, "hi")
    problems = []
    if ref is None or fin is None or fin < mid:
        problems.append(f"{cell_name}: setup search fails at its relaxed end {hi:.4g} ns")
        got_setup = float("nan")
    else:
        ok = lambda r: r[0] is not None and r[1] is not None and r[1] > mid and r[0] <= (1 + seqchar_slowdown()) * ref
        if ok(run(lo, "lo")):
            problems.append(f"{cell_name}: setup passes at {lo:.4g} ns already: the table ({want_setup:.4g} ns) is far off")
            got_setup = float("nan")
        else:
            for n in range(SEQ_CHECK_STEPS):
                m = (lo + hi) / 2
                if ok(run(m, n)):
                    hi = m
                else:
                    lo = m
            got_setup = hi
    nums = {"c2q_table": want_c2q, "c2q_sim": got_c2q, "setup_table": want_setup, "setup_sim": got_setup,
            "clk_slew": s_c, "load": load, "cons_clk_slew": s_cc, "cons_d_slew": s_dd, "edge": edge}
    progress(f"{g.args[0]} {cell_name}: clock-to-Q rise at {s_c:.4g} ns, {load * 1e3:.2f} fF: table {want_c2q:.4g}, "
             f"re-simulated {got_c2q:.4g} ns; setup (D rise) at {s_cc:.4g}/{s_dd:.4g} ns: table {want_setup:.4g}, "
             f"re-simulated {got_setup:.4g} ns")
    return problems + seq_compare(g, cell_name, nums, tolerance), nums


def seq_compare(lib, cell_name: str, nums: dict, tolerance: float = 0.10) -> list[str]:
    """The file's clock-to-Q (rise) and setup (D rise) of a cell, interpolated at the points of
    `nums` (what seq_independent simulated), against the simulated values: simulate once,
    compare a file and its damaged copies. A search that found no value (nan) is a problem."""
    g = lib if isinstance(lib, Group) else read(lib)
    cg = g.get_group("cell", cell_name)
    dt = g.get_group("lu_table_template", "delay_template")
    ct = g.get_group("lu_table_template", "constraint_template")
    c2q_t = next(t for t in cg.get_group("pin", "Q").get_groups("timing") if str(t["timing_type"]) == "rising_edge")
    st = next(t for t in cg.get_group("pin", "D").get_groups("timing") if str(t["timing_type"]) == f"setup_{nums['edge']}")
    want_c2q = interpolate(c2q_t.get_group("cell_rise"), nums["clk_slew"], nums["load"], dt)
    want_setup = interpolate(st.get_group("rise_constraint"), nums["cons_clk_slew"], nums["cons_d_slew"], ct)
    problems = []
    for what, want, got in (("clock-to-Q", want_c2q, nums["c2q_sim"]), ("setup", want_setup, nums["setup_sim"])):
        if not abs(want - got) <= tolerance * abs(got):
            problems.append(f"{cell_name} {what}: table {want:.4g} ns vs re-simulated {got:.4g} ns (> {tolerance:.0%})")
    return problems


def seqchar_slowdown() -> float:
    from . import seqchar
    return seqchar.SLOWDOWN


def rdff_independent(lib, c, workdir: Path, tolerance: float = 0.10, progress=print):
    """seq_independent for the retention flop of a CMOS library."""
    from . import cells as registry
    c = corner(c)
    subj = subject(registry.find("rdff"))
    return seq_independent(lib, "rdff", cmos_seq(subj), cmos_env(c, [subj.netlist]), None, SEQ_LOAD_PF,
                           Path(workdir), tolerance, progress)


SCL_SEQ_CHECK_CELLS = ("scl_latch_cm_t1", "scl_dff_cm_t1")
SCL_SEQ_CHECK = {"cm": SCL_SEQ_CHECK_CELLS, "dt": ("scl_latch_dt_t1",)}   # scl_dff dt: layout pending


def scl_seq_independent(lib, c, workdir: Path, tolerance: float = 0.10, progress=print, cells=None):
    """seq_independent for the SCL latch and flop of one SCL library: the operating point
    from the replica servo (scl_operating_point, as the writer), the cell from its extracted netlist."""
    from . import cells as registry
    c = corner(c)
    g = lib if isinstance(lib, Group) else read(lib)
    iss = next(v for k, v in ((scl_name(i), i) for i in SCL_ISS) if str(g.args[0]).endswith("_" + k))
    load_type = "dt" if str(g.args[0]).startswith("alkeep_scl_dt_") else "cm"
    cells = cells or SCL_SEQ_CHECK[load_type]
    ref = scl_subject(registry.find(SCL_REFERENCES[load_type]))
    op = scl_operating_point(ref, c, iss, Path(workdir) / "bias", load_type)
    problems, nums = [], {}
    with ThreadPoolExecutor(max_workers=len(cells)) as pool:
        def one(name):
            subj = scl_subject(registry.find(name))
            seq = scl_seq(subj, scl_seq_kind(subj.cell))
            return seq_independent(g, name, seq, scl_env(c, op, [subj.netlist]), None, SCL_LOADS_PF[2],
                                   Path(workdir) / name, tolerance, progress)
        for name, (p, n) in zip(cells, pool.map(one, cells)):
            problems += p
            nums[name] = n
    return problems, nums
