"""rdff: positive-edge D flip-flop (transmission-gate master-slave on VPWR) with a shadow latch
on the always-on KAPWR. Q is the slave's forward inverter (Q = !s).

Wells (cell.yaml `well: vpwr`): the switched pfets sit in the row n-well (VPB), which switched
rows tie to VPWR, so asleep none of their p+ junctions is reverse biased against KAPWR (they drew
120 of the 157 pA of the old KAPWR-well layout at tt 125 C). Only the shadow's two hvt pull-ups
sit in an n-well island of their own, tied to KAPWR by an n-tap in the island: their body is
KAPWR, not VPB (cells.well_problems accepts that in a VPWR well; LVS holds the layout to it).

Shadow r/rb (r = s), tt, device alone (no junctions but the gate edge):
- pull-ups pfet_01v8_hvt W 0.425 L 0.64: the island (0.67 .. 1.71 um under the row-well strip)
  holds no wider pfet on the grid; off, 0.66 pA at 25 C, 0.69 pA at 125 C (gate-induced drain
  leakage; L 0.5 0.63 / 0.71), and L 0.64 is the longest gate two columns from a contact, which
  keeps the drain 0.265 long (its sidewall is the largest single leak asleep, ~8 pA/um at 125 C).
- pull-downs: two nfets W 0.425 L 0.15 in series per node: off, 3.9 pA at 125 C with their middle
  node's junction (one device 10.1 pA); 0.015 pA at 25 C.
SAVE writes by a stack per node (rb: SAVE next to rb, then s; r: Q next to r, then SAVE), so
slave nodes only ever reach gates; each shadow node is one diffusion shared by its hold and save
stacks. RESTORE (CLK low) pulls s or Q low through stacks gated by the shadow, sharing one RESTORE
footer. Asleep, KAPWR feeds (extracted, tt 125 C, 21.7 pA): the low node's p+ drain in the island,
the high node's n+ diffusion, and its hold and save stacks (cells/rdff/LAYOUT-PLAN.md)."""
import hdl21 as h

from alkeep.devices import add_supplies, nfet, pfet, pfet_hvt


def schematic(wn=0.68, wp=0.68, w_restore=0.51, w_save=0.425, wn_shadow=0.425, wp_shadow=0.425, lp_shadow=0.64):
    m = h.Module(name="rdff")
    m.D, m.CLK, m.SAVE, m.RESTORE = h.Input(), h.Input(), h.Input(), h.Input()
    m.Q = h.Output()
    add_supplies(m)
    for name in ("clkb", "m", "mb", "a1", "b1", "s", "a2", "b2", "r", "rb", "y1", "y2", "x", "h1", "h2"):
        setattr(m, name, h.Signal())
    G, P, K, NB, PB = m.VGND, m.VPWR, m.KAPWR, m.VNB, m.VPB

    def n(w, d, g, s):
        return nfet(w)(d=d, g=g, s=s, b=NB)

    def p(w, d, g, s):
        return pfet(w)(d=d, g=g, s=s, b=PB)

    # clock inverter
    m.nck, m.pck = n(wn, m.clkb, m.CLK, G), p(wp, m.clkb, m.CLK, P)
    # master: transparent while CLK is low; mb = !m; feedback enabled while CLK is high
    m.ntm, m.ptm = n(wn, m.m, m.clkb, m.D), p(wp, m.m, m.CLK, m.D)
    m.nim, m.pim = n(wn, m.mb, m.m, G), p(wp, m.mb, m.m, P)
    m.nfm1, m.nfm2 = n(wn, m.m, m.mb, m.a1), n(wn, m.a1, m.CLK, G)
    m.pfm1, m.pfm2 = p(wp, m.m, m.mb, m.b1), p(wp, m.b1, m.clkb, P)
    # slave: transparent while CLK is high; Q = !s; feedback enabled while CLK is low
    m.nts, m.pts = n(wn, m.s, m.CLK, m.mb), p(wp, m.s, m.clkb, m.mb)
    m.niq, m.piq = n(wn, m.Q, m.s, G), p(wp, m.Q, m.s, P)
    m.nfs1, m.nfs2 = n(wn, m.s, m.Q, m.a2), n(wn, m.a2, m.clkb, G)
    m.pfs1, m.pfs2 = p(wp, m.s, m.Q, m.b2), p(wp, m.b2, m.CLK, P)
    # shadow latch on KAPWR: hvt pull-ups in the KAPWR island (body KAPWR), stacked pull-downs
    m.psh1 = pfet_hvt(wp_shadow, lp_shadow)(d=m.r, g=m.rb, s=K, b=K)
    m.psh2 = pfet_hvt(wp_shadow, lp_shadow)(d=m.rb, g=m.r, s=K, b=K)
    m.nsh1, m.nsh1b = n(wn_shadow, m.r, m.rb, m.h1), n(wn_shadow, m.h1, m.rb, G)
    m.nsh2, m.nsh2b = n(wn_shadow, m.rb, m.r, m.h2), n(wn_shadow, m.h2, m.r, G)
    # save: r low when Q high (s low), rb low when s high
    m.nsq, m.nsv1 = n(w_save, m.r, m.Q, m.y1), n(w_save, m.y1, m.SAVE, G)
    m.nsv2, m.nss = n(w_save, m.rb, m.SAVE, m.y2), n(w_save, m.y2, m.s, G)
    # restore: s low when r low (rb high), Q low when rb low (r high)
    m.nrs, m.nrq = n(w_save, m.s, m.rb, m.x), n(w_restore, m.Q, m.r, m.x)
    m.nre = n(w_save, m.x, m.RESTORE, G)
    return m
