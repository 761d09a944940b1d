"""isolo: nand2(A, SLEEP_B) -> inverter, all pull-ups from KAPWR."""
import hdl21 as h

from alkeep.devices import add_supplies, nfet, pfet


def schematic(supply="kapwr", wn=0.68, wp=1.02):
    m = h.Module(name="isolo")
    m.A, m.SLEEP_B, m.X = h.Input(), h.Input(), h.Output()
    add_supplies(m)
    up = {"vpwr": m.VPWR, "kapwr": m.KAPWR}[supply]
    m.nd, m.stack = h.Signal(), h.Signal()
    m.mna = nfet(wn)(d=m.nd, g=m.A, s=m.stack, b=m.VNB)
    m.mns = nfet(wn)(d=m.stack, g=m.SLEEP_B, s=m.VGND, b=m.VNB)
    m.mpa = pfet(wp)(d=m.nd, g=m.A, s=up, b=m.VPB)
    m.mps = pfet(wp)(d=m.nd, g=m.SLEEP_B, s=up, b=m.VPB)
    m.mni = nfet(wn)(d=m.X, g=m.nd, s=m.VGND, b=m.VNB)
    m.mpi = pfet(wp)(d=m.X, g=m.nd, s=up, b=m.VPB)
    return m
