"""isosrc: inverter A -> A_n, then NOR2(A_n, ISO) -> X = A & !ISO, all on the switched VPWR.

NOR pull-ups in series from VPWR (ISO's at the rail, A_n's at X: the data input nearest the
output), pull-downs in parallel to VGND. Asleep (ISO high, VPWR and the row well collapsed,
A floating) the ISO nfet holds X at VGND; no device touches KAPWR.

pfet_01v8_hvt: asleep no pfet has a voltage across it, so the threshold only matters awake, where
regular pfet_01v8 pull-ups (W 1.19, same layout) leaked 297-420 pA per state at tt 25 C and
32-50 nA at tt 125 C (extracted netlist, dc_bench_leakage); hvt: 1.5 pA and 47-93 pA. Its cost, A->X
at 5 fF tt: rise 118 -> 144 ps, fall 88 -> 101 ps."""
import hdl21 as h

from alkeep.devices import add_supplies, nfet, pfet_hvt


def schematic(wn=0.51, wp=1.02):
    m = h.Module(name="isosrc")
    m.A, m.ISO, m.X = h.Input(), h.Input(), h.Output()
    add_supplies(m)
    m.A_n, m.mid = h.Signal(), h.Signal()
    m.mni = nfet(wn)(d=m.A_n, g=m.A, s=m.VGND, b=m.VNB)
    m.mpi = pfet_hvt(wp)(d=m.A_n, g=m.A, s=m.VPWR, b=m.VPB)
    m.mna = nfet(wn)(d=m.X, g=m.A_n, s=m.VGND, b=m.VNB)
    m.mnc = nfet(wn)(d=m.X, g=m.ISO, s=m.VGND, b=m.VNB)     # the clamp
    m.mpc = pfet_hvt(wp)(d=m.mid, g=m.ISO, s=m.VPWR, b=m.VPB)
    m.mpa = pfet_hvt(wp)(d=m.X, g=m.A_n, s=m.mid, b=m.VPB)
    return m
