"""decap: nfet gate held high by the pfet, pfet gate held low by the nfet; both channels on, gate oxide is the capacitor."""
import hdl21 as h

from alkeep.devices import add_supplies, nfet, pfet


def schematic(wn=1.02, wp=1.02, l=0.5):
    m = h.Module(name="decap")
    add_supplies(m)
    m.hi, m.lo = h.Signal(), h.Signal()
    m.mn = nfet(wn, l)(d=m.lo, g=m.hi, s=m.VGND, b=m.VNB)
    m.mp = pfet(wp, l)(d=m.hi, g=m.lo, s=m.VPWR, b=m.VPB)
    return m
