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
import re
import subprocess
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import hdl21 as h

from . import BUILD, REPO, pdk, spice, views
from .devices import SUPPLIES, add_supplies, nfet, pfet, pfet_hvt
from .errors import AlkeepError

VDD = 1.8


def thermal_voltage(temp: float = 27.0) -> float:
    return 1.380649e-23 * (temp + 273.15) / 1.602176634e-19


# ================================================================ schematic parts
# Widths are multiples of 0.17 um (half tracks) >= 0.42, as the layout grid gives; nfets fit
# 1.19 um of diffusion (tracks 1..4.5), so wider devices are parallel units (fingers).

PAIR = (0.51, 0.15)        # differential pair nfet_01v8, W/L um
TAIL = (0.51, 1.0)         # one tail unit nfet_01v8; variant tK has K units in parallel
DT_LOAD = (0.51, 0.15)     # DTPMOS load W/L, gate = body = drain, own n-well island
DT_HVT = True              # DTPMOS load device: pfet_01v8_hvt (False: pfet_01v8)
CM_DIODE = (1.02, 0.15)    # current-mirror load: diode-connected pfet_01v8 per output ...
CM_CROSS = (0.51, 0.15)    # ... and a cross-coupled pfet_01v8 of half its width (ratio 1/2)
LOADS = ("dt", "cm")       # the loads built as cells
EXPERIMENT_LOADS = ("dt_vp",)  # gate = body = an extra port VP (reading (b)): benches only
TAILS = (1, 2, 4)
VP_CLAMP = 0.6             # dt_vp benches: VP stays within VDD - 0.6 .. VDD


@h.paramclass
class SclParams:
    tail = h.Param(dtype=int, desc="tail units in parallel: ISS = tail x the bias cell's IREF", default=1)
    load = h.Param(dtype=str, desc="dt (DTPMOS gate=body=drain), cm (current mirror), "
                                   "dt_vp (experiment: gate=body=port VP)", default="dt")


def start(p: SclParams, inputs, outputs, name="scl") -> h.Module:
    """A module with the signal ports, the contract's supplies (then VP for dt_vp), the output
    loads and the tail (node `s`); the cell adds its pair network between `s` and the outputs."""
    if p.load not in LOADS + EXPERIMENT_LOADS:
        raise AlkeepError(f"{name}: load must be one of {', '.join(LOADS + EXPERIMENT_LOADS)}, not {p.load!r}")
    if p.tail not in TAILS:
        raise AlkeepError(f"{name}: tail must be one of {TAILS}, not {p.tail}")
    m = h.Module(name=name)
    for pin in inputs:
        m.add(h.Input(), name=pin)
    for pin in outputs:
        m.add(h.Output(), name=pin)
    add_supplies(m)
    if p.load == "dt_vp":
        m.VP = h.Inout()
    m.s = h.Signal()
    add_tail(m, m.s, p.tail)
    for k in range(0, len(outputs), 2):
        add_loads(m, getattr(m, outputs[k]), getattr(m, outputs[k + 1]), p.load)
    return m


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
    outs = cell.outputs
    tb = ["module tb;"] + [f"  reg {p};" for p in cell.inputs] + [f"  wire {o};" for o in outs]
    tb.append(f"  {cell.name} dut ({', '.join(f'.{p}({p})' for p in cell.ports)});")
    tb.append("  initial begin")
    for s in states:
        for t, c in pairs:
            tb += [f"    {t} = {int(s[t])};", f"    {c} = {1 - int(s[t])};"]
        tb.append("    #1;")
        tb.append(f'    $display("SEQ {" ".join("%b" for _ in outs)}", {", ".join(outs)});')
    tb += ["  end", "endmodule"]
    with tempfile.TemporaryDirectory() as tmp:
        tmp = Path(tmp)
        (tmp / "cell.v").write_text(views.verilog(cell))
        (tmp / "tb.v").write_text("\n".join(tb) + "\n")
        comp = subprocess.run([pdk.tool("iverilog"), "-o", str(tmp / "sim"), str(tmp / "cell.v"),
                               str(tmp / "tb.v")], capture_output=True, text=True)
        if comp.returncode:
            raise AlkeepError(f"{cell.name}: Verilog model does not compile: {comp.stderr.strip()}")
        run = subprocess.run([pdk.tool("vvp"), "-n", str(tmp / "sim")], capture_output=True, text=True)
    rows = [l.split()[1:] for l in run.stdout.splitlines() if l.startswith("SEQ ")]
    if len(rows) != len(states):
        raise AlkeepError(f"{cell.name}: Verilog model run gave {len(rows)} of {len(states)} rows")
    return [{o: (int(v) if v in "01" else None) for o, v in zip(outs, row)} for row in rows]


@dataclass
class ChainPlan:
    """How a cell is chained: `active` input pair driven by the previous stage's first output
    pair; the other true inputs held at `side`; in `ref_state` the first output is `ref_out`."""
    active: str
    side: dict
    inverting: bool
    ref_state: dict
    ref_out: int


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

    @property
    def ports(self):
        return self.cell.inputs + self.cell.outputs + list(SUPPLIES) + (["VP"] if self.load == "dt_vp" else [])


def check_netlist(setup: Setup):
    from .bench import subckt_ports
    ports, line = subckt_ports(setup.netlist, setup.subckt)
    if [p.upper() for p in ports] != [p.upper() for p in setup.ports]:
        raise AlkeepError(f"{setup.netlist}:{line}: .subckt {setup.subckt} ports are {' '.join(ports)}; "
                          f"expected {' '.join(setup.ports)}")


def _instance(setup, inst, signals: dict, supplies: dict) -> str:
    nodes = [signals[p] for p in setup.cell.inputs + setup.cell.outputs]
    nodes += [supplies.get(s, {"VPWR": "n_vdd", "KAPWR": "n_vdd", "VPB": "n_vdd", "VGND": "0",
                               "VNB": "0", "VBN": "n_vbn"}[s]) for s in SUPPLIES]
    if setup.load == "dt_vp":
        nodes.append("n_vp")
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
    bias='mirror': iss into a diode-connected tail unit (the simple mirror of SCL-NOTES).
    """
    cell = setup.cell
    iss_cell = setup.tail * iss
    lines = [f"* alkeep SCL bench: {setup.subckt} {corner} ISS {iss_cell:g} A ({setup.load}, {bias} bias)\n",
             spice.model_lines(corner), spice.options_line(temp=temp),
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
    elif bias == "mirror":
        lines.append(f"IBREF 0 n_vbn {iss:g}\nXMREF n_vbn n_vbn 0 0 sky130_fd_pr__nfet_01v8 "
                     f"w={TAIL[0]:g} l={TAIL[1]:g}\n")
    else:
        raise AlkeepError(f"unknown bias '{bias}' (replica, mirror)")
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


def _tau_est(iss_cell):
    """Generous time constant for choosing time windows: 0.8 V x 20 fF / ISS (eq. 1)."""
    return 0.8 * 20e-15 / iss_cell


DC_FINE = 0.15  # fine DC sweep: logic level 0.5 +- this (input +- 0.3 x 2 x swing)
STAGES = 6      # chain X1..X6; X5 is measured (the chain has settled to its own swing), X6 its fan-out-of-1 load
C_FREQ = 1e9    # node C from the admittance at 1 GHz: >= 100x the output pole for ISS <= 1 uA


def chain_bench(setup: Setup, corner: str, iss: float, temp: float = 27.0, bias: str = "replica",
                stages: int = STAGES, workdir=None) -> dict:
    """One ngspice run (one model load, one ISS) on a chain of `stages` copies of the cell, each
    stage's `active` input pair driven by the previous stage's first output pair (fan-out of 1):

    - levels hi/lo (REP outputs), VSW = |V(Y3) - V(Y3_N)| of stage 3 in both static states;
    - DC gain: max |d(V(Y1) - V(Y1_N)) / d(V(A1) - V(A1_N))| of stage 1, input swept around the
      chain's own levels (document 1 Fig. 6(b)/9(b));
    - C: total capacitance of node Y3 = Im(1/Z)/(2 pi f) at C_FREQ, Z the node impedance seen by a
      1 A AC current source at the operating point, mean of both logic states; it holds stage 3's
      drains and loads, the tail-side parasitics seen through the pair, and stage 4's input;
    - delay: stage 3's differential 50% crossing after stage 2's, mean of both edges;
    - power: VDD x mean current into stage 3's VPWR, KAPWR and VPB over one full period;
    - PDP = power x delay, against ln2 VDD VSW C (eq. 6); delay ISS / (VSW C) against eq. (1).
    """
    check_netlist(setup)
    cell = setup.cell
    plan = chain_plan(cell)
    iss_cell = setup.tail * iss
    wd = Path(workdir) if workdir else BUILD / "scl" / f"{setup.subckt}_{corner}_{iss:g}"
    lines = _common(setup, corner, iss, plan, temp, bias)
    measured = stages - 1  # the last stage is the measured one's fan-out-of-1 load
    tau = _tau_est(iss_cell)
    half = 25 * tau
    ramp = 0.2 * tau
    lines.append(f"VLOG n_logic 0 dc 0 PWL(0 0 {half:.6g} 0 {half + ramp:.6g} 1 {2 * half:.6g} 1 "
                 f"{2 * half + ramp:.6g} 0)\n")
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
            supplies = {"VPWR": "n_m_vpwr", "KAPWR": "n_m_kapwr", "VPB": "n_m_vpb", "VGND": "n_m_vgnd"}
            lines.append("VMP n_vdd n_m_vpwr 0\nVMK n_vdd n_m_kapwr 0\nVMB n_vdd n_m_vpb 0\nVMG n_m_vgnd 0 0\n")
        lines.append(_instance(setup, f"x{k}", sig, supplies))
    y3, yn3 = _n(f"x{measured}", y), _n(f"x{measured}", yn)
    y1, yn1 = _n("x1", y), _n("x1", yn)
    y2, yn2 = _n(f"x{measured - 1}", y), _n(f"x{measured - 1}", yn)
    lines.append(f"IAC 0 {y3} dc 0 ac 1\n")

    ctl = [".control", "set wr_singlescale", "set wr_vecnames"]
    for state in (0, 1):
        ctl += ["reset", f"alter VLOG dc = {state}", "op",
                f"let hi{state} = v(n_hi)", f"let lo{state} = v(n_lo)",
                f"let vsw{state} = abs(v({y3}) - v({yn3}))",
                f"let ivg{state} = i(VMG)", f"let irep{state} = i(VREPG)", f"let vbn{state} = v(n_vbn)",
                f"print hi{state} lo{state} vsw{state} ivg{state} irep{state} vbn{state}"]
        if setup.load == "dt_vp":
            ctl += [f"let vp{state} = v(n_vp)", f"let ivp{state} = 0", f"print vp{state}"]
        ctl += [f"ac lin 1 {C_FREQ:g} {C_FREQ:g}",
                f"let cnode{state} = imag(1 / v({y3})) / (2 * pi * {C_FREQ:g})", f"print cnode{state}"]
    # DC sweeps: coarse over 1.5x the swing for the plot, fine around the centre for the gain
    # (ngspice's hs compatibility mode solves every dc point from scratch: ~8 ms a point)
    for tag, sweep in (("coarse", "-0.25 1.25 0.05"), ("fine", f"{0.5 - DC_FINE:g} {0.5 + DC_FINE:g} 0.005")):
        ctl += ["reset", f"dc VLOG {sweep}",
                "let vid = (v(n_hi) - v(n_lo)) * (2 * v(n_logic) - 1)",
                f"let vod1 = v({y1}) - v({yn1})", f"let vod3 = v({y3}) - v({yn3})",
                f"wrdata transfer_{tag}.txt vid vod1 vod3"]
    ctl += ["let g1 = abs(deriv(vod1) / deriv(vid))", "let gain = vecmax(g1)", "print gain"]
    t_end = 3 * half
    step = tau / 20
    ctl += ["reset", f"tran {step:.4g} {t_end:.6g} 0 {step:.4g}",
            f"let vod2 = v({y2}) - v({yn2})", f"let vod3 = v({y3}) - v({yn3})",
            f"meas tran tp_r trig vod2 val=0 td={half:.6g} cross=1 targ vod3 val=0 td={half:.6g} cross=1",
            f"meas tran tp_f trig vod2 val=0 td={2 * half:.6g} cross=1 targ vod3 val=0 td={2 * half:.6g} cross=1",
            f"meas tran q_p integ i(VMP) from={half:.6g} to={t_end:.6g}",
            f"meas tran q_k integ i(VMK) from={half:.6g} to={t_end:.6g}",
            f"meas tran q_b integ i(VMB) from={half:.6g} to={t_end:.6g}",
            f"meas tran vsw_tran find vod3 at={2 * half - ramp:.6g}",
            "wrdata tran.txt v(n_logic) vod2 vod3",
            ".endc", ".end", ""]
    values = spice.run_deck("".join(lines) + "\n".join(ctl), wd, "chain")
    need = ["hi0", "lo0", "vsw0", "vsw1", "cnode0", "cnode1", "gain", "tp_r", "tp_f", "q_p", "q_k", "q_b"]
    missing = [k for k in need if values.get(k) is None]
    if missing:
        raise AlkeepError(f"{wd}/chain.log: no value for {', '.join(missing)} "
                          f"(an edge did not propagate through the chain?)")
    period = 2 * half
    power = VDD * (values["q_p"] + values["q_k"] + values["q_b"]) / period
    tp = (values["tp_r"] + values["tp_f"]) / 2
    vsw = (values["vsw0"] + values["vsw1"]) / 2
    c = (values["cnode0"] + values["cnode1"]) / 2
    r = {"cell": setup.subckt, "corner": corner, "load": setup.load, "tail": setup.tail,
         "iss_unit": iss, "iss": iss_cell, "bias": bias,
         "hi": values["hi0"], "lo": values["lo0"], "vsw": vsw, "gain": values["gain"], "c": c,
         "tp_rise": values["tp_r"], "tp_fall": values["tp_f"], "tp": tp, "power": power,
         "pdp": power * tp, "i_tail": values.get("ivg0"), "i_rep": values.get("irep0"),
         "vbn": values.get("vbn0"), "runtime": values["_runtime"], "workdir": str(wd)}
    if setup.load == "dt_vp":
        r["vp"] = values.get("vp0")
    r["delay_ratio"] = tp * iss_cell / (vsw * c)
    r["pdp_ratio"] = r["pdp"] / (math.log(2) * VDD * vsw * c)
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
