# Stick files

A stick file (`cells/<name>/<name>.stick`) places a cell's diffusion, gates, contacts
and wiring on the template grid. `alkeep cells build` turns it into a Magic `.mag`
(and GDS) with every dimension taken from `rules/sky130_template.yaml`; a stick file
holds no micron values except an optional gate length or wire width.

## Grid
- **Columns** `C` (integers) run left to right at `column_pitch` (0.23 um, half a site):
  `x = 0.23 * C`. A cell `width N` sites has columns `0 .. 2N`; odd columns are site
  centres (the li1/met2 routing tracks), even columns site edges.
- **Tracks** `T` run bottom to top at `tracks.pitch` (0.34 um): `y = 0.34 * T`, `T = 0 .. 12`,
  half tracks (`2.5`) allowed. Track 0 is the VGND rail centre line, track 12 VPWR's.
- Points are written `C,T`; ranges `A:B`.

## Lines
One statement per line; `#` starts a comment.

| statement | meaning |
|---|---|
| `cell NAME` | the cell (must equal its folder name) |
| `width N` | width in sites (variants may override it) |
| `diff n\|p\|ntap\|ptap C1:C2 T1:T2 [hvt]` | diffusion from column C1 to C2 (grown by a contact's diff enclosure, licon.1/2 + licon.5a, left and right), its lower and upper edges on tracks T1, T2 (quarter tracks allowed: 1.25 tracks is W 0.425, the narrowest width above difftap.2, where half tracks jump from 0.34 to 0.51). The edges are the device width: `T2 - T1` tracks. `hvt` makes the p gates on it pfet_01v8_hvt. |
| `poly C,T C,T ... [w=L]` | a poly path; ends flush at its first and last point; `w` is the gate length (default poly.1a) |
| `pcon C,T` | poly contact: licon, its poly pad (licon.8, licon.8a) and li1 pad (li.5) |
| `dcon C T1:T2` | one diffusion/tap contact per track from T1 to T2 (a whole number of tracks) in column C, with an li1 strip over them; the contact type follows the diff strip underneath |
| `li C,T C,T ...` | li1 path, li.1 wide, squared ends |
| `mcon C,T` | li1-met1 contact with its li1 pad and a met1 pad that meets met1.4/met1.5/met1.6 |
| `m1 C,T C,T ... [w=]` | met1 path, as wide as an mcon pad unless given |
| `via1 C,T` | met1-met2 via with both pads |
| `m2 C,T C,T ... [w=]` | met2 path, as wide as a via1 pad unless given |
| `rect li\|m1\|m2 C1:C2 T1:T2` | a filled block from grid point to grid point, grown by half the layer's minimum width |
| `rowwell top` | the row n-well is only a strip of nwell.1 (0.84) under VPWR, labelled VPB: it keeps the row's n-well whole over a cell whose loads sit in islands below it |
| `rowwell none` | the cell draws no row n-well; it then has no VPB port (such a cell splits its row's n-well: the pieces beside it need their own taps) |
| `island C1:C2 T1:T2\|fit NET` | an n-well island (for a DTPMOS load, or rdff's KAPWR-sourced pull-ups) on its own net, labelled NET (not a port name: a label joins nets by name, so a cut tie would pass LVS); its tracks may be quarter tracks; `fit` instead of tracks: from its lowest to its highest diffusion (pdiff or n-tap within C1..C2) grown by their nwell enclosure (difftap.8, difftap.10), the tallest island a `rowwell top` cell can hold (rdff: 0.67..1.71 um); the converter checks nwell.2a against the edges, the neighbours' row wells, the cell's own row well or strip, the mirrored rows' islands (bottom >= 0.635) and other islands (docs/template.md) |
| `well C1:C2` | a piece of the row n-well (VPB, joined to it by overlap) over columns C1..C2, from the top edge down to the n-taps under it less their enclosure (difftap.10): room for an in-cell n-tap under a `rowwell top` strip, which is too low for one on the track grid; the converter checks that it holds an n-tap, that the cell has a row well, that it is nwell.1 wide, and that it keeps nwell.2a from every island (as max(dx, dy), as Magic measures corners) |
| `well C1:C2 full` | a piece of the row n-well at full depth (from the top edge down to the template's n/p split, 1.87, as `rowwell full` draws it) over columns C1..C2: the row well over a cell's VPB pfets beside its islands under a `rowwell top` strip (rdff); it needs no n-tap (the row's taps tie it, as they tie the row well); the same checks of row well, nwell.1 and nwell.2a from every island |
| `pin NAME C,T [li\|m1\|m2]` | the port NAME at that point; the point must lie on paint of that layer (default li) |

The template supplies what every cell has: met1 rails VPWR/VGND with li1 rails and mcons
at the site centres, met2 rails KAPWR and VBN, the row n-well and p-well with VPB/VNB
labels, and the cell boundary. Ports are made in the order of `cell.yaml`
(inputs, outputs) followed by VPWR VGND KAPWR VBN VPB VNB.

## Variants
A cell's variants (`variants:` in `cell.yaml`) set parameters. A line that starts with a
guard `?KEY=V1,V2` applies only to variants whose parameter KEY is one of the values, e.g.
`?load=dt island 6:11 1:7 Y` or `?tail=2,4 poly 9,0.5 9,5`. A guard naming a parameter the
variants do not set is an error. `width` in `cell.yaml` overrides the stick's width.

## Errors
The parser and converter stop at the first error with `file:line: what is wrong`, and
write nothing: the `.mag` and GDS appear only after Magic has written both. Checked here:
unknown statement, wrong number of values, a number that is not one, a point or range off
the grid or outside the cell, a diagonal path segment, a range running backwards, a
transistor narrower than difftap.2, a contact off any diffusion, a pin off its layer or
not a port, a port with no pin, and shapes inside the edge keep-outs of the template
(which would make some abutment illegal). Everything else is for DRC to find.

## Example
`cells/inv/inv.stick`:

```
cell inv
width 3
diff n 2:4 1:3              # nfet W = 2 tracks = 0.68
diff p 2:4 8:11             # pfet W = 3 tracks = 1.02
poly 3,0.5 3,11.5           # gate
pcon 3,5                    # gate contact: input pin A
dcon 2 1.5:2.5              # n source
li 2,0 2,1.5                # to VGND rail
...
pin A 3,5
pin Y 5,5
```
