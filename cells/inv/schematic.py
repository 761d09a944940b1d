"""inv: static CMOS inverter (LVS reference, drawn from the circuit, not from the layout)."""
import hdl21 as h

from alkeep.devices import add_supplies, nfet, pfet


def schematic(wn=0.68, wp=1.02):
    m = h.Module(name="inv")
    m.A, m.Y = h.Input(), h.Output()
    add_supplies(m)
    m.mn = nfet(wn)(d=m.Y, g=m.A, s=m.VGND, b=m.VNB)
    m.mp = pfet(wp)(d=m.Y, g=m.A, s=m.VPWR, b=m.VPB)
    return m
