"""The cell's Verilog model, run in Icarus Verilog: the reference a simulation is compared to."""
import itertools
import subprocess
import tempfile
from pathlib import Path

from . import pdk, views
from .errors import AlkeepError


def truth_table(cell) -> dict:
    """{tuple of input bits (cell.inputs order): {output: bit}} from the cell's Verilog model."""
    combos = list(itertools.product((0, 1), repeat=len(cell.inputs)))
    lines = ["module tb;"]
    lines += [f"  reg {i};" for i in cell.inputs] + [f"  wire {o};" for o in cell.outputs]
    conns = ", ".join(f".{p}({p})" for p in cell.ports)
    lines.append(f"  {cell.name} dut ({conns});")
    lines.append("  initial begin")
    for combo in combos:
        lines += [f"    {i} = {b};" for i, b in zip(cell.inputs, combo)] + ["    #1;"]
        shown = " ".join("%b" for _ in cell.outputs)
        bits = "".join(map(str, combo)) or "-"
        lines.append(f'    $display("TT {bits} {shown}", {", ".join(cell.outputs)});')
    lines += ["  end", "endmodule"]
    with tempfile.TemporaryDirectory() as tmp:
        tmp = Path(tmp)
        (tmp / "cell.v").write_text(views.verilog(cell))
        (tmp / "tb.v").write_text("\n".join(lines) + "\n")
        comp = subprocess.run([pdk.tool("iverilog"), "-o", str(tmp / "sim"), str(tmp / "cell.v"), str(tmp / "tb.v")],
                              capture_output=True, text=True)
        if comp.returncode:
            raise AlkeepError(f"{cell.name}: Verilog model does not compile: {comp.stderr.strip()}")
        run = subprocess.run([pdk.tool("vvp"), "-n", str(tmp / "sim")], capture_output=True, text=True)
    table = {}
    for line in run.stdout.splitlines():
        if line.startswith("TT "):
            _, ins, *outs = line.split()
            if any(o not in "01" for o in "".join(outs)):
                raise AlkeepError(f"{cell.name}: Verilog model gives X/Z for inputs {ins}")
            table[tuple(int(b) for b in ins.strip("-"))] = dict(zip(cell.outputs, (int(o) for o in outs)))
    if len(table) != len(combos):
        raise AlkeepError(f"{cell.name}: Verilog model run gave {len(table)} of {len(combos)} rows")
    return table


def as_function(cell, table):
    """The table as a bench function: f(**inputs) -> {output: bit}."""
    return lambda **env: table[tuple(int(env[i]) for i in cell.inputs)]
