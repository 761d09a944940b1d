"""scl_nand2: B pair on the tail, A pair on B's true branch; Y = !(A & B), Y_N = A & B."""
import hdl21 as h

from alkeep import scl
from alkeep.scl import SclParams


@h.generator
def scl_nand2(p: SclParams) -> h.Module:
    m = scl.start(p, ["A", "A_N", "B", "B_N"], ["Y", "Y_N"], "scl_nand2")
    m.nb = h.Signal()                                        # B = 1 branch
    scl.add_pair(m, "b", m.ntail, (m.B, m.nb), (m.B_N, m.Y_N))  # B = 0: Y_N low, Y high
    scl.add_pair(m, "a", m.nb, (m.A, m.Y), (m.A_N, m.Y_N))  # B = 1: Y = !A
    return m


def schematic(tail=1, load="dt", floor=None):
    """floor: the variant's stick guard (load and tail in one key); no effect on devices."""
    return scl_nand2(SclParams(tail=tail, load=load))
