// Alkeep block that instantiates every row cell at least once (the tap cell comes from
// tapcell, more fill cells from filler_placement). A new cell is added by listing an
// instance here; alkeep.block checks that the routed DEF holds every cell of the library.
// Supplies (VPWR VGND KAPWR VBN; VPB -> KAPWR, VNB -> VGND) are joined by global_connect.
module every_cell (Y, Z, W);
    output Y;
    output Z;
    output W;
    wire hi, lo, n1, n2, n3, sleep;

    // tie HI -> cbuf -> inv -> inv -> cbuf -> Y
    tie   u_tie   (.HI(hi), .LO(lo));
    cbuf  u_cbuf0 (.A(hi), .X(n1));
    inv   u_inv0  (.A(n1), .Y(n2));
    inv   u_inv1  (.A(n2), .Y(n3));
    cbuf  u_cbuf1 (.A(n3), .X(Y));
    // tie LO -> inv -> Z
    inv   u_inv2  (.A(lo), .Y(Z));
    // always-on buffer and headers (header SLEEP held low: VPWR from KAPWR)
    cbuf_ao  u_cbufao (.A(lo), .X(sleep));
    header_2 u_hdr2   (.SLEEP(sleep));
    header_4 u_hdr4   (.SLEEP(sleep));
    // isolation clamp on an output (SLEEP_B from tie HI: awake)
    isolo    u_iso    (.A(n2), .SLEEP_B(hi), .X(W));
    // cells without signal pins
    decap  u_decap0 ();
    fill_1 u_fill1  ();
    fill_2 u_fill2  ();
    fill_4 u_fill4  ();
endmodule
