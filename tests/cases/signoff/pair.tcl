# Two abutted inverters placed in a parent; the parent's own labels (no paint beneath) name
# the first inverter's pins. Extraction must flatten so that those labels join.
set pair_cell $cell
set cell inv
source [file join [file dirname [info script]] inv.tcl]
set cell $pair_cell
set pin_index 0
begin_cell $cell
box values -0.4um -0.8um -0.4um -0.8um
getcell inv
box values 1.55um -0.8um 1.55um -0.8um
getcell inv
pin A locali -0.10 1.165 0.20 1.495 signal
pin Y locali 0.84 1.60 1.01 1.80 signal
pin VPWR locali 0.00 3.02 1.15 3.35 power
pin VGND locali 0.00 -0.48 1.15 -0.15 ground
finish_cell $cell $outdir
