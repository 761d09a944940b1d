"""The cell's Verilog model, run in Icarus Verilog: the reference a simulation is compared to."""
import itertools
import subprocess
import tempfile
from pathlib import Path

from . import pdk, views
from .errors import AlkeepError


def run(cell, assignments: list) -> list:
    """Apply each {input: 0/1} of `assignments` in turn to the cell's Verilog model in Icarus;
    return the outputs after each, {output: 0/1, or None for x/z}."""
    lines = ["module tb;"]
    lines += [f"  reg {i};" for i in cell.inputs] + [f"  wire {o};" for o in cell.outputs]
    conns = ", ".join(f".{p}({p})" for p in cell.ports)
    lines += [f"  {cell.name} dut ({conns});", "  initial begin"]
    shown = " ".join("%b" for _ in cell.outputs)
    for values in assignments:
        lines += [f"    {i} = {int(b)};" for i, b in values.items()] + ["    #1;"]
        lines.append(f'    $display("ROW {shown}", {", ".join(cell.outputs)});')
    lines += ["  end", "endmodule"]
    with tempfile.TemporaryDirectory() as tmp:
        tmp = Path(tmp)
        (tmp / "cell.v").write_text(views.verilog(cell))
        (tmp / "tb.v").write_text("\n".join(lines) + "\n")
        comp = subprocess.run([pdk.tool("iverilog"), "-o", str(tmp / "sim"), str(tmp / "cell.v"), str(tmp / "tb.v")],
                              capture_output=True, text=True)
        if comp.returncode:
            raise AlkeepError(f"{cell.name}: Verilog model does not compile: {comp.stderr.strip()}")
        out = subprocess.run([pdk.tool("vvp"), "-n", str(tmp / "sim")], capture_output=True, text=True)
    rows = [l.split()[1:] for l in out.stdout.splitlines() if l.startswith("ROW")]
    if len(rows) != len(assignments):
        raise AlkeepError(f"{cell.name}: Verilog model run gave {len(rows)} of {len(assignments)} rows")
    return [{o: (int(v) if v in "01" else None) for o, v in zip(cell.outputs, row)} for row in rows]


def truth_table(cell) -> dict:
    """{tuple of input bits (cell.inputs order): {output: bit}} from the cell's Verilog model."""
    combos = list(itertools.product((0, 1), repeat=len(cell.inputs)))
    rows = run(cell, [dict(zip(cell.inputs, c)) for c in combos])
    for combo, row in zip(combos, rows):
        if None in row.values():
            raise AlkeepError(f"{cell.name}: Verilog model gives X/Z for inputs {combo}")
    return dict(zip(combos, rows))


def as_function(cell, table):
    """The table as a bench function: f(**inputs) -> {output: bit}."""
    return lambda **env: table[tuple(int(env[i]) for i in cell.inputs)]


def run_timed(cell, events: list, samples: list, initial: dict | None = None, power: bool = False,
              verilog: str | None = None) -> list:
    """A timed stimulus on the cell's Verilog model in Icarus (1 ps resolution): `events`
    [(seconds, port, 0/1)] applied at their times, `initial` {port: 0/1} at time 0 (inputs not
    given start at 0); the outputs sampled at each of `samples` [seconds] at the end of that
    time step ($strobe). power: compiled with USE_POWER_PINS, the supplies driven as regs too
    (events may switch them; initial default 1 for VPWR, KAPWR, VPB, else 0). `verilog`: model
    text to use instead of the cell's own (a damaged copy under test).
    Returns [{output: 0/1, or None for x/z}] in the order of `samples`."""
    regs = list(cell.inputs) + (list(cell.supplies) if power else [])
    start = {p: (1 if power and p in ("VPWR", "KAPWR", "VPB") else 0) for p in regs}
    for p, v in (initial or {}).items():
        if p not in start:
            raise AlkeepError(f"{cell.name}: {p} is not a driven port of the model run")
        start[p] = int(v)
    ps = lambda t: int(round(t * 1e12))
    timeline = [(ps(t), 0, k, (p, int(v))) for k, (t, p, v) in enumerate(events)]
    timeline += [(ps(t), 1, k, None) for k, t in enumerate(samples)]
    for _, _, _, ev in timeline:
        if ev and ev[0] not in start:
            raise AlkeepError(f"{cell.name}: event on {ev[0]}, not a driven port of the model run")
    timeline.sort()
    ports = cell.ports + (cell.supplies if power else [])
    lines = ["`timescale 1ps/1ps", "module tb;"]
    sup = set(cell.supplies) if power else set()
    reg = lambda p: f"s_{p}" if p in sup else p          # an inout supply: a wire driven by a reg
    lines += [f"  reg {reg(p)} = 1'b{start[p]};" for p in regs] + [f"  wire {o};" for o in cell.outputs]
    lines += [f"  wire {p} = s_{p};" for p in regs if p in sup]
    lines += [f"  {cell.name} dut ({', '.join(f'.{p}({p})' for p in ports)});", "  initial begin"]
    shown = " ".join("%b" for _ in cell.outputs)
    now = 0
    for t, kind, k, ev in timeline:
        if t > now:
            lines.append(f"    #{t - now};")
            now = t
        if kind == 0:
            lines.append(f"    {reg(ev[0])} = 1'b{ev[1]};")
        else:
            lines.append(f'    $strobe("SAMPLE {k} {shown}", {", ".join(cell.outputs)});')
    lines += ["    #1 $finish;", "  end", "endmodule"]
    text = verilog if verilog is not None else views.verilog(cell)
    with tempfile.TemporaryDirectory() as tmp:
        tmp = Path(tmp)
        (tmp / "cell.v").write_text(text)
        (tmp / "tb.v").write_text("\n".join(lines) + "\n")
        flags = ["-DUSE_POWER_PINS"] if power else []
        comp = subprocess.run([pdk.tool("iverilog"), *flags, "-o", str(tmp / "sim"), str(tmp / "cell.v"),
                               str(tmp / "tb.v")], capture_output=True, text=True)
        if comp.returncode:
            raise AlkeepError(f"{cell.name}: Verilog model does not compile: {comp.stderr.strip()}")
        out = subprocess.run([pdk.tool("vvp"), "-n", str(tmp / "sim")], capture_output=True, text=True)
    got = {}
    for line in out.stdout.splitlines():
        if line.startswith("SAMPLE "):
            words = line.split()
            got[int(words[1])] = {o: (int(v) if v in "01" else None) for o, v in zip(cell.outputs, words[2:])}
    if len(got) != len(samples):
        raise AlkeepError(f"{cell.name}: timed Verilog model run gave {len(got)} of {len(samples)} samples")
    return [got[k] for k in range(len(samples))]
