"""Benches of the CMOS<->SCL converters (kind converter), one ngspice session each.

c2s: A (full rail) steps through 0 1 0 1; Y/Y_N load one scl_buf_cm_t1; each step's
differential output must have the model's sign and a swing above 4 n UT (document 1 line 56).
s2c: an scl_buf_cm_t1 driven at full rail makes the SCL levels on A; X must reach
>= HIGH x VDD and <= LOW x VDD (full rail) in each state.
Tails: an ideal mirror (ISS into one diode-connected tail unit) sets VBN.
"""
from __future__ import annotations

from pathlib import Path

from . import cells, netlist, scl, spice
from .bench import check_ports
from .errors import AlkeepError

VDD = scl.VDD
HIGH, LOW = 0.9, 0.1      # s2c output levels, fractions of VDD
STEPS = (0, 1, 0, 1)      # input sequence
STEP_TAUS = 400           # step length in tau = 0.8 V x 8 fF / ISS
DRIVER = "scl_buf_cm_t1"  # SCL cell around the converters in the benches


def full_rail(volts: float, want: int) -> bool:
    """s2c's output level: at least HIGH x VDD for a 1, at most LOW x VDD for a 0."""
    return volts >= HIGH * VDD if want else volts <= LOW * VDD


def _driver_netlist() -> Path:
    d = cells.find(DRIVER)
    netlist.write_schematic(d)
    return d.out(".sch.spice")


def _head(cell, pex: Path, corner: str, iss: float, temp: float) -> list[str]:
    check_ports(pex, cell.name, cell.inputs + cell.outputs)
    w, l = scl.TAIL
    return [f"* {cell.name} converter bench {corner} ISS {iss:g}\n", spice.model_lines(corner),
            spice.options_line(temp=temp), f".include {Path(pex).resolve()}\n",
            f".include {_driver_netlist().resolve()}\n",
            f"VDD n_vdd 0 {VDD:g}\nVPW n_vdd n_vpwr 0\nVPD n_vdd n_dvpwr 0\nVPBD n_vdd n_dvpb 0\nIB 0 n_vbn {iss:g}\n",
            f"XMB n_vbn n_vbn 0 0 sky130_fd_pr__nfet_01v8 w={w:g} l={l:g}\n"]


def _pwl(node: str, step: float, ramp: float) -> str:
    pts = [(0.0, STEPS[0])]
    for k in range(1, len(STEPS)):
        if STEPS[k] != STEPS[k - 1]:
            pts += [(k * step, STEPS[k - 1]), (k * step + ramp, STEPS[k])]
    return f"VIN {node} 0 PWL({' '.join(f'{t:.6g} {v * VDD:g}' for t, v in pts)})\n"


def bench(cell, pex: Path, corner: str, iss: float, temp: float = 27.0, workdir=None) -> dict:
    """Run the converter's bench; returns {passed, failures, levels, delay, i_vpwr, runtime}."""
    sup = "n_vpwr 0 n_vdd n_vbn n_vdd 0"          # VPWR VGND KAPWR VBN VPB VNB
    dut_sup = "n_dvpwr 0 n_vdd n_vbn n_dvpb 0"   # the converter's own VPWR and VPB ammeters
    tau = 0.8 * 8e-15 / iss
    step, ramp = STEP_TAUS * tau, 0.2 * tau
    wd = Path(workdir) if workdir else cell.build / f"conv_{corner}_{iss:g}"
    lines = _head(cell, pex, corner, iss, temp)
    if cell.name == "c2s":
        lines += [_pwl("n_a", step, ramp), f"XDUT n_a n_y n_yn {dut_sup} c2s\n",
                  f"XLD n_y n_yn n_ly n_lyn {sup} {DRIVER}\n"]
        out = "v(n_y) - v(n_yn)"
    elif cell.name == "s2c":
        # the driver's true output Y follows its input A at SCL levels
        lines += [_pwl("n_in", step, ramp), "BINN n_inn 0 V = 1.8 - v(n_in)\n",
                  f"XDRV n_in n_inn n_a n_an {sup} {DRIVER}\n", f"XDUT n_a n_x {dut_sup} s2c\n",
                  "CX n_x 0 2f\n"]
        out = "v(n_x)"
    else:
        raise AlkeepError(f"{cell.name}: no converter bench (c2s, s2c)")
    ctl = [".control", f"tran {tau:.4g} {len(STEPS) * step:.6g} 0 {5 * tau:.4g}", f"let vo = {out}"]
    for k in range(len(STEPS)):
        ctl += [f"meas tran o{k} find vo at={(k + 0.95) * step:.6g}",
                f"meas tran i{k} avg i(VPD) from={(k + 0.7) * step:.6g} to={(k + 0.95) * step:.6g}"]
    trig = "v(n_a)" if cell.name == "c2s" else "v(n_in)"
    ctl += [f"meas tran tr trig {trig} val={VDD / 2:g} rise=1 targ vo val={0 if cell.name == 'c2s' else VDD / 2:g} rise=1",
            f"meas tran tf trig {trig} val={VDD / 2:g} fall=1 targ vo val={0 if cell.name == 'c2s' else VDD / 2:g} fall=1",
            ".endc", ".end", ""]
    values = spice.run_deck("".join(lines) + "\n".join(ctl), wd, "conv")
    n = scl.slope_factor(corner, temp=temp, workdir=wd / "nfit")[scl.PAIR_FIT]
    failures, levels = [], []
    for k, want in enumerate(STEPS):
        v = values.get(f"o{k}")
        if v is None:
            raise AlkeepError(f"{wd}/conv.log: no output sample at step {k}")
        levels.append(v)
        if cell.name == "c2s":
            if (v > 0) != bool(want) or not scl.swing_ok(abs(v), n, temp):
                failures.append(f"step {k} (A={want}): Y-Y_N = {v * 1e3:.0f} mV (need sign {'+' if want else '-'}, "
                                f"|.| > 4nUT = {scl.vsw_min(n, temp) * 1e3:.0f} mV)")
        elif not full_rail(v, want):
            failures.append(f"step {k} (A={want}): X = {v:.3f} V, not full rail")
    delays = [values.get("tr"), values.get("tf")]
    return {"passed": not failures, "failures": failures, "levels": levels,
            "delay": max(delays) if None not in delays else None,
            "i_vpwr": [values[f"i{k}"] for k in range(len(STEPS))], "runtime": values["_runtime"]}


def simulate(cell, pex: Path, corner: str, figures: dict) -> str:
    """Sign-off: at the lowest ISS the library is used at (1 nA) and at 100 nA."""
    failures = []
    for iss in (1e-9, 1e-7):
        r = bench(cell, pex, corner, iss)
        tag = f"{corner}_{iss * 1e9:g}nA"
        figures[f"{tag}_levels"] = [round(v, 3) for v in r["levels"]]
        figures[f"{tag}_delay_us"] = round(r["delay"] * 1e6, 3) if r["delay"] else None
        figures[f"{tag}_i_vpwr_nA"] = [round(i * 1e9, 3) for i in r["i_vpwr"][:2]]
        failures += [f"{iss * 1e9:g} nA: {f}" for f in r["failures"]]
    return "pass" if not failures else "; ".join(failures[:4])
