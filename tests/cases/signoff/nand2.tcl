# Asymmetric NAND2 (A, B -> Y) with taps: series nfets W=0.65 (A at the VGND end),
# parallel pfets W=1.0 (A) and W=0.65 (B), L=0.15. Y joins on met1.
# Damage: swap (labels A and B exchanged).
source [file join [file dirname [info script]] lib.tcl]
begin_cell $cell

rect pwell -0.40 -0.80 2.55 1.50
rect nwell -0.40 1.50 2.55 4.05

rect psubdiff 0.00 -0.50 2.15 -0.13
rect psubdiffc 0.14 -0.40 0.31 -0.23
rect psubdiffc 1.84 -0.40 2.01 -0.23
rect nsubdiff 0.00 3.20 2.15 3.57
rect nsubdiffc 0.14 3.30 0.31 3.47
rect nsubdiffc 1.84 3.30 2.01 3.47

# nfets in series: VGND | A | internal | B | Y
rect ndiff 0.00 0.50 2.15 1.15
rect ndiffc 0.14 0.74 0.31 0.91
rect ndiffc 1.84 0.74 2.01 0.91
# pfets in parallel: Y | A (W=1.0) | VPWR | B (W=0.65) | Y
rect pdiff 0.00 1.90 1.15 2.90
rect pdiff 1.15 1.90 2.15 2.55
rect pdiffc 0.14 2.06 0.31 2.23
rect pdiffc 0.84 2.06 1.01 2.23
rect pdiffc 1.84 2.06 2.01 2.23
rect poly 0.50 0.37 0.65 3.03
rect poly 1.50 0.37 1.65 2.68

# Input pads between the diffusions.
rect poly 0.33 1.37 0.65 1.71
rect polycont 0.40 1.455 0.57 1.625
rect locali -0.10 1.375 0.65 1.705
rect poly 1.33 1.37 1.65 1.71
rect polycont 1.40 1.455 1.57 1.625
rect locali 1.00 1.375 1.65 1.705

# Y: right li strap from the nfet drain to the right pfet, met1 over to the left pfet.
rect locali 1.84 0.66 2.01 2.31
rect locali 0.14 1.98 0.31 2.31
rect mcon 0.14 2.06 0.31 2.23
rect mcon 1.84 2.06 2.01 2.23
rect metal1 0.08 2.00 2.07 2.29
# Supplies.
rect locali 0.00 -0.48 2.15 -0.15
rect locali 0.14 -0.15 0.31 0.99
rect locali 0.00 3.22 2.15 3.55
rect locali 0.84 1.98 1.01 3.22

set a_label A; set b_label B
if {$damage eq "swap"} {set a_label B; set b_label A}
pin $a_label locali -0.10 1.375 0.20 1.705 signal
pin $b_label locali 1.10 1.375 1.40 1.705 signal
pin Y metal1 0.50 2.00 1.50 2.29 signal
pin VPWR locali 0.00 3.22 2.15 3.55 power
pin VGND locali 0.00 -0.48 2.15 -0.15 ground
finish_cell $cell $outdir
