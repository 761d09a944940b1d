"""Hdl21 device helpers for schematics: the kit's device names, numeric geometry parameters.

Numeric ad/as/pd/ps/nrd/nrs (one diffusion of 0.29 um per side, as the kit's default
expressions give for nf=1) keep netgen free of "w/nf is not a parameter" warnings.
"""
import hdl21 as h
import sky130_hdl21 as sky130


def _params(w, l):
    area, perim = round(w * 0.29, 6), round(2 * (w + 0.29), 6)
    return sky130.Sky130MosParams(w=w, l=l, ad=area, As=area, pd=perim, ps=perim,
                                  nrd=round(0.29 / w, 6), nrs=round(0.29 / w, 6))


def nfet(w, l=0.15):
    """sky130_fd_pr__nfet_01v8"""
    return sky130.primitives.NMOS_1p8V_STD(_params(w, l))


def pfet(w, l=0.15):
    """sky130_fd_pr__pfet_01v8"""
    return sky130.primitives.PMOS_1p8V_STD(_params(w, l))


def pfet_hvt(w, l=0.15):
    """sky130_fd_pr__pfet_01v8_hvt"""
    return sky130.primitives.PMOS_1p8V_HIGH(_params(w, l))


SUPPLIES = ("VPWR", "VGND", "KAPWR", "VBN", "VPB", "VNB")


def add_supplies(module, skip=()):
    """Add the supply ports every cell carries, after its signal ports, in the contract's order
    (`skip`: VPB for a cell of n-well islands only, which has no row well)."""
    for name in SUPPLIES:
        if name not in skip:
            setattr(module, name, h.Inout())
    return module
