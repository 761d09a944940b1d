"""scl_mux2: select pair S on the tail; S = 1 steers the tail to the B pair, S = 0 to the A pair.
Y = S ? B : A."""
import hdl21 as h

from alkeep import scl
from alkeep.scl import SclParams


@h.generator
def scl_mux2(p: SclParams) -> h.Module:
    m = scl.start(p, ["A", "A_N", "B", "B_N", "S", "S_N"], ["Y", "Y_N"], "scl_mux2")
    m.ns1, m.ns0 = h.Signal(), h.Signal()
    scl.add_pair(m, "s", m.ntail, (m.S, m.ns1), (m.S_N, m.ns0))
    scl.add_pair(m, "b", m.ns1, (m.B, m.Y_N), (m.B_N, m.Y))
    scl.add_pair(m, "a", m.ns0, (m.A, m.Y_N), (m.A_N, m.Y))
    return m


def schematic(tail=1, load="dt", floor=None):
    """floor: the variant's stick guard (load and tail in one key); no effect on devices."""
    return scl_mux2(SclParams(tail=tail, load=load))
