"""Kit baseline for `alkeep sleep-leak lfsr16`: the LFSR built from sky130_fd_sc_hd cells.

Flow (build_kit_lfsr(); outputs only in build/kit_lfsr16/):
  1. RTL check: flow/lfsr16/lfsr16.v in Icarus against the Python reference model
     (lfsr_next); the sequence must visit 65535 distinct states and come back to the seed.
  2. ORFS on sky130hd (flow/lfsr16/config.mk): synthesis to GDS, final netlist 6_final.v.
  3. Magic (kit sky130A tech): the routed GDS flattened and extracted (devices + C, coupling),
     ext2spice; the device counts must equal the kit SPICE of the placed cells.
  4. ngspice leakage bench: states from a short clocked transient (reset, then k clocks),
     then one DC operating point per state with the clock low and rst_n high, the state held
     by .nodeset on every logic-level node. Three copies of the block (one per state) sit in
     one deck, so one model load serves every state and temperature of a corner.
  5. Active current at 1 MHz (tt), core and cell areas, and the kit Liberty leakage sum.

Models: the full combined library (`spice.model_lines(corner, full=True)`), not the trimmed
copy: the hd flops hold sky130_fd_pr__special_nfet_01v8 (and the kit lists
special_pfet_01v8_hvt), whose models come from libs.ref/sky130_fd_pr per-corner files through
corners/<corner>.spice, outside the files the trimmed copy is made from. The full library
loads in ~5 s per corner, small beside the bench.

Supply names: ORFS's sky130hd PDN ties VPWR/VPB to net VDD and VGND/VNB to net VSS.
"""
from __future__ import annotations

import hashlib
import json
import os
import re
import subprocess
import time
from collections import Counter
from pathlib import Path

from . import BUILD, REPO, pdk, spice
from .errors import AlkeepError
from .magic import run_magic, tcl_quote

TOP = "lfsr16"
FLOW = REPO / "flow" / "lfsr16"
OUT = BUILD / "kit_lfsr16"
ORFS_DIR = OUT / "orfs"
EXT_DIR = OUT / "ext"
BENCH_DIR = OUT / "bench"
RESULTS = ORFS_DIR / "results" / "sky130hd" / TOP / "base"

SEED = 0xACE1                  # reset value in lfsr16.v
TAPS = (15, 14, 12, 3)         # x^16 + x^15 + x^13 + x^4 + 1, bit indices of q
PERIOD = 65535
VDD = 1.8
STATE_CLOCKS = (0, 3, 11)      # states measured: reset state, after 3 and after 11 clocks
PORTS = ["clk", "rst_n"] + [f"q_{i}" for i in range(16)] + ["VDD", "VSS"]
SUBCKT = "lfsr16_ext"
PFETS = ("sky130_fd_pr__pfet_01v8_hvt", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__special_pfet_01v8_hvt")
LEAK_RANGE_NA = (0.001, 1000.0)  # sane total for ~30 cells at any corner and temperature
# KLU: with ~740 .nodeset lines, ngspice's default SPARSE solver spent 45 s loading the matrix
# of the leakage op (KLU 6 s, same currents to 0.05%); abstol 1e-15 there for pA-level sums.
SOLVER = ".option klu abstol=1e-15"
TRAN_SOLVER = ".option klu"
ORFS_TIMEOUT = 900


# ---------------------------------------------------------------- reference model and RTL

def lfsr_next(q: int) -> int:
    feedback = 0
    for t in TAPS:
        feedback ^= (q >> t) & 1
    return ((q << 1) & 0xFFFF) | feedback


def lfsr_state(clocks: int, seed: int = SEED) -> int:
    q = seed
    for _ in range(clocks):
        q = lfsr_next(q)
    return q


TESTBENCH = """\
`timescale 1ns/1ps
module tb;
  reg clk = 0, rst_n = 0;
  wire [15:0] q;
  lfsr16 dut(.clk(clk), .rst_n(rst_n), .q(q));
  integer i;
  initial begin
    #3 $display("R %h", q);
    rst_n = 1;
    for (i = 0; i < %(cycles)d; i = i + 1) begin
      #5 clk = 1; #5 clk = 0;
      $display("S %h", q);
    end
    $finish;
  end
endmodule
"""


def check_rtl(rtl: Path = FLOW / "lfsr16.v", workdir: Path = OUT / "rtl") -> dict:
    """Run the RTL in Icarus for PERIOD+1 clocks; it must match lfsr_next from SEED and visit
    PERIOD distinct nonzero states. Raises AlkeepError naming the first difference."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    tb = workdir / "tb.v"
    tb.write_text(TESTBENCH.replace("%(cycles)d", str(PERIOD + 1)))
    binary = workdir / "tb.vvp"
    start = time.monotonic()
    proc = subprocess.run([pdk.tool("iverilog"), "-g2005", "-o", str(binary), str(tb), str(rtl)],
                          capture_output=True, text=True)
    if proc.returncode:
        raise AlkeepError(f"iverilog failed on {rtl}: {proc.stderr.strip()}")
    proc = subprocess.run([pdk.tool("vvp"), "-n", str(binary)], capture_output=True, text=True,
                          cwd=workdir, timeout=300)
    if proc.returncode:
        raise AlkeepError(f"vvp failed on {rtl}: {proc.stderr.strip()}")
    states = []
    for line in proc.stdout.splitlines():
        if line[:2] in ("R ", "S "):
            if "x" in line.lower() or "z" in line.lower():
                raise AlkeepError(f"{rtl}: q is unknown ({line.strip()})")
            states.append(int(line[2:], 16))
    if len(states) != PERIOD + 2:
        raise AlkeepError(f"{rtl}: expected {PERIOD + 2} states from the testbench, got {len(states)}")
    if states[0] != SEED:
        raise AlkeepError(f"{rtl}: reset state {states[0]:04x}, expected seed {SEED:04x}")
    for n, (a, b) in enumerate(zip(states, states[1:])):
        if b != lfsr_next(a):
            raise AlkeepError(f"{rtl}: clock {n + 1}: {a:04x} -> {b:04x}, reference gives {lfsr_next(a):04x}")
    distinct = set(states[:PERIOD])
    if len(distinct) != PERIOD or 0 in distinct or states[PERIOD] != SEED:
        raise AlkeepError(f"{rtl}: {len(distinct)} distinct states before repeat, expected {PERIOD}")
    return {"distinct": len(distinct), "seconds": time.monotonic() - start}


# ---------------------------------------------------------------- ORFS

def run_orfs(config: Path = FLOW / "config.mk", workdir: Path = ORFS_DIR, progress=None) -> dict:
    """ORFS from Verilog to GDS in workdir; returns the final GDS, netlist, DEF and runtime."""
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (flow_home / "Makefile").is_file():
        raise AlkeepError(f"ORFS not found: {flow_home}/Makefile is missing (set FLOW_HOME)")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, TMPDIR="/tmp", FLOW_HOME=str(flow_home))   # yosys-abc hangs on a long TMPDIR
    cmd = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={Path(config).resolve()}",
           f"NUM_CORES={len(os.sched_getaffinity(0))}"]   # as nproc
    start = time.monotonic()
    with open(workdir / "make.log", "w") as log:
        try:
            proc = subprocess.run(cmd, cwd=workdir, env=env, stdout=log, stderr=subprocess.STDOUT,
                                  timeout=ORFS_TIMEOUT)
        except subprocess.TimeoutExpired:
            raise AlkeepError(f"ORFS ran longer than {ORFS_TIMEOUT} s (log {workdir / 'make.log'})")
    seconds = time.monotonic() - start
    if proc.returncode:
        tail = (workdir / "make.log").read_text().strip().splitlines()[-3:]
        raise AlkeepError(f"ORFS failed (exit {proc.returncode}, log {workdir / 'make.log'}): " + " | ".join(tail))
    results = workdir / "results" / "sky130hd" / TOP / "base"
    out = {"gds": results / "6_final.gds", "netlist": results / "6_final.v",
           "def": results / "6_final.def", "seconds": seconds}
    for key in ("gds", "netlist", "def"):
        if not out[key].is_file():
            raise AlkeepError(f"ORFS finished without {out[key]}")
    drc = workdir / "reports" / "sky130hd" / TOP / "base" / "5_route_drc.rpt"
    if drc.is_file() and drc.read_text().strip():
        raise AlkeepError(f"ORFS detailed route left DRC violations: {drc}")
    if progress:
        progress(f"ORFS done in {seconds:.0f} s")
    return out


def placed_cells(def_path: Path) -> Counter:
    """Kit cells placed in a DEF (COMPONENTS section), by cell name."""
    text = Path(def_path).read_text()
    m = re.search(r"^COMPONENTS \d+ ;(.*?)^END COMPONENTS", text, re.S | re.M)
    if not m:
        raise AlkeepError(f"{def_path}: no COMPONENTS section")
    return Counter(re.findall(r"^\s*-\s+\S+\s+(sky130_fd_sc_hd__\w+)", m.group(1), re.M))


def def_core_area(def_path: Path) -> float:
    """Core area (um^2): the sum of the DEF's ROW areas."""
    text = Path(def_path).read_text()
    units = int(re.search(r"UNITS DISTANCE MICRONS (\d+)", text).group(1))
    rows = re.findall(r"^ROW \S+ (\S+) \S+ \S+ \S+ DO (\d+) BY (\d+) STEP (\d+) (\d+)", text, re.M)
    if not rows:
        raise AlkeepError(f"{def_path}: no ROW statements")
    sites = {"unithd": (0.46, 2.72)}
    area = 0.0
    for site, nx, ny, _, _ in rows:
        if site not in sites:
            raise AlkeepError(f"{def_path}: unknown site {site}")
        w, h = sites[site]
        area += int(nx) * int(ny) * w * h
    return round(area, 4)


# ---------------------------------------------------------------- kit views (read, never copied)

def kit_liberty(name: str = "sky130_fd_sc_hd__tt_025C_1v80.lib") -> Path:
    return pdk._kit_file(f"libs.ref/sky130_fd_sc_hd/lib/{name}")


def liberty_cells(path: Path) -> dict[str, dict]:
    """area (um^2) and cell_leakage_power (lib units, nW for the kit) of each cell."""
    text = Path(path).read_text()
    unit = re.search(r'leakage_power_unit\s*:\s*"?([\d.]*)(\w+)"?', text)
    if not unit or unit.group(2) != "nW" or unit.group(1) not in ("", "1"):
        raise AlkeepError(f"{path}: expected leakage_power_unit 1nW")
    cells = {}
    starts = [(m.start(), m.group(1)) for m in re.finditer(r'\bcell\s*\(\s*"?(\w+)"?\s*\)\s*\{', text)]
    for (pos, name), (end, _) in zip(starts, starts[1:] + [(len(text), "")]):
        body = text[pos:end]
        area = re.search(r"\barea\s*:\s*([\d.eE+-]+)", body)
        leak = re.search(r"\bcell_leakage_power\s*:\s*([\d.eE+-]+)", body)
        cells[name] = {"area": float(area.group(1)) if area else 0.0,
                       "leakage_nW": float(leak.group(1)) if leak else 0.0}
    return cells


def kit_device_counts(cells: Counter) -> Counter:
    """Transistors (by model) the kit SPICE gives the placed cells."""
    text = pdk.kit_cell_spice().read_text()
    per_cell: dict[str, Counter] = {}
    current = None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            current = words[1]
            per_cell[current] = Counter()
        elif words[0].lower() == ".ends":
            current = None
        elif current and words[0][0] in "Xx" and len(words) > 5:
            per_cell[current][words[5]] += 1
    total = Counter()
    for cell, n in cells.items():
        if cell not in per_cell:
            raise AlkeepError(f"kit SPICE has no subckt {cell}")
        for model, k in per_cell[cell].items():
            total[model] += k * n
    return total


# ---------------------------------------------------------------- Magic extraction

def extract(gds: Path, workdir: Path = EXT_DIR, top: str = TOP) -> Path:
    """Flatten the routed GDS and extract devices + C (coupling, cthresh 0); ext2spice."""
    script = f"""
gds read {tcl_quote(Path(gds).resolve())}
load {top}
select top cell
flatten {top}_flat
load {top}_flat
select top cell
extract do capacitance
extract do coupling
extract all
ext2spice cthresh 0
ext2spice -o {top}_flat.spice
"""
    run_magic(script, workdir, "extract")
    out = Path(workdir) / f"{top}_flat.spice"
    if not out.is_file():
        raise AlkeepError(f"Magic wrote no {out}")
    return out


def device_counts(netlist: Path) -> Counter:
    counts = Counter()
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if words and words[0][0] in "Xx" and len(words) > 5:
            counts[words[5]] += 1
    return counts


def check_extraction(netlist: Path, def_path: Path) -> dict:
    """The extracted devices equal, model by model, the kit SPICE of the placed cells."""
    got, want = device_counts(netlist), kit_device_counts(placed_cells(def_path))
    if got != want:
        diff = {m: (got.get(m, 0), want.get(m, 0)) for m in set(got) | set(want) if got.get(m) != want.get(m)}
        raise AlkeepError(f"{netlist}: extracted devices differ from the kit cells (got, want): {diff}")
    return dict(got)


# ---------------------------------------------------------------- bench netlist

def bench_netlist(extracted: Path, out: Path) -> Path:
    """The flat extraction as `.subckt lfsr16_ext <PORTS>` with q[i] named q_i.

    Checks: every port net is present; every pfet body is VDD and every nfet body VSS."""
    body, devices = [], 0
    nets: set[str] = set()
    for num, raw in enumerate(Path(extracted).read_text().splitlines(), 1):
        line = re.sub(r"\[(\d+)\]", r"_\1", raw)
        line = re.sub(r"\s+\*\*FLOATING\s*$", "", line)   # Magic's note; not a SPICE comment inline
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower().startswith((".subckt", ".ends", ".end")):
            continue
        if words[0][0] in "Xx":
            devices += 1
            model, bulk = words[5], words[4]
            want = "VDD" if model in PFETS else "VSS"
            if bulk != want:
                raise AlkeepError(f"{extracted}:{num}: {words[0]} ({model}) body on {bulk}, expected {want}")
            nets.update(words[1:5])
        elif words[0][0] in "Cc":
            nets.update(words[1:3])
        body.append(line)
    if not devices:
        raise AlkeepError(f"{extracted}: no devices")
    missing = [p for p in PORTS if p not in nets]
    if missing:
        raise AlkeepError(f"{extracted}: nets missing from the extraction: {', '.join(missing)}")
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(f"* {extracted} as a subckt for the leakage bench\n"
                   f".subckt {SUBCKT} {' '.join(PORTS)}\n" + "\n".join(body) + f"\n.ends {SUBCKT}\n")
    return out


def _raw_ascii(path: Path) -> tuple[list[str], list[list[float]]]:
    """Variables and points of an ngspice ASCII raw file (real data)."""
    lines = Path(path).read_text().splitlines()
    names, i = [], 0
    while not lines[i].startswith("Variables:"):
        i += 1
    i += 1
    while not lines[i].startswith("Values:"):
        names.append(lines[i].split()[1])
        i += 1
    points, values = [], []
    for line in lines[i + 1:]:
        words = line.split()
        if not words:
            continue
        if len(words) == 2:
            if values:
                points.append(values)
            values = [float(words[1])]
        else:
            values.append(float(words[0]))
    if values:
        points.append(values)
    return names, points


def _state_times(hold=60e-9, period=20e-9):
    """Stimulus: rst_n low to 5 ns; then for each state, clock pulses and a hold window."""
    clk = [(0.0, 0.0)]
    t, edge, captures, done = 5e-9 + hold, 0.1e-9, [], 0
    for k in STATE_CLOCKS:
        for _ in range(k - done):
            clk += [(t, 0.0), (t + edge, VDD), (t + period / 2, VDD), (t + period / 2 + edge, 0.0)]
            t += period
        done = k
        t += hold
        captures.append(t - 1e-9)
    return clk, captures, t


def state_nodesets(netlist: Path, workdir: Path = BENCH_DIR) -> dict:
    """Logic-level node voltages of each state, from one clocked transient at tt 25 C.

    Returns {"states": [hex...], "nodesets": [{node: 0|1.8}...]} (nodes inside the subckt);
    cached against the netlist's text. The q outputs must equal the reference model."""
    workdir = Path(workdir)
    cache = workdir / "states.json"
    key = str(hash_text(Path(netlist).read_text()))
    if cache.is_file():
        data = json.loads(cache.read_text())
        if data.get("key") == key:
            return data
    clk, captures, stop = _state_times()
    pwl = " ".join(f"{t:.4g} {v:g}" for t, v in clk)
    deck = (f"* lfsr16 kit: state transient\n{spice.model_lines('tt', full=True)}"
            f"{spice.options_line(temp=25)}{TRAN_SOLVER}\n.include {Path(netlist).resolve()}\n"
            f"XT clk rst_n {' '.join(PORTS[2:18])} VDD VSS {SUBCKT}\n"
            f"VVDD VDD 0 {VDD}\nVVSS VSS 0 0\n"
            f"VRST rst_n 0 PWL(0 0 5n 0 5.1n {VDD})\nVCLK clk 0 PWL({pwl})\n"
            ".control\nset filetype=ascii\n"
            f"tran 0.1n {stop:.4g} 0 1n\nwrite states.raw\n.endc\n.end\n")
    spice.run_deck(deck, workdir, "states")
    names, points = _raw_ascii(workdir / "states.raw")
    times = [p[0] for p in points]
    states, nodesets = [], []
    for k, tc in zip(STATE_CLOCKS, captures):
        idx = min(range(len(times)), key=lambda j: abs(times[j] - tc))
        v = dict(zip(names, points[idx]))
        want = lfsr_state(k)
        got = _read_q(lambda i: v.get(f"v(q_{i})"), f"transient at {tc * 1e9:.0f} ns")
        if got != want:
            raise AlkeepError(f"{netlist}: after {k} clocks the extracted block holds {got:04x}, "
                              f"the reference {want:04x}")
        sets = {}
        for name, value in v.items():
            if not name.startswith("v("):
                continue
            node = name[2:-1]
            if node.startswith("xt."):
                node = node[3:]             # a net inside the block
            elif not re.fullmatch(r"q_\d+", node):
                continue                    # sources' nodes, and model-internal (m.xt....) nodes
            if value < 0.2 * VDD:
                sets[node] = 0.0
            elif value > 0.8 * VDD:
                sets[node] = VDD
        states.append(f"{want:04x}")
        nodesets.append(sets)
    data = {"key": key, "states": states, "clocks": list(STATE_CLOCKS), "nodesets": nodesets}
    cache.write_text(json.dumps(data))
    return data


def hash_text(text: str) -> str:
    return hashlib.sha256(text.encode()).hexdigest()[:16]


def _read_q(volt, where) -> int:
    q = 0
    for i in range(16):
        v = volt(i)
        if v is None:
            raise AlkeepError(f"{where}: no voltage for q_{i}")
        if 0.1 * VDD < v < 0.9 * VDD:
            raise AlkeepError(f"{where}: q_{i} at {v:.3f} V is not a logic level")
        q |= (v > VDD / 2) << i
    return q


# ---------------------------------------------------------------- leakage and active benches

def _copy_node(s: int, node: str) -> str:
    """Name, in the leakage deck, of a block net of state copy s."""
    return f"q{s}_{node[2:]}" if re.fullmatch(r"q_\d+", node) else f"xs{s}.{node}"


def leakage_deck(netlist: Path, corner: str, temps, nodesets: dict, models: str | None = None) -> str:
    """One copy of the block per state (own supply sources), DC op per temperature."""
    lines = [f"* lfsr16 kit: sleep leakage, corner {corner}",
             models if models is not None else spice.model_lines(corner, full=True).strip(),
             spice.options_line(temp=temps[0]).strip(), SOLVER,
             f".include {Path(netlist).resolve()}",
             "VCLK clk 0 0", f"VRST rst_n 0 {VDD}", "VVSS VSS 0 0"]
    for s, sets in enumerate(nodesets["nodesets"]):
        q = " ".join(f"q{s}_{i}" for i in range(16))
        lines += [f"XS{s} clk rst_n {q} VDD{s} VSS {SUBCKT}", f"VVDD{s} VDD{s} 0 {VDD}"]
        lines += [f".nodeset v({_copy_node(s, node)})={value:g}" for node, value in sets.items()]
    ctl = [".control"]
    for n, temp in enumerate(temps):
        ctl += [f"option temp={temp:g}", "op"]
        ctl += [f"let t{n}_i_vdd{s} = -i(VVDD{s})" for s in range(len(nodesets["nodesets"]))]
        ctl += [f"print t{n}_i_vdd{s}" for s in range(len(nodesets["nodesets"]))]
        ctl += [f"let t{n}_i_vss = i(VVSS)", f"let t{n}_i_clk = -i(VCLK)", f"let t{n}_i_rst = -i(VRST)",
                f"print t{n}_i_vss t{n}_i_clk t{n}_i_rst"]
        for s in range(len(nodesets["nodesets"])):
            ctl += [f"let t{n}_s{s}_q{i} = v(q{s}_{i})" for i in range(16)]
            ctl += [f"print " + " ".join(f"t{n}_s{s}_q{i}" for i in range(16))]
    return "\n".join(lines + ctl + [".endc", ".end", ""])


def leakage(netlist: Path, corner: str, temps, workdir: Path, models: str | None = None,
            nodesets: dict | None = None) -> list[dict]:
    """Static supply current of each state at each temperature (one ngspice session).

    Per temperature: {"corner", "temp", "states": {hex: {"clocks", "i_vdd_nA", "p_nW"}},
    "i_vss_nA", "i_clk_nA", "i_rst_nA", "mean_nA", "mean_nW"} (currents into the block from
    each source). Raises AlkeepError when a state is not held or a current is outside
    LEAK_RANGE_NA. models: deck lines replacing the full library (tests); nodesets: as
    state_nodesets returns (default: computed for this netlist)."""
    if not Path(netlist).is_file():
        raise AlkeepError(f"leakage bench: netlist {netlist} is missing")
    if nodesets is None:
        nodesets = state_nodesets(netlist, workdir)
    deck = leakage_deck(netlist, corner, list(temps), nodesets, models)
    name = f"leak_{corner}"
    values = spice.run_deck(deck, workdir, name)
    results = []
    nstate = len(nodesets["states"])
    for n, temp in enumerate(temps):
        where = f"{Path(workdir) / name}.sp, {corner} {temp:g} C"
        states = {}
        for s, hexstate in enumerate(nodesets["states"]):
            got = _read_q(lambda i: values.get(f"t{n}_s{s}_q{i}"), f"{where}, state {hexstate}")
            if got != int(hexstate, 16):
                raise AlkeepError(f"{where}: state {hexstate} not held at the operating point (q = {got:04x})")
            i_vdd = values.get(f"t{n}_i_vdd{s}")
            if i_vdd is None:
                raise AlkeepError(f"{where}: no supply current for state {hexstate}")
            i_na = i_vdd * 1e9
            if not LEAK_RANGE_NA[0] <= i_na <= LEAK_RANGE_NA[1]:
                raise AlkeepError(f"{where}: state {hexstate} supply current {i_na:.4g} nA is outside "
                                  f"{LEAK_RANGE_NA[0]}..{LEAK_RANGE_NA[1]} nA")
            states[hexstate] = {"clocks": nodesets["clocks"][s], "i_vdd_nA": i_na, "p_nW": i_na * VDD}
        extra = {k: values.get(f"t{n}_{k}") for k in ("i_vss", "i_clk", "i_rst")}
        if None in extra.values():
            raise AlkeepError(f"{where}: missing rail currents {extra}")
        mean = sum(s["i_vdd_nA"] for s in states.values()) / nstate
        results.append({"corner": corner, "temp": temp, "states": states,
                        "i_vss_nA": extra["i_vss"] * 1e9, "i_clk_nA": extra["i_clk"] * 1e9,
                        "i_rst_nA": extra["i_rst"] * 1e9, "mean_nA": mean, "mean_nW": mean * VDD,
                        "runtime_s": values["_runtime"]})
    return results


def active(netlist: Path, corner: str = "tt", temp: float = 25, freq: float = 1e6, cycles: int = 5,
           workdir: Path = BENCH_DIR) -> dict:
    """Average VDD current while clocking at freq for `cycles` cycles after reset (first cycle
    skipped); the state after the run must equal the reference model."""
    period, edge = 1.0 / freq, 0.1e-9
    t0 = 20e-9
    clk = [(0.0, 0.0)]
    for c in range(cycles):
        t = t0 + c * period
        clk += [(t, 0.0), (t + edge, VDD), (t + period / 2, VDD), (t + period / 2 + edge, 0.0)]
    stop = t0 + cycles * period
    pwl = " ".join(f"{t:.6g} {v:g}" for t, v in clk)
    deck = (f"* lfsr16 kit: active current at {freq:g} Hz\n{spice.model_lines(corner, full=True)}"
            f"{spice.options_line(temp=temp)}{TRAN_SOLVER}\n.include {Path(netlist).resolve()}\n"
            f"XT clk rst_n {' '.join(PORTS[2:18])} VDD VSS {SUBCKT}\n"
            f"VVDD VDD 0 {VDD}\nVVSS VSS 0 0\n"
            f"VRST rst_n 0 PWL(0 0 5n 0 5.1n {VDD})\nVCLK clk 0 PWL({pwl})\n"
            ".control\n"
            f"tran 0.05n {stop:.6g} 0 {period / 200:.4g}\n"
            f"meas tran i_avg avg i(VVDD) from={t0 + period - 2e-9:.6g} to={stop - 2e-9:.6g}\n"
            + "".join(f"meas tran qend{i} find v(q_{i}) at={stop - 5e-9:.6g}\n" for i in range(16))
            + ".endc\n.end\n")
    values = spice.run_deck(deck, workdir, f"active_{corner}")
    got = _read_q(lambda i: values.get(f"qend{i}"), f"active bench {corner}")
    want = lfsr_state(cycles)
    if got != want:
        raise AlkeepError(f"active bench: after {cycles} clocks q = {got:04x}, reference {want:04x}")
    if values.get("i_avg") is None:
        raise AlkeepError("active bench: no average current")
    i_avg = -values["i_avg"]
    return {"corner": corner, "temp": temp, "freq_Hz": freq, "cycles_averaged": cycles - 1,
            "i_avg_uA": i_avg * 1e6, "p_uW": i_avg * VDD * 1e6, "e_per_cycle_pJ": i_avg * VDD / freq * 1e12,
            "runtime_s": values["_runtime"]}


# ---------------------------------------------------------------- API for the lead

def _bench_net(progress=None) -> Path:
    """The kit LFSR's bench netlist; the whole baseline is built first where it is missing."""
    net = BENCH_DIR / "lfsr16_bench.spice"
    ext = EXT_DIR / f"{TOP}_flat.spice"
    if not ext.is_file():
        (progress or print)(f"kit LFSR16: {ext} missing, building the baseline (ORFS sky130hd, extraction, benches)")
        build_kit_lfsr(progress or print)
    if not net.is_file() or net.stat().st_mtime < ext.stat().st_mtime:
        bench_netlist(ext, net)
    return net


def kit_lfsr_leakage(corner: str, temp: float, progress=None) -> dict:
    """Sleep leakage of the kit LFSR (built by build_kit_lfsr) at one corner and temperature."""
    return kit_lfsr_leakage_temps(corner, [temp], progress)[0]


def kit_lfsr_leakage_temps(corner: str, temps, progress=None) -> list[dict]:
    """As kit_lfsr_leakage for several temperatures in one ngspice session (one model load)."""
    return leakage(_bench_net(progress), corner, list(temps), BENCH_DIR)


def lef_sizes(names) -> dict[str, float]:
    """Cell areas (um^2) from the kit LEF's SIZE statements."""
    text = pdk._kit_file("libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef").read_text()
    sizes = {}
    for name in names:
        m = re.search(rf"^MACRO {name}\s*$.*?^\s*SIZE ([\d.]+) BY ([\d.]+) ;", text, re.S | re.M)
        if not m:
            raise AlkeepError(f"kit LEF has no SIZE for {name}")
        sizes[name] = float(m.group(1)) * float(m.group(2))
    return sizes


NO_DEVICE_CELLS = ("__fill_", "__tapvpwrvgnd_")   # no transistors; absent from the kit Liberty


def liberty_leakage(def_path: Path) -> dict:
    """Kit Liberty (tt 25 C 1.8 V) cell_leakage_power summed over the placed cells, and areas."""
    cells = placed_cells(def_path)
    lib = liberty_cells(kit_liberty())
    total = 0.0
    for c, n in cells.items():
        if c in lib:
            total += lib[c]["leakage_nW"] * n
        elif not any(k in c for k in NO_DEVICE_CELLS):
            raise AlkeepError(f"{kit_liberty()}: no cell {c}")
    size = lef_sizes(cells)
    logic = sum(size[c] * n for c, n in cells.items() if not any(k in c for k in NO_DEVICE_CELLS))
    taps = sum(size[c] * n for c, n in cells.items() if "__tapvpwrvgnd_" in c)
    return {"liberty": kit_liberty().name, "leakage_nW": total, "leakage_nA": total / VDD,
            "cells": dict(cells), "cell_area_um2": round(logic, 4), "tap_area_um2": round(taps, 4)}


def build_kit_lfsr(progress=None) -> dict:
    """The whole baseline: RTL check, ORFS, extraction, benches; writes build/kit_lfsr16/summary.json."""
    say = progress or (lambda msg: None)
    summary: dict = {}
    t = time.monotonic()
    summary["rtl"] = check_rtl()
    say(f"RTL: {summary['rtl']['distinct']} distinct states")
    orfs = run_orfs(progress=say)
    summary["orfs_s"] = orfs["seconds"]
    t1 = time.monotonic()
    ext = extract(orfs["gds"])
    summary["devices"] = check_extraction(ext, orfs["def"])
    summary["extract_s"] = time.monotonic() - t1
    say(f"extracted {sum(summary['devices'].values())} transistors")
    net = bench_netlist(ext, BENCH_DIR / "lfsr16_bench.spice")
    t1 = time.monotonic()
    summary["states"] = state_nodesets(net)["states"]
    summary["states_s"] = time.monotonic() - t1
    summary["leakage"] = []
    for corner, temps in (("tt", [25]), ("ss", [25])):
        for r in leakage(net, corner, temps, BENCH_DIR):
            summary["leakage"].append(r)
            say(f"leakage {corner} {r['temp']} C: {r['mean_nA']:.3f} nA mean over states")
    summary["active"] = active(net)
    say(f"active tt 1 MHz: {summary['active']['i_avg_uA']:.3f} uA")
    summary["liberty"] = liberty_leakage(orfs["def"])
    summary["core_area_um2"] = def_core_area(orfs["def"])
    summary["total_s"] = time.monotonic() - t
    (OUT / "summary.json").write_text(json.dumps(summary, indent=1, default=str))
    return summary


def corners(temps=(-40, 25, 125), corner_list=("ff", "tt", "ss")) -> list[dict]:
    """For `make corners`: leakage at every corner and temperature (one session per corner)."""
    out = []
    for corner in corner_list:
        out += kit_lfsr_leakage_temps(corner, temps)
    return out
