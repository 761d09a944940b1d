"""The LFSR16 macro in ngspice, on the Magic-extracted tiled layout (alkeep tile lfsr16.yaml).

One transient, models loaded once: reset (seed), clock RUN1 states and compare each with the
reference model (alkeep.kitlfsr.lfsr_next: the kit baseline's polynomial and seed), with one early
save on the way (first_save: a state that differs from the saved one in both directions); save
(sclk pulse: the retention flops take the state; save pulse: their shadow latches on KAPWR);
sleep (clamps on, header off, IREF off: VBN falls, VPWR collapses); stay asleep until VPWR has
settled; wake (header on, IREF on), restore (rdff slaves from the shadows), one clock with
rsel high (the SCL flops take the restored state), then RUN2 more states, each compared.
The run also reports the sleep currents by rail over the second half of the sleep phase;
`asleep` (below) measures them on the macro held asleep until settled.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from . import BUILD, kitlfsr, spice
from .errors import AlkeepError

VDD = 1.8
SUBCKT = "lfsr_ext"
INPUTS = ["clk", "rst", "rsel", "sclk", "save", "restore", "sleep", "iso", "iref"]
ASLEEP_HIGH = ("sleep", "iso")    # inputs high while asleep (header off, outputs clamped)
SUPPLIES = ["VPWR", "VGND", "KAPWR", "VBN"]
OUT = BUILD / "macro"
SAMPLE_HI, SAMPLE_LO = 0.8, 0.2   # an output bit is 1 above 0.8 VDD, 0 below 0.2 VDD, else X
LATCH_HELD = 0.9                  # asleep: a retention latch's two nodes at least 0.9 VDD apart
VPWR_DOWN = 0.5                   # asleep: the switched rail below 0.5 VDD


def sample_bit(volts: float):
    """An output sample's logic value: 1, 0, or None (X)."""
    return 1 if volts > SAMPLE_HI * VDD else None if volts >= SAMPLE_LO * VDD else 0


def latch_held(p, q) -> bool:
    """A retention latch (its two nodes' volts) holds a full level."""
    return p is not None and q is not None and abs(p - q) >= LATCH_HELD * VDD


def asleep_failures(r: dict, max_kapwr: float | None = None) -> list[str]:
    """The gate on `asleep`'s result: every latch held, VPWR down (below VPWR_DOWN x VDD), KAPWR
    delivering current (0 < I, and at most max_kapwr if given), no more into VPWR through the
    headers than KAPWR delivers in all."""
    out = []
    if r["latches_lost"]:
        out.append(f"{len(r['latches_lost'])} of {r['latches']} retention latches not holding a level")
    vpwr = r["vpwr_asleep"]
    if vpwr is None or not vpwr < VPWR_DOWN * VDD:
        out.append(f"VPWR {vpwr} V asleep, not below {VPWR_DOWN * VDD:g} V")
    i = r["i_kapwr_total"]
    if not i > 0 or (max_kapwr is not None and not i <= max_kapwr):
        out.append(f"KAPWR delivers {i:.4g} A asleep, not within (0, {max_kapwr if max_kapwr else 'inf'}] A")
    if not 0 <= r["i_vpwr_via_headers"] <= i:
        out.append(f"{r['i_vpwr_via_headers']:.4g} A into VPWR through the headers, KAPWR delivers {i:.4g} A")
    return out


@dataclass
class Lfsr:
    """The reference model: shifts left, feedback = XOR of the tap bits into bit 0."""
    bits: int = 16
    taps: tuple = kitlfsr.TAPS
    seed: int = kitlfsr.SEED

    def next(self, q: int) -> int:
        fb = 0
        for t in self.taps:
            fb ^= (q >> t) & 1
        return ((q << 1) & ((1 << self.bits) - 1)) | fb

    @property
    def outputs(self):
        return [f"out{i}" for i in range(self.bits)]

    @property
    def ports(self):
        return INPUTS + self.outputs + SUPPLIES


LFSR16 = Lfsr()


def lfsr_of(design) -> Lfsr:
    """The model of a design YAML: `polynomial` (x^n + ... + 1: taps are the exponents below n,
    minus one, with n) and `seed`."""
    import re
    poly = design.meta.get("polynomial") or ""
    exps = sorted({int(e) for e in re.findall(r"x\^(\d+)", poly)}, reverse=True)
    if not exps or not re.fullmatch(r"\s*x\^\d+(\s*\+\s*x\^\d+)*\s*\+\s*1\s*", poly):
        raise AlkeepError(f"{design.path}: polynomial must read like 'x^4 + x^3 + 1', not {poly!r}")
    seed = design.meta.get("seed")
    if not isinstance(seed, int) or not 0 < seed < (1 << exps[0]):
        raise AlkeepError(f"{design.path}: seed must be a nonzero {exps[0]}-bit integer, not {seed!r}")
    return Lfsr(bits=exps[0], taps=tuple(e - 1 for e in exps), seed=seed)


def bench_netlist(extracted: Path, out: Path, lfsr: Lfsr = LFSR16) -> Path:
    """The flat extraction wrapped as `.subckt lfsr_ext PORTS`; every port net must exist."""
    body, nets = [], set()
    for raw in Path(extracted).read_text().splitlines():
        line = re.sub(r"\s+\*\*FLOATING\s*$", "", raw)
        words = line.split()
        if not words or line.startswith("*") or words[0].lower().startswith((".subckt", ".ends", ".end")):
            continue
        if words[0][0] in "XxCcRr":
            nets.update(words[1:5] if words[0][0] in "Xx" else words[1:3])
        body.append(line)
    missing = [p for p in lfsr.ports if p not in nets]
    if missing:
        raise AlkeepError(f"{extracted}: nets missing from the extraction: {', '.join(missing)}")
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(f"* {extracted}\n.subckt {SUBCKT} {' '.join(lfsr.ports)}\n" + "\n".join(body) + f"\n.ends {SUBCKT}\n")
    return out


def header_devices(netlist: Path) -> list[str]:
    """Devices between KAPWR and VPWR (the header fingers): their drain current is the
    switched rail's supply."""
    found = []
    for line in Path(netlist).read_text().splitlines():
        w = line.split()
        if w and w[0][0] in "Xx" and len(w) > 5 and {w[1], w[3]} == {"KAPWR", "VPWR"}:
            found.append((w[0], w[5]))
    if not found:
        raise AlkeepError(f"{netlist}: no device between KAPWR and VPWR (no header?)")
    return found


# Time-step control (issue 6). Between events the bench steps up to ~1 us (the SCL's nodes settle
# with ~1 us time constants). With ngspice's default truncation check (trtol 7, chgtol 1e-14 C) such
# steps were accepted while a latch in rdff flipped inside them: its nodes hold a few fC, below
# chgtol, and a step that long is solved practically as a DC problem, in which the latch has two
# roots. The flips came at quiet and edge times alike (a slave at 327.07 us after one 782 ns step
# with SAVE high; a master at the sclk fall, in a 6 ns step, with its clock still high) and moved
# with tmax, so the states read after wake were noise. trtol 1 and chgtol 1e-18 make the check see
# those charges; the states then no longer depend on tmax (same states at tmax 1 us and 100 ns).
# reltol stays at its default: 1e-4 made the operating point's gmin and source stepping fail.
STEP_CONTROL = "trtol=1 chgtol=1e-18"


@dataclass
class Timing:
    period: float = 20e-6       # clock period
    edge: float = 50e-9         # control edges
    sleep: float = 2e-3         # asleep
    settle: float = 100e-6      # after wake before restore


@dataclass
class Plan:
    """The control waveforms and the sample times, with the state expected at each."""
    pwl: dict = field(default_factory=dict)       # input -> [(t, v)]
    samples: list = field(default_factory=list)   # (t, expected state or None, label)
    t_end: float = 0.0
    t_sleep: tuple = (0.0, 0.0)                   # (asleep from, to): leakage window
    t_run: tuple = (0.0, 0.0)                     # clocking window: active current


def first_save(lfsr: Lfsr, run1: int, min_window: int = 6) -> int:
    """The clock count after reset at which the bench saves once before the real save: the
    earliest whose state A differs from the saved state B in both directions (a bit 0 in A and 1
    in B, and one 1 in A and 0 in B). The last save then writes both levels over shadows that
    hold the other one, so a broken save path of either level is seen after wake (a save whose
    shadows already held the right values tested nothing). At least `min_window` clocks follow it
    (the active current is measured over them)."""
    states = [lfsr.seed]
    for _ in range(run1):
        states.append(lfsr.next(states[-1]))
    b, mask = states[-1], (1 << lfsr.bits) - 1
    for k in range(run1 - min_window + 1):
        a = states[k]
        if (~a & b & mask) and (a & ~b & mask):
            return k
    raise AlkeepError(f"no state within {run1 - min_window} clocks of the seed {lfsr.seed:#x} differs from "
                      f"the saved {b:#x} in both directions: the bench could not exercise both save levels")


def plan(t: Timing, lfsr: Lfsr = LFSR16, run1: int = 12, run2: int = 10) -> Plan:
    p = Plan({k: [(0.0, 0.0)] for k in INPUTS if k != "iref"})
    now = 0.0

    def set_(name, v):
        p.pwl[name] += [(now, p.pwl[name][-1][1]), (now + t.edge, v * VDD)]

    def clock(n=1):
        nonlocal now
        for _ in range(n):
            set_("clk", 1); now += t.period / 2
            set_("clk", 0); now += t.period / 2

    def save():
        nonlocal now
        set_("sclk", 1); now += t.period / 2; set_("sclk", 0); now += t.period / 2      # capture
        set_("save", 1); now += t.period / 2; set_("save", 0); now += t.period / 2      # shadow

    early = first_save(lfsr, run1)
    set_("rst", 1); now += t.period
    clock(2)                                        # seed loaded
    state = lfsr.seed
    p.samples.append((now - t.period / 4, state, "reset"))
    set_("rst", 0); now += t.period / 4
    run_start = now
    for k in range(run1):
        if k == early:          # an earlier save, so that the last one writes both levels over it
            save()
            run_start = now
        clock()
        state = lfsr.next(state)
        p.samples.append((now - t.period / 4, state, f"run {k + 1}"))
    saved = state
    p.t_run = (run_start, now)
    save()
    set_("iso", 1); now += t.period / 2                                             # clamp
    set_("sleep", 1)
    t0 = now
    now += t.sleep
    p.samples.append((now - t.period, 0, "asleep (outputs clamped)"))
    p.t_sleep = (t0 + t.sleep / 2, now)
    set_("sleep", 0); now += t.settle                                               # wake
    set_("restore", 1); now += t.period / 2; set_("restore", 0); now += t.period / 2
    set_("rsel", 1); now += t.period / 4
    clock()                                                                          # SCL flops load
    set_("rsel", 0); now += t.period / 4
    set_("iso", 0); now += t.period / 2
    p.samples.append((now - t.period / 4, saved, "restored"))
    state = saved
    for k in range(run2):
        clock()
        state = lfsr.next(state)
        p.samples.append((now - t.period / 4, state, f"after wake {k + 1}"))
    p.t_end = now
    return p


def deck(netlist: Path, corner: str, iss: float, t: Timing, p: Plan, temp: float = 25.0,
         lfsr: Lfsr = LFSR16, extra_options: str = "") -> str:
    heads = header_devices(netlist)
    lines = [f"* lfsr16 macro: sleep/retain/wake, {corner} {temp:g} C, IREF {iss:g}",
             spice.model_lines(corner).strip(), spice.options_line(temp=temp).strip(), f".option klu method=gear {STEP_CONTROL} {extra_options}".strip(),
             f".include {Path(netlist).resolve()}",
             f"VKAPWR n_kapwr 0 {VDD:g}", "VVGND n_vgnd 0 0"]
    for name, pts in p.pwl.items():
        lines.append(f"V{name} {name} 0 PWL({' '.join(f'{a:.9g} {b:g}' for a, b in pts)})")
    # IREF: on, off while asleep (the bias cell then lets VBN fall)
    s0, s1 = p.t_sleep[0] - (p.t_sleep[1] - p.t_sleep[0]), p.t_sleep[1]
    lines.append(f"IIREF n_kapwr iref PWL(0 {iss:g} {s0:.9g} {iss:g} {s0 + t.edge:.9g} 0 "
                 f"{s1:.9g} 0 {s1 + t.edge:.9g} {iss:g})")
    ports = INPUTS + lfsr.outputs + ["n_vpwr", "n_vgnd", "n_kapwr", "n_vbn"]
    lines.append(f"XDUT {' '.join(ports)} {SUBCKT}")
    lines += [f"C{o} {o} 0 5f" for o in lfsr.outputs]
    ctl = [".control", f"save all " + " ".join(f"@m.xdut.{d.lower()}.m{m}[id]" for d, m in heads),
           f"tran {t.period / 200:.4g} {p.t_end:.9g} 0 {t.period / 20:.4g}"]
    for k, (ts, _, _) in enumerate(p.samples):
        ctl += [f"meas tran s{k}_o{i} find v(out{i}) at={ts:.9g}" for i in range(lfsr.bits)]
    a, b = p.t_sleep
    r0, r1 = p.t_run
    ctl += [f"meas tran i_active avg i(VKAPWR) from={r0:.9g} to={r1:.9g}",
            f"meas tran i_active_iref avg i(IIREF) from={r0:.9g} to={r1:.9g}",
            f"meas tran t_wake trig v(sleep) val={VDD / 2:g} fall=1 targ v(n_vpwr) val={0.95 * VDD:g} rise=1 td={b:.9g}",
            f"meas tran q_wake integ i(VKAPWR) from={b:.9g} to={b + t.settle:.9g}"]
    ctl += [f"meas tran vpwr_sleep find v(n_vpwr) at={b:.9g}",
            f"meas tran vbn_sleep find v(n_vbn) at={b:.9g}",
            f"meas tran i_kapwr avg i(VKAPWR) from={a:.9g} to={b:.9g}",
            f"meas tran i_iref avg i(IIREF) from={a:.9g} to={b:.9g}"]
    ctl += [f"meas tran i_hdr{k} avg @m.xdut.{d.lower()}.m{m}[id] from={a:.9g} to={b:.9g}"
            for k, (d, m) in enumerate(heads)]
    ctl += [".endc", ".end", ""]
    return "\n".join(lines + ctl)


def run(netlist: Path, corner: str = "tt", iss: float = 1e-8, temp: float = 25.0, t: Timing | None = None,
        workdir: Path | None = None, lfsr: Lfsr = LFSR16, timeout: float = 4 * 3600) -> dict:
    """The transient; returns states got/expected per sample, failures, sleep currents.
    lfsr16's transient runs for over an hour (the step control below), hence the long timeout."""
    t = t or Timing()
    p = plan(t, lfsr)
    wd = Path(workdir or OUT / f"tran_{corner}_{temp:g}C_{iss:g}")
    try:
        values = spice.run_deck(deck(netlist, corner, iss, t, p, temp, lfsr), wd, "macro", timeout=timeout)
        shunt = None
    except AlkeepError as exc:
        if "source stepping failed" not in str(exc):
            raise
        # No operating point: a node with no DC path (a planted cut leaves a diffusion island
        # floating). Every node gets RSHUNT to ground (1.8 fA at most per node) and the run is
        # repeated; the result says so.
        values = spice.run_deck(deck(netlist, corner, iss, t, p, temp, lfsr, f"rshunt={RSHUNT:g}"), wd,
                                "macro_rshunt", timeout=timeout)
        shunt = RSHUNT
    failures, rows = [], []
    for k, (ts, want, label) in enumerate(p.samples):
        bits = [values.get(f"s{k}_o{i}") for i in range(lfsr.bits)]
        if None in bits:
            raise AlkeepError(f"{wd}/macro.log: no output sample at {label}")
        got, undefined = 0, []
        for i, v in enumerate(bits):
            bit = sample_bit(v)
            if bit is None:
                undefined.append(i)
            else:
                got |= bit << i
        rows.append({"t": ts, "label": label, "want": want, "got": got, "x": undefined})
        if undefined or got != want:
            failures.append(f"{label} (t {ts * 1e6:.1f} us): out = {got:04x}"
                            f"{' X on bits ' + str(undefined) if undefined else ''}, expected {want:04x}")
    heads = [values.get(f"i_hdr{k}") for k in range(len(header_devices(netlist)))]
    i_kapwr = -(values.get("i_kapwr") or 0.0)
    i_vpwr = sum(abs(h) for h in heads if h is not None)
    wake = values.get("t_wake")
    return {"passed": not failures, "failures": failures, "rows": rows, "corner": corner, "temp": temp,
            "period": t.period, "i_active": -(values.get("i_active") or 0.0),
            "i_active_iref": values.get("i_active_iref"),
            "t_wake": wake,
            "e_wake": -(values.get("q_wake") or 0.0) * VDD,
            "iss": iss, "vpwr_asleep": values.get("vpwr_sleep"), "vbn_asleep": values.get("vbn_sleep"),
            "i_kapwr_total": i_kapwr, "i_vpwr_via_headers": i_vpwr,
            "i_always_on": i_kapwr - i_vpwr, "i_iref": values.get("i_iref"),
            "runtime": values["_runtime"], "workdir": str(wd), "rshunt": shunt}


RSHUNT = 1e15    # ohm, only where the operating point fails (run)

# ---------------------------------------------------------------- settled asleep currents

def shadow_pairs(netlist: Path) -> list[tuple[str, str]]:
    """The retention latches' node pairs: cross-coupled pfet_01v8_hvt with their source on KAPWR."""
    pulls = set()
    for line in Path(netlist).read_text().splitlines():
        w = line.split()
        if w and w[0][0] in "Xx" and "sky130_fd_pr__pfet_01v8_hvt" in w and "KAPWR" in (w[1], w[3]):
            pulls.add((w[3] if w[1] == "KAPWR" else w[1], w[2]))    # (drain, gate)
    return sorted({tuple(sorted((d, g))) for d, g in pulls if (g, d) in pulls and d != g})


@dataclass
class AsleepTiming:
    settle: float = 2e-3        # transient length; currents averaged over its second half


def asleep(netlist: Path, corner: str = "tt", temp: float = 25.0, lfsr: Lfsr = LFSR16,
           t: AsleepTiming | None = None, workdir: Path | None = None, timeout: float = 3600) -> dict:
    """Sleep currents by rail, the macro held asleep until it has settled.

    Inputs at their asleep levels (sleep and iso high, every other input low, IREF off, so VBN is not
    driven), one transient from an initial state (uic) with each retention latch's nodes set
    apart (1.8 V / 0 V); the currents are averaged over the second half. A DC operating point
    is not used: it lands on the latches' metastable point (both nodes ~0.8 V, uA each).
    The start from uic (every other node at 0 V) may flip a latch: any full level is a held
    state; `latches_lost` lists the latches left unresolved (nodes less than 0.9 VDD apart).
    Returned: KAPWR total, its part through the headers into VPWR, the always-on rest, VPWR
    and VBN at the two ends of the window (VPWR's drift tells how settled it is)."""
    t = t or AsleepTiming()
    heads, pairs = header_devices(netlist), shadow_pairs(netlist)
    if not pairs:
        raise AlkeepError(f"{netlist}: no retention latch (cross-coupled pfet_01v8_hvt on KAPWR) found")
    a, b = t.settle / 2, t.settle
    lines = [f"* asleep currents, {corner} {temp:g} C", spice.model_lines(corner).strip(),
             spice.options_line(temp=temp).strip(), spice.LEAKAGE_OPTIONS.strip(), ".option klu method=gear",
             f".include {Path(netlist).resolve()}", f"VKAPWR n_kapwr 0 {VDD:g}", "VVGND n_vgnd 0 0",
             "RIREF iref 0 1e12"]
    lines += [f"V{n} {n} 0 {VDD if n in ASLEEP_HIGH else 0:g}" for n in INPUTS if n != "iref"]
    lines += [f".ic v(xdut.{p})={VDD:g} v(xdut.{q})=0" for p, q in pairs]
    lines.append(f"XDUT {' '.join(INPUTS + lfsr.outputs + ['n_vpwr', 'n_vgnd', 'n_kapwr', 'n_vbn'])} {SUBCKT}")
    ctl = [".control", "save all " + " ".join(f"@m.xdut.{d.lower()}.m{m}[id]" for d, m in heads),
           f"tran {b / 2000:.4g} {b:.6g} uic",
           f"meas tran i_kapwr avg i(VKAPWR) from={a:.6g} to={b:.6g}",
           f"meas tran vpwr_a find v(n_vpwr) at={a:.6g}", f"meas tran vpwr_b find v(n_vpwr) at={b:.6g}",
           f"meas tran vbn_b find v(n_vbn) at={b:.6g}"]
    ctl += [f"meas tran i_hdr{k} avg @m.xdut.{d.lower()}.m{m}[id] from={a:.6g} to={b:.6g}"
            for k, (d, m) in enumerate(heads)]
    for k, (p, q) in enumerate(pairs):
        ctl += [f"meas tran sh{k}p find v(xdut.{p}) at={b:.6g}", f"meas tran sh{k}q find v(xdut.{q}) at={b:.6g}"]
    ctl += [".endc", ".end", ""]
    wd = Path(workdir or OUT / f"asleep_{corner}_{temp:g}C")
    values = spice.run_deck("\n".join(lines + ctl), wd, "asleep", timeout=timeout)
    kapwr = values.get("i_kapwr")
    if kapwr is None:
        raise AlkeepError(f"{wd}/asleep.log: no KAPWR current measured")
    held = [(values.get(f"sh{k}p"), values.get(f"sh{k}q")) for k in range(len(pairs))]
    lost = [k for k, (p, q) in enumerate(held) if not latch_held(p, q)]
    i_kapwr = -kapwr
    i_vpwr = sum(abs(values.get(f"i_hdr{k}") or 0.0) for k in range(len(heads)))
    return {"corner": corner, "temp": temp, "i_kapwr_total": i_kapwr, "i_vpwr_via_headers": i_vpwr,
            "i_always_on": i_kapwr - i_vpwr, "vpwr_asleep": values.get("vpwr_b"),
            "vpwr_drift": (values.get("vpwr_b") or 0.0) - (values.get("vpwr_a") or 0.0),
            "vbn_asleep": values.get("vbn_b"), "latches": len(pairs), "latches_lost": lost,
            "runtime": values["_runtime"], "workdir": str(wd)}
