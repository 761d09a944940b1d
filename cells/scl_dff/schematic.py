"""scl_dff: positive-edge master-slave flip-flop from two scl_latch stages, flat. The master
(its own tail) is transparent while CLK = 0 and drives M/M_N; the slave (its own tail) is
transparent while CLK = 1 and drives Q/Q_N. Loads as the cell's `load` on M/M_N and Q/Q_N."""
import hdl21 as h

from alkeep import scl
from alkeep.devices import nfet
from alkeep.scl import SclParams


@h.generator
def scl_dff(p: SclParams) -> h.Module:
    m = scl.start(p, ["D", "D_N", "CLK", "CLK_N"], ["Q", "Q_N"], "scl_dff")   # slave tail: ntail
    m.M, m.M_N = h.Signal(), h.Signal()
    m.mtail = h.Signal()
    for k in range(p.tail):
        m.add(nfet(*scl.TAIL)(d=m.mtail, g=m.VBN, s=m.VGND, b=m.VNB), name=f"mtailm{k}")
    scl.add_loads(m, m.M, m.M_N, p.load)
    m.mtrack, m.mhold, m.strack, m.shold = h.Signal(), h.Signal(), h.Signal(), h.Signal()
    # master: CLK = 0 tracks D
    scl.add_pair(m, "mc", m.mtail, (m.CLK_N, m.mtrack), (m.CLK, m.mhold))
    scl.add_pair(m, "md", m.mtrack, (m.D, m.M_N), (m.D_N, m.M))
    scl.add_pair(m, "mh", m.mhold, (m.M, m.M_N), (m.M_N, m.M))
    # slave: CLK = 1 tracks M
    scl.add_pair(m, "sc", m.ntail, (m.CLK, m.strack), (m.CLK_N, m.shold))
    scl.add_pair(m, "sd", m.strack, (m.M, m.Q_N), (m.M_N, m.Q))
    scl.add_pair(m, "sh", m.shold, (m.Q, m.Q_N), (m.Q_N, m.Q))
    return m


def schematic(tail=1, load="cm", floor=None):
    """floor: the variant's stick guard (load and tail in one key); no effect on devices."""
    return scl_dff(SclParams(tail=tail, load=load))
