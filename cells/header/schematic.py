"""header: `fingers` pfet_01v8_hvt in parallel, source KAPWR, drain VPWR, gate SLEEP.

W 1.36 L 0.18: an off finger's gate-induced drain leakage (gate high, drain low) is 0.53 pA at
25 C and 4.8 pA at 125 C (tt), against 1.46 and 34 pA for the earlier W 1.19 L 0.15, and the
wider finger keeps R_on and the wake time below theirs."""
import hdl21 as h

from alkeep.devices import add_supplies, pfet_hvt


def schematic(fingers=2, w=1.36, l=0.18):
    m = h.Module(name="header")
    m.SLEEP = h.Input()
    add_supplies(m)
    for k in range(fingers):
        setattr(m, f"mp{k}", pfet_hvt(w, l)(d=m.VPWR, g=m.SLEEP, s=m.KAPWR, b=m.VPB))
    return m
