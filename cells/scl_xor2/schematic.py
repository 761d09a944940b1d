"""scl_xor2: B pair on the tail, an A pair on each branch, drains crossed; Y = A ^ B."""
import hdl21 as h

from alkeep import scl
from alkeep.scl import SclParams


@h.generator
def scl_xor2(p: SclParams) -> h.Module:
    m = scl.start(p, ["A", "A_N", "B", "B_N"], ["Y", "Y_N"], "scl_xor2")
    m.nb, m.nbn = h.Signal(), h.Signal()
    scl.add_pair(m, "b", m.ntail, (m.B, m.nb), (m.B_N, m.nbn))
    scl.add_pair(m, "a1", m.nb, (m.A, m.Y), (m.A_N, m.Y_N))    # B = 1: Y = !A
    scl.add_pair(m, "a0", m.nbn, (m.A, m.Y_N), (m.A_N, m.Y))   # B = 0: Y = A
    return m


def schematic(tail=1, load="dt", floor=None):
    """floor: the variant's stick guard (load and tail in one key); no effect on devices."""
    return scl_xor2(SclParams(tail=tail, load=load))
