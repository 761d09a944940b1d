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
