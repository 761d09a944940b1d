"""rdff: positive-edge D flip-flop (transmission-gate master-slave on VPWR) with a shadow latch
on the always-on KAPWR. Q is the slave's forward inverter (Q = !s).

Shadow r/rb (r = s): hvt pull-ups from KAPWR, W 1.02 L 0.3: the off one's gate-induced drain
leakage (gate high, drain low) is 0.065 pA at 25 C and 0.20 pA at 125 C (tt), against 1.68 and
21 pA for W 0.51 L 0.15. Min-size nfets: of the single-device bins drawable on this strip, W 0.51
L 0.15 leaks least (0.074 pA at 25 C, 16 pA at 125 C). SAVE writes it by pull-down stacks whose SAVE device sits next to the shadow node, so
slave nodes only ever reach gates; RESTORE (CLK low) pulls s or Q low through stacks gated by
the shadow, sharing one RESTORE footer."""
import hdl21 as h

from alkeep.devices import add_supplies, nfet, pfet, pfet_hvt


def schematic(wn=0.68, wp=0.68, w_restore=0.51, w_save=0.51, wn_shadow=0.51, wp_shadow=1.02, lp_shadow=0.3):
    m = h.Module(name="rdff")
    m.D, m.CLK, m.SAVE, m.RESTORE = h.Input(), h.Input(), h.Input(), h.Input()
    m.Q = h.Output()
    add_supplies(m)
    for name in ("clkb", "m", "mb", "a1", "b1", "s", "a2", "b2", "r", "rb", "y1", "y2", "x"):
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
    # shadow latch on KAPWR
    m.psh1 = pfet_hvt(wp_shadow, lp_shadow)(d=m.r, g=m.rb, s=K, b=PB)
    m.psh2 = pfet_hvt(wp_shadow, lp_shadow)(d=m.rb, g=m.r, s=K, b=PB)
    m.nsh1, m.nsh2 = n(wn_shadow, m.r, m.rb, G), n(wn_shadow, m.rb, m.r, G)
    # save: r low when Q high (s low), rb low when s high
    m.nsv1, m.nsq = n(w_save, m.r, m.SAVE, m.y1), n(w_save, m.y1, m.Q, G)
    m.nsv2, m.nss = n(w_save, m.rb, m.SAVE, m.y2), n(w_save, m.y2, m.s, G)
    # restore: s low when r low (rb high), Q low when rb low (r high)
    m.nrs, m.nrq = n(w_restore, m.s, m.rb, m.x), n(w_restore, m.Q, m.r, m.x)
    m.nre = n(w_restore, m.x, m.RESTORE, G)
    return m
