# Inverter A -> Y with taps: nfet W=0.42, pfet W=0.65, L=0.15.
# Damages: spacing (li.3 gap 0.10 between A and Y), contact (the nfet drain contact removed),
#          width (pfet drawn W=0.55 instead of 0.65).
source [file join [file dirname [info script]] lib.tcl]
begin_cell $cell

# Wells: p-well under the nfet and its tap, n-well over the pfet and its tap.
rect pwell -0.40 -0.80 1.55 1.45
rect nwell -0.40 1.45 1.55 3.60

# Taps: psubdiff tied to VGND at the bottom, nsubdiff tied to VPWR at the top.
rect psubdiff 0.00 -0.50 1.15 -0.13
rect psubdiffc 0.14 -0.40 0.31 -0.23
rect psubdiffc 0.84 -0.40 1.01 -0.23
rect nsubdiff 0.00 3.00 1.15 3.37
rect nsubdiffc 0.14 3.10 0.31 3.27
rect nsubdiffc 0.84 3.10 1.01 3.27

# Devices: one vertical poly gate crossing both diffusions.
rect ndiff 0.00 0.50 1.15 0.92
set ptop [expr {$damage eq "width" ? 2.45 : 2.55}]
rect pdiff 0.00 1.90 1.15 $ptop
rect poly 0.50 0.37 0.65 2.68
rect ndiffc 0.14 0.625 0.31 0.795
if {$damage ne "contact"} {rect ndiffc 0.84 0.625 1.01 0.795}
rect pdiffc 0.14 2.06 0.31 2.23
rect pdiffc 0.84 2.06 1.01 2.23

# Input A: poly pad with a contact, li to the left.
rect poly 0.33 1.16 0.65 1.50
rect polycont 0.40 1.245 0.57 1.415
rect locali -0.10 1.165 0.65 1.495

# Output Y: li strap joining both drains.
set yleft [expr {$damage eq "spacing" ? 0.75 : 0.84}]
rect locali $yleft 0.545 1.01 2.31
# Supplies: li rails over the tap contacts, li straps to the sources.
rect locali 0.00 -0.48 1.15 -0.15
rect locali 0.14 -0.15 0.31 0.875
rect locali 0.00 3.02 1.15 3.35
rect locali 0.14 1.98 0.31 3.02

pin A locali -0.10 1.165 0.20 1.495 signal
pin Y locali 0.84 1.60 1.01 1.80 signal
pin VPWR locali 0.00 3.02 1.15 3.35 power
pin VGND locali 0.00 -0.48 1.15 -0.15 ground
finish_cell $cell $outdir
