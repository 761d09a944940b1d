# A cell with nothing in it: every check must refuse to call it good.
source [file join [file dirname [info script]] lib.tcl]
begin_cell $cell
finish_cell $cell $outdir
