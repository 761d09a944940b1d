"""s2c: one side A of an SCL pair -> full-rail CMOS X = A. A low (VDD - VSW) turns the wide
pfet on, which outruns the tail unit's ISS and lifts xb near VDD; A at VDD leaves only the tail,
which pulls xb to 0 V. The inverter restores full rail."""
import hdl21 as h

from alkeep import scl
from alkeep.devices import add_supplies, nfet, pfet, pfet_hvt

PULLUP = (1.02, 0.15, 4)     # W, L, fingers: 4x the CM diode, so > ISS at Vsg = VSW
INV_N, INV_P = (0.51, 0.15), (1.02, 0.15)


def schematic():
    m = h.Module(name="s2c")
    m.A, m.X = h.Input(), h.Output()
    add_supplies(m)
    m.xb = h.Signal()
    w, l, n = PULLUP
    for k in range(n):
        m.add(pfet(w, l)(d=m.xb, g=m.A, s=m.VPWR, b=m.VPB), name=f"mpu{k}")
    m.msink = nfet(*scl.TAIL)(d=m.xb, g=m.VBN, s=m.VGND, b=m.VNB)
    m.minvn = nfet(*INV_N)(d=m.X, g=m.xb, s=m.VGND, b=m.VNB)
    m.minvp = pfet_hvt(*INV_P)(d=m.X, g=m.xb, s=m.VPWR, b=m.VPB)
    return m
