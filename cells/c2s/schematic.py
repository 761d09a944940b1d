"""c2s: CMOS A -> SCL pair Y/Y_N. An inverter gives A's complement at full rail; the pair and
the current-mirror load are those of the SCL cells (alkeep.scl), one tail unit."""
import hdl21 as h

from alkeep import scl
from alkeep.devices import nfet, pfet
from alkeep.scl import SclParams

INV_N, INV_P = (0.51, 0.15), (0.51, 0.15)


@h.generator
def c2s(p: SclParams) -> h.Module:
    m = scl.start(p, ["A"], ["Y", "Y_N"], "c2s")
    m.abar = h.Signal()
    m.minvn = nfet(*INV_N)(d=m.abar, g=m.A, s=m.VGND, b=m.VNB)
    m.minvp = pfet(*INV_P)(d=m.abar, g=m.A, s=m.VPWR, b=m.VPB)
    scl.add_pair(m, "a", m.ntail, (m.A, m.Y_N), (m.abar, m.Y))
    return m


def schematic():
    return c2s(SclParams(tail=1, load="cm"))
