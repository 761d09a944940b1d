"""Generates scl_dff.stick from cells/scl_latch/scl_latch.stick: master = the latch as drawn
(its CLK gate is the flop's CLK_N, its CLK_N gate CLK; Q/Q_N are M/M_N), slave = the latch
mirrored (column c -> MIRROR - c); plus the wiring between them (WIRES). Run from the repo root:
python cells/scl_dff/gen_stick.py


LU.2/LU.3 (15 um): with the cell between taps and beside its mirror, a flop with no tap of its
own must keep every diffusion within ~14.5 um of both cell edges (a diffusion span of at most
~61 columns). cm_t1/t2 span columns 2..58 and need no tap. cm_t4 (two more L 1.0 tail fingers,
diff columns 2..74 at 38 sites) and dt (one dt latch alone spans diff columns 8..43; two of them
> 70 columns) do not fit: they carry a tap between the latches, drawn as cells/tap does it (an
n-tap in the row n-well, li - mcon - via1 to the KAPWR met2 rail; a p-tap on li to the VGND
rail), INNER_TAP / inner_tap(). Their layout then ties VPB to KAPWR and VNB to VGND (cell.yaml
`joins`). A dt flop's row well is only the `rowwell top` strip; an n-tap cannot sit in that
strip with nwell enclosure (difftap.10) on the track grid, so a `well` piece of the row well
comes down 0.02 around it: its bottom stays nwell.2a (1.27) above the islands' tops, and the
two latches abut with the tap between their Q_N islands.

Measured widths (cell.yaml) and area against sky130_fd_sc_hd__dfxtp_1 (20.02 um2, the kit
Liberty area that reports/library.md uses), row height 4.08:
  cm_t1, cm_t2: 30 sites, 56.3 um2, 2.8x
  cm_t4:        39 sites, 73.2 um2, 3.7x   (38 for the two latches + 1 for the tap)
  dt_t1, dt_t2: 52 sites, 97.6 um2, 4.9x   (2 x 26: the two latches abutted, the tap in their margins)
  dt_t4:        58 sites, 108.9 um2, 5.4x  (2 x 29)
cm_t4 and dt miss the 3x target: the flop is no wider than its two latches and the tap, and a
dt latch is 26 sites on its own (its two islands keep 1.27 from each other and the edges)."""

import re
from pathlib import Path

LATCH = Path("cells/scl_latch/scl_latch.stick")
OUT = Path("cells/scl_dff/scl_dff.stick")
FLOORS = {"cm_t1": ("cm", 1), "cm_t2": ("cm", 2), "cm_t4": ("cm", 4),
          "dt_t1": ("dt", 1), "dt_t2": ("dt", 2), "dt_t4": ("dt", 4)}
# Slave mirror axis (slave column = MIRROR - latch column); the cell is MIRROR columns wide.
# cm_t1/t2: the tails share the VGND column 30. cm_t4: two columns wider than the two latches
# (76) for the inner tap on column 39. dt: the two latches abutted (2 x 52, t4 2 x 58); the
# inner tap sits between the Q_N islands (14 columns apart), its row-well piece above them.
MIRROR = {"cm_t1": 60, "cm_t2": 60, "cm_t4": 78, "dt_t1": 104, "dt_t2": 104, "dt_t4": 116}
INNER_TAP = ("cm_t4", "dt_t1", "dt_t2", "dt_t4")   # variants with a tap between the latches
# dt: the latch's right VPWR strap on met1 (column 47, t4 53) would cut every met1 track through
# the middle; the flop draws it on li at the drain contact's column instead.
DT_STRAP = {"dt_t1": ("m1 43,4 47,4 47,12", "mcon 43,4", "li 43,4 43,12"),
            "dt_t2": ("m1 43,4 47,4 47,12", "mcon 43,4", "li 43,4 43,12"),
            "dt_t4": ("m1 49,4 53,4 53,12", "mcon 49,4", "li 49,4 49,12")}


def inner_tap(floor):
    """The tap cell's ties (cells/tap/tap.stick) in the middle column: an n-tap in the row
    n-well (VPB) strapped to the KAPWR met2 rail, a p-tap (VNB) on li to the VGND rail.
    dt: the row well is only a strip of nwell.1 (0.84) under VPWR there, too low for an n-tap
    with its enclosure (difftap.10) on the track grid: the n-tap sits on tracks 10..11, three
    columns wide (licon.7 across), and a `well` piece of the row well reaches down to enclose it
    (its bottom then stays nwell.2a above the islands' tops, so the gap needs no widening)."""
    mid = MIRROR[floor] // 2
    if FLOORS[floor][0] == "dt":
        ntap = [f"well {mid - 3}:{mid + 3}", f"diff ntap {mid - 1}:{mid + 1} 10:11", f"dcon {mid} 10.5:10.5",
                f"li {mid},9 {mid},10.5"]
    else:
        ntap = [f"diff ntap {mid}:{mid} 9:11", f"dcon {mid} 10:10", f"li {mid},9 {mid},10"]
    return ntap + [f"mcon {mid},9", f"via1 {mid},9",
                   f"diff ptap {mid}:{mid} 1:3", f"dcon {mid} 2:2", f"li {mid},0 {mid},2"]


def wires_dt(floor):
    """dt wiring. Master pins on poly-contact li pads, track 6: D_N 11, Q (M) 14, Q_N (M_N) 18,
    D 20, CLK gate 23 (the flop's CLK_N), CLK_N gate g (the flop's CLK). Gates 23 and g sit
    between the latch's met1 tracks 4.5 and 8: they leave on met2 (tracks 4.5 / 6 / 7.5 fit
    between the VBN and KAPWR rails). M: met1 track 1.5 under everything. M_N: the latch's
    met1 track 4.5 ends at column qn, then met2 track 4.5. CLK and CLK_N change tracks in the
    middle (CLK_N hops on met1)."""
    m = MIRROR[floor]
    s = lambda c: m - c
    g, qn = (39, 45) if floor == "dt_t4" else (35, 39)
    mid = m // 2
    a, x, b = mid - 6, mid - 3, mid + 4
    return [
        "pin D 20,6", "pin D_N 11,6", "pin CLK {0},6".format(g), "pin CLK_N 23,6",
        # M: master Q li (14) down met1 to track 1.5, across, up at the slave's column 16 to met2, into D gate s(20)
        "mcon 14,6", f"m1 14,6 14,1.5 {s(16)},1.5 {s(16)},6", f"via1 {s(16)},6",
        f"m2 {s(16)},6 {s(20)},6", f"via1 {s(20)},6", f"mcon {s(20)},6",
        # M_N: the latch's Q_N met1 (track 4.5, 18..qn) up at qn to met2 4.5, across to the slave D_N gate s(11)
        f"via1 {qn},4.5", f"m2 {qn},4.5 {s(11)},4.5", f"via1 {s(11)},4.5", f"m1 {s(11)},4.5 {s(11)},6", f"mcon {s(11)},6",
        # CLK_N: master gate 23 (met2 7.5) to the slave CLK_N gate s(g) (met2 6), a met1 hop a..b in the middle
        "mcon 23,6", "via1 23,6", f"m2 23,6 23,7.5 {a},7.5", f"via1 {a},7.5", f"m1 {a},7.5 {a},6 {b},6",
        f"via1 {b},6", f"m2 {b},6 {s(g)},6", f"via1 {s(g)},6", f"mcon {s(g)},6",
        # CLK: master gate g (met2 6) to the slave CLK gate s(23) (met2 7.5)
        f"mcon {g},6", f"via1 {g},6", f"m2 {g},6 {x},6 {x},7.5 {s(23)},7.5 {s(23)},6", f"via1 {s(23)},6", f"mcon {s(23)},6",
    ]


def wires(m):
    """Wiring between the stages; m = the slave's mirror axis (slave column = m - latch column)."""
    s = lambda c: m - c
    return [
        # pins
        "pin D 15,5", "pin D_N 7,5", "pin CLK 22,5", "pin CLK_N 12,5",
        # M (master li 5 / met1 9.5): up to met1 track 10.5, over to the slave, down its hold column, into the D gate
        f"m1 13,9.5 13,10.5 {s(19)},10.5 {s(19)},5 {s(15)},5", f"mcon {s(15)},5",
        # CLK_N: master gate 12 to the slave gate on met1 track 6.5
        "mcon 12,5", f"m1 12,5 12,6.5 {s(22)},6.5 {s(22)},5", f"mcon {s(22)},5",
        # CLK: master gate 22 to the slave gate on met2 track 4.5
        "mcon 22,5", "via1 22,5", f"m2 22,5 22,4.5 {s(12)},4.5 {s(12)},5 w=0.14", f"via1 {s(12)},5", f"mcon {s(12)},5",
        # M_N: master li 17 (li stub to 19) to the slave D_N gate on met2 7.5 / 6 / 6.5
        "li 17,5 19,5", "mcon 19,5", "via1 19,5",   # off D's column pair: D keeps its access point
        f"m2 19,5 19,7.5 {s(20)},7.5 {s(20)},6 {s(14)},6 {s(14)},6.5 {s(7)},6.5 w=0.14",
        f"via1 {s(7)},6.5", f"m1 {s(7)},6.5 {s(7)},5", f"mcon {s(7)},5",
    ]


def active(guard, load, floor, tail):
    if not guard:
        return True
    for g in guard:
        key, vals = g[1:].split("=")
        val = {"load": load, "floor": floor, "tail": str(tail)}[key]
        if val not in vals.split(","):
            return False
    return True


def xf(tok, f):
    """Transform a column-bearing token: 'C,T', 'C1:C2' (span), or bare column."""
    if "," in tok and not tok.startswith("w="):
        c, t = tok.split(",")
        return f"{f(int(c))},{t}"
    return tok


def span(tok, f):
    a, b = tok.split(":")
    a, b = f(int(a)), f(int(b))
    return f"{min(a, b)}:{max(a, b)}"


def transform(words, f, role):
    st = words[0]
    if st in ("cell", "width"):
        return None
    if st == "rowwell":
        return words if role == "master" else None
    if st == "pin":
        name = words[1]
        if role == "master" or name not in ("Q", "Q_N"):
            return None
        return [st, name, xf(words[2], f)] + words[3:]
    if st in ("diff",):
        return [st, words[1], span(words[2], f)] + words[3:]
    if st == "dcon":
        return [st, str(f(int(words[1])))] + words[2:]
    if st == "rect":
        return [st, words[1], span(words[2], f)] + words[3:]
    if st == "island":
        net = {"master": {"well_q": "well_m", "well_q_n": "well_m_n"}}.get(role, {}).get(words[3], words[3])
        return [st, span(words[1], f), words[2], net]
    return [st] + [xf(w, f) for w in words[1:]]


def lines_for(floor):
    load, tail = FLOORS[floor]
    out = []
    strap = DT_STRAP.get(floor, ())
    for raw in LATCH.read_text().splitlines():
        text = raw.split("#")[0].strip()
        if not text:
            continue
        words = text.split()
        guard = []
        while words and words[0].startswith("?"):
            guard.append(words.pop(0))
        if not active(guard, load, floor, tail):
            continue
        if strap and " ".join(words) in strap[:2]:
            words = strap[2].split() if " ".join(words) == strap[0] else None
            if words is None:
                continue
        for role, f in (("master", lambda c: c), ("slave", lambda c, m=MIRROR[floor]: m - c)):
            w = transform(words, f, role)
            if w is not None:
                out.append(" ".join(w))
    out += wires_dt(floor) if load == "dt" else wires(MIRROR[floor])
    if floor in INNER_TAP:
        out += inner_tap(floor)
    seen, uniq = set(), []
    for l in out:
        if l not in seen:
            seen.add(l)
            uniq.append(l)
    return uniq


def main():
    per = {fl: lines_for(fl) for fl in FLOORS}
    order, where = [], {}
    for fl, ls in per.items():
        for l in ls:
            if l not in where:
                where[l] = []
                order.append(l)
            where[l].append(fl)
    head = [
        "# scl_dff: master-slave flop from two copies of scl_latch (generated by gen_stick.py; edit",
        "# that script, not this file). Master = the latch as drawn: its CLK gate (12) is the flop's",
        "# CLK_N and its CLK_N gate (22) is CLK, so it is transparent while CLK = 0; its Q/Q_N are M/M_N.",
        "# Slave = the latch mirrored (column c -> 60 - c for cm_t1/t2, sharing the VGND tail column 30;",
        "# the others below). cm wiring: M on met1 track 10.5 (above the loads) down the slave hold",
        "# column into the D gate; CLK_N on met1 track 6.5; CLK on met2 track 4.5; M_N on met2 7.5/6/6.5",
        "# from a via on column 19 (li from M_N's column 17: a via on 17 leaves D no router access point).",
        "# cm_t4 (slave 78 - c) and dt (104 - c; t4 116 - c) carry a tap in the middle column (39, 52, 58):",
        "# n-tap to KAPWR, p-tap to VGND (dt: a `well` piece of the row well around the n-tap). dt wiring:",
        "# M on met1 track 1.5, M_N on met2 4.5, CLK/CLK_N on met2 6/7.5 (see wires_dt in gen_stick.py).",
        "# Widths (sites) and area vs sky130_fd_sc_hd__dfxtp_1 (20.02 um2): cm_t1/t2 30 (2.8x), cm_t4 39 (3.7x),",
        "# dt_t1/t2 52 (4.9x), dt_t4 58 (5.4x).",
        "cell scl_dff",
        f"width {max(MIRROR.values()) // 2}                     # the widest variant; cell.yaml sets each variant's width",
    ]
    body = []
    for l in order:
        fl = where[l]
        body.append(l if len(fl) == len(FLOORS) else f"?floor={','.join(fl)} {l}")
    OUT.write_text("\n".join(head + body) + "\n")


if __name__ == "__main__":
    main()
