"""isolo: nand2(A, SLEEP_B) -> inverter, all pull-ups pfet_01v8_hvt from KAPWR.

Asleep (SLEEP_B low, A low or floating) nd is high and X low: the inverter's pfet (L 0.25) and
the nand's nfet stack (0.51) are the off devices across the always-on rail."""
import hdl21 as h

from alkeep.devices import add_supplies, nfet, pfet_hvt


def schematic(supply="kapwr", wn=0.51, wp=1.02, wni=0.68, wpi=1.02, li=0.25):
    m = h.Module(name="isolo")
    m.A, m.SLEEP_B, m.X = h.Input(), h.Input(), h.Output()
    add_supplies(m)
    up = {"vpwr": m.VPWR, "kapwr": m.KAPWR}[supply]
    m.nd, m.stack = h.Signal(), h.Signal()
    m.mna = nfet(wn)(d=m.nd, g=m.A, s=m.stack, b=m.VNB)
    m.mns = nfet(wn)(d=m.stack, g=m.SLEEP_B, s=m.VGND, b=m.VNB)
    m.mpa = pfet_hvt(wp)(d=m.nd, g=m.A, s=up, b=m.VPB)
    m.mps = pfet_hvt(wp)(d=m.nd, g=m.SLEEP_B, s=up, b=m.VPB)
    m.mni = nfet(wni, li)(d=m.X, g=m.nd, s=m.VGND, b=m.VNB)
    m.mpi = pfet_hvt(wpi, li)(d=m.X, g=m.nd, s=up, b=m.VPB)
    return m
