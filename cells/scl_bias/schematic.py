"""scl_bias: VBN for the row's SCL tails from a reference current IREF (into the pin).

IREF flows down mc (a pair-device replica, gate at VPWR) and mref (a tail unit, gate VBN).
The follower mf (gate IREF) drives VBN, loaded by the diode-connected tail unit mb: the loop
sets VBN so mref carries IREF, and IREF's node sits at VBN + Vgs(mf) (0.8-1.3 V), which lifts
mref's drain to 0.8-1.05 V, near a gate's tail node (0.9-1.15 V), where a diode-connected
reference sits at 0.37-0.6 V. One high-impedance node (IREF): VBN is driven by mf/mb."""
import hdl21 as h

from alkeep import scl
from alkeep.devices import add_supplies, nfet


@h.generator
def scl_bias(p: scl.BiasParams) -> h.Module:
    m = h.Module(name="scl_bias")
    m.IREF = h.Input()
    add_supplies(m)
    m.nref = h.Signal()
    m.mc = nfet(*scl.PAIR)(d=m.IREF, g=m.VPWR, s=m.nref, b=m.VNB)
    m.mref = nfet(*scl.TAIL)(d=m.nref, g=m.VBN, s=m.VGND, b=m.VNB)
    m.mf = nfet(*scl.BIAS_FOLLOWER)(d=m.VPWR, g=m.IREF, s=m.VBN, b=m.VNB)
    m.mb = nfet(*scl.TAIL)(d=m.VBN, g=m.VBN, s=m.VGND, b=m.VNB)
    return m


def schematic():
    return scl_bias(scl.BiasParams())
