"""Sign-off bench of a retention flip-flop (kind `retention`): one transient on the extracted
netlist. Ports: D CLK SAVE RESTORE Q, then the supplies.

The sequence clocks in D values (Q checked against the model after each rising edge), then for
each saved value v in (1, 0): clock in !v, SAVE, clock in v, SAVE (the shadow held !v, so this
save must flip it), clock in !v (the slave holds the wrong value, whatever survives), collapse
VPWR to 0 V through a resistor (KAPWR stays at VDD, D/CLK at 0 as a dead domain leaves them;
the row n-well VPB stays at VDD in a KAPWR well, or collapses with VPWR in a switched row: the
cell's cell.yaml `well`), sleep, raise VPWR, RESTORE with CLK low: Q must be v.
Then clock on. Q is checked after every clock, after every SAVE (unchanged) and after every RESTORE.
The expected Q at each check is the cell's Verilog model (cell.yaml `model`, as views/alkeep.v
has it) run in Icarus with USE_POWER_PINS on the same stimulus (the inputs' and VPWR's 50 %
points as events): the extracted netlist must match the model at every check, and the model must
give the value the cell's definition states there (the sequence's own expectation; an x counts
as wrong). Each run writes checks.json in its workdir (time, label, stated, model, volts), so a
model can be compared again with the same extracted run (compare_saved).
Figures: worst clock-to-Q (rise, fall), the checks matched, and the current from KAPWR (plus VPB
when the cell sits in a KAPWR well) while asleep for each saved value.

The asleep current is a DC operating point, not a transient average: after the collapse the dead
domain's floating nodes drift for milliseconds and a transient window reads their charging
current (hundreds of pA), not the steady leakage. Two more instances sit at VPWR = 0 V with all
inputs low, each with its own KAPWR (and VPB) sources, their shadow nodes (the drains of the two
pfet_01v8_hvt, found in the netlist) nodeset one way and the other; the transient tells which
shadow node is high for a saved 1.
"""
from __future__ import annotations

import json
from dataclasses import dataclass, field
from pathlib import Path

from . import model, spice
from .bench import _level, _node, check_ports, exceeds
from .errors import AlkeepError

SIGNALS = ("D", "CLK", "SAVE", "RESTORE", "Q")
VDD = 1.8
PERIOD = 10e-9          # clock period while awake
SLEW = 50e-12           # input 0-100 % ramps
LOAD = 5e-15            # capacitance on Q
R_VPWR = 100.0          # ohm between the VPWR source and the cell's VPWR
RAMP = 20e-9            # VPWR source fall and rise
SLEEP = 600e-9          # time at 0 V; the KAPWR current is averaged over its second half
PULSE = 4e-9            # SAVE / RESTORE pulse width
MAX_STEP = 10e-12
VPWR_ASLEEP_MAX = 0.01  # V: VPWR's mean over the second half of a sleep must be within this of 0 V


def vpwr_collapsed(volts) -> bool:
    """The bench's asleep gate on the switched rail: |VPWR| at most VPWR_ASLEEP_MAX."""
    return volts is not None and abs(volts) <= VPWR_ASLEEP_MAX


def clk_to_q_ok(seconds) -> bool:
    """Q's edge must follow the clock edge within half a period (positive, under PERIOD / 2)."""
    return seconds is not None and 0 < seconds < PERIOD / 2


@dataclass
class RetentionResult:
    passed: bool
    failures: list = field(default_factory=list)
    clk_to_q: dict = field(default_factory=dict)       # "rise"/"fall" -> worst seconds
    sleep_ikapwr: dict = field(default_factory=dict)   # saved value -> amperes (KAPWR, + VPB in a KAPWR well)
    checks: list = field(default_factory=list)         # (time, what, expected, volts)
    model_q: list = field(default_factory=list)        # the Verilog model's Q at each check (None: x/z)
    workdir: Path | None = None


class _Wave:
    """Piecewise-linear input levels (0/1) built event by event."""

    def __init__(self, value=0):
        self.pts, self.value, self.events = [(0.0, value * VDD)], value, []

    def set(self, t, value, slew=SLEW):
        if value != self.value:
            self.pts += [(t, self.value * VDD), (t + slew, value * VDD)]
            self.events.append((t + slew / 2, value))     # the 50 % point: the model's event
            self.value = value

    def pwl(self):
        return " ".join(f"{t:.6g} {v:g}" for t, v in self.pts)


def sequence():
    """Build the stimulus. Returns waves, VPWR source points, checks [(t, label, expected)],
    clock edges [(t, expected Q after the edge, Q before)], sleep windows [(t0, t1, saved)]."""
    w = {p: _Wave() for p in ("D", "CLK", "SAVE", "RESTORE")}
    vpwr = [(0.0, VDD)]
    checks, edges, sleeps = [], [], []
    t, q = 2e-9, None

    def clock(d):
        """D set at t, rising edge at t + PERIOD/2, falling at t + PERIOD; Q checked before the next."""
        nonlocal t, q
        w["D"].set(t, d)
        rise = t + PERIOD / 2
        w["CLK"].set(rise, 1)
        w["CLK"].set(t + PERIOD, 0)
        edges.append((rise, d, q))
        q = d
        checks.append((t + PERIOD - 0.2e-9, f"Q after clocking D={d}", d))
        t += PERIOD

    for d in (1, 0, 1, 1, 0, 0, 1):
        clock(d)
    def save():
        nonlocal t
        w["SAVE"].set(t, 1)
        w["SAVE"].set(t + PULSE, 0)
        t += PULSE + 2e-9
        checks.append((t - 0.2e-9, f"Q unchanged by SAVE (holding {q})", q))

    for v in (1, 0):
        clock(1 - v)                      # the shadow first holds !v, so saving v must flip it
        save()
        clock(v)
        save()
        clock(1 - v)                      # the slave now holds the wrong value
        w["D"].set(t, 0)                  # a dead domain: D and CLK low
        vpwr += [(t, VDD), (t + RAMP, 0.0)]
        t0 = t + RAMP
        t = t0 + SLEEP
        sleeps.append((t0 + SLEEP / 2, t, v))
        vpwr += [(t, 0.0), (t + RAMP, VDD)]
        t += RAMP + 5e-9
        w["RESTORE"].set(t, 1)
        w["RESTORE"].set(t + PULSE, 0)
        t += PULSE + 3e-9
        checks.append((t - 0.2e-9, f"Q after wake and RESTORE (saved {v})", v))
        q = v
        for d in (1 - v, v):
            clock(d)
    return w, vpwr, checks, edges, sleeps, t + 1e-9


def model_events(waves, vpwr, well: str) -> list:
    """The stimulus as the model's events [(seconds, port, 0/1)]: each input's 50 % points, and
    VPWR's (the source's PWL; VPB with it in a VPWR well, KAPWR and the other supplies steady)."""
    events = [(t, pin, v) for pin, wave in waves.items() for t, v in wave.events]
    for (t0, v0), (t1, v1) in zip(vpwr, vpwr[1:]):
        if (v0 > VDD / 2) != (v1 > VDD / 2):
            level = int(v1 > VDD / 2)
            events += [((t0 + t1) / 2, p, level) for p in (("VPWR", "VPB") if well == "vpwr" else ("VPWR",))]
    return sorted(events)


def model_q(cell, stimulus: tuple, well: str, verilog: str | None = None) -> list:
    """Q of the cell's Verilog model (or `verilog`, a model text under test) at each check of
    `stimulus` (sequence()'s result), in Icarus with USE_POWER_PINS; None where x or z."""
    waves, vpwr, checks = stimulus[0], stimulus[1], stimulus[2]
    rows = model.run_timed(cell, model_events(waves, vpwr, well), [t for t, _, _ in checks],
                           power=True, verilog=verilog)
    return [row["Q"] for row in rows]


def compare_model(checks: list, model_values: list) -> list:
    """Failures where the extracted Q (checks: [(t, label, stated, volts)]) differs from the
    model's Q, or the model gives x or another value than the cell's definition states."""
    failures = []
    for (t, label, stated, volts), m in zip(checks, model_values, strict=True):
        got = _level(volts, VDD)
        shown = "x" if m is None else m
        if m != stated:
            failures.append(f"{label} at {t * 1e9:.1f} ns: the Verilog model gives Q = {shown}, "
                            f"the cell's definition {stated}")
        if m is None or got != m:
            failures.append(f"{label} at {t * 1e9:.1f} ns: Q = {volts:.3f} V, the Verilog model gives {shown}")
    return failures


def compare_saved(workdir, cell, verilog: str | None = None) -> list:
    """compare_model again on a run's checks.json (the extracted Q at each check), with the
    cell's model or `verilog`: the stimulus is the same, so ngspice need not run again."""
    saved = json.loads((Path(workdir) / "checks.json").read_text())
    stimulus = sequence()
    if [round(t, 15) for t, _, _ in stimulus[2]] != [round(c["t"], 15) for c in saved["checks"]]:
        raise AlkeepError(f"{workdir}/checks.json: written for another stimulus")
    values = model_q(cell, stimulus, saved["well"], verilog)
    return compare_model([(c["t"], c["label"], c["stated"], c["volts"]) for c in saved["checks"]], values)


def simulate(cell, pex: Path, corner: str, figures: dict) -> str:
    """check.py's entry: run the bench at `corner`, put the figures in, return "pass" or why not."""
    res = bench(pex, cell.name, corner, workdir=cell.build / f"bench_{corner}", cell=cell)
    for edge, sec in res.clk_to_q.items():
        figures[f"{corner}_clk_to_q_{edge}_ps"] = round(sec * 1e12, 1) if sec else None
    matched = sum(m is not None and _level(v, VDD) == m for (_, _, _, v), m in zip(res.checks, res.model_q))
    figures[f"{corner}_Q_checks_matching_model"] = f"{matched}/{len(res.checks)}"
    for v, amps in res.sleep_ikapwr.items():
        figures[f"{corner}_sleep_IKAPWR_saved{v}_pA"] = round(amps * 1e12, 2)
    failures = list(res.failures) + sleep_current_failures(res.sleep_ikapwr, cell.spec.get("ikapwr_sleep_max_amp"))
    return "pass" if not failures else "; ".join(failures[:6])


def sleep_current_failures(sleep_ikapwr: dict, limit: float | None) -> list[str]:
    """The asleep gate: KAPWR's current (either sign), per saved value, at most cell.yaml's
    ikapwr_sleep_max_amp."""
    return [f"asleep KAPWR current {amps * 1e12:.1f} pA (saved {v}) above {limit * 1e12:g} pA"
            for v, amps in sleep_ikapwr.items() if exceeds(abs(amps), limit)]


def shadow_nodes(netlist_path, subckt: str) -> list:
    """The shadow latch's two nodes: the non-KAPWR terminal of each pfet_01v8_hvt in `subckt`."""
    lines, cards, inside = Path(netlist_path).read_text().splitlines(), [], False
    for line in lines:
        words = line.split()
        if not words:
            continue
        key = words[0].lower()
        if key == ".subckt":
            inside = len(words) > 1 and words[1].lower() == subckt.lower()
        elif key == ".ends":
            inside = False
        elif inside and key.startswith("+") and cards:
            cards[-1] += [w for w in " ".join(words)[1:].split()]
        elif inside:
            cards.append(words)
    nodes = []
    for card in cards:
        if card[0][:1].lower() == "x" and "sky130_fd_pr__pfet_01v8_hvt" in card:
            d, _, s = card[1:4]
            nodes += [n for n in (d, s) if n.upper() != "KAPWR" and n not in nodes]
    if len(nodes) != 2:
        raise AlkeepError(f"{netlist_path}: expected the shadow latch's two pfet_01v8_hvt drains, found {nodes}")
    return nodes


def cell_well(subckt: str) -> str:
    """The row n-well (VPB) a cell named `subckt` sits in (cell.yaml `well`); kapwr if unknown."""
    from . import cells
    from .errors import AlkeepError as _E
    try:
        return cells.find(subckt).well
    except _E:
        return "kapwr"


def bench(netlist_path, subckt: str, corner: str, workdir, temp: float = 27.0,
          well: str | None = None, cell=None) -> RetentionResult:
    """well: the net of the row n-well (VPB) the cell sits in (default: its cell.yaml `well`).
    kapwr: VPB held at VDD throughout and counted with KAPWR asleep; vpwr (a switched row, the
    shadow's pfets in a KAPWR island of their own): VPB follows the cell's VPWR, collapses with it,
    and the asleep figure is KAPWR's current alone. cell: the registry cell whose Verilog model
    gives the expected Q (default: the cell named `subckt`)."""
    from . import cells
    check_ports(netlist_path, subckt, list(SIGNALS))
    well = well or cell_well(subckt)
    if well not in ("kapwr", "vpwr"):
        raise AlkeepError(f"well must be kapwr or vpwr, not {well!r}")
    cell = cell or cells.find(subckt)
    stimulus = sequence()
    waves, vpwr, checks, edges, sleeps, t_end = stimulus
    expected_q = model_q(cell, stimulus, well)      # before ngspice: a model that does not compile stops here
    deck = [f"* alkeep retention bench: {subckt} ({corner}, {temp:g} C)\n", spice.model_lines(corner),
            spice.options_line(temp=temp), f".include {Path(netlist_path).resolve()}\n"]
    src = " ".join(f"{t:.6g} {v:g}" for t, v in vpwr)
    deck += [f"VSRC n_src 0 PWL({src})\n", f"RVPWR n_src n_vpwr {R_VPWR:g}\n",
             f"VKAPWR n_kapwr 0 dc {VDD:g}\n",
             f"VVPB n_vpb 0 dc {VDD:g}\n" if well == "kapwr" else "RVPB n_vpwr n_vpb 1e-3\n",
             "VVGND n_vgnd 0 dc 0\n", "VVNB n_vnb 0 dc 0\n", "VVBN n_vbn 0 dc 0\n"]
    for pin, wave in waves.items():
        deck.append(f"VIN_{pin} {_node(pin)} 0 PWL({wave.pwl()})\n")
    deck.append(f"CL_Q {_node('Q')} 0 {LOAD:g}\n")
    nodes = [_node(s) for s in SIGNALS] + [_node(p) for p in ("VPWR", "VGND", "KAPWR", "VBN", "VPB", "VNB")]
    deck.append(f"XDUT {' '.join(nodes)} {subckt}\n")
    shadow = shadow_nodes(netlist_path, subckt)
    for k in range(2):       # asleep instances: shadow node k high
        deck += [f"VK{k} n_k{k} 0 dc {VDD:g}\n", f"VB{k} n_b{k} 0 dc {VDD if well == 'kapwr' else 0:g}\n",
                 f"XSL{k} 0 0 0 0 n_q{k} 0 0 n_k{k} 0 n_b{k} 0 {subckt}\n",
                 f".nodeset v(xsl{k}.{shadow[k]})={VDD:g} v(xsl{k}.{shadow[1 - k]})=0\n"]
    ctl = [".control", "option abstol=1e-15", "op"]      # spice.LEAKAGE_OPTIONS, for the op only
    for k in range(2):
        ctl += [f"let dc_i_{k} = -i(VK{k})" + (f" - i(VB{k})" if well == "kapwr" else ""), f"print dc_i_{k}",
                f"let dc_hi_{k} = v(xsl{k}.{shadow[k]}) - v(xsl{k}.{shadow[1 - k]})", f"print dc_hi_{k}"]
    ctl += ["option abstol=1e-12", f"tran {MAX_STEP:.4g} {t_end:.6g} 0 {MAX_STEP:.4g}"]
    for k, (t, _, _) in enumerate(checks):
        ctl.append(f"meas tran chk_{k} find v(n_q) at={t:.6g}")
    for k, (t, d, q) in enumerate(edges):
        if q is not None and d != q:
            edge = "rise" if d else "fall"
            ctl.append(f"meas tran cq_{k} trig v(n_clk) val={VDD / 2:g} rise=1 td={t - 1e-10:.6g} "
                       f"targ v(n_q) val={VDD / 2:g} {edge}=1 td={t - 1e-10:.6g}")
    for k, (t0, t1, _) in enumerate(sleeps):
        ctl.append(f"meas tran sl_vpwr_{k} avg v(n_vpwr) from={t0:.6g} to={t1:.6g}")
        ctl.append(f"meas tran sl_sh_{k} avg v(xdut.{shadow[0]}) from={t0:.6g} to={t1:.6g}")
    ctl += [".endc", ".end", ""]
    values = spice.run_deck("".join(deck) + "\n".join(ctl), workdir, "retention")

    res = RetentionResult(True, workdir=Path(workdir), model_q=expected_q)
    for k, (t, label, want) in enumerate(checks):
        v = values.get(f"chk_{k}")
        if v is None:
            raise AlkeepError(f"{workdir}: no sample of Q at {t:.4g} s")
        res.checks.append((t, label, want, v))
    res.failures += compare_model(res.checks, expected_q)
    (Path(workdir) / "checks.json").write_text(json.dumps({
        "subckt": subckt, "corner": corner, "temp": temp, "well": well,
        "checks": [{"t": t, "label": label, "stated": want, "model": m, "volts": v}
                   for (t, label, want, v), m in zip(res.checks, expected_q)]}, indent=1) + "\n")
    worst = {"rise": None, "fall": None}
    for k, (t, d, q) in enumerate(edges):
        if q is None or d == q:
            continue
        edge = "rise" if d else "fall"
        sec = values.get(f"cq_{k}")
        if not clk_to_q_ok(sec):
            res.failures.append(f"no Q {edge} within half a period of the clock edge at {t * 1e9:.1f} ns")
            continue
        worst[edge] = max(worst[edge] or 0.0, sec)
    res.clk_to_q = worst
    for k, (_, _, saved) in enumerate(sleeps):
        vp = values.get(f"sl_vpwr_{k}")
        if not vpwr_collapsed(vp):
            res.failures.append(f"VPWR did not collapse while asleep (saved {saved}): {vp} V")
        sh = values.get(f"sl_sh_{k}")
        if sh is None or _level(sh, VDD) is None:
            res.failures.append(f"shadow node {shadow[0]} at {sh} V while asleep (saved {saved}): not a logic level")
            continue
        hi = 0 if _level(sh, VDD) else 1          # the asleep instance whose state matches
        amps, split = values.get(f"dc_i_{hi}"), values.get(f"dc_hi_{hi}")
        if amps is None or split is None or split < 0.8 * VDD:
            raise AlkeepError(f"{workdir}: asleep operating point did not hold the nodeset state ({split})")
        res.sleep_ikapwr[saved] = amps            # delivered by KAPWR and the KAPWR-tied well
    res.passed = not res.failures
    return res
