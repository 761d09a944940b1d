// Alkeep block that instantiates every row cell at least once (the tap cell comes from
// tapcell, more fill cells from filler_placement). A new cell is added by listing an
// instance here; alkeep.block checks that the routed DEF holds every cell of the library.
// Supplies (VPWR VGND KAPWR VBN; VPB -> KAPWR, VNB -> VGND) are joined by global_connect.
module every_cell (Y, Z, W, V, U, T, iref);
    output T;
    output U;
    output Y;
    output Z;
    output W;
    output V;
    input iref;
    wire hi, lo, n1, n2, n3, sleep;
    wire s1, s1n, s2, s2n, s3, s3n, s4, s4n, b1, b1n, b2, b2n, b4, b4n, d1, d1n, d2, d2n, d4, d4n;
    wire l1, l1n, l2, l2n, l3, l3n, l4, l4n, l5, l5n, l6, l6n, f1, f1n, f2, f2n;
    wire f3, f3n, f4, f4n, f5, f5n, f6, f6n;
    wire n1a, n1an, n2a, n2an, n4a, n4an, n1d, n1dn, n2d, n2dn, n4d, n4dn;
    wire x1a, x1an, x2a, x2an, x4a, x4an, x1d, x1dn, x2d, x2dn, x4d, x4dn;
    wire m1d, m1dn, m2d, m2dn, m4d, m4dn, rq, saveb;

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
    // source-side isolation clamp on VPWR (ISO from tie LO: not clamping); A from n3: with A on
    // n2 the placement left the router one met1 short of f6n across a VPWR rail (2 and 3 threads)
    isosrc   u_isos   (.A(n3), .ISO(lo), .X(T));
    // SCL: bias; CMOS n1 -> c2s -> muxes (select and data from the chain) -> s2c -> V
    scl_bias u_bias (.IREF(iref));
    c2s      u_c2s  (.A(n1), .Y(s1), .Y_N(s1n));
    scl_mux2_cm_t1 u_mux1 (.A(s1), .A_N(s1n), .B(hi), .B_N(lo), .S(s1), .S_N(s1n), .Y(s2), .Y_N(s2n));
    scl_mux2_cm_t2 u_mux2 (.A(s2), .A_N(s2n), .B(s1), .B_N(s1n), .S(lo), .S_N(hi), .Y(s3), .Y_N(s3n));
    scl_mux2_cm_t4 u_mux4 (.A(s1), .A_N(s1n), .B(s3), .B_N(s3n), .S(hi), .S_N(lo), .Y(s4), .Y_N(s4n));
    scl_buf_cm_t1 u_buf1 (.A(s4), .A_N(s4n), .Y(b1), .Y_N(b1n));
    scl_buf_cm_t2 u_buf2 (.A(b1), .A_N(b1n), .Y(b2), .Y_N(b2n));
    scl_buf_cm_t4 u_buf4 (.A(b2), .A_N(b2n), .Y(b4), .Y_N(b4n));
    scl_buf_dt_t1 u_bufd1 (.A(b4), .A_N(b4n), .Y(d1), .Y_N(d1n));
    scl_buf_dt_t2 u_bufd2 (.A(d1), .A_N(d1n), .Y(d2), .Y_N(d2n));
    scl_buf_dt_t4 u_bufd4 (.A(d2), .A_N(d2n), .Y(d4), .Y_N(d4n));
    // latches and flops: data from the dt chain, clock from the cm chain
    scl_latch_cm_t1 u_lat1 (.D(d4), .D_N(d4n), .CLK(b1), .CLK_N(b1n), .Q(l1), .Q_N(l1n));
    scl_latch_cm_t2 u_lat2 (.D(l1), .D_N(l1n), .CLK(b1n), .CLK_N(b1), .Q(l2), .Q_N(l2n));
    scl_latch_cm_t4 u_lat4 (.D(l2), .D_N(l2n), .CLK(b1), .CLK_N(b1n), .Q(l3), .Q_N(l3n));
    scl_latch_dt_t1 u_latd1 (.D(l3), .D_N(l3n), .CLK(b2), .CLK_N(b2n), .Q(l4), .Q_N(l4n));
    scl_latch_dt_t2 u_latd2 (.D(l4), .D_N(l4n), .CLK(b2n), .CLK_N(b2), .Q(l5), .Q_N(l5n));
    scl_latch_dt_t4 u_latd4 (.D(l5), .D_N(l5n), .CLK(b2), .CLK_N(b2n), .Q(l6), .Q_N(l6n));
    scl_dff_cm_t1 u_ff1 (.D(l6), .D_N(l6n), .CLK(b4), .CLK_N(b4n), .Q(f1), .Q_N(f1n));
    scl_dff_cm_t2 u_ff2 (.D(f1), .D_N(f1n), .CLK(b4), .CLK_N(b4n), .Q(f2), .Q_N(f2n));
    scl_dff_cm_t4 u_ff4 (.D(f2), .D_N(f2n), .CLK(b4), .CLK_N(b4n), .Q(f3), .Q_N(f3n));
    scl_dff_dt_t1 u_ffd1 (.D(f3), .D_N(f3n), .CLK(b4), .CLK_N(b4n), .Q(f4), .Q_N(f4n));
    scl_dff_dt_t2 u_ffd2 (.D(f4), .D_N(f4n), .CLK(b4), .CLK_N(b4n), .Q(f5), .Q_N(f5n));
    scl_dff_dt_t4 u_ffd4 (.D(f5), .D_N(f5n), .CLK(b4), .CLK_N(b4n), .Q(f6), .Q_N(f6n));
    // nand2 and xor2, both loads and tails: A from the flop chain, B from the buffers
    scl_nand2_cm_t1 u_na1 (.A(f6), .A_N(f6n), .B(b1), .B_N(b1n), .Y(n1a), .Y_N(n1an));
    scl_nand2_cm_t2 u_na2 (.A(n1a), .A_N(n1an), .B(b2), .B_N(b2n), .Y(n2a), .Y_N(n2an));
    scl_nand2_cm_t4 u_na4 (.A(n2a), .A_N(n2an), .B(b4), .B_N(b4n), .Y(n4a), .Y_N(n4an));
    scl_nand2_dt_t1 u_nd1 (.A(n4a), .A_N(n4an), .B(d1), .B_N(d1n), .Y(n1d), .Y_N(n1dn));
    scl_nand2_dt_t2 u_nd2 (.A(n1d), .A_N(n1dn), .B(d2), .B_N(d2n), .Y(n2d), .Y_N(n2dn));
    scl_nand2_dt_t4 u_nd4 (.A(n2d), .A_N(n2dn), .B(d4), .B_N(d4n), .Y(n4d), .Y_N(n4dn));
    scl_xor2_cm_t1 u_xa1 (.A(n4d), .A_N(n4dn), .B(b1), .B_N(b1n), .Y(x1a), .Y_N(x1an));
    scl_xor2_cm_t2 u_xa2 (.A(x1a), .A_N(x1an), .B(b2), .B_N(b2n), .Y(x2a), .Y_N(x2an));
    scl_xor2_cm_t4 u_xa4 (.A(x2a), .A_N(x2an), .B(b4), .B_N(b4n), .Y(x4a), .Y_N(x4an));
    scl_xor2_dt_t1 u_xd1 (.A(x4a), .A_N(x4an), .B(d1), .B_N(d1n), .Y(x1d), .Y_N(x1dn));
    scl_xor2_dt_t2 u_xd2 (.A(x1d), .A_N(x1dn), .B(d2), .B_N(d2n), .Y(x2d), .Y_N(x2dn));
    scl_xor2_dt_t4 u_xd4 (.A(x2d), .A_N(x2dn), .B(d4), .B_N(d4n), .Y(x4d), .Y_N(x4dn));
    scl_mux2_dt_t1 u_md1 (.A(x4d), .A_N(x4dn), .B(s1), .B_N(s1n), .S(b1), .S_N(b1n), .Y(m1d), .Y_N(m1dn));
    scl_mux2_dt_t2 u_md2 (.A(m1d), .A_N(m1dn), .B(s1), .B_N(s1n), .S(b2), .S_N(b2n), .Y(m2d), .Y_N(m2dn));
    scl_mux2_dt_t4 u_md4 (.A(m2d), .A_N(m2dn), .B(s1), .B_N(s1n), .S(b4), .S_N(b4n), .Y(m4d), .Y_N(m4dn));
    s2c      u_s2c  (.A(m4d), .X(V));
    // retention flop: D from the clamp's input, SAVE/RESTORE from always-on buffers
    cbuf_ao  u_aosave (.A(lo), .X(saveb));
    rdff     u_rdff (.D(n2), .CLK(n3), .SAVE(saveb), .RESTORE(saveb), .Q(rq));
    inv      u_inv3 (.A(rq), .Y(U));
    // cells without signal pins
    decap  u_decap0 ();
    fill_1 u_fill1  ();
    fill_2 u_fill2  ();
    fill_4 u_fill4  ();
endmodule
