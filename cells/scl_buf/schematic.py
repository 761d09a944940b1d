"""scl_buf: one pair under the loads; Y = A (document 1 Fig. 2). Generator over tail x load."""
import hdl21 as h

from alkeep import scl
from alkeep.scl import SclParams


@h.generator
def scl_buf(p: SclParams) -> h.Module:
    m = scl.start(p, ["A", "A_N"], ["Y", "Y_N"], "scl_buf")
    scl.add_pair(m, "a", m.ntail, (m.A, m.Y_N), (m.A_N, m.Y))   # A high pulls Y_N low
    return m


def schematic(tail=1, load="dt", floor=None):
    """floor: the variant's stick guard (load and tail in one key); no effect on devices."""
    return scl_buf(SclParams(tail=tail, load=load))
