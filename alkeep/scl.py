"""Source-coupled logic (SCL): the cells' shared schematic parts, the slope-factor fit, and the
benches (DC transfer, chain delay, power, node capacitance, truth table against the Verilog
model) that run on any cell netlist (.sch.spice now, .pex.spice later).

Equations are document 1's (shared/reference/000_1ce6c720a1e21ce6.txt): swing VSW > 4 n UT
(line 56), time constant T = VSW CL / ISS (eq. 1, line 63), power VDD ISS (eq. 4, line 188),
PDP = ln2 VDD VSW CL (eq. 6, line 201).

Every ngspice run loads the trimmed models once and holds one ISS (SCL-NOTES: looping ISS in
one run reused the operating point and gave false outputs).
"""
from __future__ import annotations

import itertools
import math
import os
import re
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import hdl21 as h

from . import BUILD, REPO, model, spice
from .devices import SUPPLIES, add_supplies, nfet, pfet, pfet_hvt
from .errors import AlkeepError

VDD = 1.8


def passive_openmp():
    """ngspice-45 here links libgomp; two ngspice runs sharing two cores spun against each other
    (a 2 s deck took 78 s) until OMP_WAIT_POLICY=passive (then 1.9 s). Set for every run the
    benches start (subprocesses inherit the environment); an explicit setting is kept."""
    os.environ.setdefault("OMP_WAIT_POLICY", "passive")


def thermal_voltage(temp: float = 27.0) -> float:
    return 1.380649e-23 * (temp + 273.15) / 1.602176634e-19


# ================================================================ schematic parts
# Widths are multiples of 0.17 um (half tracks) >= 0.42, as the layout grid gives; nfets fit
# 1.19 um of diffusion (tracks 1..4.5), so wider devices are parallel units (fingers).

PAIR = (0.51, 0.15)        # differential pair nfet_01v8, W/L um
TAIL = (0.51, 1.0)         # one tail unit nfet_01v8; variant tK has K units in parallel
DT_LOAD = (0.51, 0.15)     # DTPMOS load pfet_01v8 W/L, gate = body = drain, own n-well island
DT_HVT = False             # True: pfet_01v8_hvt loads (gain < 1 in a chain: the swing decays)
CM_DIODE = (1.02, 0.15)    # current-mirror load: diode-connected pfet_01v8 per output ...
CM_CROSS = (0.51, 0.15)    # ... and a cross-coupled pfet_01v8 of half its width (ratio 1/2)
LOADS = ("dt", "cm")       # the loads built as cells
NO_ROW_WELL = ()          # dt cells keep a row-well strip (stick `rowwell top`, VPB) above their islands
EXPERIMENT_LOADS = ("dt_vp",)  # gate = body = an extra port VP (reading (b)): benches only
TAILS = (1, 2, 4)
VP_CLAMP = 0.6             # dt_vp benches: VP stays within VDD - 0.6 .. VDD


@h.paramclass
class SclParams:
    tail = h.Param(dtype=int, desc="tail units in parallel: ISS = tail x the bias cell's IREF", default=1)
    load = h.Param(dtype=str, desc="dt (DTPMOS gate=body=drain), cm (current mirror), "
                                   "dt_vp (experiment: gate=body=port VP)", default="dt")


BIAS_FOLLOWER = (0.51, 0.15)  # scl_bias: the follower driving VBN


@h.paramclass
class BiasParams:
    pass


def start(p: SclParams, inputs, outputs, name="scl") -> h.Module:
    """A module with the signal ports, the contract's supplies (then VP for dt_vp), the output
    loads and the tail (node `ntail`); the cell adds its pair network between `ntail` and the
    outputs. SPICE is case-blind: no internal net may share a port's name in another case
    (a tail node `s` was the S input of scl_mux2); `case_collisions` checks netlists for it."""
    if p.load not in LOADS + EXPERIMENT_LOADS:
        raise AlkeepError(f"{name}: load must be one of {', '.join(LOADS + EXPERIMENT_LOADS)}, not {p.load!r}")
    if p.tail not in TAILS:
        raise AlkeepError(f"{name}: tail must be one of {TAILS}, not {p.tail}")
    m = h.Module(name=name)
    for pin in inputs:
        m.add(h.Input(), name=pin)
    for pin in outputs:
        m.add(h.Output(), name=pin)
    add_supplies(m, skip=NO_ROW_WELL if p.load == "dt" else ())
    if p.load == "dt_vp":
        m.VP = h.Inout()
    m.ntail = h.Signal()
    add_tail(m, m.ntail, p.tail)
    for k in range(0, len(outputs), 2):
        add_loads(m, getattr(m, outputs[k]), getattr(m, outputs[k + 1]), p.load)
    return m


def case_collisions(netlist_text: str) -> list[str]:
    """Nets of each .subckt that differ from one of its ports only in letter case."""
    found, ports = [], None
    text = re.sub(r"\n\+", " ", netlist_text)
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            ports = [w for w in words[2:] if "=" not in w]
            name = words[1]
        elif words[0].lower() == ".ends":
            ports = None
        elif ports is not None and words[0][0].lower() == "x":
            for net in [w for w in words[1:-1] if "=" not in w]:
                clash = [p for p in ports if p.lower() == net.lower() and p != net]
                found += [f"{name}: net '{net}' is port '{p}' to SPICE" for p in clash]
    return sorted(set(found))


def add_tail(m, node, units):
    for k in range(units):
        m.add(nfet(*TAIL)(d=node, g=m.VBN, s=m.VGND, b=m.VNB), name=f"mtail{k}")


def add_pair(m, name, source, on_true, on_comp):
    """Two nfets from `source`: (gate, drain) pairs for the true and the complement input."""
    for suffix, (gate, drain) in (("p", on_true), ("n", on_comp)):
        m.add(nfet(*PAIR)(d=drain, g=gate, s=source, b=m.VNB), name=f"m{name}{suffix}")


def add_loads(m, out, out_n, load):
    tag = out.name.lower()
    for o, other, side in ((out, out_n, "p"), (out_n, out, "n")):
        dt_fet = pfet_hvt if DT_HVT else pfet
        if load == "dt":      # document 1 Fig. 3(b)/5, reading (a): gate = body = drain
            m.add(dt_fet(*DT_LOAD)(d=o, g=o, s=m.VPWR, b=o), name=f"mload_{tag}{side}")
        elif load == "dt_vp":  # reading (b): gate = body = VP from a replica
            m.add(dt_fet(*DT_LOAD)(d=o, g=m.VP, s=m.VPWR, b=m.VP), name=f"mload_{tag}{side}")
        else:                 # document 1 Fig. 8: diode plus half-width cross-coupled mirror half
            m.add(pfet(*CM_DIODE)(d=o, g=o, s=m.VPWR, b=m.VPB), name=f"mload_{tag}{side}")
            m.add(pfet(*CM_CROSS)(d=o, g=other, s=m.VPWR, b=m.VPB), name=f"mcross_{tag}{side}")


# ================================================================ slope factor

def slope_factor(corner: str, devices=((1.0, 0.15), (1.0, 1.0)), vds: float = 0.9, vsb: float = 0.0,
                 fit=(10e-12, 1e-9), temp: float = 27.0, workdir=None) -> dict:
    """Subthreshold slope factor n of nfet_01v8 from an ngspice Id-Vgs sweep (one run, one model
    load): n = 1 / (UT * d ln Id / d Vgs), least squares over the points with fit[0] <= Id <= fit[1].
    Returns {(w, l): n}."""
    passive_openmp()
    wd = Path(workdir) if workdir else BUILD / "scl" / f"nfit_{corner}"
    lines = [f"* nfet_01v8 Id-Vgs for the slope factor ({corner}, Vds {vds} V, Vsb {vsb} V)\n",
             spice.model_lines(corner), spice.options_line(temp=temp),
             f"VG g 0 0\nVB b 0 {-vsb:g}\n"]
    for k, (w, l) in enumerate(devices):
        lines.append(f"VD{k} d{k} 0 {vds:g}\nXN{k} d{k} g 0 b sky130_fd_pr__nfet_01v8 w={w:g} l={l:g}\n")
    ctl = [".control", "dc VG 0 0.9 0.0025"]
    ctl += [f"let id{k} = -i(VD{k})" for k in range(len(devices))]
    ctl += ["wrdata idvg.txt " + " ".join(f"id{k}" for k in range(len(devices))), ".endc", ".end", ""]
    spice.run_deck("".join(lines) + "\n".join(ctl), wd, "idvg")
    rows = [[float(x) for x in line.split()] for line in (wd / "idvg.txt").read_text().splitlines()
            if line.strip() and not line.lstrip().startswith(("I", "#"))]
    ut = thermal_voltage(temp)
    out = {}
    for k, dev in enumerate(devices):
        pts = [(r[0], math.log(r[2 * k + 1])) for r in rows if fit[0] <= r[2 * k + 1] <= fit[1]]
        if len(pts) < 5:
            raise AlkeepError(f"{wd}: only {len(pts)} points of W/L {dev} in {fit[0]:g}..{fit[1]:g} A")
        out[dev] = 1.0 / (ut * _lsq_slope(pts))
    return out


def _lsq_slope(pts):
    n = len(pts)
    mx, my = sum(p[0] for p in pts) / n, sum(p[1] for p in pts) / n
    return sum((x - mx) * (y - my) for x, y in pts) / sum((x - mx) ** 2 for x, _ in pts)


# ================================================================ cells, pins, Verilog model

def diff_pairs(pins) -> list[tuple[str, str]]:
    """[(A, A_N), ...] from a pin list where each true pin is followed by its complement."""
    pins = list(pins)
    if len(pins) % 2 or any(pins[k + 1] != pins[k] + "_N" for k in range(0, len(pins), 2)):
        raise AlkeepError(f"SCL pins must come as pairs X, X_N: {' '.join(pins)}")
    return [(pins[k], pins[k + 1]) for k in range(0, len(pins), 2)]


def true_pins(pins):
    return [p for p, _ in diff_pairs(pins)]


def model_sequence(cell, states: list[dict]) -> list[dict]:
    """Run the cell's Verilog model (its `function`, on the true inputs; complements driven as
    complements) through `states` in order; outputs after each state, 0/1 or None for x/z."""
    pairs = diff_pairs(cell.inputs)
    assignments = [{k: v for t, c in pairs for k, v in ((t, int(s[t])), (c, 1 - int(s[t])))} for s in states]
    return model.run(cell, assignments)


@dataclass
class ChainPlan:
    """How a cell is chained: `active` input pair driven by the previous stage's first output
    pair; the other true inputs held at `side`; in `ref_state` the first output is `ref_out`."""
    active: str
    side: dict
    inverting: bool
    ref_state: dict
    ref_out: int


LEVEL_REFERENCE = "scl_buf"


def chainable(cell) -> bool:
    try:
        chain_plan(cell)
        return True
    except AlkeepError:
        return False


def level_reference(setup: "Setup") -> "Setup":
    """The scl_buf variant with the setup's load and tail, on its schematic netlist."""
    from . import cells as registry, netlist
    ref = registry.find(f"{LEVEL_REFERENCE}_{setup.load}_t{setup.tail}")
    netlist.write_schematic(ref)
    return Setup(ref.out(".sch.spice"), ref.name, ref, tail=setup.tail, load=setup.load,
                 bias_netlist=setup.bias_netlist, bias_subckt=setup.bias_subckt)


def chain_plan(cell) -> ChainPlan:
    """The first (side setting, active input) under which the first output follows the input
    (found with the Verilog model, so a latch is chained transparent)."""
    ins = true_pins(cell.inputs)
    out = cell.outputs[0]
    for active in ins:
        others = [i for i in ins if i != active]
        sides = [dict(zip(others, v)) for v in itertools.product((0, 1), repeat=len(others))]
        states = [{**s, active: v} for s in sides for v in (0, 1, 0)]
        got = model_sequence(cell, states)
        for k, side in enumerate(sides):
            y = [got[3 * k + j][out] for j in range(3)]
            if None not in y and y[0] == y[2] != y[1]:
                return ChainPlan(active, side, inverting=y[1] == 0, ref_state={**side, active: 1}, ref_out=y[1])
    raise AlkeepError(f"{cell.name}: no input setting makes {out} follow one input")


# ================================================================ bench decks

def _n(inst: str, port: str) -> str:
    return f"n_{inst}_{port.lower()}"


@dataclass
class Setup:
    """What a bench run needs to know about the netlist under test."""
    netlist: Path
    subckt: str
    cell: object             # alkeep.cells.Cell (pins, function)
    tail: int = 1            # tail units: the cell's ISS is tail x the unit current
    load: str = "dt"         # dt, cm or dt_vp (then the subckt has a VP port after VNB)
    vp_target: float = 0.4   # dt_vp: the replica holds its load's drop at this voltage
    bias_netlist: Path | None = None  # bias='cell': netlist of the bias cell ...
    bias_subckt: str = "scl_bias"     # ... and its subckt (ports IREF then the supplies)

    @property
    def ports(self):
        return self.cell.inputs + self.cell.outputs + self.supplies + (["VP"] if self.load == "dt_vp" else [])

    @property
    def supplies(self):
        base = [s for s in SUPPLIES if not (self.load == "dt" and s in NO_ROW_WELL)]
        return [s for s in base if s not in self.joined_away()]

    def joined_away(self) -> set:
        """Supplies the netlist lacks because its layout joins them to another (a cell with an
        in-cell tap: cell.yaml `joins`; Magic keeps one port per joined net). The bench holds
        every member of a group at the same voltage, so the kept port stands for the group.
        Nothing is dropped from a netlist that lists every port (the schematic)."""
        joins = getattr(self.cell, "joins", None) or []
        if not joins or not Path(self.netlist).is_file():
            return set()
        from .bench import subckt_ports
        have = {p.upper() for p in subckt_ports(self.netlist, self.subckt)[0]}
        away = set()
        for group in joins:
            kept = [p for p in group if p.upper() in have]
            if len(kept) == len(group):
                continue
            if len(kept) != 1:
                raise AlkeepError(f"{self.netlist}: .subckt {self.subckt} keeps {len(kept)} of the joined ports "
                                  f"{'+'.join(group)} (expected one, or all)")
            away |= {p for p in group if p != kept[0]}
        return away


def check_netlist(setup: Setup):
    from .bench import subckt_ports
    ports, line = subckt_ports(setup.netlist, setup.subckt)
    if [p.upper() for p in ports] != [p.upper() for p in setup.ports]:
        raise AlkeepError(f"{setup.netlist}:{line}: .subckt {setup.subckt} ports are {' '.join(ports)}; "
                          f"expected {' '.join(setup.ports)}")


def _instance(setup, inst, signals: dict, supplies: dict) -> str:
    nodes = [signals[p] for p in setup.cell.inputs + setup.cell.outputs]
    nodes += [supplies.get(s, {"VPWR": "n_vdd", "KAPWR": "n_vdd", "VPB": "n_vdd", "VGND": "0",
                               "VNB": "0", "VBN": "n_vbn"}[s]) for s in setup.supplies]
    if setup.load == "dt_vp":
        nodes.append(supplies.get("VP", "n_vp"))
    return f"X{inst} {' '.join(nodes)} {setup.subckt}\n"


def _drive(name, true_node, comp_node, level: str) -> str:
    """B-sources putting an input pair at lo + (hi - lo) * level and its complement."""
    return (f"B{name}t {true_node} 0 V = v(n_lo) + (v(n_hi) - v(n_lo)) * ({level})\n"
            f"B{name}c {comp_node} 0 V = v(n_lo) + (v(n_hi) - v(n_lo)) * (1 - ({level}))\n")


def _common(setup: Setup, corner: str, iss: float, plan: ChainPlan, temp: float, bias: str) -> list[str]:
    """Models, netlist, supplies, the level reference and the tail bias.

    REF: the cell with its inputs at the rails in plan.ref_state; REP: the cell driven by REF's
    output levels, so REP's outputs are the levels a chain settles to (hi, lo). bias='replica':
    an ideal servo sets VBN so that REP's tail carries tail x iss (ideal replica bias);
    bias='cell': the scl_bias netlist fed with iss; bias='mirror': iss into a diode-connected
    tail unit (the simple mirror of SCL-NOTES).
    """
    passive_openmp()
    cell = setup.cell
    iss_cell = setup.tail * iss
    lines = [f"* alkeep SCL bench: {setup.subckt} {corner} ISS {iss_cell:g} A ({setup.load}, {bias} bias)\n",
             spice.model_lines(corner), spice.options_line(temp=temp),
             # straight to gmin stepping: ngspice's hs mode solves every op from scratch, and the
             # plain Newton attempt first fails on these decks (same results, ~30% faster)
             ".option noopiter\n",
             f".include {Path(setup.netlist).resolve()}\n", f"VDD n_vdd 0 {VDD:g}\n"]
    ref_sig, rep_sig = {}, {}
    for t, c in diff_pairs(cell.inputs):
        v = plan.ref_state[t]
        ref_sig[t], ref_sig[c] = _n("ref", t), _n("ref", c)
        lines.append(f"V{t}ref {ref_sig[t]} 0 {VDD * v:g}\nV{c}ref {ref_sig[c]} 0 {VDD * (1 - v):g}\n")
    for o in cell.outputs:
        ref_sig[o] = rep_sig[o] = None
        ref_sig[o], rep_sig[o] = _n("ref", o), _n("rep", o)
    y, yn = cell.outputs[0], cell.outputs[1]
    ref_hi, ref_lo = (ref_sig[y], ref_sig[yn]) if plan.ref_out else (ref_sig[yn], ref_sig[y])
    rep_hi, rep_lo = (rep_sig[y], rep_sig[yn]) if plan.ref_out else (rep_sig[yn], rep_sig[y])
    for t, c in diff_pairs(cell.inputs):
        v = plan.ref_state[t]
        rep_sig[t], rep_sig[c] = _n("rep", t), _n("rep", c)
        hi_t, lo_t = (ref_hi, ref_lo) if v else (ref_lo, ref_hi)
        lines.append(f"B{t}rep {rep_sig[t]} 0 V = v({hi_t})\nB{c}rep {rep_sig[c]} 0 V = v({lo_t})\n")
    lines.append(_instance(setup, "ref", ref_sig, {}))
    lines.append(_instance(setup, "rep", rep_sig, {"VGND": "n_rep_vgnd"}))
    lines.append("VREPG n_rep_vgnd 0 0\n")
    lines.append(f"Bhi n_hi 0 V = v({rep_hi})\nBlo n_lo 0 V = v({rep_lo})\n")
    if bias == "replica":
        # ideal servo: V(nerr) = 1e13 ohm x (ISS - I(tail of REP)), slow enough to hold in a transient
        lines.append(f"IBREF 0 n_err {iss_cell:g}\nFBREP n_err 0 VREPG 1\nRERR n_err 0 1e13\nCERR n_err 0 1\n"
                     "EVBN n_vbn 0 n_err 0 1\n")
    elif bias == "cell":
        # the bias cell, IREF = the unit current from an ideal source at VDD
        if not setup.bias_netlist:
            raise AlkeepError("bias='cell' needs Setup.bias_netlist")
        lines.append(f".include {Path(setup.bias_netlist).resolve()}\nIBREF n_vdd n_iref {iss:g}\n"
                     f"XBIAS n_iref n_vdd 0 n_vdd n_vbn n_vdd 0 {setup.bias_subckt}\n")
    elif bias == "mirror":
        lines.append(f"IBREF 0 n_vbn {iss:g}\nXMREF n_vbn n_vbn 0 0 sky130_fd_pr__nfet_01v8 "
                     f"w={TAIL[0]:g} l={TAIL[1]:g}\n")
    else:
        raise AlkeepError(f"unknown bias '{bias}' (replica, cell, mirror)")
    if setup.load == "dt_vp":
        # replica load (Fig. 5/11): one load carrying ISS; an ideal amplifier sets VP, clamped to
        # VDD - VP_CLAMP .. VDD: below it, the forward source/drain-to-well junctions pull the
        # replica drain down with VP, a latched state (VP = 0, mA of well current). VP is the
        # amplifier's DC value, held through the transient (1e9 s filter), as the tail bias is.
        w, l = DT_LOAD
        dev = "sky130_fd_pr__pfet_01v8_hvt" if DT_HVT else "sky130_fd_pr__pfet_01v8"
        lines.append(f"XPREP n_vprep n_vp n_vdd n_vp {dev} w={w:g} l={l:g}\n"
                     f"IPREP n_vprep 0 {iss_cell:g}\n"
                     "RVPF n_vpraw n_vpf 1e9\nCVPF n_vpf 0 1\nEVP n_vp 0 n_vpf 0 1\n"
                     f"BVP n_vpraw 0 V = max({VDD - VP_CLAMP:g}, min({VDD:g}, {VDD - VP_CLAMP / 2:g} + 100 * "
                     f"(v(n_vprep) - {VDD - setup.vp_target:g})))\n")
    return lines


TAU_SWING, TAU_C = 0.8, 8e-15  # a generous tau = 0.8 V x 8 fF / ISS (eq. 1), 2-3x the schematic
                               # cells' own: truth_bench's default when not given the measured one
TRAN_STEP = 5                  # largest time step of the delay transient: tau / TRAN_STEP
                               # (tau measured; delays within 0.5% of those at tau / 50)


def _tau_est(iss_cell):
    """Generous time constant for choosing time windows (eq. 1)."""
    return TAU_SWING * TAU_C / iss_cell


GAIN_POINTS = [round(0.5 + 0.01 * k, 3) for k in range(-10, 11)]  # logic levels (input +- 0.2 x
                                                                  # 2 x swing) for the gain
HALF_TAUS = 300  # delay transient: input steps at 300 and 600 tau (tau = VSW C / ISS, measured);
                 # a DT load's off side settles slowly (its current is exp(-VSW/nUT) of ISS):
                 # at 40 tau the two edges of a DT chain still differed by 8%
STAGES = 6      # chain X1..X6: X5 is measured (the chain has settled to its own swing), X6 is
                # its fan-out-of-1 load
C_FREQ = 1e9    # node C from the admittance at 1 GHz: >= 100x the output pole for ISS <= 1 uA


def _chain(setup: Setup, plan: ChainPlan, lines: list, stages: int, measured: int | None) -> dict:
    """Append a chain of `stages` cells, stage 1 driven from VLOG's logic level, each next stage's
    active pair from the previous first output pair; `measured` gets its own supply ammeters
    (VMP, VMK, VMB, VMG; VMVP for dt_vp). Returns node names: y1, yn1, yi, yni (the measured
    stage's input), ym, ynm."""
    cell = setup.cell
    lines.append("VLOG n_logic 0 dc 0 PWL(0 0 1 0)\n")  # the waveform is set in the control block
    act_c = plan.active + "_N"
    y, yn = cell.outputs[0], cell.outputs[1]
    for k in range(1, stages + 1):
        sig = {}
        for t, c in diff_pairs(cell.inputs):
            sig[t], sig[c] = _n(f"x{k}", t), _n(f"x{k}", c)
            if t != plan.active:
                lines.append(_drive(f"x{k}{t}", sig[t], sig[c], str(plan.side[t])))
        for o in cell.outputs:
            sig[o] = _n(f"x{k}", o)
        if k == 1:
            lines.append(_drive("x1in", sig[plan.active], sig[act_c], "v(n_logic)"))
        else:
            sig[plan.active], sig[act_c] = _n(f"x{k - 1}", y), _n(f"x{k - 1}", yn)
        supplies = {}
        if k == measured:
            supplies = {"VPWR": "n_m_vpwr", "KAPWR": "n_m_kapwr", "VPB": "n_m_vpb", "VGND": "n_m_vgnd",
                        "VP": "n_m_vp"}
            lines.append("VMP n_vdd n_m_vpwr 0\nVMK n_vdd n_m_kapwr 0\nVMB n_vdd n_m_vpb 0\nVMG n_m_vgnd 0 0\n")
            if setup.load == "dt_vp":
                lines.append("VMVP n_vp n_m_vp 0\n")
        lines.append(_instance(setup, f"x{k}", sig, supplies))
    m = measured or 1
    return {"y1": _n("x1", y), "yn1": _n("x1", yn), "ym": _n(f"x{m}", y), "ynm": _n(f"x{m}", yn),
            "yi": _n(f"x{m - 1}", y), "yni": _n(f"x{m - 1}", yn)}


def gain_bench(setup: Setup, corner: str, iss: float, temp: float = 27.0, bias: str = "replica",
               workdir=None) -> dict:
    """Stage 1 of a two-stage chain (one ngspice run): small-signal |d(V(Y1) - V(Y1_N)) /
    d(V(A1) - V(A1_N))| (exact derivatives, op + ac) at GAIN_POINTS input levels around the
    balanced one; `gain` is the largest (a current-mirror load peaks off the centre: 11.6 there,
    3.4 at balance), `gain0` the one at balance. Document 1 Fig. 6(b)/9(b) plot this DC gain.
    Also a coarse DC transfer (transfer.txt) for the plots. Finite differences of a fine DC
    sweep were tried: every dc point is solved from scratch (ngspice's hs mode) and reltol noise
    of ~1 mV made a 2.4 mV step read 2.6 for 1.3; a quasi-static ramp read 1.45 for 1.2 (a DT
    load's off side is slow). A separate small deck: each op here costs ~3x less than in the
    six-stage chain."""
    check_netlist(setup)
    plan = chain_plan(setup.cell)
    wd = Path(workdir) if workdir else BUILD / "scl" / f"{setup.subckt}_{corner}_{temp:g}C_{iss:g}_gain"
    lines = _common(setup, corner, iss, plan, temp, bias)
    nodes = _chain(setup, plan, lines, 2, None)
    y1, yn1 = nodes["y1"], nodes["yn1"]
    ctl = [".control", "set wr_singlescale", "set wr_vecnames", "op", "let hilo = v(n_hi) - v(n_lo)",
           "print hilo", 'set s_hilo = "$&hilo"', "alter VLOG ac = 1"]
    for k, x in enumerate(GAIN_POINTS):
        ctl += [f"alter VLOG dc = {x:g}", "op", "ac lin 1 1 1",
                f"let g{k} = abs(v({y1}) - v({yn1})) / (2 * $s_hilo)", f"print g{k}"]
    ctl += ["alter VLOG ac = 0", "dc VLOG -0.25 1.25 0.05",
            "let vid = (v(n_hi) - v(n_lo)) * (2 * v(n_logic) - 1)",
            f"let vod1 = v({y1}) - v({yn1})", "wrdata transfer.txt vid vod1", ".endc", ".end", ""]
    values = spice.run_deck("".join(lines) + "\n".join(ctl), wd, "gain")
    gains = [values.get(f"g{k}") for k in range(len(GAIN_POINTS))]
    if None in gains or not values.get("hilo"):
        raise AlkeepError(f"{wd}/gain.log: small-signal gain missing at some input level")
    return {"gain": max(gains), "gain0": gains[GAIN_POINTS.index(0.5)], "gains": gains,
            "transfer": str(wd / "transfer.txt"), "runtime": values["_runtime"]}


def chain_bench(setup: Setup, corner: str, iss: float, temp: float = 27.0, bias: str = "replica",
                stages: int = STAGES, gain: bool = True, workdir=None) -> dict:
    """One ngspice run (one model load, one ISS) on a chain of `stages` copies of the cell, each
    stage's `active` input pair driven by the previous stage's first output pair (fan-out of 1);
    stage `stages - 1` is measured (the chain has settled to its own swing), the last is its load:

    - levels hi/lo (REP outputs); vsw: the measured stage's |V(Y) - V(Y_N)| HALF_TAUS time
      constants after an edge, the smaller of both states (the swing it switches: a DT load's
      off side charges with the off branch's leakage and was up to 25% short of its DC level
      by then); vsw_dc: the same at the static operating points;
    - C: total capacitance of the measured stage's output nodes, Im(1/Z)/(2 pi f) at C_FREQ, Z a
      node's impedance seen by a 1 A AC current source at the operating point; mean of Y and Y_N
      in both logic states: drains and loads, what the pair couples in, the next stage's input;
    - delay: the measured stage's differential 0 crossing after its input's, mean of both edges,
      the input stepping after HALF_TAUS x tau, tau = VSW C / ISS from the operating points;
    - power: VDD x mean current into the measured stage's VPWR, KAPWR and VPB over one period;
      i_tail_avg: its VGND current over the same period (i_tail: at the static operating point);
    - PDP = power x delay, against ln2 VDD VSW C (eq. 6); delay ISS / (VSW C) against eq. (1);
    - with `gain`, gain_bench's gain, gain0 and transfer (a second run).
    """
    check_netlist(setup)
    plan = chain_plan(setup.cell)
    iss_cell = setup.tail * iss
    wd = Path(workdir) if workdir else BUILD / "scl" / f"{setup.subckt}_{corner}_{temp:g}C_{iss:g}"
    lines = _common(setup, corner, iss, plan, temp, bias)
    nodes = _chain(setup, plan, lines, stages, stages - 1)
    ym, ynm, yi, yni = nodes["ym"], nodes["ynm"], nodes["yi"], nodes["yni"]
    # node C of both outputs (they differ when the pair network is not symmetric, e.g. nand2)
    lines.append(f"IACP 0 {ym} dc 0 ac 0\nIACN 0 {ynm} dc 0 ac 0\n")

    # no `reset` between analyses: each reloads the models (~0.3 s); the logic level is the only
    # change, and each op is solved from scratch here (ngspice's hs mode), so none inherits another
    ctl = [".control", "set wr_singlescale", "set wr_vecnames"]
    for state in (0, 1):
        ctl += [f"alter VLOG dc = {state}", "op",
                f"let hi{state} = v(n_hi)", f"let lo{state} = v(n_lo)",
                f"let vsw{state} = abs(v({ym}) - v({ynm}))",
                f"let ivg{state} = i(VMG)", f"let irep{state} = i(VREPG)", f"let vbn{state} = v(n_vbn)",
                f"print hi{state} lo{state} vsw{state} ivg{state} irep{state} vbn{state}",
                f"set s_vsw{state} = \"$&vsw{state}\""]
        if setup.load == "dt_vp":  # the measured stage's well current (out of its VP port)
            ctl += [f"let vp{state} = v(n_vp)", f"let iwell{state} = -i(VMVP)", f"print vp{state} iwell{state}"]
        for side, node, src in (("p", ym, "IACP"), ("n", ynm, "IACN")):
            ctl += [f"alter {src} ac = 1", f"ac lin 1 {C_FREQ:g} {C_FREQ:g}", f"alter {src} ac = 0",
                    f"let c{side}{state} = imag(1 / v({node})) / (2 * pi * {C_FREQ:g})", f"print c{side}{state}",
                    f"set s_c{side}{state} = \"$&c{side}{state}\""]
    # time windows from this cell's own tau: step at `half`, back at 2 half
    ctl += [f"let tau = ($s_vsw0 + $s_vsw1) * ($s_cp0 + $s_cp1 + $s_cn0 + $s_cn1) / 8 / {iss_cell:g}"
            f" + {_tau_est(iss_cell) * 1e-3:g}",
            f"let half = {HALF_TAUS:g} * tau", "let t1 = half + 0.2 * tau", "let t2 = 2 * half",
            "let t3 = t2 + 0.2 * tau", "let t4 = 3 * half", f"let tstep = tau / {TRAN_STEP:g}",
            "let t2m = t2 - tau", "let t4m = t4 - tau",
            "print tau half",
            # `let` vectors live in the current plot, which each analysis replaces: keep variables
            *[f'set s_{v} = "$&{v}"' for v in ("half", "t2", "t4", "tstep", "t2m", "t4m")],
            "alter VLOG dc = 0",
            "alter @VLOG[pwl] = [ 0 0 $&half 0 $&t1 1 $&t2 1 $&t3 0 ]",
            "tran $s_tstep $s_t4 0 $s_tstep",
            f"let vodi = v({yi}) - v({yni})", f"let vodm = v({ym}) - v({ynm})",
            "meas tran tp_r trig vodi val=0 td=$s_half cross=1 targ vodm val=0 td=$s_half cross=1",
            "meas tran tp_f trig vodi val=0 td=$s_t2 cross=1 targ vodm val=0 td=$s_t2 cross=1",
            "meas tran q_p integ i(VMP) from=$s_half to=$s_t4",
            "meas tran q_k integ i(VMK) from=$s_half to=$s_t4",
            "meas tran q_b integ i(VMB) from=$s_half to=$s_t4",
            "meas tran q_g integ i(VMG) from=$s_half to=$s_t4",
            # the swing HALF_TAUS after each edge (a DT load's off side may not reach DC by then)
            "meas tran vdyn1 find vodm at=$s_t2m", "meas tran vdyn0 find vodm at=$s_t4m",
            "wrdata tran.txt v(n_logic) vodi vodm",
            ".endc", ".end", ""]
    values = spice.run_deck("".join(lines) + "\n".join(ctl), wd, "chain")
    need = ["hi0", "lo0", "vsw0", "vsw1", "cp0", "cp1", "cn0", "cn1", "tau", "half", "tp_r", "tp_f",
            "q_p", "q_k", "q_b", "q_g", "vdyn0", "vdyn1"]
    missing = [k for k in need if values.get(k) is None]
    if missing:
        raise AlkeepError(f"{wd}/chain.log: no value for {', '.join(missing)} "
                          f"(an edge did not propagate through the chain?)")
    period = 2 * values["half"]
    power = VDD * (values["q_p"] + values["q_k"] + values["q_b"]) / period
    tp = (values["tp_r"] + values["tp_f"]) / 2
    vsw_dc = (values["vsw0"] + values["vsw1"]) / 2
    vsw = min(abs(values["vdyn0"]), abs(values["vdyn1"]))
    c = (values["cp0"] + values["cp1"] + values["cn0"] + values["cn1"]) / 4
    r = {"cell": setup.subckt, "corner": corner, "temp": temp, "load": setup.load, "tail": setup.tail,
         "iss_unit": iss, "iss": iss_cell, "bias": bias,
         "hi": values["hi0"], "lo": values["lo0"], "vsw": vsw, "vsw_dc": vsw_dc, "c": c,
         "tp_rise": values["tp_r"], "tp_fall": values["tp_f"], "tp": tp, "power": power,
         "pdp": power * tp, "i_tail": values.get("ivg0"), "i_rep": values.get("irep0"),
         "i_tail_avg": values["q_g"] / period,
         "vbn": values.get("vbn0"), "tau": values["tau"], "runtime": values["_runtime"], "workdir": str(wd)}
    if setup.load == "dt_vp":
        r["vp"] = values.get("vp0")
        r["i_well"] = (values.get("iwell0") + values.get("iwell1")) / 2
    # eq. (1)/(6) take VSW = ISS R_L (document 1 line 56): the load's R_L, so the DC swing
    r["delay_ratio"] = tp * iss_cell / (vsw_dc * c)
    r["pdp_ratio"] = r["pdp"] / (math.log(2) * VDD * vsw_dc * c)
    if gain:
        g = gain_bench(setup, corner, iss, temp, bias, workdir=wd / "gain")
        r.update(gain=g["gain"], gain0=g["gain0"], transfer=g["transfer"], runtime=r["runtime"] + g["runtime"])
    return r


def read_table(path: Path) -> dict[str, list[float]]:
    """Columns of an ngspice `wrdata` file written with wr_vecnames and wr_singlescale."""
    lines = Path(path).read_text().split("\n")
    head = lines[0].split()
    cols = {h_: [] for h_ in head}
    for line in lines[1:]:
        if line.strip():
            for h_, v in zip(head, line.split()):
                cols[h_].append(float(v))
    return cols


# ================================================================ truth table

TRUTH_TAUS = 200  # truth-table step length in time constants (a DT load's off side is slow)

def logic_states(cell) -> list[dict]:
    """Input states on the true inputs: every input rises and falls under every setting of
    the others (bench.arc_sequence), so a latch is also seen holding while D moves."""
    from .bench import arc_sequence
    return arc_sequence(true_pins(cell.inputs))


def truth_bench(setup: Setup, corner: str, iss: float, temp: float = 27.0, bias: str = "replica",
                states: list[dict] | None = None, tau: float | None = None, workdir=None) -> dict:
    """The cell (inputs from ideal differential sources at the chain's own levels hi/lo, each
    output pair loaded by one copy of the cell) through `states`, one ngspice run. An output
    pair is 1 when V(Y) - V(Y_N) > +0.5 (hi - lo), 0 below -0.5 (hi - lo), else X; sampled at
    the end of each step of TRUTH_TAUS time constants (`tau`: the chain bench's VSW C / ISS; default
    a generous estimate, eq. 1). Compared with the Verilog model
    run through the same states; steps where the model is x (a latch before its first load)
    are not compared. Returns {passed, failures, rows, compared, runtime}."""
    check_netlist(setup)
    cell = setup.cell
    # levels and fan-out load: the cell itself, or for a cell no input follows (an edge-
    # triggered flop) scl_buf with the same load and tail (LEVEL_REFERENCE)
    ref = setup if chainable(cell) else level_reference(setup)
    plan = chain_plan(ref.cell)
    states = states or logic_states(cell)
    expected = model_sequence(cell, states)
    for k, row in enumerate(expected):
        for t, c in diff_pairs(cell.outputs):
            if row[t] is not None and row[c] != 1 - row[t]:
                raise AlkeepError(f"{cell.name}: Verilog function gives {c} = {row[c]} with {t} = {row[t]} "
                                  f"at step {k}: complement outputs must be complements")
    iss_cell = setup.tail * iss
    wd = Path(workdir) if workdir else BUILD / "scl" / f"{setup.subckt}_{corner}_{temp:g}C_{iss:g}_truth"
    lines = _common(ref, corner, iss, plan, temp, bias)
    if ref is not setup:
        lines.append(f".include {Path(setup.netlist).resolve()}\n")
    tau = tau or _tau_est(iss_cell)
    step = TRUTH_TAUS * tau
    ramp = 0.2 * tau
    n = len(states)
    sig = {}
    for t, c in diff_pairs(cell.inputs):
        pts = [(0.0, states[0][t])]
        for k in range(1, n):
            if states[k][t] != states[k - 1][t]:
                pts += [(k * step, states[k - 1][t]), (k * step + ramp, states[k][t])]
        lines.append(f"VL{t} n_l_{t.lower()} 0 PWL({' '.join(f'{a:.6g} {b:g}' for a, b in pts)})\n")
        sig[t], sig[c] = _n("dut", t), _n("dut", c)
        lines.append(_drive(f"dut{t}", sig[t], sig[c], f"v(n_l_{t.lower()})"))
    for o in cell.outputs:
        sig[o] = _n("dut", o)
    lines.append(_instance(setup, "dut", sig, {}))
    for j, (t, c) in enumerate(diff_pairs(cell.outputs)):   # fan-out of one per output pair
        load = {}
        for it, ic in diff_pairs(ref.cell.inputs):
            load[it], load[ic] = _n(f"ld{j}", it), _n(f"ld{j}", ic)
            if it != plan.active:
                lines.append(_drive(f"ld{j}{it}", load[it], load[ic], str(plan.side[it])))
        load[plan.active], load[plan.active + "_N"] = sig[t], sig[c]
        for o in ref.cell.outputs:
            load[o] = _n(f"ld{j}", o)
        lines.append(_instance(ref, f"ld{j}", load, {}))
    ctl = [".control", f"tran {tau:.4g} {n * step:.6g} 0 {5 * tau:.4g}", "let swing = v(n_hi) - v(n_lo)",
           "meas tran swing_ref find swing at=0"]
    for k in range(n):
        for t, c in diff_pairs(cell.outputs):
            ctl += [f"let od_{t.lower()} = v({sig[t]}) - v({sig[c]})",
                    f"meas tran s_{t.lower()}_{k} find od_{t.lower()} at={(k + 0.95) * step:.6g}"]
    ctl += [".endc", ".end", ""]
    values = spice.run_deck("".join(lines) + "\n".join(ctl), wd, "truth")
    swing = values.get("swing_ref")
    if not swing:
        raise AlkeepError(f"{wd}/truth.log: no reference swing")
    failures, rows, compared = [], [], 0
    for k, state in enumerate(states):
        label = " ".join(f"{p}={state[p]}" for p in state)
        got = {}
        for t, c in diff_pairs(cell.outputs):
            od = values.get(f"s_{t.lower()}_{k}")
            if od is None:
                raise AlkeepError(f"{wd}/truth.log: no sample of {t} at step {k}")
            got[t] = diff_logic(od, swing)
            want = expected[k][t]
            if want is None:
                continue
            compared += 1
            if got[t] is None:
                failures.append(f"step {k} ({label}): {t}-{c} = {od * 1e3:.0f} mV is X (swing {swing * 1e3:.0f} mV)")
            elif got[t] != want:
                failures.append(f"step {k} ({label}): {t} = {got[t]} ({od * 1e3:.0f} mV), expected {want}")
        rows.append({"inputs": state, "expected": expected[k], "got": got})
    if compared < len(states) // 2:
        failures.append(f"only {compared} of {len(states)} steps had a defined model output")
    return {"passed": not failures, "failures": failures, "rows": rows, "compared": compared,
            "swing": swing, "runtime": values["_runtime"], "workdir": str(wd)}


# ================================================================ pass marks

def vsw_min(n: float, temp: float = 27.0) -> float:
    """Document 1 line 56: VSW > 4 n UT."""
    return 4 * n * thermal_voltage(temp)


# tp ISS / (VSW C), with tau = VSW C / ISS (eq. 1): at least 0.5 (ideal input step, each output
# slewing VSW/2 at no more than ISS/C), at most 2 ln2 = 1.39 (an RC node's ln2 tau, plus up to
# ln2 tau more because the input is itself an RC edge of the same tau); 10% either side for C,
# which is taken at the static states while the junction and gate capacitances move with voltage.
DELAY_BAND = (0.5 * 0.9, 2 * math.log(2) * 1.1)


def in_delay_band(ratio: float) -> bool:
    return DELAY_BAND[0] <= ratio <= DELAY_BAND[1]


def swing_ok(vsw: float, n: float, temp: float = 27.0) -> bool:
    """The swing pass mark (document 1 line 56): VSW > 4 n UT."""
    return vsw > vsw_min(n, temp)


# PDP / (ln2 VDD VSW C) (eq. 6): of the order of 1, strictly inside PDP_RATIO.
PDP_RATIO = (0.6, 2.5)


def pdp_ok(ratio: float) -> bool:
    return PDP_RATIO[0] < ratio < PDP_RATIO[1]


POWER_RTOL = 0.01   # eq. (4): a stage's supply current is its tail current, no other path
TAIL_RTOL = 0.05    # the chain's mean tail current against the ISS its bias sets (the replica copies
                    # the DC levels; DT chains draw up to 3 % less while switching)


def power_is_tail_current(r: dict) -> bool:
    """A chain_bench result's power is VDD x its mean tail current within POWER_RTOL."""
    want = VDD * r["i_tail_avg"]
    return abs(r["power"] - want) <= POWER_RTOL * abs(want)


def tail_current_ok(r: dict) -> bool:
    """A chain_bench result's mean tail current is its ISS within TAIL_RTOL."""
    return abs(r["i_tail_avg"] - r["iss"]) <= TAIL_RTOL * abs(r["iss"])


LEVEL_SYMMETRY = 1.05   # a dt cell's |Y - Y_N| with Y low against with Y high: within 5 % either way


def levels_symmetric(ratio: float) -> bool:
    """The differential output's two levels (|Y-Y_N| low over high) agree within LEVEL_SYMMETRY."""
    return 1 / LEVEL_SYMMETRY < ratio < LEVEL_SYMMETRY


TRUTH_THRESHOLD = 0.5   # truth_bench: an output pair is 1 above +0.5 (hi - lo), 0 below -0.5, else X


def diff_logic(od: float, swing: float):
    """Logic value of a differential output od = V(Y) - V(Y_N) against the reference swing:
    1, 0, or None (X)."""
    return 1 if od > TRUTH_THRESHOLD * swing else 0 if od < -TRUTH_THRESHOLD * swing else None


# ================================================================ the report

def scl_cells(names=None):
    """SCL cells (kind scl) by name, including schematic-only (layout pending) ones."""
    from . import cells as registry
    names = names or [n for n in registry.names(pending=True) if registry.find(n).kind == "scl"]
    return [registry.find(n) for n in names]


def setup_for(cell, netlist_path=None) -> Setup:
    """Setup of a cell variant on its netlist (default: the schematic, written now)."""
    from . import cells as registry, netlist
    if netlist_path is None:
        netlist.write_schematic(cell)
        netlist_path = cell.out(".sch.spice")
    bias = registry.find("scl_bias")
    netlist.write_schematic(bias)
    return Setup(Path(netlist_path), cell.name, cell, tail=int(cell.params.get("tail", 1)),
                 load=cell.params.get("load", "dt"), bias_netlist=bias.out(".sch.spice"))


def parse_current(text: str) -> float:
    """'10n' -> 1e-8 (SPICE suffixes f p n u m; plain numbers in A)."""
    m = re.fullmatch(r"\s*([0-9.]+(?:e[-+]?\d+)?)\s*([fpnum]?)\s*A?\s*", text, re.I)
    if not m:
        raise AlkeepError(f"cannot read current '{text}' (e.g. 100p, 1n, 2.5u)")
    return float(m.group(1)) * {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}[m.group(2).lower()]


def fmt_si(x, unit="", digits=3):
    if x is None or (isinstance(x, float) and math.isnan(x)):
        return "-"
    for scale, prefix in ((1e-15, "f"), (1e-12, "p"), (1e-9, "n"), (1e-6, "u"), (1e-3, "m"), (1, "")):
        if abs(x) < scale * 999.5:
            return f"{x / scale:.{digits}g} {prefix}{unit}"
    return f"{x:.{digits}g} {unit}"


def sim_report(cells=None, corners=("tt", "ss"), iss_list=(1e-9, 1e-8, 1e-7), out_md=None,
               progress=print, jobs: int = 2, truth: bool = True, bias_check: bool = True,
               temps=(27.0,), setups: dict | None = None, source: str = "schematic") -> dict:
    """`alkeep sim`: for every SCL cell variant, corner, temperature and unit tail current
    (`iss_list`: amps or strings like '10n'), one chain bench
    (VSW, DC gain, node C, delay, power, PDP, the eq. (1)/(6) ratios) and, with `truth`, one
    truth-table bench against the Verilog model; the bias cell's and a simple mirror's tail
    current errors; the slope factor n per corner and temperature. Writes out_md (default reports/scl.md) and
    PNG plots beside it (reports/scl/<cell>.png). Each point is its own ngspice run."""
    t0, cpu0 = time.monotonic(), _child_cpu()
    out_md = Path(out_md) if out_md else REPO / "reports" / "scl.md"
    iss_list = [parse_current(i) if isinstance(i, str) else float(i) for i in iss_list]
    if setups is None:    # default: the schematic netlists
        selected = scl_cells([c.name if hasattr(c, "name") else c for c in cells] if cells else None)
        setups = {c.name: setup_for(c) for c in selected}
    else:                 # given (e.g. extracted netlists, alkeep.sim)
        selected = [s.cell for s in setups.values()]
    for c in selected:
        chain_plan(c)  # fail early on a function that cannot be chained
    temps = [float(t) for t in temps]
    n_fit = {(corner, temp): slope_factor(corner, temp=temp, workdir=BUILD / "scl" / f"nfit_{corner}_{temp:g}C")
             for corner in corners for temp in temps}
    progress("slope factor n of nfet_01v8 (W 1, L 0.15 / 1.0, Vds 0.9 V): " + ", ".join(
        f"{c} {t:g} C {v[(1.0, 0.15)]:.3f}/{v[(1.0, 1.0)]:.3f}" for (c, t), v in n_fit.items()))
    points = [(name, corner, temp, iss) for name in setups for corner in corners for temp in temps
              for iss in iss_list]

    def one(point):
        name, corner, temp, iss = point
        s = setups[name]
        t = time.monotonic()
        try:
            r = chain_bench(s, corner, iss, temp=temp)
        except AlkeepError as exc:
            r = {"cell": name, "corner": corner, "temp": temp, "iss_unit": iss, "iss": s.tail * iss,
                 "error": str(exc)}
        if truth:
            try:
                tr = truth_bench(s, corner, iss, temp=temp, tau=r.get("tau"))
                r["truth"] = "pass" if tr["passed"] else f"FAIL: {tr['failures'][0]}"
            except AlkeepError as exc:
                r["truth"] = f"FAIL: {exc}"
        n = n_fit[corner, temp][PAIR_FIT]
        r["n"], r["vsw_min"] = n, vsw_min(n, temp)
        if "error" not in r:
            r["vsw_ok"] = swing_ok(r["vsw"], n, temp)
            r["band_ok"] = in_delay_band(r["delay_ratio"])
        r["seconds"] = time.monotonic() - t
        progress(f"{name} {corner} {temp:g} C ISS {fmt_si(iss, 'A')}: " + (
            r.get("error") or f"VSW {r['vsw'] * 1e3:.0f} mV gain {r['gain']:.2f} tp {fmt_si(r['tp'], 's')} "
                               f"PDP {fmt_si(r['pdp'], 'J')}") + (f" truth {r['truth'][:60]}" if truth else "")
                 + f" ({r['seconds']:.1f} s)")
        return r

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(one, points))
    bias_rows = []
    if bias_check and selected:
        probe = next((s for s in setups.values() if s.tail == 1), next(iter(setups.values())))
        bias_points = [(corner, temp, iss, mode) for corner in corners for temp in temps for iss in iss_list
                       for mode in ("cell", "mirror")]

        def bias_one(p):
            corner, temp, iss, mode = p
            try:
                r = chain_bench(probe, corner, iss, temp=temp, bias=mode, gain=False,
                                workdir=BUILD / "scl" / f"bias_{mode}_{corner}_{temp:g}C_{iss:g}")
            except AlkeepError:
                return {"corner": corner, "temp": temp, "iss": iss, "mode": mode, "vbn": math.nan, "error": math.nan}
            return {"corner": corner, "temp": temp, "iss": iss, "mode": mode, "cell": probe.subckt,
                    "vbn": r["vbn"], "error": r["i_tail"] / (probe.tail * iss) - 1}
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            bias_rows = list(pool.map(bias_one, bias_points))
    seconds = time.monotonic() - t0
    summary = {"results": results, "n": n_fit, "bias": bias_rows, "seconds": seconds,
               "cpu_seconds": _child_cpu() - cpu0,
               "corners": list(corners), "temps": temps, "iss": iss_list, "jobs": jobs, "source": source}
    write_report(summary, out_md)
    progress(f"wrote {out_md} ({len(points)} points, {seconds:.0f} s on {jobs} jobs, "
             f"{summary['cpu_seconds']:.0f} s of tool CPU)")
    return summary


def _child_cpu() -> float:
    import resource
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


PAIR_FIT = (1.0, 0.15)  # the slope-factor device standing for the pairs (L as the pairs')


# The points of the stated sweep (27 C, unit tail current 1/10/100 nA, tt and ss) where a laid-out
# cell misses a pass mark, as the README states them ("What the SCL cells meet"): DTPMOS-load
# cells at 1 nA. test_5_scl measures the extracted dt cells at 1 nA and requires exactly these.
STATED_MISSES = {
    ("scl_nand2_dt_t1", "tt", 1e-9): "swing", ("scl_nand2_dt_t1", "ss", 1e-9): "swing",
    ("scl_nand2_dt_t2", "tt", 1e-9): "swing", ("scl_xor2_dt_t1", "tt", 1e-9): "swing",
    ("scl_mux2_dt_t1", "tt", 1e-9): "swing",
    ("scl_latch_dt_t1", "tt", 1e-9): "function", ("scl_latch_dt_t1", "ss", 1e-9): "function",
}


def missed_marks(r) -> set[str]:
    """The pass marks one sim_report point misses: 'error', 'swing', 'band', 'function'."""
    if "error" in r:
        return {"error"}
    out = set()
    if not r["vsw_ok"]:
        out.add("swing")
    if not r["band_ok"]:
        out.add("band")
    if r.get("truth", "pass") != "pass":
        out.add("function")
    return out


def pass_mark_misses(results) -> list[str]:
    """Every point of a sim_report that misses a pass mark: a bench error, VSW not above 4 n UT,
    tp ISS/(VSW C) outside DELAY_BAND, or a truth table that fails (one line per point)."""
    out = []
    for r in results:
        where = f"{r['cell']} {r['corner']} {r['temp']:g} C ISS {fmt_si(r['iss_unit'], 'A')}"
        if "error" in r:
            out.append(f"{where}: bench error: {r['error'][:120]}")
            continue
        why = []
        if not r["vsw_ok"]:
            why.append(f"VSW {r['vsw'] * 1e3:.0f} mV not above 4 n UT {r['vsw_min'] * 1e3:.0f} mV")
        if not r["band_ok"]:
            why.append(f"tp ISS/(VSW C) {r['delay_ratio']:.2f} outside {DELAY_BAND[0]:.2f} .. {DELAY_BAND[1]:.2f}")
        if r.get("truth", "pass") != "pass":
            why.append(f"function {r['truth'][:80]}")
        if why:
            out.append(f"{where}: " + "; ".join(why))
    return out


def write_report(summary: dict, out_md: Path):
    out_md = Path(out_md)
    pics = out_md.parent / out_md.stem
    pics.mkdir(parents=True, exist_ok=True)
    results = summary["results"]
    lines = ["# SCL cells: simulation report", "",
             f"Generated by `alkeep sim` (alkeep.scl.sim_report) on the {summary.get('source', 'schematic')} netlists: "
             f"{len(results)} points in {summary['seconds']:.0f} s on {summary['jobs']} jobs "
             f"({summary['cpu_seconds']:.0f} s of ngspice/iverilog CPU). "
             f"Combined (continuous) models, trimmed copy; {', '.join(f'{t:g}' for t in summary['temps'])} C; "
             "VDD 1.8 V; gmin 1e-15. One ngspice run per cell, corner, temperature and ISS.", "",
             "ISS (unit) is the current of one tail unit; a tK variant draws K x. Tail bias: an ideal "
             "replica servo on a static copy of the cell (bias section below for the real bias cell).", "",
             "## Slope factor n (nfet_01v8, W 1 um, Vds 0.9 V, Vsb 0, fit of ln Id over 10 pA - 1 nA)", "",
             "| corner | T (C) | n (L 0.15) | n (L 1.0) | 4 n UT (L 0.15) |", "|---|---|---|---|---|"]
    for (corner, temp), v in summary["n"].items():
        lines.append(f"| {corner} | {temp:g} | {v[(1.0, 0.15)]:.3f} | {v[(1.0, 1.0)]:.3f} | "
                     f"{vsw_min(v[PAIR_FIT], temp) * 1e3:.0f} mV |")
    lines += ["", "## Per cell, corner and ISS", "",
              "VSW: stage 5 of a 6-stage chain (the chain's own swing), 300 tau after an edge (in brackets: "
              "at DC; eq. (1)/(6) ratios use the DC one, VSW = ISS R_L); gain: stage 1, largest small-signal "
              "slope of the transfer near balance (in brackets: at balance); C: node Y of stage 5 (Im(1/Z)/2 pi f at 1 GHz, both states' mean); tp: stage 5, mean of "
              "both edges, fan-out 1; P: stage 5's supply current x VDD; ratios against eq. (1) and eq. (6). "
              f"Delay band for tp ISS/(VSW C): {DELAY_BAND[0]:.2f} .. {DELAY_BAND[1]:.2f}.", "",
              "| cell | corner | T (C) | ISS | VSW mV | > 4nUT | gain (at balance) | C fF | tp | P | PDP | tp ISS/(VSW C) | "
              "PDP/(ln2 VDD VSW C) | function |", "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in results:
        if "error" in r:
            lines.append(f"| {r['cell']} | {r['corner']} | {r['temp']:g} | {fmt_si(r['iss'], 'A')} | "
                         f"error: {r['error'][:120]} | | | | | | | | | |")
            continue
        lines.append(
            f"| {r['cell']} | {r['corner']} | {r['temp']:g} | {fmt_si(r['iss'], 'A')} | {r['vsw'] * 1e3:.0f} ({r['vsw_dc'] * 1e3:.0f}) | "
            f"{'yes' if r['vsw_ok'] else '**no**'} | {r['gain']:.2f} ({r['gain0']:.2f}) | {r['c'] * 1e15:.2f} | {fmt_si(r['tp'], 's')} | "
            f"{fmt_si(r['power'], 'W')} | {fmt_si(r['pdp'], 'J')} | {r['delay_ratio']:.2f}{'' if r['band_ok'] else ' **out**'} | "
            f"{r['pdp_ratio']:.2f} | {r.get('truth', '-')[:40]} |")
    misses = pass_mark_misses(results)
    lines += ["", "## Pass marks", "",
              f"{len(results) - len(misses)} of {len(results)} points meet every pass mark (VSW > 4 n UT, the delay "
              "band, the function); `alkeep sim` exits 1 when any point misses one." + (" Misses:" if misses else ""), ""]
    lines += [f"- {m}" for m in misses]
    if summary["bias"]:
        lines += ["", "## Tail bias", "",
                  "Tail current of the measured stage against ISS, with VBN from the scl_bias cell fed ISS, "
                  "and from a simple mirror (ISS into one diode-connected tail unit).", "",
                  "| corner | T (C) | ISS | scl_bias error | simple mirror error | VBN (scl_bias) |",
                  "|---|---|---|---|---|---|"]
        rows = {(b["corner"], b["temp"], b["iss"], b["mode"]): b for b in summary["bias"]}
        for corner, temp in itertools.product(summary["corners"], summary["temps"]):
            for iss in summary["iss"]:
                c, m = rows[(corner, temp, iss, "cell")], rows[(corner, temp, iss, "mirror")]
                lines.append(f"| {corner} | {temp:g} | {fmt_si(iss, 'A')} | {c['error'] * 100:+.1f}% | {m['error'] * 100:+.1f}% | "
                             f"{c['vbn']:.3f} V |")
    bases = sorted({r["cell"].rsplit("_", 2)[0] for r in results})
    lines += ["", "## Plots", ""]
    for base in bases:
        png = pics / f"{base}.png"
        if _plot(base, [r for r in results if r["cell"].startswith(base + "_")], png):
            lines.append(f"![{base}]({pics.name}/{png.name})")
    out_md.parent.mkdir(parents=True, exist_ok=True)
    out_md.write_text("\n".join(lines) + "\n")


def _plot(base, rows, png) -> bool:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    rows = [r for r in rows if "error" not in r]
    if not rows:
        return False
    fig, axes = plt.subplots(1, 3, figsize=(15, 4.2))
    for r in rows:
        if r["tail"] != 1 or r["corner"] != rows[0]["corner"] or r["temp"] != rows[0]["temp"]:
            continue
        tab = read_table(r["transfer"])  # ngspice wrdata: vid, vod1
        pts = list(zip(tab["vid"], tab["vod1"]))
        axes[0].plot([p[0] for p in pts], [p[1] for p in pts], label=f"{r['load']} {fmt_si(r['iss'], 'A')}")
    axes[0].set(title=f"{base}: DC transfer, stage 1 (t1, {rows[0]['corner']}, {rows[0]['temp']:g} C)",
                xlabel="Vin diff (V)", ylabel="Vout diff (V)")
    axes[0].legend(fontsize=7)
    series = sorted({(r["cell"], r["corner"], r["temp"]) for r in rows})
    styles = {}
    for cell, corner, temp in series:
        pts = sorted((r["iss"], r["tp"], r["pdp"]) for r in rows
                     if (r["cell"], r["corner"], r["temp"]) == (cell, corner, temp))
        style = styles.setdefault((corner, temp), ["-", "--", ":", "-."][len(styles) % 4])
        axes[1].loglog([p[0] for p in pts], [p[1] for p in pts], style, marker="o", label=f"{cell[len(base) + 1:]} {corner} {temp:g}C")
        axes[2].semilogx([p[0] for p in pts], [p[2] * 1e15 for p in pts], style, marker="o")
    axes[1].set(title="delay (fan-out 1)", xlabel="ISS of the cell (A)", ylabel="tp (s)")
    axes[1].legend(fontsize=6, ncol=2)
    axes[2].set(title="PDP", xlabel="ISS of the cell (A)", ylabel="PDP (fJ)")
    fig.tight_layout()
    fig.savefig(png, dpi=90)
    plt.close(fig)
    return True


# ================================================================ DTPMOS reading (b): VP from a replica

def vp_setup(base: str = "scl_buf", tail: int = 1, target: float = 0.4) -> Setup:
    """The cell's generator with load dt_vp (gate = body = an extra VP port): an experiment for
    document 1 Fig. 5/11's replica-biased load; not a library cell (VP is not a template rail)."""
    import importlib.util
    import io
    import sky130_hdl21 as sky130
    from . import cells as registry
    folder = registry.CELLS_DIR / base
    spec = importlib.util.spec_from_file_location(f"alkeep_vp_{base}", folder / "schematic.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    name = f"{base}_dtvp_t{tail}"
    module = getattr(mod, base)(SclParams(tail=tail, load="dt_vp"))
    module.name = name
    sky130.compile(module)
    buf = io.StringIO()
    h.netlist(module, buf, fmt="spice")
    out = BUILD / "scl" / "dt_vp" / f"{name}.sch.spice"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(buf.getvalue())
    cell = registry.find(f"{base}_dt_t{tail}")
    return Setup(out, name, cell, tail=tail, load="dt_vp", vp_target=target)


def vp_study(corners=("tt", "ss"), iss_list=(1e-9, 1e-8, 1e-7), targets=(0.3, 0.4, 0.5),
             base: str = "scl_buf", jobs: int = 2) -> list[dict]:
    """Reading (b) on `base` t1: chain results (with VP and the measured stage's well current)
    per corner, ISS and replica target."""
    points = [(c, i, t) for c in corners for i in iss_list for t in targets]
    setups = {t: vp_setup(base, 1, t) for t in targets}

    def one(p):
        corner, iss, target = p
        r = chain_bench(setups[target], corner, iss,
                        workdir=BUILD / "scl" / "dt_vp" / f"{base}_{corner}_{iss:g}_{target:g}")
        r["target"] = target
        return r
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(one, points))


# ================================================================ bias cell check

BIAS_ACCURACY = 0.10   # scl_bias: a tail unit carries IREF within 10% at 1-100 nA (pre-layout: +7.9% worst)
TAIL_NODE_V = 1.0      # a gate's tail node sits at 0.9-1.15 V: the probe tail unit's drain


def bias_ok(err: float) -> bool:
    """A tail unit's current error against IREF (fraction, either sign) within BIAS_ACCURACY."""
    return abs(err) <= BIAS_ACCURACY


def bias_error(bias_netlist: Path, corner: str, iref: float, temp: float = 27.0, workdir=None,
               subckt: str = "scl_bias") -> float:
    """Relative error of one tail unit's current (gate on the bias cell's VBN, drain held at
    TAIL_NODE_V) against IREF fed into the bias cell. One ngspice run."""
    passive_openmp()
    wd = Path(workdir) if workdir else BUILD / "scl" / f"bias_{corner}_{iref:g}"
    w, l = TAIL
    deck = "".join([f"* scl_bias check {corner} IREF {iref:g}\n", spice.model_lines(corner),
                    spice.options_line(temp=temp), f".include {Path(bias_netlist).resolve()}\n",
                    f"VDD n_vdd 0 {VDD:g}\nIBREF n_vdd n_iref {iref:g}\n",
                    f"XBIAS n_iref n_vdd 0 n_vdd n_vbn n_vdd 0 {subckt}\n",
                    f"VTD n_td 0 {TAIL_NODE_V:g}\nXTAIL n_td n_vbn 0 0 sky130_fd_pr__nfet_01v8 w={w:g} l={l:g}\n",
                    ".control\nop\nlet itail = -i(VTD)\nprint itail\n.endc\n.end\n"])
    values = spice.run_deck(deck, wd, "bias")
    if values.get("itail") is None:
        raise AlkeepError(f"{wd}/bias.log: no tail current")
    return values["itail"] / iref - 1
