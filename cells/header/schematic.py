"""header: `fingers` pfet_01v8_hvt in parallel, source KAPWR, drain VPWR, gate SLEEP; and the
active discharge, one nfet_01v8 from VPWR to VGND on the same gate, so the header and the discharge
form an inverter from SLEEP to VPWR: asleep (SLEEP high) the fingers are off and the nfet pulls the
switched rail to 0 V instead of leaving it to the domain's own leakage.

W 1.36 L 0.18 fingers: an off finger's gate-induced drain leakage (gate high, drain low) is 0.53 pA at
25 C and 4.8 pA at 125 C (tt), against 1.46 and 34 pA for the earlier W 1.19 L 0.15, and the
wider finger keeps R_on and the wake time below theirs.

Discharge nfet W 0.51 L 0.5. The target: a 1 pF domain (10 uA load) below 10 % of VDD within
~100 ns at ss. W is difftap.2 on the track grid (1.5 tracks); at minimum L (0.15) it would do that in
10 ns, far faster than needed, so L is lengthened to cut the off-current it draws from VPWR while
the domain runs and the peak current it dumps into VGND at the sleep edge. Past L 0.5 the
off-current hardly falls (extracted drain, tt 125 C: L 0.15 25.1 pA, 0.5 19.6 pA, 0.64 19.0 pA, the
longest that fits between contacts two columns from the gate in a 4-site cell; 1.0 18.3 pA, does not
fit) while the collapse slows and SLEEP's capacitance grows. Extracted: 19.9 ns at ss (17.4 tt),
awake off-current 0.066 pA at tt 25 C, 19.6 pA at tt 125 C. It adds about 1.2 fF to the 1 pF
rail: the wake (90 % of VDD) takes 9 ps longer in 6.8 ns (0.13 %)."""
import hdl21 as h

from alkeep.devices import add_supplies, nfet, pfet_hvt


def schematic(fingers=2, w=1.36, l=0.18, wn=0.51, ln=0.5):
    m = h.Module(name="header")
    m.SLEEP = h.Input()
    add_supplies(m)
    for k in range(fingers):
        setattr(m, f"mp{k}", pfet_hvt(w, l)(d=m.VPWR, g=m.SLEEP, s=m.KAPWR, b=m.VPB))
    m.mdis = nfet(wn, ln)(d=m.VPWR, g=m.SLEEP, s=m.VGND, b=m.VNB)
    return m
