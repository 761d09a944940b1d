# Helpers for the sign-off test cells: paint and label rectangles given in um.
# A driver script sets `cell`, `outdir` and `damage` (default "none") and sources a cell script.
if {![info exists damage]} {set damage none}

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Label a port on `layer` over the given rectangle; ports are numbered in call order.
proc pin {name layer x1 y1 x2 y2 use} {
    global pin_index
    if {![info exists pin_index]} {set pin_index 0}
    incr pin_index
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $pin_index
    port use $use
    port class bidirectional
}

# Start a new, empty cell (run in a fresh output folder).
proc begin_cell {name} {
    drc off
    load $name -silent
    select top cell
    erase *
}

# Save .mag and write .gds into $outdir.
proc finish_cell {name outdir} {
    cd $outdir
    select top cell
    save $name
    gds write $name
}
