"""scl_latch: clock pair on the tail; CLK = 1 steers the tail to the D pair (track), CLK = 0 to
a cross-coupled pair on Q/Q_N (hold)."""
import hdl21 as h

from alkeep import scl
from alkeep.scl import SclParams


@h.generator
def scl_latch(p: SclParams) -> h.Module:
    m = scl.start(p, ["D", "D_N", "CLK", "CLK_N"], ["Q", "Q_N"], "scl_latch")
    m.ntrack, m.nhold = h.Signal(), h.Signal()
    scl.add_pair(m, "c", m.ntail, (m.CLK, m.ntrack), (m.CLK_N, m.nhold))
    scl.add_pair(m, "d", m.ntrack, (m.D, m.Q_N), (m.D_N, m.Q))
    scl.add_pair(m, "h", m.nhold, (m.Q, m.Q_N), (m.Q_N, m.Q))
    return m


def schematic(tail=1, load="dt", floor=None):
    """floor: the variant's stick guard (load and tail in one key); no effect on devices."""
    return scl_latch(SclParams(tail=tail, load=load))
