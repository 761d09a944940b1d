"""Sequential timing of flops and latches for the Liberty views (alkeep.liberty): clock-to-Q
tables and setup/hold constraints, simulated in ngspice on the cells' extracted netlists.

Used for the CMOS retention flop (rdff, rail-to-rail levels) and the SCL latch and flop
(differential pairs, the library's SCL levels). An `Env` says how an instance is wired and
what the levels and time scales are; the measurements are the same for both.

Clock-to-Q (one transient per (clock transition, load) point, every cell an instance):
CLK rises with D low (sets Q low), falls; D rises while CLK is low; CLK rises -> Q rises
(window 1); CLK falls; D falls; CLK rises -> Q falls (window 2). Delay from CLK's threshold to
Q's, transition of Q, energy drawn from the cell's supply in the window, charge into D and CLK.
For a latch (transparent at CLK = 1) the same waveform measures the enable-opening arc.

Setup and hold: a search per (clock transition, data transition) point and data edge, on one
output load. Offsets are between the 50 % (threshold) crossings of D and of the capturing clock
edge (CLK rise for a flop, CLK fall, the closing edge, for a latch).
  flop setup: Q holds !v; D -> v at Tc - offset. Pass: Q's clock-to-Q delay toward v is at
    most 1.1 x the relaxed one (same point, offset at the search's upper bound), and Q ends on
    v's side of the threshold.
  flop hold: Q holds !c, D = c well before Tc, D -> !c at Tc + offset; hold rise_constraint is
    for D rising (c = 0). Pass as for setup, toward c.
  latch setup: Q = !v (transparent), D -> v at Tc - offset. Pass: D-to-Q delay at most 1.1 x
    the relaxed one and Q ends on v's side.
  latch hold: Q = c (transparent), D -> !c at Tc + offset. Pass: Q moves less than 10 % of the
    swing toward !c after the closing edge, and ends on c's side.
The search is a bracketing root search on g(offset) = measure - limit (the delay against
1.1 x relaxed; the latch-hold excursion against 10 % of the swing), failing offsets with no
measure counting as far above the limit: round 1 simulates -B and +B (B from the transitions
and the time scale; -B must fail and +B pass, else an error), each further round one offset,
by regula falsi (Illinois) when both ends have a measure, else the middle; it stops when the
bracket is 2B / 256 wide or the passing end is within 1 % of the limit. The table value is
the passing end. One instance per transient: ngspice's cost per instance grows with the number
of instances switching at different times (36 in one transient: 20x the time of one), so each
session holds one instance of one cell and runs its searches one transient after the other.
"""
from __future__ import annotations

import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import spice
from .errors import AlkeepError

SLOWDOWN = 0.10      # pass criterion: delay at most (1 + SLOWDOWN) x relaxed
HOLD_GLITCH = 0.10   # latch hold: Q moves less than this fraction of the swing
MAX_ROUNDS = 14
RESOLUTION = 256     # the bracket is narrowed to 2B / RESOLUTION
NEAR = 0.01         # or until the passing end is within 1 % of the limit


def pass_limit(latch_hold: bool, ref: float | None, swing: float) -> float:
    """The setup/hold pass limit: a latch's hold excursion at most HOLD_GLITCH x the swing; any
    other search's delay at most (1 + SLOWDOWN) x the relaxed one (ref)."""
    return HOLD_GLITCH * swing if latch_hold else (1 + SLOWDOWN) * ref


def margin(end_ok: bool, measure: float | None, limit: float) -> float | None:
    """A setup/hold trial's measure against its limit: <= 0 passes; None fails (Q ended on the
    wrong side, or nothing measured)."""
    return (measure - limit) if (end_ok and measure is not None) else None


def trial_passes(end_ok: bool, measure: float | None, limit: float) -> bool:
    g = margin(end_ok, measure, limit)
    return g is not None and g <= 0


@dataclass
class Seq:
    """A sequential subject: name, kind (flop|latch), netlist, its pins."""
    name: str
    kind: str            # "flop" (captures on CLK rise) or "latch" (transparent at CLK = 1)
    netlist: Path
    ports: list          # .subckt ports in order
    d: str = "D"
    clk: str = "CLK"
    q: str = "Q"
    held: dict = field(default_factory=dict)   # other inputs at a fixed level: {pin: 0|1}
    complements: dict = field(default_factory=dict)   # SCL: true input -> complement input
    q_n: str = ""        # SCL: the complement output (loaded like Q)


@dataclass
class Env:
    """Levels, time scale and wiring of one library's benches."""
    title: str
    header: str          # models, options, includes
    lo: float
    hi: float
    supplies: dict       # supply port -> node (the cell's own supply port is given per instance)
    supply_port: str     # the port whose current is the cell's internal energy
    sources: str         # deck lines for the shared supply nodes
    settle: object       # load_pf -> ns an output needs to settle after an edge
    scale: object        # load_pf -> ns, a cell's time constant (the search bound and steps)
    step: object         # (ramp_ns, load_pf) -> (tstep, tmax) in ns
    slew_low: float = 0.2
    slew_high: float = 0.8
    vsupply: float = 1.8
    c2q_half: float = 2.0   # clock-to-Q half period in (ramp + settle) units: CMOS settle (0.5 ns) is
                            # one gate's, a flop needs two; SCL settle (15 tau) covers both

    @property
    def mid(self):
        return (self.lo + self.hi) / 2

    @property
    def swing(self):
        return self.hi - self.lo

    def level(self, f):
        return self.lo + f * self.swing


def ramp(slew_ns: float, env: Env) -> float:
    return slew_ns / (env.slew_high - env.slew_low)


def _pwl(points, env: Env, unit="n") -> str:
    return " ".join(f"{t:.9g}{unit} {env.level(v):.9g}" for t, v in points)


def _edge(t50: float, r: float, v_from: int, v_to: int):
    """PWL points of a ramp whose threshold (middle) crossing is at t50."""
    return [(t50 - r / 2, v_from), (t50 + r / 2, v_to)]


def instance(s: Seq, i, env: Env, waves: dict, load_pf: float, tag="p") -> str:
    """Sources and instance of one cell: PWL sources V<pin><i> for `waves`, held inputs, the
    complements (SCL) as B sources, Q (and Q_N) loaded, its supply from its own source."""
    n = lambda p: f"{tag}{i}_{p.lower()}"
    lines = []
    sig = {}
    for pin, pts in waves.items():
        sig[pin] = n(pin)
        lines.append(f"V{pin}{i} {n(pin)} 0 PWL({_pwl(pts, env)})\n")
    for pin, v in s.held.items():
        sig[pin] = n(pin)
        lines.append(f"V{pin}{i} {n(pin)} 0 dc {env.level(v):.9g}\n")
    for t, c in s.complements.items():
        sig[c] = n(c)
        lines.append(f"B{c}{i} {n(c)} 0 V = {env.lo + env.hi:.9g} - v({sig[t]})\n")
    outs = [s.q] + ([s.q_n] if s.q_n else [])
    for o in outs:
        sig[o] = n(o)
        lines.append(f"CL{o}{i} {n(o)} 0 {load_pf:g}p\n")
    sig[env.supply_port] = n("sup")
    lines.append(f"VSUP{i} {n('sup')} 0 dc {env.vsupply:g}\n")
    nodes = [sig.get(p) or env.supplies[p] for p in s.ports]
    lines.append(f"X{tag}{i} {' '.join(nodes)} {s.name}\n")
    return "".join(lines)


def _alter(src: str, pts, env: Env) -> str:
    return f"alter @{src}[pwl] = [ {_pwl(pts, env, 'e-9')} ]"


def _run_chunks(decks, workdir, name, jobs):
    with ThreadPoolExecutor(max_workers=max(1, min(jobs, len(decks)))) as pool:
        results = list(pool.map(lambda n: spice.run_deck(decks[n], workdir, f"{name}_{n}"), range(len(decks))))
    values = {}
    for r in results:
        values.update(r)
    return values


def _chunks(points, key_index=0):
    keys = sorted({p[key_index] for p in points})
    return [[p for p in points if p[key_index] == k] for k in keys]


# ---------------------------------------------------------------- clock-to-Q


def c2q_times(env: Env, clk_slew, d_slew, load):
    rc, rd = ramp(clk_slew, env), ramp(d_slew, env)
    half = env.c2q_half * (max(rc, rd) + env.settle(load))   # CMOS 2: a flop's two stages after a slow clock ramp
    t0 = 0.05 * half + rc
    T = [t0 + k * half for k in range(9)]   # CLK+ T0, CLK- T1, D+ T2, CLK+ T3, CLK- T4, D- T5, CLK+ T6, CLK- T7, end T8
    clk = (_edge(T[0], rc, 0, 1) + _edge(T[1], rc, 1, 0) + _edge(T[3], rc, 0, 1) + _edge(T[4], rc, 1, 0)
           + _edge(T[6], rc, 0, 1) + _edge(T[7], rc, 1, 0))
    d = _edge(T[2], rd, 0, 1) + _edge(T[5], rd, 1, 0)
    return T, [(0, 0)] + clk, [(0, 0)] + d


@dataclass
class C2Q:
    cell_rise: list
    cell_fall: list
    rise_transition: list
    fall_transition: list
    rise_power: list
    fall_power: list
    cap: dict            # {pin: {"rise": pF, "fall": pF}}


def clock_to_q(seqs: list[Seq], env: Env, clk_slews, loads, d_slew, workdir: Path, jobs=2,
               static=False) -> dict:
    """{cell: C2Q} over clk_slews x loads (ns, pF, pJ). `static`: subtract the supply's static
    current over each window from the energy (SCL), else subtract C_load x swing x V for a rise."""
    points = [(j, k) for j in range(len(clk_slews)) for k in range(len(loads))]
    T0, clk0, d0 = c2q_times(env, clk_slews[0], d_slew, loads[0])

    def deck(job):
        i, chunk = job
        mine = [(i, seqs[i])]
        lines = [env.header, env.sources]
        for i, s in mine:
            lines.append(instance(s, i, env, {s.d: d0, s.clk: clk0}, loads[0]))
        ctl = [".control"]
        for j, k in chunk:
            T, clk, d = c2q_times(env, clk_slews[j], d_slew, loads[k])
            tstep, tmax = env.step(min(ramp(clk_slews[j], env), ramp(d_slew, env)), loads[k])
            for i, s in mine:
                ctl += [_alter(f"V{s.clk}{i}", clk, env), _alter(f"V{s.d}{i}", d, env)]
                q = [s.q] + ([s.q_n] if s.q_n else [])
                ctl += [f"alter CL{o}{i} = {loads[k]:g}p" for o in q]
            ctl.append(f"tran {tstep:.4g}n {T[8]:.6g}n 0 {tmax:.4g}n")
            for i, s in mine:
                tag = f"{j}_{k}_{i}"
                vc, vq, vd = f"v(p{i}_{s.clk.lower()})", f"v(p{i}_{s.q.lower()})", f"v(p{i}_{s.d.lower()})"
                for w, (edge, a, b) in enumerate((("rise", T[3], T[4]), ("fall", T[6], T[7]))):
                    lo, hi = (env.slew_low, env.slew_high) if edge == "rise" else (env.slew_high, env.slew_low)
                    st = a - ramp(clk_slews[j], env)
                    ctl += [f"meas tran d{w}_{tag} trig {vc} val={env.mid:.9g} rise=1 td={st:.6g}n "
                            f"targ {vq} val={env.mid:.9g} {edge}=1 td={st:.6g}n",
                            f"meas tran t{w}_{tag} trig {vq} val={env.level(lo):.9g} {edge}=1 td={st:.6g}n "
                            f"targ {vq} val={env.level(hi):.9g} {edge}=1 td={st:.6g}n",
                            f"meas tran q{w}_{tag} integ i(VSUP{i}) from={st:.6g}n to={b - ramp(clk_slews[j], env) / 2:.6g}n",
                            f"meas tran i{w}_{tag} find i(VSUP{i}) at={b - ramp(clk_slews[j], env) / 2 - 1e-3:.6g}n",
                            f"meas tran v{w}_{tag} find {vq} at={b - ramp(clk_slews[j], env) / 2 - 1e-3:.6g}n"]
                # pin charges: CLK rise (T3) and fall (T4) windows, D rise (T2) and fall (T5)
                half = T[1] - T[0]
                for nm, src, t in (("cr", s.clk, T[3]), ("cf", s.clk, T[4]), ("dr", s.d, T[2]), ("df", s.d, T[5])):
                    ctl.append(f"meas tran {nm}_{tag} integ i(V{src}{i}) from={t - half / 2:.6g}n to={t + half / 2:.6g}n")
            ctl.append("destroy all")
        ctl += [".endc", ".end", ""]
        return "".join(lines) + "\n".join(ctl)

    # one session per cell and clock transition: one instance per transient
    values = _run_chunks([deck((i, c)) for i in range(len(seqs)) for c in _chunks(points)], workdir, "c2q", jobs)

    def get(name):
        v = values.get(name)
        if v is None:
            raise AlkeepError(f"{workdir}: no value for {name} (see c2q_*.log)")
        return v

    out = {}
    for i, s in enumerate(seqs):
        g = lambda: [[None] * len(loads) for _ in clk_slews]
        t = {k: g() for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")}
        caps = {s.clk: {"rise": [], "fall": []}, s.d: {"rise": [], "fall": []}}
        for j, k in points:
            T, _, _ = c2q_times(env, clk_slews[j], d_slew, loads[k])
            tag = f"{j}_{k}_{i}"
            for w, edge in enumerate(("rise", "fall")):
                final = get(f"v{w}_{tag}")
                if (final > env.mid) != (edge == "rise") or abs(final - (env.hi if edge == "rise" else env.lo)) > 0.5 * env.swing:
                    raise AlkeepError(f"{s.name}: Q at {final:.4g} V after the clock edge that should make it {edge} "
                                      f"(clock transition {clk_slews[j]:g} ns, load {loads[k]:g} pF)")
                t[f"cell_{edge}"][j][k] = get(f"d{w}_{tag}") * 1e9
                t[f"{edge}_transition"][j][k] = get(f"t{w}_{tag}") * 1e9
                dur = (T[4] - T[3] + ramp(clk_slews[j], env) / 2) * 1e-9   # the window: a - rc .. b - rc / 2
                charge = -get(f"q{w}_{tag}")
                if static:
                    energy = (charge + get(f"i{w}_{tag}") * dur) * env.vsupply
                else:
                    energy = charge * env.vsupply - (loads[k] * 1e-12 * env.swing * env.vsupply if edge == "rise" else 0.0)
                t[f"{edge}_power"][j][k] = energy * 1e12
            for nm, pin, e in (("cr", s.clk, "rise"), ("cf", s.clk, "fall"), ("dr", s.d, "rise"), ("df", s.d, "fall")):
                caps[pin][e].append(abs(get(f"{nm}_{tag}")) / env.swing * 1e12)
        cap = {pin: {e: sum(v) / len(v) for e, v in d.items()} for pin, d in caps.items()}
        out[s.name] = C2Q(**t, cap=cap)
    return out


# ---------------------------------------------------------------- setup and hold




@dataclass
class Search:
    cell: int
    kind: str        # setup, hold
    edge: str        # D edge: rise, fall
    point: tuple     # (j, m): clock transition index, data transition index
    bound: float     # B, ns
    lo: tuple = None     # (offset, g or None): failing end
    hi: tuple = None     # (offset, g): passing end
    ref: float = None    # relaxed delay (ns), flop and latch setup
    side: int = 0        # Illinois: which end was kept last
    g_pass: float = None # g measured at the passing end (not halved)
    done: bool = False

    passes: list = field(default_factory=list)   # [(offset, g)] of passing runs, in order

    def next_offset(self):
        (a, fa), (b, fb) = self.lo, self.hi
        w = b - a
        if fa is not None and fa > fb:
            x = b - fb * (b - a) / (fb - fa)     # g(a) > 0 >= g(b): regula falsi
        elif len(self.passes) >= 2 and self.passes[-1][1] != self.passes[-2][1]:
            (x1, g1), (x2, g2) = self.passes[-2:]   # failing end has no measure: secant on the passing side
            x = x2 - g2 * (x2 - x1) / (g2 - g1)
            if not a < x < b:
                return (a + b) / 2
        else:
            return (a + b) / 2
        return min(max(x, a + 0.05 * w), b - 0.02 * w)


def constraint_times(s: Seq, env: Env, kind: str, edge: str, offset: float, clk_slew, d_slew, load, bound):
    """(Tc, end, clk PWL, d PWL, window start) of one constraint transient; offset in ns."""
    rc, rd = ramp(clk_slew, env), ramp(d_slew, env)
    half = max(rc, rd) + env.settle(load)
    t0 = 0.05 * half + rc
    tc = t0 + 2 * half + bound + 2 * rd + rc
    end = tc + bound + rd + half
    v = 1 if edge == "rise" else 0
    if s.kind == "flop":         # a first pulse sets Q to !(value captured at tc)
        clk = [(0, 0)] + _edge(t0, rc, 0, 1) + _edge(t0 + half, rc, 1, 0) + _edge(tc, rc, 0, 1)
    else:                        # transparent from t0, closes at tc
        clk = [(0, 0)] + _edge(t0, rc, 0, 1) + _edge(tc, rc, 1, 0)
    if kind == "setup":          # D: !v until D -> v at tc - offset
        d = [(0, 1 - v)] + _edge(tc - offset, rd, 1 - v, v)
    else:                        # hold: captured c = !v; D -> !v at tc + offset
        c = 1 - v
        if s.kind == "flop":     # Q = v from the first pulse, D = c well before tc
            d = [(0, v)] + _edge(tc - bound - 1.5 * rd, rd, v, c) + _edge(tc + offset, rd, c, v)
        else:                    # Q = c while transparent
            d = [(0, c)] + _edge(tc + offset, rd, c, v)
    return tc, end, clk, d, tc - bound - rd - rc


def _constraint_deck(s: Seq, env: Env, runs, clk_slews, d_slews, load) -> str:
    """One session, one instance of s; runs: [(tag, kind, edge, offset, (j, m), bound)]."""
    _, _, clk0, d0, _ = constraint_times(s, env, runs[0][1], runs[0][2], runs[0][3], clk_slews[runs[0][4][0]],
                                         d_slews[runs[0][4][1]], load, runs[0][5])
    lines = [env.header, env.sources, instance(s, 0, env, {s.d: d0, s.clk: clk0}, load)]
    ctl = [".control"]
    vq, vc, vd = f"v(p0_{s.q.lower()})", f"v(p0_{s.clk.lower()})", f"v(p0_{s.d.lower()})"
    for tag, kind, edge, off, (j, m), bound in runs:
        tc, end, clk, d, wst = constraint_times(s, env, kind, edge, off, clk_slews[j], d_slews[m], load, bound)
        tstep, tmax = env.step(min(ramp(clk_slews[j], env), ramp(d_slews[m], env)), load)
        v = 1 if edge == "rise" else 0
        target = v if kind == "setup" else 1 - v      # the value Q must take (setup) or keep (hold)
        qedge = "rise" if target else "fall"
        ctl += [_alter(f"V{s.clk}0", clk, env), _alter(f"V{s.d}0", d, env),
                f"tran {tstep:.4g}n {end:.6g}n 0 {tmax:.4g}n",
                f"meas tran e_{tag} find {vq} at={end - 1e-3 * (end - tc):.6g}n"]
        if s.kind == "flop":
            ctl.append(f"meas tran y_{tag} trig {vc} val={env.mid:.9g} rise=1 td={wst:.6g}n "
                       f"targ {vq} val={env.mid:.9g} {qedge}=1 td={wst:.6g}n")
        elif kind == "setup":
            ctl.append(f"meas tran y_{tag} trig {vd} val={env.mid:.9g} {edge}=1 td={wst:.6g}n "
                       f"targ {vq} val={env.mid:.9g} {qedge}=1 td={wst:.6g}n")
        else:
            ctl += [f"meas tran y_{tag} find {vq} at={wst:.6g}n",
                    f"meas tran z_{tag} {'min' if target else 'max'} {vq} from={wst:.6g}n to={end:.6g}n"]
        ctl.append("destroy all")
    ctl += [".endc", ".end", ""]
    return "".join(lines) + "\n".join(ctl)


def _measure(s: Seq, env: Env, kind: str, edge: str, values: dict, tag: str):
    """(passes the end-value test, the measure or None) of one transient."""
    v = 1 if edge == "rise" else 0
    target = v if kind == "setup" else 1 - v
    e = values.get(f"e_{tag}")
    end_ok = e is not None and (e > env.mid) == bool(target)
    if s.kind == "latch" and kind == "hold":
        y, z = values.get(f"y_{tag}"), values.get(f"z_{tag}")
        return end_ok, (abs(z - y) if y is not None and z is not None else None)
    return end_ok, values.get(f"y_{tag}")


def constraints(seqs: list[Seq], env: Env, clk_slews, d_slews, load, workdir: Path, jobs=2, progress=None,
                per_session: int = 8) -> dict:
    """{cell: {"setup"|"hold": {"rise"|"fall": [[ns]] (clk_slews x d_slews)}}}."""
    workdir = Path(workdir)
    points = [(j, m) for j in range(len(clk_slews)) for m in range(len(d_slews))]
    searches = []
    for i, s in enumerate(seqs):
        for kind in ("setup", "hold"):
            for edge in ("rise", "fall"):
                for j, m in points:
                    rc, rd = ramp(clk_slews[j], env), ramp(d_slews[m], env)
                    searches.append(Search(i, kind, edge, (j, m), 0.6 * (rc + rd) + 4 * env.scale(load)))

    def limit(sr):
        s = seqs[sr.cell]
        return pass_limit(s.kind == "latch" and sr.kind == "hold", sr.ref, env.swing)

    for rnd in range(MAX_ROUNDS):
        todo = [sr for sr in searches if not sr.done]
        if not todo:
            break
        runs = {}   # (cell, kind) -> [(tag, kind, edge, offset, point, bound)]
        for n, sr in enumerate(searches):
            if sr.done:
                continue
            offs = [-sr.bound, sr.bound] if rnd == 0 else [sr.next_offset()]
            for k, off in enumerate(offs):
                runs.setdefault((sr.cell, sr.kind), []).append((f"{n}_{k}", sr.kind, sr.edge, off, sr.point, sr.bound))
        jobs_list = []
        for (i, kind), rl in runs.items():
            for a in range(0, len(rl), per_session):
                jobs_list.append((i, kind, rl[a:a + per_session]))
        decks = [_constraint_deck(seqs[i], env, rl, clk_slews, d_slews, load) for i, kind, rl in jobs_list]
        values = _run_chunks(decks, workdir, f"constraint_r{rnd}", jobs)
        offsets = {tag: off for _, _, rl in jobs_list for tag, _, _, off, _, _ in rl}
        for n, sr in enumerate(searches):
            if sr.done:
                continue
            s = seqs[sr.cell]
            j, m = sr.point
            res = []
            for k in range(2 if rnd == 0 else 1):
                tag = f"{n}_{k}"
                end_ok, meas = _measure(s, env, sr.kind, sr.edge, values, tag)
                res.append((offsets[tag], end_ok, meas))
            if rnd == 0:
                (a, ok_a, ma), (b, ok_b, mb) = res
                if not (ok_b and mb is not None):
                    raise AlkeepError(f"{s.name} {sr.kind} D {sr.edge}, clock {clk_slews[j]:g} ns, data {d_slews[m]:g} ns: "
                                      f"fails at the relaxed offset {b:.4g} ns (see {workdir})")
                if s.kind == "flop" or sr.kind == "setup":
                    sr.ref = mb
                lim = limit(sr)
                ga = margin(ok_a, ma, lim)
                if trial_passes(ok_a, ma, lim):
                    raise AlkeepError(f"{s.name} {sr.kind} D {sr.edge}, clock {clk_slews[j]:g} ns, data {d_slews[m]:g} ns: "
                                      f"passes at offset {a:.4g} ns already: the bound is too small (see {workdir})")
                sr.lo, sr.hi = (a, ga), (b, mb - lim)
                sr.passes.append(sr.hi)
                sr.g_pass = mb - lim
            else:
                (x, ok, meas) = res[0]
                g = margin(ok, meas, limit(sr))
                if trial_passes(ok, meas, limit(sr)):
                    if sr.side == +1 and sr.lo[1] is not None:   # Illinois: the other end kept twice
                        sr.lo = (sr.lo[0], sr.lo[1] / 2)
                    sr.hi, sr.side, sr.g_pass = (x, g), +1, g
                    sr.passes.append((x, g))
                else:
                    if sr.side == -1:
                        sr.hi = (sr.hi[0], sr.hi[1] / 2)
                    sr.lo, sr.side = (x, g), -1
            width = sr.hi[0] - sr.lo[0]
            if width <= 2 * sr.bound / RESOLUTION or sr.g_pass >= -NEAR * limit(sr):
                sr.done = True
        if progress:
            progress(f"constraints round {rnd + 1}: {sum(not sr.done for sr in searches)} searches open")
    open_ = [sr for sr in searches if not sr.done]
    if open_:
        raise AlkeepError(f"{len(open_)} setup/hold searches did not converge in {MAX_ROUNDS} rounds (see {workdir})")
    out = {}
    for s in seqs:
        out[s.name] = {k: {e: [[None] * len(d_slews) for _ in clk_slews] for e in ("rise", "fall")} for k in ("setup", "hold")}
    for sr in searches:
        j, m = sr.point
        out[seqs[sr.cell].name][sr.kind][sr.edge][j][m] = sr.hi[0]
    return out
