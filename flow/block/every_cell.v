// Alkeep block that instantiates every row cell at least once (the tap cell comes from
// tapcell, more fill cells from filler_placement). A new cell is added by listing an
// instance here; alkeep.block checks that the routed DEF holds every cell of the library.
// Supplies (VPWR VGND KAPWR VBN; VPB -> KAPWR, VNB -> VGND) are joined by global_connect.
module every_cell (Y, Z, W, V, iref);
    output Y;
    output Z;
    output W;
    output V;
    input iref;
    wire hi, lo, n1, n2, n3, sleep;
    wire s1, s1n, s2, s2n, s3, s3n, s4, s4n, b1, b1n, b2, b2n, b4, b4n;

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
    // SCL: bias; CMOS n1 -> c2s -> muxes (select and data from the chain) -> s2c -> V
    scl_bias u_bias (.IREF(iref));
    c2s      u_c2s  (.A(n1), .Y(s1), .Y_N(s1n));
    scl_mux2_cm_t1 u_mux1 (.A(s1), .A_N(s1n), .B(hi), .B_N(lo), .S(s1), .S_N(s1n), .Y(s2), .Y_N(s2n));
    scl_mux2_cm_t2 u_mux2 (.A(s2), .A_N(s2n), .B(s1), .B_N(s1n), .S(lo), .S_N(hi), .Y(s3), .Y_N(s3n));
    scl_mux2_cm_t4 u_mux4 (.A(s1), .A_N(s1n), .B(s3), .B_N(s3n), .S(hi), .S_N(lo), .Y(s4), .Y_N(s4n));
    scl_buf_cm_t1 u_buf1 (.A(s4), .A_N(s4n), .Y(b1), .Y_N(b1n));
    scl_buf_cm_t2 u_buf2 (.A(b1), .A_N(b1n), .Y(b2), .Y_N(b2n));
    scl_buf_cm_t4 u_buf4 (.A(b2), .A_N(b2n), .Y(b4), .Y_N(b4n));
    s2c      u_s2c  (.A(b4), .X(V));
    // cells without signal pins
    decap  u_decap0 ();
    fill_1 u_fill1  ();
    fill_2 u_fill2  ();
    fill_4 u_fill4  ();
endmodule
