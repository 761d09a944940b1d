"""Kit comparison cells: sky130_fd_sc_hd cells measured by our own ngspice runs of the kit SPICE,
and our own CMOS and power cells (inv, cbuf, cbuf_ao, isolo, isosrc, rdff) measured by the same benches on
their Magic extractions with parasitic C (build/cells/<name>/<name>.pex.spice).

Not the kit Liberty: every number here comes from a bench on the kit's transistor netlist
(libs.ref/sky130_fd_sc_hd/spice), models from the full combined library
(`spice.model_lines(corner, full=True)`: the hd latches and flops hold
sky130_fd_pr__special_nfet_01v8, which the trimmed copy does not cover). One ngspice session
(one model load) per corner measures every cell: all benches sit side by side in one netlist,
each device under test (DUT) on its own supply source.

Per combinational cell (table CELLS), for every sensitizing vector of the side inputs:
  ideal PWL (50 ps) -> driver (a copy of the cell) -> DUT main input; DUT output -> load:
  FO1 = the main input of one more copy (side inputs at the same vector), or a 2 fF capacitor.
  delay = 50%-50% from the DUT input to its output, mean of the output rise and fall; the worst
  vector is reported. energy = integral of the DUT's VPWR+VPB current over a 2 ns window after
  each input edge, times VDD, rise and fall summed and halved ("energy_with_leak_J"); from
  "energy_J" the static current of the state after each edge, over the same windows, is taken off.
  static current: DC operating point in every input state (2^n), VPWR+VPB current.
Sequential cells: clock (and D) from ideal PWLs through kit buf_2 cells; D changes while the
  clock is low; clock-to-Q at the same two loads (mean of Q rise and fall); energy per clock
  over two clocks with D toggling (Q toggles every clock); static current with the clock low,
  both D levels, both stored states (the storage nodes set by .nodeset, then checked on Q).
Every bench checks the output's logic levels against the cell's declared function: a wrong
declaration (a side input that does not sensitize, a wrong truth function) is refused; a flop's
static state must keep the stored levels it was nodeset to (Q and every storage node).

Our cells (`our_spec`): pins and function from cells/<base>/cell.yaml and the Verilog model (the
function the sign-off holds the cell to; isolo is sensitized with SLEEP_B = 1 and isosrc with
ISO = 0 because those are the side vectors under which the model passes A); rdff is benched as a plain flop, SAVE and RESTORE
held low, its slave node and shadow latch (`retention_storage`, found by device connectivity) set
by .nodeset. Supplies: KAPWR (the always-on rail) on the DUT's own source with VPWR and VPB, so the
current of cbuf_ao's and isolo's KAPWR pull-ups and rdff's shadow latch is counted; VBN at 0 V.
Asleep (`asleep`, always-on cells and isolation clamps, VPWR at 0 V, KAPWR at VDD, the well at VDD
when it is a KAPWR well and at 0 V with VPWR when it is a VPWR well, isosrc's): bench.dc_bench_asleep
(isolation: the enable at its clamping level from cell.yaml `clamp`; rdff: each stored shadow state
by .nodeset, checked held), header off-current bench.dc_bench_switch (and its awake current: the
active discharge nfet off across VPWR).
"""
from __future__ import annotations

import itertools
import re
import time
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

from . import BUILD, bench, model, pdk, retention, spice
from . import cells as registry
from .errors import AlkeepError

VDD = 1.8
PREFIX = "sky130_fd_sc_hd__"
CLOCK_DRIVER = PREFIX + "buf_2"  # drives clock and D of sequential cells
SUPPLIES = ("VGND", "VNB", "VPB", "VPWR", "KAPWR", "VBN")
# Supply pins of a bench instance: "vdd" is replaced by the instance's own supply node (the DUT's
# source measures VPWR, VPB and the always-on KAPWR together); VBN (the SCL tail bias) at 0 V.
RAILS = {"VGND": "0", "VNB": "0", "VBN": "0", "VPB": "vdd", "VPWR": "vdd", "KAPWR": "vdd"}
OUT = BUILD / "kitcells"
SLEW = 50e-12        # ideal PWL edge, 0-100 %
LOAD_2F = 2e-15
# Combinational schedule: input rises at T_EDGE[0], falls at T_EDGE[1]; each window 2 ns.
T_EDGE = (1e-9, 3e-9)
WINDOW = 2e-9
PRE = 0.1e-9         # windows open this long before an edge
# Sequential schedule: clock rises at 1, 3, 5, 7 ns (high 1 ns); D changes 0.2 ns after each
# clock fall (D = 1, 0, 1, 0 at the four rising edges). Measured: edges 2 (Q falls) and 3 (Q rises).
T_STOP = 8e-9
# Max time step: against 2 ps, delays moved <= 1.1 % (0.3 ps), energies <= 0.5 % (tt); half the runtime.
MAX_STEP = 5e-12
LOGIC_LO, LOGIC_HI = 0.1 * VDD, 0.9 * VDD


@dataclass(frozen=True)
class Spec:
    """How to bench one cell. func: output level from {pin: 0|1} (combinational)."""
    out: str
    main: str                                   # main data input (combinational) or D
    sensitize: tuple = ({},)                    # side-input vectors tried (combinational)
    func: Callable | None = None
    clock: str | None = None                    # sequential cells: clock pin
    storage: dict = field(default_factory=dict)  # internal node -> level when Q = 1
    held: dict = field(default_factory=dict)    # pins held at a level in every instance (rdff SAVE, RESTORE)
    # storage nodes found in the cell's netlist: f(subckt block, netlist path) -> {node: level when Q = 1}
    storage_from: Callable | None = None

    @property
    def sequential(self) -> bool:
        return self.clock is not None


CELLS: dict[str, Spec] = {
    PREFIX + "inv_1": Spec("Y", "A", func=lambda p: 1 - p["A"]),
    PREFIX + "buf_2": Spec("X", "A", func=lambda p: p["A"]),
    PREFIX + "nand2_1": Spec("Y", "A", ({"B": 1},), lambda p: 1 - (p["A"] & p["B"])),
    PREFIX + "and2_1": Spec("X", "A", ({"B": 1},), lambda p: p["A"] & p["B"]),
    # the kit's source-side isolation AND on VPWR (X = A & !SLEEP): isosrc's peer
    PREFIX + "lpflow_inputiso0p_1": Spec("X", "A", ({"SLEEP": 0},), lambda p: p["A"] & (1 - p["SLEEP"])),
    PREFIX + "xor2_1": Spec("X", "A", ({"B": 0}, {"B": 1}), lambda p: p["A"] ^ p["B"]),
    PREFIX + "mux2_1": Spec("X", "A0", ({"S": 0, "A1": 0}, {"S": 0, "A1": 1}),
                            lambda p: p["A1"] if p["S"] else p["A0"]),
    # Storage nodes are the kit netlist's own names (slave latch of dfxtp, the latch of dlxtp).
    PREFIX + "dlxtp_1": Spec("Q", "D", clock="GATE", storage={"a_560_47#": 1, "a_713_21#": 0}),
    PREFIX + "dfxtp_1": Spec("Q", "D", clock="CLK", storage={"a_891_413#": 1, "a_1059_315#": 0}),
}


# ---------------------------------------------------------------- kit views (read at run time)

def kit_lef() -> Path:
    return pdk._kit_file("libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef")


def lef_areas(names, lef: Path | None = None) -> dict[str, float]:
    """SIZE w BY h of each named MACRO, as um^2."""
    text = Path(lef or kit_lef()).read_text()
    out = {}
    for name in names:
        m = re.search(rf"^MACRO {re.escape(name)}\s*$(.*?)^END {re.escape(name)}\s*$", text, re.M | re.S)
        size = m and re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", m.group(1), re.M)
        if not size:
            raise AlkeepError(f"{lef or kit_lef()}: no MACRO {name} with a SIZE")
        out[name] = round(float(size.group(1)) * float(size.group(2)), 4)
    return out


def subckt_pins(block: str) -> list[str]:
    return [w for w in re.sub(r"\n\+", " ", block).split("\n", 1)[0].split()[2:] if "=" not in w]


# ---------------------------------------------------------------- our cells

# Sequential kinds of ours: (data pin, clock pin); their other inputs are held low.
OUR_SEQUENTIAL = {"retention": ("D", "CLK")}
OUR_BENCHED_KINDS = ("logic", "isolation", "retention")     # benched like the kit's cells
OUR_ASLEEP_KINDS = ("logic", "isolation", "retention", "switch")   # with well kapwr (retention: any well): asleep current


def our_cells() -> list[str]:
    """Our laid-out cells benched beside the kit: CMOS logic, isolation and retention."""
    return [n for n in registry.names() if registry.find(n).kind in OUR_BENCHED_KINDS]


def our_always_on() -> list[str]:
    """Our cells that stay powered from KAPWR while VPWR sleeps: cell.yaml well kapwr, and the
    retention flops (their shadow latch on KAPWR, in a KAPWR island when the cell sits in a VPWR well)."""
    return [n for n in registry.names() if registry.find(n).kind in OUR_ASLEEP_KINDS
            and (registry.find(n).well == "kapwr" or registry.find(n).kind == "retention")]


def our_asleep() -> list[str]:
    """The cells whose asleep current is benched: the always-on ones, and the isolation clamps on
    the switched supply (isosrc: a VPWR well, clamped by an enable from the always-on domain)."""
    always_on = set(our_always_on())
    return [n for n in registry.names() if n in always_on or registry.find(n).kind == "isolation"]


def cells_lef(name: str) -> Path:
    """Our cell's Magic-written LEF (build/cells/<name>/<name>.lef)."""
    return registry.find(name).out(".lef")


def our_netlist(name: str) -> Path:
    path = registry.find(name).out(".pex.spice")
    if not path.is_file():
        raise AlkeepError(f"{path} is missing: build and extract {name} first (alkeep cells build)")
    return path


def our_spec(name: str) -> Spec:
    """The bench Spec of one of our cells from its cell.yaml and its Verilog model."""
    cell = registry.find(name)
    if cell.kind in OUR_SEQUENTIAL:
        main, clock = OUR_SEQUENTIAL[cell.kind]
        if main not in cell.inputs or clock not in cell.inputs or cell.outputs != ["Q"]:
            raise AlkeepError(f"{name}: a {cell.kind} cell benched with data {main}, clock {clock} and "
                              f"output Q; cell.yaml gives inputs {cell.inputs}, outputs {cell.outputs}")
        return Spec("Q", main, clock=clock, held={p: 0 for p in cell.inputs if p not in (main, clock)},
                    storage_from=retention_storage)
    if cell.kind not in OUR_BENCHED_KINDS or len(cell.outputs) != 1:
        raise AlkeepError(f"{name}: no bench for a {cell.kind} cell with outputs {cell.outputs}")
    out, main = cell.outputs[0], cell.inputs[0]
    table = model.truth_table(cell)
    func = lambda p, _t=table, _i=tuple(cell.inputs): _t[tuple(p[i] for i in _i)][out]
    side = [p for p in cell.inputs if p != main]
    vectors = [dict(zip(side, v)) for v in itertools.product((0, 1), repeat=len(side))]
    sensitize = tuple(v for v in vectors if func({**v, main: 0}) != func({**v, main: 1}))
    if not sensitize:
        raise AlkeepError(f"{name}: no side-input vector passes {main} to {out} in the Verilog model")
    return Spec(out, main, sensitize, func)


def _cards(block: str) -> list[list[str]]:
    """Device cards (X/M lines, continuations joined) of a subckt block: [name, d, g, s, b, ...]."""
    return [l.split() for l in re.sub(r"\n\+", " ", block).splitlines()
            if l.split() and l.split()[0][0] in "XxMm" and len(l.split()) > 5]


def retention_storage(block: str, netlist: Path, q: str = "Q") -> dict:
    """Storage nodes of a retention flop, by device connectivity (Magic's node names change with
    every layout edit): the slave node s, the gate of Q's output inverter (the one gate shared by
    an nfet channel from Q to VGND and a pfet channel from Q to VPWR), and the shadow latch r/rb
    (retention.shadow_nodes: the drains of the pfet_01v8_hvt on KAPWR); r is the one that gates a
    device with its channel on Q (the restore pull-down). Levels when Q = 1: s 0, r = s 0, rb 1."""
    name = block.split()[1]
    gates = {"n": set(), "p": set()}
    r_side = []
    for card in _cards(block):
        d, g, s = card[1:4]
        kind = "p" if any("pfet" in w for w in card[5:]) else "n"
        if {d, s} == {q, "VPWR" if kind == "p" else "VGND"}:
            gates[kind].add(g)
        if q in (d, s):
            r_side.append(g)
    slave = gates["n"] & gates["p"]
    if len(slave) != 1:
        raise AlkeepError(f"{netlist}: {name}: expected one inverter driving {q}, found gates {sorted(slave)}")
    shadow = retention.shadow_nodes(netlist, name)
    r = [n for n in shadow if n in r_side]
    if len(r) != 1:
        raise AlkeepError(f"{netlist}: {name}: expected one shadow node gating a device on {q}, found {r}")
    rb = next(n for n in shadow if n != r[0])
    return {slave.pop(): 0, r[0]: 0, rb: 1}


# ---------------------------------------------------------------- deck

class _Deck:
    def __init__(self, pins: dict[str, list[str]], specs: dict[str, Spec] | None = None,
                 storage: dict[str, dict] | None = None):
        self.pins = pins
        self.specs = specs or {}
        self.storage = storage or {}    # sequential cell -> {node: level when Q = 1}
        self.lines: list[str] = []
        self.meas: list[str] = []       # tran .control lines
        self.static: list[dict] = []    # DC-op instances: {cell, key, inst, out}
        self.benches: list[dict] = []
        self.n = 0

    def inst(self, name: str, cell: str, conn: dict, vdd: str) -> str:
        held = self.specs[cell].held if cell in self.specs else {}
        conn = {**{p: ("hi" if v else "lo") for p, v in held.items()}, **conn,
                **{p: (vdd if n == "vdd" else n) for p, n in RAILS.items()}}
        missing = [p for p in self.pins[cell] if p not in conn]
        if missing:
            raise AlkeepError(f"{cell}: bench leaves pin(s) {', '.join(missing)} open")
        self.lines.append(f"X{name} " + " ".join(conn[p] for p in self.pins[cell]) + f" {cell}")
        return name.lower()

    def supply(self, node: str):
        self.lines.append(f"V{node} {node} 0 {VDD}")

    def _tag(self) -> str:
        self.n += 1
        return f"b{self.n}"

    # -- combinational: delay/energy bench for one vector and one load
    def comb_bench(self, cell: str, spec: Spec, vector: dict, load: str):
        b = self._tag()
        side = {p: ("hi" if v else "lo") for p, v in vector.items()}
        t0, t1 = T_EDGE
        self.lines.append(f"V{b}in {b}in 0 PWL(0 0 {t0:g} 0 {t0 + SLEW:g} {VDD} {t1:g} {VDD} {t1 + SLEW:g} 0)")
        self.inst(f"{b}drv", cell, {spec.main: f"{b}in", spec.out: f"{b}d", **side}, "vdd")
        self.supply(f"{b}vdd")
        self.inst(f"{b}dut", cell, {spec.main: f"{b}d", spec.out: f"{b}o", **side}, f"{b}vdd")
        if load == "fo1":
            self.inst(f"{b}ld", cell, {spec.main: f"{b}o", spec.out: f"{b}nc", **side}, "vdd")
        else:
            self.lines.append(f"C{b}ld {b}o 0 {LOAD_2F:g}")
        m = self.meas
        for k, t in enumerate(T_EDGE, 1):
            m += [f"meas tran {b}ti{k} when v({b}d)={VDD / 2:g} td={t - 0.5e-9:g} cross=1",
                  f"meas tran {b}to{k} when v({b}o)={VDD / 2:g} td={t - 0.5e-9:g} cross=1",
                  f"meas tran {b}e{k} integ i(v{b}vdd) from={t - PRE:g} to={t - PRE + WINDOW:g}"]
        for k, t in enumerate((T_EDGE[0] - PRE, T_EDGE[1] - PRE, T_EDGE[1] - PRE + WINDOW)):
            m += [f"meas tran {b}vi{k} find v({b}d) at={t:g}", f"meas tran {b}vo{k} find v({b}o) at={t:g}"]
        self.benches.append({"tag": b, "cell": cell, "vector": vector, "load": load})

    # -- sequential: clock-to-Q bench for one load
    def seq_bench(self, cell: str, spec: Spec, load: str):
        b = self._tag()
        ck = [(0, 0)]
        for k in range(4):
            r = (1 + 2 * k) * 1e-9
            ck += [(r, 0), (r + SLEW, VDD), (r + 1e-9, VDD), (r + 1e-9 + SLEW, 0)]
        d = [(0, 0)]
        for k, level in enumerate((1, 0, 1, 0)):
            t = (0.2 + 2 * k) * 1e-9
            d += [(t, d[-1][1]), (t + SLEW, level * VDD)]
        pwl = lambda pts: " ".join(f"{t:g} {v:g}" for t, v in pts)
        self.lines.append(f"V{b}ck {b}ck 0 PWL({pwl(ck)})")
        self.lines.append(f"V{b}din {b}din 0 PWL({pwl(d)})")
        self.inst(f"{b}ckb", CLOCK_DRIVER, {"A": f"{b}ck", "X": f"{b}c"}, "vdd")
        self.inst(f"{b}db", CLOCK_DRIVER, {"A": f"{b}din", "X": f"{b}d"}, "vdd")
        self.supply(f"{b}vdd")
        dut = self.inst(f"{b}dut", cell, {spec.clock: f"{b}c", spec.main: f"{b}d", spec.out: f"{b}o"}, f"{b}vdd")
        self.nodeset(dut, cell, 0)      # a stored 0 to start from (D is low), not a metastable latch
        if load == "fo1":
            self.nodeset(self.inst(f"{b}ld", cell, {spec.clock: "lo", spec.main: f"{b}o", spec.out: f"{b}nc"}, "vdd"),
                         cell, 0)
        else:
            self.lines.append(f"C{b}ld {b}o 0 {LOAD_2F:g}")
        m = self.meas
        for k in (2, 3):
            m += [f"meas tran {b}tc{k} when v({b}c)={VDD / 2:g} rise={k}",
                  f"meas tran {b}tq{k} when v({b}o)={VDD / 2:g} td={(2 * k - 1.5) * 1e-9:g} cross=1"]
        for k, t in enumerate((2.9e-9, 4.9e-9, 6.9e-9)):
            m.append(f"meas tran {b}vo{k} find v({b}o) at={t:g}")
        m.append(f"meas tran {b}e integ i(v{b}vdd) from=2.9n to=6.9n")
        self.benches.append({"tag": b, "cell": cell, "load": load})

    # -- static: one DUT per state
    def nodeset(self, inst: str, cell: str, q: int) -> list[str]:
        """.nodeset the storage nodes of a sequential instance to the state holding Q = q."""
        nodes = self.storage.get(cell, {})
        for node, level in nodes.items():
            self.lines.append(f".nodeset v(x{inst}.{node})={VDD if level == q else 0:g}")
        return [f"x{inst}.{node}" for node in nodes]

    def static_comb(self, cell: str, spec: Spec):
        inputs = [p for p in self.pins[cell] if p not in SUPPLIES and p != spec.out and p not in spec.held]
        for levels in itertools.product((0, 1), repeat=len(inputs)):
            s = self._tag()
            state = dict(zip(inputs, levels))
            self.supply(f"{s}vdd")
            self.inst(f"{s}st", cell, {**{p: ("hi" if v else "lo") for p, v in state.items()},
                                       spec.out: f"{s}o"}, f"{s}vdd")
            self.static.append({"tag": s, "cell": cell, "key": tuple(sorted(state.items())),
                                "want": spec.func(state)})

    def static_seq(self, cell: str, spec: Spec):
        for q, dlev in itertools.product((0, 1), (0, 1)):
            s = self._tag()
            self.supply(f"{s}vdd")
            inst = self.inst(f"{s}st", cell, {spec.clock: "lo", spec.main: "hi" if dlev else "lo",
                                              spec.out: f"{s}o"}, f"{s}vdd")
            nodes = self.nodeset(inst, cell, q)
            self.lines.append(f".nodeset v({s}o)={VDD if q else 0:g}")
            levels = [lvl if q else 1 - lvl for lvl in self.storage.get(cell, {}).values()]
            self.static.append({"tag": s, "cell": cell, "key": (("Q", q), (spec.main, dlev)), "want": q,
                                "nodes": list(zip(nodes, levels))})


def spec_of(name: str, specs: dict | None = None) -> Spec:
    """The bench Spec of a cell: `specs` first, then CELLS (kit), then our_spec (ours)."""
    if specs and name in specs:
        return specs[name]
    if name in CELLS:
        return CELLS[name]
    if name.startswith(PREFIX):
        raise AlkeepError(f"no bench spec for {name} (add it to kitcells.CELLS)")
    return our_spec(name)


def _defined(path: Path) -> set[str]:
    return {l.split()[1].lower() for l in Path(path).read_text().splitlines()
            if l[:7].lower() == ".subckt" and len(l.split()) > 1}


def read_blocks(names, netlist=None) -> tuple[dict[str, str], dict[str, Path]]:
    """Subckt text of each named cell (lower-case keys) and the file it came from: each from the
    first of `netlist` (a file or a list of files) that defines it, else from the kit's SPICE
    (sky130_fd_sc_hd__*) or our extraction build/cells/<name>/<name>.pex.spice."""
    given = [] if netlist is None else [netlist] if isinstance(netlist, (str, Path)) else list(netlist)
    files = {}
    for name in names:
        for path in map(Path, given):
            if name.lower() in _defined(path):
                files[name] = path
                break
        else:
            files[name] = pdk.kit_cell_spice() if name.startswith(PREFIX) else our_netlist(name)
    blocks = {}
    for path in dict.fromkeys(files.values()):
        blocks.update(spice.subckt_blocks(path, [n for n, f in files.items() if f == path]))
    return blocks, files


def build_deck(cells, corner: str, temp: float, netlist=None, specs: dict | None = None):
    """The deck measuring `cells` (kit or ours) and the _Deck describing its benches.
    netlist: a file or files to read subckts from before the defaults (read_blocks)."""
    specs = {c: spec_of(c, specs) for c in cells}
    names = sorted(set(cells) | ({CLOCK_DRIVER} if any(s.sequential for s in specs.values()) else set()))
    blocks, files = read_blocks(names, netlist)
    pins = {n: subckt_pins(blocks[n.lower()]) for n in names}
    for cell, spec in specs.items():
        for p in [spec.out, spec.main, spec.clock, *(k for v in spec.sensitize for k in v), *spec.held]:
            if p and p not in pins[cell]:
                raise AlkeepError(f"{cell}: declared pin {p} is not a pin of the subckt ({' '.join(pins[cell])})")
    storage = {c: dict(s.storage) or (s.storage_from(blocks[c.lower()], files[c]) if s.storage_from else {})
               for c, s in specs.items() if s.sequential}
    deck = _Deck(pins, specs, storage)
    deck.lines += ["Vvdd vdd 0 1.8", "Vhi hi 0 1.8", "Vlo lo 0 0"]
    for cell in cells:
        spec = specs[cell]
        for load in ("fo1", "2f"):
            if spec.sequential:
                deck.seq_bench(cell, spec, load)
            else:
                for vector in spec.sensitize:
                    deck.comb_bench(cell, spec, vector, load)
        (deck.static_seq if spec.sequential else deck.static_comb)(cell, spec)
    ctl = [".control", "option abstol=1e-15", "op"]
    for st in deck.static:
        s = st["tag"]
        ctl += [f"let {s}_i = -i(v{s}vdd)", f"let {s}_v = v({s}o)", f"print {s}_i {s}_v"]
        for j, (node, _) in enumerate(st.get("nodes", [])):
            ctl += [f"let {s}_n{j} = v({node})", f"print {s}_n{j}"]
    ctl += ["option abstol=1e-12", f"tran 1p {T_STOP:g} 0 {MAX_STEP:g}"] + deck.meas + [".endc", ".end", ""]
    text = "\n".join([f"* cells {' '.join(cells)}: corner {corner}, {temp:g} C, {VDD} V",
                      spice.model_lines(corner, full=True).strip(),
                      spice.options_line(temp=temp).strip(), ".option klu",
                      *(blocks[n.lower()].strip() for n in names), *deck.lines, *ctl])
    return text, deck


# ---------------------------------------------------------------- measure

def _level(v, where):
    if v is None:
        raise AlkeepError(f"{where}: no voltage measured")
    if v < LOGIC_LO:
        return 0
    if v > LOGIC_HI:
        return 1
    raise AlkeepError(f"{where}: {v:.3f} V is not a logic level")


def measure(cells=None, corner: str = "tt", temp: float = 25, netlist=None,
            workdir: Path | None = None, specs: dict | None = None) -> dict:
    """Measure cells (default: all of CELLS) in one ngspice session; name -> values (SI units).
    Kit cells (sky130_fd_sc_hd__*) by CELLS, ours (e.g. "cbuf", "rdff") by our_spec; `specs`
    overrides either. netlist: a SPICE file or files to read the cells from (default: the kit's
    own for kit cells, our extraction for ours; read_blocks)."""
    cells = list(cells or CELLS)
    unknown = [c for c in cells if c not in CELLS and c.startswith(PREFIX) and c not in (specs or {})]
    if unknown:
        raise AlkeepError(f"no bench spec for {', '.join(unknown)} (add it to kitcells.CELLS)")
    workdir = Path(workdir or OUT / f"{corner}_{temp:g}C")
    start = time.monotonic()
    text, deck = build_deck(cells, corner, temp, netlist, specs)
    values = spice.run_deck(text, workdir, "kitcells", timeout=600)
    areas = lef_areas([c for c in cells if c.startswith(PREFIX)])
    areas.update({c: lef_areas([c], cells_lef(c))[c] for c in cells if not c.startswith(PREFIX)})

    static: dict[str, dict] = {c: {} for c in cells}
    for st in deck.static:
        s, cell = st["tag"], st["cell"]
        where = f"{cell} static state {dict(st['key'])}"
        got = _level(values.get(f"{s}_v"), where)
        if got != st["want"]:
            raise AlkeepError(f"{where}: output {got}, declared function gives {st['want']}")
        for j, (node, level) in enumerate(st.get("nodes", [])):
            if _level(values.get(f"{s}_n{j}"), f"{where}: storage node {node}") != level:
                raise AlkeepError(f"{where}: storage node {node} at {values.get(f'{s}_n{j}'):.3f} V, "
                                  f"not the stored level {level} it was set to")
        i = values.get(f"{s}_i")
        if i is None:
            raise AlkeepError(f"{where}: no supply current")
        static[cell][st["key"]] = i

    results = {}
    for cell in cells:
        spec = deck.specs[cell]
        cur = static[cell]
        r = {"area_um2": areas[cell], "corner": corner, "temp_C": temp, "vdd_V": VDD,
             "static_mean_A": sum(cur.values()) / len(cur), "static_max_A": max(cur.values()),
             "static_min_A": min(cur.values())}
        if spec.sequential:
            for q in (0, 1):
                qs = [i for k, i in cur.items() if dict(k)["Q"] == q]
                r[f"static_q{q}_A"] = sum(qs) / len(qs)
            leak = (r["static_q0_A"] + r["static_q1_A"]) / 2
            for b in (x for x in deck.benches if x["cell"] == cell):
                _seq_result(cell, b, values, leak, r)
        else:
            per_vector = {}
            for b in (x for x in deck.benches if x["cell"] == cell):
                per_vector.setdefault(str(b["vector"]), {})[b["load"]] = _comb_result(cell, spec, b, values, cur)
            worst = max(per_vector, key=lambda v: per_vector[v]["fo1"]["delay"])
            for load, key in (("fo1", "fo1"), ("2f", "2f")):
                d = per_vector[max(per_vector, key=lambda v: per_vector[v][load]["delay"])][load]
                r[f"delay_{key}_s"] = d["delay"]
                r[f"delay_{key}_rise_s"], r[f"delay_{key}_fall_s"] = d["rise"], d["fall"]
            w = per_vector[worst]
            r["energy_J"], r["energy_with_leak_J"] = w["fo1"]["energy"], w["fo1"]["energy_leak"]
            r["energy_2f_J"], r["energy_2f_with_leak_J"] = w["2f"]["energy"], w["2f"]["energy_leak"]
            r["worst_vector"] = worst
            r["per_vector"] = per_vector
        results[cell] = r
    seconds = time.monotonic() - start
    for r in results.values():
        r["session_s"] = round(seconds, 2)
        r["ngspice_s"] = round(values["_runtime"], 2)
    return results


def _comb_result(cell, spec, b, values, static):
    t = b["tag"]
    where = f"{cell} bench {b['vector']} load {b['load']}"
    v = lambda k: values.get(f"{t}{k}")
    outs = [_level(v(f"vo{k}"), f"{where}: output before edge {k}") for k in range(3)]
    ins = [_level(v(f"vi{k}"), f"{where}: input before edge {k}") for k in range(3)]
    if outs[0] == outs[1] or outs[1] == outs[2] or ins[0] == ins[1]:
        raise AlkeepError(f"{where}: the output never switches (levels {outs}): "
                          f"the vector does not sensitize {spec.main}, or the function is declared wrongly")
    for k in range(3):
        want = spec.func({**b["vector"], spec.main: ins[k]})
        if outs[k] != want:
            raise AlkeepError(f"{where}: output {outs[k]} with {spec.main}={ins[k]}, declared function gives {want}")
    delays, energy, energy_leak = {}, 0.0, 0.0
    for k in (1, 2):
        ti, to, e = v(f"ti{k}"), v(f"to{k}"), v(f"e{k}")
        if None in (ti, to, e):
            raise AlkeepError(f"{where}: edge {k} not measured (the output never switches?)")
        d = to - ti
        if not 0 < d < WINDOW - PRE:
            raise AlkeepError(f"{where}: edge {k} delay {d * 1e12:.1f} ps out of the window")
        delays["rise" if outs[k] == 1 else "fall"] = d
        after = tuple(sorted({**b["vector"], spec.main: ins[k]}.items()))
        e_leak = -e * VDD
        energy_leak += e_leak
        energy += e_leak - static[after] * VDD * WINDOW
    return {"delay": (delays["rise"] + delays["fall"]) / 2, "rise": delays["rise"], "fall": delays["fall"],
            "energy": energy / 2, "energy_leak": energy_leak / 2}


def _seq_result(cell, b, values, leak, r):
    t = b["tag"]
    where = f"{cell} clock-to-Q bench load {b['load']}"
    v = lambda k: values.get(f"{t}{k}")
    outs = [_level(v(f"vo{k}"), f"{where}: Q after clock {k + 1}") for k in range(3)]
    if outs != [1, 0, 1]:
        raise AlkeepError(f"{where}: Q levels {outs} after clocks 1-3, expected [1, 0, 1] (D = 1, 0, 1): "
                          "the output never switches or the cell is declared wrongly")
    d = {}
    for k, edge in ((2, "fall"), (3, "rise")):
        tc, tq = v(f"tc{k}"), v(f"tq{k}")
        if None in (tc, tq) or not 0 < tq - tc < 1e-9:
            raise AlkeepError(f"{where}: clock-to-Q at clock {k} not measured")
        d[edge] = tq - tc
    key = b["load"]
    r[f"delay_{key}_s"] = (d["rise"] + d["fall"]) / 2
    r[f"delay_{key}_rise_s"], r[f"delay_{key}_fall_s"] = d["rise"], d["fall"]
    e = v("e")
    if e is None:
        raise AlkeepError(f"{where}: no supply integral")
    with_leak = -e * VDD / 2          # two clocks in the window
    suffix = "" if key == "fo1" else "_2f"
    r[f"energy{suffix}_with_leak_J"] = with_leak
    r[f"energy{suffix}_J"] = with_leak - leak * VDD * 2e-9


# ---------------------------------------------------------------- ours: asleep, and the whole set

def asleep_states(name: str, netlist: Path | None = None) -> list[tuple[dict, dict, dict]]:
    """Asleep cases of an always-on cell: (input state, .nodeset, expected output levels).
    logic on KAPWR: every input state, outputs by the Verilog model. isolation: the enable at its
    clamping level (cell.yaml `clamp`), the data input low, floating (None: mid-rail through
    1 Tohm) and high, the output at its clamp level (the model's, the same for both data levels). retention: every
    input low as a dead domain leaves them, each stored shadow state (retention_storage's r/rb)."""
    cell = registry.find(name)
    if cell.kind == "retention":
        path = Path(netlist or our_netlist(name))
        block = spice.subckt_blocks(path, [name])[name.lower()]
        shadow = {n: lvl for n, lvl in retention_storage(block, path).items()
                  if n in retention.shadow_nodes(path, name)}
        low = {p: 0 for p in cell.inputs}
        return [(low, {n: VDD * (lvl if q else 1 - lvl) for n, lvl in shadow.items()}, {}) for q in (1, 0)]
    table = model.truth_table(cell)
    out = lambda s: table[tuple(s[i] for i in cell.inputs)]
    if cell.kind == "isolation":
        held, data = registry.clamp_state(cell)
        if len(data) != 1:
            raise AlkeepError(f"{name}: one data input to float asleep, cell.yaml's clamp leaves {data}")
        data = data[0]
        clamp = [out({**held, data: v}) for v in (0, 1)]
        if clamp[0] != clamp[1]:
            raise AlkeepError(f"{name}: the Verilog model passes {data} with {held}: no clamp state to bench asleep")
        return [({**held, data: v}, {}, clamp[0]) for v in (0, None, 1)]
    states = [dict(zip(cell.inputs, v)) for v in itertools.product((0, 1), repeat=len(cell.inputs))]
    return [(s, {}, out(s)) for s in states]


def asleep(names=None, corner: str = "tt", temp: float = 25, workdir: Path | None = None,
           netlists: dict | None = None) -> dict:
    """Current out of KAPWR and the KAPWR-tied well (VPB) with VPWR at 0 V, per always-on cell,
    retention flop or isolation clamp (default our_asleep()): bench.dc_bench_asleep over
    asleep_states (outputs and stored shadow nodes checked), headers' off-current by
    bench.dc_bench_switch (SLEEP high, VPWR held at 0 V: the fingers' off-current; the discharge
    nfet, on, has no voltage across it). A header's awake current, its discharge nfet off across
    VPWR (SLEEP low, into VGND and VNB), is its "static_mean_A" (the library report's 'our
    static'). A cell in a VPWR well (isosrc; rdff, whose shadow latch sits in a KAPWR island) has
    its well collapsed with VPWR: only KAPWR counts; the current a clamp's enable draws from the
    always-on driver is "asleep_enable_max_A".
    name -> {"asleep_mean_A", "asleep_max_A", "asleep_states": [(state, A)], ...}."""
    names = list(names or our_asleep())
    workdir = Path(workdir or OUT / f"ours_asleep_{corner}_{temp:g}C")
    results = {}
    for name in names:
        cell = registry.find(name)
        pex = Path((netlists or {}).get(name) or our_netlist(name))
        if cell.kind == "switch":
            res = bench.dc_bench_switch(pex, name, cell.inputs[0], corner, temp=temp, workdir=workdir / name)
            ioff, awake = res.values.get("Ioff"), res.values.get("Iawake")
            if ioff is None or awake is None:
                raise AlkeepError(f"{name}: no off-current / awake current measured ({res.failures})")
            rows = [({cell.inputs[0]: 1}, ioff)]
        else:
            if cell.well != "kapwr" and cell.kind not in ("isolation", "retention"):
                raise AlkeepError(f"{name}: not an always-on cell (cell.yaml well {cell.well}): nothing to bench asleep")
            rows, enable_amps = [], []
            enable = next(iter(registry.clamp_state(cell)[0])) if cell.kind == "isolation" else None
            cases = asleep_states(name, pex)
            for k, nodeset in enumerate({tuple(ns.items()): ns for _, ns, _ in cases}.values()):
                mine = [c for c in cases if c[1] == nodeset]
                res = bench.dc_bench_asleep(pex, name, cell.inputs, cell.outputs, corner, [s for s, _, _ in mine],
                                            vpb=0.0 if cell.well == "vpwr" else None,
                                            temp=temp, workdir=workdir / f"{name}_{k}", nodeset=nodeset)
                if enable:
                    enable_amps += [row["IN"][enable] for row in res.values["states"]]
                for (state, ns, want), row in zip(mine, res.values["states"]):
                    where = f"{name} asleep {state}"
                    for o, level in want.items():
                        if _level(row[o], f"{where}: output {o}") != level:
                            raise AlkeepError(f"{where}: output {o} at {row[o]:.3f} V, expected {level}")
                    for node, volts in ns.items():
                        if _level(row["nodes"][node], f"{where}: stored node {node}") != round(volts / VDD):
                            raise AlkeepError(f"{where}: stored node {node} at {row['nodes'][node]:.3f} V, "
                                              f"did not hold {volts:g} V")
                    rows.append(({**state, **({"stored": ns} if ns else {})}, row["total"]))
        amps = [a for _, a in rows]
        results[name] = {"asleep_mean_A": sum(amps) / len(amps), "asleep_max_A": max(amps),
                         "asleep_states": rows, "corner": corner, "temp_C": temp}
        if cell.kind == "switch":
            results[name]["static_mean_A"] = awake
        if cell.kind == "isolation":
            results[name]["asleep_enable_max_A"] = max(enable_amps)
    return results


def measure_ours(corner: str = "tt", temp: float = 25, workdir: Path | None = None) -> dict:
    """Our CMOS and power cells by the kit benches (measure: our_cells(), one ngspice session),
    and the asleep current of the always-on ones and the clamps (asleep: our_asleep()), at
    `corner`, `temp`."""
    workdir = Path(workdir or OUT / f"ours_{corner}_{temp:g}C")
    results = measure(our_cells(), corner, temp, workdir=workdir / "bench")
    for name, r in asleep(our_asleep(), corner, temp, workdir=workdir / "asleep").items():
        results.setdefault(name, {"area_um2": lef_areas([name], cells_lef(name))[name], "corner": corner,
                                  "temp_C": temp, "vdd_V": VDD}).update(r)
    return results


# ---------------------------------------------------------------- report

def write_report(results: dict, path) -> Path:
    path = Path(path)
    any_r = next(iter(results.values()))
    lines = [
        "# Kit comparison cells (sky130_fd_sc_hd), by our own ngspice runs",
        "",
        f"Corner {any_r['corner']}, {any_r['temp_C']:g} C, {any_r['vdd_V']} V; kit SPICE "
        "(libs.ref/sky130_fd_sc_hd/spice), full combined model library (continuous models); "
        "not the kit Liberty. Made by `alkeep.kitcells.measure` / `write_report` "
        f"(one ngspice session, {any_r['session_s']:.1f} s wall).",
        "",
        "- Area: LEF SIZE.",
        "- Delay: 50 %-50 % DUT input to output, mean of output rise and fall, worst sensitizing "
        "vector of the main input (side inputs held); input driven through one copy of the same "
        "cell from a 50 ps ideal edge. FO1 = main input of one more copy; 2 fF = a capacitor. "
        "Sequential: clock-to-Q (clock and D through kit buf_2).",
        "- Energy: per output transition at FO1 (VPWR+VPB charge x VDD over 2 ns windows, rise + fall "
        "halved), leakage of the state after each edge subtracted; 'with leak' unsubtracted. "
        "Sequential: per clock with D toggling (Q toggles every clock).",
        "- Static: DC operating point over all input states (sequential: clock low, both D levels, "
        "both stored states), VPWR+VPB current, gmin 1e-15 (spice.GMIN; ngspice's default 1e-12 "
        "adds ~1.8 pA per junction and gave about 4x these currents).",
        f"- Leakage taken off the energy: at most {max(r['energy_with_leak_J'] - r['energy_J'] for r in results.values()) * 1e21:.2f} zJ "
        "per cell, invisible at this precision.",
        "",
        "| cell | area um^2 | delay FO1 ps | delay 2 fF ps | energy fJ | energy w/ leak fJ | "
        "energy 2 fF fJ | static mean pA | static max pA |",
        "|---|---:|---:|---:|---:|---:|---:|---:|---:|",
    ]
    for name, r in results.items():
        lines.append(f"| {name.replace(PREFIX, '')} | {r['area_um2']:.3f} | {r['delay_fo1_s'] * 1e12:.1f} | "
                     f"{r['delay_2f_s'] * 1e12:.1f} | {r['energy_J'] * 1e15:.2f} | "
                     f"{r['energy_with_leak_J'] * 1e15:.2f} | {r['energy_2f_J'] * 1e15:.2f} | "
                     f"{r['static_mean_A'] * 1e12:.2f} | {r['static_max_A'] * 1e12:.2f} |")
    seq = [(n, r) for n, r in results.items() if "static_q0_A" in r]
    if seq:
        lines += ["", "Sequential static current by stored state (mean over D), pA: "
                  + "; ".join(f"{n.replace(PREFIX, '')} Q=0 {r['static_q0_A'] * 1e12:.2f}, "
                              f"Q=1 {r['static_q1_A'] * 1e12:.2f}" for n, r in seq) + "."]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path
