# The kit-copy check (`alkeep/kitcompare.py`, `tests/test_4_kit_xor.py`)

Claim: no cell of ours copies a sky130_fd_sc_hd cell. The kit GDS is read at run time from
the PDK; no kit geometry is stored in the repository (the planted copies in the tests are
made from it in the test's tmp folder).

Compared layers: diff (65/20), poly (66/20), li1 (67/20), met1 (68/20), flat and merged, in
1 nm units. Our cell is turned by R0, MY, MX or R180 (orientations that keep rows
horizontal) and then moved onto a kit cell by one of:

| alignment | move | used for |
| --- | --- | --- |
| devices | lower-left corners of the diff+poly extents | kit cells of our width, and any kit cell whose device extent has the size of ours |
| anchor | a move under which every diff and poly polygon of the kit cell is, exactly, one of ours (found by polygon shape, checked by XOR) | any kit cell: a copy with unrelated shapes elsewhere in the cell |
| boundary | lower-left corners of the boundaries | kit cells of our width when one side has no diff/poly (fill, tap) |

- `kit_twins`: every compared layer equal, up to such a move, whatever the boundary's size.
- `kit_nearest`: per kit cell, the placement with the least diff+poly XOR; the XOR counts
  those of our polygons (whole, not clipped) that overlap the kit cell as placed: its
  devices' extent for diff and poly, its footprint for li1 and met1. `at` is where the kit
  boundary's lower-left corner lands in our cell (um). A logic or tie cell passes when
  no entry has diff+poly XOR 0.

Issue 17: a copy of nand2_1 moved up 0.68 um in a 4.08 um boundary was seen neither as a
twin (sizes differ) nor in kit_nearest (boundary corners aligned: diff XOR 2.725 um2). It is
now a twin, `at` (0, 0.68). Planted cases in the test: moved up, right, both, mirrored,
flipped and rotated with moves, a21oi_1 as well as nand2_1, li1 changed, extra diff, poly
and met1 shapes beside the copy; near misses (one diff polygon one 5 nm grid step off, in x
and in y) must not be reported.

Limits: a copy whose kit polygons are merged with added shapes touching them, or that
is cut up, is not a copy of the kit cell's polygons and is not reported as one; turns by
90 degrees are not tried.
