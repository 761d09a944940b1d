# rdff layout plan (not drawn yet; cell.yaml says `layout: pending`)

Devices: 18 nfets, 11 pfets (2 pfet_01v8_hvt). All n 0.68 (tracks 1-3, dcon 1.5:2.5), p 0.68
(tracks 8-10, dcon 8.5:9.5), so poly contacts fit tracks 4, 5.5, 7 (licon.14) and two contacted
gates two columns apart must differ by 1.5 tracks (poly.2 between 0.27-wide pads).

Lower bound: the n-diffusion graph has four odd nodes (D, clkb, s, x), so two strips: 36 + 3
columns, last contact on column 41, width 22 sites (10.12 x 4.08 = 41.3 um2; dfxtp_1 is
7.36 x 2.72 = 20.0 um2). At that density every drain column that must cross from n to p
(D, m, mb, s, Q, clkb, r, rb) sits beside a gate whose contact is also in the band: li1 and met1
both need two columns there. A routable column plan (29 sites, 13.34 um):

- c2-c4: clock inverter (clkb | CLK shared poly, pad 3,5.5 | GND/VPWR); clkb n-p by met1 on c2.
- c4-c22, one n strip: GND | Q 5 (pad 5,4) | y1 | SAVE 7 (pad 7,7) | r 9 | rb 11 (pad 11,4) |
  GND 12 | r 13 (pad 13,5.5) | rb 15 | SAVE 17 (pad 17,7) | y2 | s 19 (pad 19,5.5) | GND 20 |
  RESTORE 21 (pad 21,4) | x' 22. hvt p strip c9-c15 above (KAPWR on c12: mcon + via1 at 12,9).
  r on li c9, rb on li c15; r -> pad 13 by li at track 5.5; rb -> pad 11 by met1 at track 4;
  SAVE pads joined by met1 at track 7.
- c25-c31: s | rb 27 | x 28 | r 29 | Q (x joined to x' by met1 at track 2).
- c31-c55 (chain, n and p aligned): Q | s 33 | GND | split 35 (n clkb / p CLK: pads 4 and 7) |
  a2 | Q 37 | s 39 | split 41 | mb 43 | m 45 | GND 46 | split 47 | a1 | mb 49 | m 51 | split 53 | D 55.
  Shared gates take pads at 5.5, split gates at 4 and 7; drains that cross on li two columns
  from any pad. CLK, clkb, s, Q, r, rb run on met2 at tracks 4.5, 6, 7.5 (between the VBN and
  KAPWR rails), 10.5 and 1.5.
- Left open: m (51 -> pad 45) and mb (43 -> pad 49) cross; one of them needs met2.

## As drawn (rdff.stick, 32 sites = 14.72 x 4.08 = 60.1 um2)
The plan above was not followed column for column. Found while drawing:
- met2 at tracks 1.5 and 10.5 cannot be reached: a via1 there has a met1 pad 0.11 from the
  met1 rail (met1.2 0.14), and met2 cannot cross the VBN/KAPWR rails. met2 has three tracks,
  4.5, 6 and 7.5, all in the band.
- Two cells between taps (the sign-off array) must keep every diffusion within 15 um (LU.2/LU.3)
  of a tap: 33 sites failed (4 Magic errors), so the cell is at most 32 sites.
- The shadow strip (0.51) also carries the save stacks and nre/nrs, so w_save and w_restore are
  0.51 (the bench passes at tt and ss; asleep current unchanged, 1.8 pA at tt).
Layout: the stick's header comment gives the column map and which layer carries each net.

## Pin access rework (routed in a tiny design)
The first drawing passed sign-off but routed badly: route_drc 1 after 38 s of OpenROAD. The CLK and
clkb lanes (4.5, 6) ran over D out to the inverter. r's lane 6 (13-27) and the other lanes covered
RESTORE. The router's D wire came within 0.125 of clkb's mcon pad. Changes:
- CLK and clkb lanes end at 53. CLK reaches the inverter on met1 track 2 (tied to lane 6 at 49).
  clkb reaches it on met1 track 10 (tied to lane 4.5 at 36). D now has a via1 on track 6.
- r reaches the nrq gate (27) on li track 11, not met2, so lane 6 is free over RESTORE. RESTORE's
  li goes up to track 6.
- The LEF has no via cuts. A router via1 placed on CLK met1 next to a half-track CLK via1 made a
  via.2 error in a three-flop chain, so every CLK via1 now sits on an integer track.
Result: tiny design PASS, route_drc 0, OpenROAD about 4 s. The three-flop chain also passes.
Asleep KAPWR current is unchanged (1.8 pA tt, 2.07 pA ss).

## Leakage rework (gate-induced drain leakage of the shadow pull-ups)
Asleep, the off hvt pull-up (gate on the high shadow node, drain on the low one) leaked by GIDL:
W 0.51 L 0.15 gives 1.68 pA at 25 C, 21 pA at 125 C (tt, no junctions). Re-measured at the
drawable widths (multiples of 0.17) and L 0.15-0.5: W 1.02 L 0.3 gives 0.065 pA / 0.20 pA.
- Pull-ups: W 1.02 (p strip tracks 7:10), L 0.3 (`poly ... w=0.3` above track 6); p contacts
  two columns from each gate: rb S5 | r gate S7 | KAPWR S9 | rb gate S11 | r S13. The r gates
  share column 9; the rb n gate (column 11) reaches its p gate (column 13) by a jog at track 4,
  contacted at 11,4 (li west to rb, track 4); the r gate contact moved to 9,5.5 (li east, track 5.5).
- nfets unchanged (W 0.51 L 0.15): of the single-device bins that fit the 0.51 strip, it leaks
  least at 125 C (16 pA; L 0.18 16.5, L 0.25 36). Two in series would cut the 125 C figure to
  ~2 pA per state (the schematic with stacked pull-downs passed the bench at tt and ss), but the
  stacks need four more columns, two more than the stems' contacts free, and the cell is at its
  32-site limit (LU.2/LU.3 between taps).
- Asleep current (extracted, tt): 1.79 -> 0.17 pA at 25 C; 175 -> 157 pA at 125 C. At 125 C
  ~105 pA is the reverse-biased p-diffusion junctions of the dead domain's pfets (VPWR at 0 V in
  the KAPWR-tied well), which no shadow sizing touches; the shadow's n drain and p drain
  junctions add ~25 pA, the off nfets ~37 pA.

## Well split rework (switched pfets in the row well, shadow pull-ups in a KAPWR island)
Asleep at tt 125 C the KAPWR-well layout drew 157 pA, 120 of them from the well into the p+
junctions of the switched pfets (their diffusions at ~0 V once VPWR collapses). Now cell.yaml says
`well: vpwr`: the tiler puts rdff in switched rows, whose well (VPB) collapses with VPWR.
- Floorplan (32 sites kept: 33 breaks LU.2 in `t A rdff t`, the switched section's left ndiff then
  lies more than 15 um from the right tap; no in-cell p-tap, which would join VNB to VGND): the
  switched section (columns 26-61) is the old one, untouched, in a full-depth piece of the row
  well (`well 27:64 full`, enclosing the Q pdiff at 29 by 0.335); left of it only the `rowwell
  top` strip. The island (columns 6-21, `fit`: 0.67-1.71 um) keeps 1.38 from the left edge and
  from the piece (nwell.2a 1.27), and 1.53 below the strip: rb(8) | r gate 10 | KAPWR 12 | rb
  gate 14 | r(16), 1-column n-tap at 19 (tracks 2.5-4.5, contact centred both ways).
- The shadow nfets sit in one strip above the island (tracks 6.5-7.75, 0.5 um above it), the
  drains of r and rb over the island's: G [s] y2 [SAVE] rb [r r] G [rb rb] r [Q] y1 [SAVE] G
  [RESTORE] x [rb] s. Between island and strip one contact row (track 5.5); above the strip two
  (9, 10.5), which is what the `fit` island buys over a half-track one.
- The cross-coupling must cross itself: r runs on li track 5.5 to the r gates (a poly U round
  the pfet gate 10), rb on li track 9 above the strip to the rb gates (a poly loop round gate 14,
  joined at 5 to the nrs gate 23). KAPWR: n-tap and source on li track 2 under the island, up on
  met1 at 14. G: li down at 4, met1 at 12 and 20 (20 sits beside the n-tap's li). SAVE gates 7
  and 19 share a poly bridge at track 11 and reach the pin (1,6) by li at the left edge. r reaches
  the nrq gate (27, contacted low at 27,4) on met2 track 4.5, Q its save gate (17) on li track 10.5
  from the slave's Q (29), s its gate (5) and contact (24) on track 7.5, x its twin x' (26) on li.
- Pin access (routed tiny design and 3-flop chain): a router via1 sits on an integer track, and in
  the band between the met2 rails only track 6 clears the lanes (4.5, 7.5) and rails; so met2
  track 6 is left free everywhere left of the switched section, and SAVE (1,6), RESTORE (21,9) and
  Q carry met1 handles ending on track 6 (at 1, down column 22, down column 29). Without them the
  router reached RESTORE and Q from li near the rails and shorted them to VPWR/VGND (route_drc 1),
  and the chain took 80 s of OpenROAD; with them 0 violations, 28 s. On this branch's older lfsr16
  netlist (16 flops stacked at row starts, four per SAVE/RESTORE net) the router still left one
  RESTORE short to VPWR after 29 min; met2 pads on the handles (10 violations left) and a second
  RESTORE leg with a longer SAVE handle (2 left when an outside SIGTERM ended the run) did not do
  better, so the handles stay as above (main's lfsr16 netlist is reported routed clean with them).
- Leakage choices (tt, extracted, asleep, KAPWR): W 0.51 shadow, hvt L 0.5: 0.71 pA at 25 C,
  26.9 pA at 125 C; W 0.425 (quarter-track diffusion edges) and hvt L 0.64: 0.66 / 21.7 pA (ss:
  0.65 / 14.9 pA). At 125 C the 21.7 pA are: the low node's p+ drain in the island 7.7 (its
  sidewall, ~8 pA/um), the high node's n+ diffusion 5.5, its hold stack 3.9 and its save stack
  3.9 (each mostly its middle node's junction: without it a stack leaks 2.0, with it 5.3 at W 0.51;
  a third device in series only 5.05). Not reached: 15 pA. That would need one of these gone, and
  each is one per state in a CMOS latch with a stacked pull-down and a write stack on each node.
