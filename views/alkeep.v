// c2s: CMOS-to-SCL converter: a CMOS inverter makes A's complement, the pair (A, inverted A) steers one tail unit (nfet_01v8 0.51/1.0 on VBN) into a current-mirror load; Y/Y_N at the SCL levels of the row's ISS
`timescale 1ns/1ps
module c2s (
`ifdef USE_POWER_PINS
    A, Y, Y_N, VPWR, VGND, KAPWR, VBN, VPB, VNB
`else
    A, Y, Y_N
`endif
);
    input A;
    output Y;
    output Y_N;
`ifdef USE_POWER_PINS
    inout VPWR;
    inout VGND;
    inout KAPWR;
    inout VBN;
    inout VPB;
    inout VNB;
`endif
    assign Y = A;
    assign Y_N = !A;
endmodule
// cbuf: CMOS buffer (named cbuf since buf is a Verilog keyword), two stages (0.68/1.02 then 1.02/1.36); cbuf_ao takes its pull-ups from the always-on KAPWR rail (pfet_01v8_hvt, every gate L 0.25, for low static KAPWR current)
`timescale 1ns/1ps
module cbuf (
`ifdef USE_POWER_PINS
    A, X, VPWR, VGND, KAPWR, VBN, VPB, VNB
`else
    A, X
`endif
);
    input A;
    output X;
`ifdef USE_POWER_PINS
    inout VPWR;
    inout VGND;
    inout KAPWR;
    inout VBN;
    inout VPB;
    inout VNB;
`endif
    assign X = A;
endmodule
// cbuf_ao: CMOS buffer (named cbuf since buf is a Verilog keyword), two stages (0.68/1.02 then 1.02/1.36); cbuf_ao takes its pull-ups from the always-on KAPWR rail (pfet_01v8_hvt, every gate L 0.25, for low static KAPWR current)
`timescale 1ns/1ps
module cbuf_ao (
`ifdef USE_POWER_PINS
    A, X, VPWR, VGND, KAPWR, VBN, VPB, VNB
`else
    A, X
`endif
);
    input A;
    output X;
`ifdef USE_POWER_PINS
    inout VPWR;
    inout VGND;
    inout KAPWR;
    inout VBN;
    inout VPB;
    inout VNB;
`endif
    assign X = A;
endmodule
// decap: Decoupling capacitor between VPWR and VGND; long-gate (L=0.5) tie pair, so no gate meets a rail directly
`timescale 1ns/1ps
module decap (
`ifdef USE_POWER_PINS
    VPWR, VGND, KAPWR, VBN, VPB, VNB
`else
    
`endif
);
`ifdef USE_POWER_PINS
    inout VPWR;
    inout VGND;
    inout KAPWR;
    inout VBN;
    inout VPB;
    inout VNB;
`endif
endmodule
// fill_1: Filler, rails, met2 rails and wells only. Width is a parameter (fill_1, fill_2, fill_4).
`timescale 1ns/1ps
module fill_1 (
`ifdef USE_POWER_PINS
    VPWR, VGND, KAPWR, VBN, VPB, VNB
`else
    
`endif
);
`ifdef USE_POWER_PINS
    inout VPWR;
    inout VGND;
    inout KAPWR;
    inout VBN;
    inout VPB;
    inout VNB;
`endif
endmodule
// fill_2: Filler, rails, met2 rails and wells only. Width is a parameter (fill_1, fill_2, fill_4).
`timescale 1ns/1ps
module fill_2 (
`ifdef USE_POWER_PINS
    VPWR, VGND, KAPWR, VBN, VPB, VNB
`else
    
`endif
);
`ifdef USE_POWER_PINS
    inout VPWR;
    inout VGND;
    inout KAPWR;
    inout VBN;
    inout VPB;
    inout VNB;
`endif
endmodule
// fill_4: Filler, rails, met2 rails and wells only. Width is a parameter (fill_1, fill_2, fill_4).
`timescale 1ns/1ps
module fill_4 (
`ifdef USE_POWER_PINS
    VPWR, VGND, KAPWR, VBN, VPB, VNB
`else
    
`endif
);
`ifdef USE_POWER_PINS
    inout VPWR;
    inout VGND;
    inout KAPWR;
    inout VBN;
    inout VPB;
    inout VNB;
`endif
endmodule
// header_2: Power header: pfet_01v8_hvt fingers (W 1.36, L 0.18 each) from the always-on KAPWR rail to the switched VPWR rail, and an active discharge nfet_01v8 (W 0.51, L 0.5) from VPWR to VGND; SLEEP high turns the fingers off and pulls VPWR to 0 V
`timescale 1ns/1ps
module header_2 (
`ifdef USE_POWER_PINS
    SLEEP, VPWR, VGND, KAPWR, VBN, VPB, VNB
`else
    SLEEP
`endif
);
    input SLEEP;
`ifdef USE_POWER_PINS
    inout VPWR;
    inout VGND;
    inout KAPWR;
    inout VBN;
    inout VPB;
    inout VNB;
`endif
endmodule
// header_4: Power header: pfet_01v8_hvt fingers (W 1.36, L 0.18 each) from the always-on KAPWR rail to the switched VPWR rail, and an active discharge nfet_01v8 (W 0.51, L 0.5) from VPWR to VGND; SLEEP high turns the fingers off and pulls VPWR to 0 V
`timescale 1ns/1ps
module header_4 (
`ifdef USE_POWER_PINS
    SLEEP, VPWR, VGND, KAPWR, VBN, VPB, VNB
`else
    SLEEP
`endif
);
    input SLEEP;
`ifdef USE_POWER_PINS
    inout VPWR;
    inout VGND;
    inout KAPWR;
    inout VBN;
    inout VPB;
    inout VNB;
`endif
endmodule
// inv: CMOS inverter, nfet 0.68/0.15, pfet 1.02/0.15; VPWR-powered (switched domain)
`timescale 1ns/1ps
module inv (
`ifdef USE_POWER_PINS
    A, Y, VPWR, VGND, KAPWR, VBN, VPB, VNB
`else
    A, Y
`endif
);
    input A;
    output Y;
`ifdef USE_POWER_PINS
    inout VPWR;
    inout VGND;
    inout KAPWR;
    inout VBN;
    inout VPB;
    inout VNB;
`endif
    assign Y = !A;
endmodule
// isolo: Isolation clamp: X = A & SLEEP_B, a nand2 into an inverter powered from the always-on KAPWR rail (pfet_01v8_hvt pull-ups, inverter L 0.25 for low asleep leakage); while the switched domain sleeps (SLEEP_B low) X is held low whatever A does, floating included
`timescale 1ns/1ps
module isolo (
`ifdef USE_POWER_PINS
    A, SLEEP_B, X, VPWR, VGND, KAPWR, VBN, VPB, VNB
`else
    A, SLEEP_B, X
`endif
);
    input A;
    input SLEEP_B;
    output X;
`ifdef USE_POWER_PINS
    inout VPWR;
    inout VGND;
    inout KAPWR;
    inout VBN;
    inout VPB;
    inout VNB;
`endif
    assign X = A & SLEEP_B;
endmodule
// isosrc: Source-side isolation clamp: X = A & !ISO, an inverter (A -> A_n) into a NOR2(A_n, ISO), all on the switched VPWR in the row n-well (nfets 0.51, pfet_01v8_hvt 1.02 for low awake leakage; NOR pfets in series from VPWR, nfets in parallel to VGND); ISO, driven from the always-on domain, high clamps X low through its nfet whatever VPWR and A do (VPWR collapsed, A floating); nothing in the cell draws from KAPWR
`timescale 1ns/1ps
module isosrc (
`ifdef USE_POWER_PINS
    A, ISO, X, VPWR, VGND, KAPWR, VBN, VPB, VNB
`else
    A, ISO, X
`endif
);
    input A;
    input ISO;
    output X;
`ifdef USE_POWER_PINS
    inout VPWR;
    inout VGND;
    inout KAPWR;
    inout VBN;
    inout VPB;
    inout VNB;
`endif
    assign X = A & !ISO;
endmodule
// rdff: Retention D flip-flop: positive-edge master-slave on the switched VPWR, shadow latch on the always-on KAPWR (hvt pull-ups in an n-well island tied to KAPWR, stacked pull-downs); SAVE high copies the slave into the shadow, RESTORE high (CLK low) writes it back after VPWR returns
`timescale 1ns/1ps
module rdff (
`ifdef USE_POWER_PINS
    D, CLK, SAVE, RESTORE, Q, VPWR, VGND, KAPWR, VBN, VPB, VNB
`else
    D, CLK, SAVE, RESTORE, Q
`endif
);
    input D;
    input CLK;
    input SAVE;
    input RESTORE;
    output Q;
`ifdef USE_POWER_PINS
    inout VPWR;
    inout VGND;
    inout KAPWR;
    inout VBN;
    inout VPB;
    inout VNB;
`endif
    reg q, shadow;            // q: the master-slave flop on VPWR; shadow: the latch on KAPWR
    `ifdef USE_POWER_PINS
    wire awake = VPWR !== 1'b0, kept = KAPWR !== 1'b0;
    `else
    wire awake = 1'b1, kept = 1'b1;
    `endif
    // D is taken on the rising CLK edge (with RESTORE high the restore stacks fight the slave)
    always @(posedge CLK) q <= (!awake || RESTORE === 1'b1) ? 1'bx : D;
    // VPWR off loses the flop; SAVE high copies the slave into the shadow; RESTORE high with
    // CLK low writes the shadow back (CLK high: the slave follows the master, a fight); SAVE
    // and RESTORE both high tie slave and shadow together (x where they differ)
    always @* begin
      if (!awake) q <= 1'bx;
      else if (SAVE === 1'b1 && RESTORE === 1'b1) begin
        if (q !== shadow) begin q <= 1'bx; shadow <= 1'bx; end
      end
      else if (RESTORE === 1'b1) q <= (CLK === 1'b0) ? shadow : 1'bx;
      else if (SAVE === 1'b1) shadow <= q;
      if (!kept) shadow <= 1'bx;
    end
    assign Q = q;
endmodule
// s2c: SCL-to-CMOS converter: a wide pfet_01v8 (4 x 1.02/0.15) with its gate on one side A of an SCL pair pulls node xb up against one tail unit (nfet_01v8 0.51/1.0 on VBN); A high (VDD) turns it off and the tail pulls xb to 0 V; an inverter restores full rail, X = A. Reads one side of a current-mirror-loaded SCL output (a DT load's low level leaves the pfet too weak: xb reached only 0.3-1.4 V pre-layout)
`timescale 1ns/1ps
module s2c (
`ifdef USE_POWER_PINS
    A, X, VPWR, VGND, KAPWR, VBN, VPB, VNB
`else
    A, X
`endif
);
    input A;
    output X;
`ifdef USE_POWER_PINS
    inout VPWR;
    inout VGND;
    inout KAPWR;
    inout VBN;
    inout VPB;
    inout VNB;
`endif
    assign X = A;
endmodule
// scl_bias: SCL tail bias: IREF (into the pin) sets VBN so each tail unit carries IREF, with the reference tail's drain raised to near the gates' tail-node voltage (a simple mirror is 6-20% high, SCL-NOTES 10-34%)
`timescale 1ns/1ps
module scl_bias (
`ifdef USE_POWER_PINS
    IREF, VPWR, VGND, KAPWR, VBN, VPB, VNB
`else
    IREF
`endif
);
    input IREF;
`ifdef USE_POWER_PINS
    inout VPWR;
    inout VGND;
    inout KAPWR;
    inout VBN;
    inout VPB;
    inout VNB;
`endif
endmodule
// scl_buf_cm_t1: SCL buffer, one nfet_01v8 0.51/0.15 pair (document 1 Fig. 2/5/8)
`timescale 1ns/1ps
module scl_buf_cm_t1 (
`ifdef USE_POWER_PINS
    A, A_N, Y, Y_N, VPWR, VGND, KAPWR, VBN, VPB, VNB
`else
    A, A_N, Y, Y_N
`endif
);
    input A;
    input A_N;
    output Y;
    output Y_N;
`ifdef USE_POWER_PINS
    inout VPWR;
    inout VGND;
    inout KAPWR;
    inout VBN;
    inout VPB;
    inout VNB;
`endif
    assign Y = A;
    assign Y_N = !A;
endmodule
// scl_buf_cm_t2: SCL buffer, one nfet_01v8 0.51/0.15 pair (document 1 Fig. 2/5/8)
`timescale 1ns/1ps
module scl_buf_cm_t2 (
`ifdef USE_POWER_PINS
    A, A_N, Y, Y_N, VPWR, VGND, KAPWR, VBN, VPB, VNB
`else
    A, A_N, Y, Y_N
`endif
);
    input A;
    input A_N;
    output Y;
    output Y_N;
`ifdef USE_POWER_PINS
    inout VPWR;
    inout VGND;
    inout KAPWR;
    inout VBN;
    inout VPB;
    inout VNB;
`endif
    assign Y = A;
    assign Y_N = !A;
endmodule
// scl_buf_cm_t4: SCL buffer, one nfet_01v8 0.51/0.15 pair (document 1 Fig. 2/5/8)
`timescale 1ns/1ps
module scl_buf_cm_t4 (
`ifdef USE_POWER_PINS
    A, A_N, Y, Y_N, VPWR, VGND, KAPWR, VBN, VPB, VNB
`else
    A, A_N, Y, Y_N
`endif
);
    input A;
    input A_N;
    output Y;
    output Y_N;
`ifdef USE_POWER_PINS
    inout VPWR;
    inout VGND;
    inout KAPWR;
    inout VBN;
    inout VPB;
    inout VNB;
`endif
    assign Y = A;
    assign Y_N = !A;
endmodule
// scl_buf_dt_t1: SCL buffer, one nfet_01v8 0.51/0.15 pair (document 1 Fig. 2/5/8)
`timescale 1ns/1ps
module scl_buf_dt_t1 (
`ifdef USE_POWER_PINS
    A, A_N, Y, Y_N, VPWR, VGND, KAPWR, VBN, VPB, VNB
`else
    A, A_N, Y, Y_N
`endif
);
    input A;
    input A_N;
    output Y;
    output Y_N;
`ifdef USE_POWER_PINS
    inout VPWR;
    inout VGND;
    inout KAPWR;
    inout VBN;
    inout VPB;
    inout VNB;
`endif
    assign Y = A;
    assign Y_N = !A;
endmodule
// scl_buf_dt_t2: SCL buffer, one nfet_01v8 0.51/0.15 pair (document 1 Fig. 2/5/8)
`timescale 1ns/1ps
module scl_buf_dt_t2 (
`ifdef USE_POWER_PINS
    A, A_N, Y, Y_N, VPWR, VGND, KAPWR, VBN, VPB, VNB
`else
    A, A_N, Y, Y_N
`endif
);
    input A;
    input A_N;
    output Y;
    output Y_N;
`ifdef USE_POWER_PINS
    inout VPWR;
    inout VGND;
    inout KAPWR;
    inout VBN;
    inout VPB;
    inout VNB;
`endif
    assign Y = A;
    assign Y_N = !A;
endmodule
// scl_buf_dt_t4: SCL buffer, one nfet_01v8 0.51/0.15 pair (document 1 Fig. 2/5/8)
`timescale 1ns/1ps
module scl_buf_dt_t4 (
`ifdef USE_POWER_PINS
    A, A_N, Y, Y_N, VPWR, VGND, KAPWR, VBN, VPB, VNB
`else
    A, A_N, Y, Y_N
`endif
);
    input A;
    input A_N;
    output Y;
    output Y_N;
`ifdef USE_POWER_PINS
    inout VPWR;
    inout VGND;
    inout KAPWR;
    inout VBN;
    inout VPB;
    inout VNB;
`endif
    assign Y = A;
    assign Y_N = !A;
endmodule
// scl_dff_cm_t1: SCL positive-edge D flip-flop: master (transparent at CLK = 0) and slave (transparent at CLK = 1) latches as in scl_latch, each with its own tail, flat in one cell
`timescale 1ns/1ps
module scl_dff_cm_t1 (
`ifdef USE_POWER_PINS
    D, D_N, CLK, CLK_N, Q, Q_N, VPWR, VGND, KAPWR, VBN, VPB, VNB
`else
    D, D_N, CLK, CLK_N, Q, Q_N
`endif
);
    input D;
    input D_N;
    input CLK;
    input CLK_N;
    output Q;
    output Q_N;
`ifdef USE_POWER_PINS
    inout VPWR;
    inout VGND;
    inout KAPWR;
    inout VBN;
    inout VPB;
    inout VNB;
`endif
    reg q;
    always @(posedge CLK) q <= D;
    assign Q = q;
    assign Q_N = ~q;
endmodule
// scl_dff_cm_t2: SCL positive-edge D flip-flop: master (transparent at CLK = 0) and slave (transparent at CLK = 1) latches as in scl_latch, each with its own tail, flat in one cell
`timescale 1ns/1ps
module scl_dff_cm_t2 (
`ifdef USE_POWER_PINS
    D, D_N, CLK, CLK_N, Q, Q_N, VPWR, VGND, KAPWR, VBN, VPB, VNB
`else
    D, D_N, CLK, CLK_N, Q, Q_N
`endif
);
    input D;
    input D_N;
    input CLK;
    input CLK_N;
    output Q;
    output Q_N;
`ifdef USE_POWER_PINS
    inout VPWR;
    inout VGND;
    inout KAPWR;
    inout VBN;
    inout VPB;
    inout VNB;
`endif
    reg q;
    always @(posedge CLK) q <= D;
    assign Q = q;
    assign Q_N = ~q;
endmodule
// scl_dff_cm_t4: SCL positive-edge D flip-flop: master (transparent at CLK = 0) and slave (transparent at CLK = 1) latches as in scl_latch, each with its own tail, flat in one cell
`timescale 1ns/1ps
module scl_dff_cm_t4 (
`ifdef USE_POWER_PINS
    D, D_N, CLK, CLK_N, Q, Q_N, VPWR, VGND, KAPWR, VBN, VPB, VNB
`else
    D, D_N, CLK, CLK_N, Q, Q_N
`endif
);
    input D;
    input D_N;
    input CLK;
    input CLK_N;
    output Q;
    output Q_N;
`ifdef USE_POWER_PINS
    inout VPWR;
    inout VGND;
    inout KAPWR;
    inout VBN;
    inout VPB;
    inout VNB;
`endif
    reg q;
    always @(posedge CLK) q <= D;
    assign Q = q;
    assign Q_N = ~q;
endmodule
// scl_dff_dt_t1: SCL positive-edge D flip-flop: master (transparent at CLK = 0) and slave (transparent at CLK = 1) latches as in scl_latch, each with its own tail, flat in one cell
`timescale 1ns/1ps
module scl_dff_dt_t1 (
`ifdef USE_POWER_PINS
    D, D_N, CLK, CLK_N, Q, Q_N, VPWR, VGND, KAPWR, VBN, VPB, VNB
`else
    D, D_N, CLK, CLK_N, Q, Q_N
`endif
);
    input D;
    input D_N;
    input CLK;
    input CLK_N;
    output Q;
    output Q_N;
`ifdef USE_POWER_PINS
    inout VPWR;
    inout VGND;
    inout KAPWR;
    inout VBN;
    inout VPB;
    inout VNB;
`endif
    reg q;
    always @(posedge CLK) q <= D;
    assign Q = q;
    assign Q_N = ~q;
endmodule
// scl_dff_dt_t2: SCL positive-edge D flip-flop: master (transparent at CLK = 0) and slave (transparent at CLK = 1) latches as in scl_latch, each with its own tail, flat in one cell
`timescale 1ns/1ps
module scl_dff_dt_t2 (
`ifdef USE_POWER_PINS
    D, D_N, CLK, CLK_N, Q, Q_N, VPWR, VGND, KAPWR, VBN, VPB, VNB
`else
    D, D_N, CLK, CLK_N, Q, Q_N
`endif
);
    input D;
    input D_N;
    input CLK;
    input CLK_N;
    output Q;
    output Q_N;
`ifdef USE_POWER_PINS
    inout VPWR;
    inout VGND;
    inout KAPWR;
    inout VBN;
    inout VPB;
    inout VNB;
`endif
    reg q;
    always @(posedge CLK) q <= D;
    assign Q = q;
    assign Q_N = ~q;
endmodule
// scl_dff_dt_t4: SCL positive-edge D flip-flop: master (transparent at CLK = 0) and slave (transparent at CLK = 1) latches as in scl_latch, each with its own tail, flat in one cell
`timescale 1ns/1ps
module scl_dff_dt_t4 (
`ifdef USE_POWER_PINS
    D, D_N, CLK, CLK_N, Q, Q_N, VPWR, VGND, KAPWR, VBN, VPB, VNB
`else
    D, D_N, CLK, CLK_N, Q, Q_N
`endif
);
    input D;
    input D_N;
    input CLK;
    input CLK_N;
    output Q;
    output Q_N;
`ifdef USE_POWER_PINS
    inout VPWR;
    inout VGND;
    inout KAPWR;
    inout VBN;
    inout VPB;
    inout VNB;
`endif
    reg q;
    always @(posedge CLK) q <= D;
    assign Q = q;
    assign Q_N = ~q;
endmodule
// scl_latch_cm_t1: SCL D latch, transparent when CLK = 1; clock pair below a D pair and a cross-coupled hold pair, nfet_01v8 0.51/0.15
`timescale 1ns/1ps
module scl_latch_cm_t1 (
`ifdef USE_POWER_PINS
    D, D_N, CLK, CLK_N, Q, Q_N, VPWR, VGND, KAPWR, VBN, VPB, VNB
`else
    D, D_N, CLK, CLK_N, Q, Q_N
`endif
);
    input D;
    input D_N;
    input CLK;
    input CLK_N;
    output Q;
    output Q_N;
`ifdef USE_POWER_PINS
    inout VPWR;
    inout VGND;
    inout KAPWR;
    inout VBN;
    inout VPB;
    inout VNB;
`endif
    assign Q = CLK ? D : Q;
    assign Q_N = CLK ? !D : Q_N;
endmodule
// scl_latch_cm_t2: SCL D latch, transparent when CLK = 1; clock pair below a D pair and a cross-coupled hold pair, nfet_01v8 0.51/0.15
`timescale 1ns/1ps
module scl_latch_cm_t2 (
`ifdef USE_POWER_PINS
    D, D_N, CLK, CLK_N, Q, Q_N, VPWR, VGND, KAPWR, VBN, VPB, VNB
`else
    D, D_N, CLK, CLK_N, Q, Q_N
`endif
);
    input D;
    input D_N;
    input CLK;
    input CLK_N;
    output Q;
    output Q_N;
`ifdef USE_POWER_PINS
    inout VPWR;
    inout VGND;
    inout KAPWR;
    inout VBN;
    inout VPB;
    inout VNB;
`endif
    assign Q = CLK ? D : Q;
    assign Q_N = CLK ? !D : Q_N;
endmodule
// scl_latch_cm_t4: SCL D latch, transparent when CLK = 1; clock pair below a D pair and a cross-coupled hold pair, nfet_01v8 0.51/0.15
`timescale 1ns/1ps
module scl_latch_cm_t4 (
`ifdef USE_POWER_PINS
    D, D_N, CLK, CLK_N, Q, Q_N, VPWR, VGND, KAPWR, VBN, VPB, VNB
`else
    D, D_N, CLK, CLK_N, Q, Q_N
`endif
);
    input D;
    input D_N;
    input CLK;
    input CLK_N;
    output Q;
    output Q_N;
`ifdef USE_POWER_PINS
    inout VPWR;
    inout VGND;
    inout KAPWR;
    inout VBN;
    inout VPB;
    inout VNB;
`endif
    assign Q = CLK ? D : Q;
    assign Q_N = CLK ? !D : Q_N;
endmodule
// scl_latch_dt_t1: SCL D latch, transparent when CLK = 1; clock pair below a D pair and a cross-coupled hold pair, nfet_01v8 0.51/0.15
`timescale 1ns/1ps
module scl_latch_dt_t1 (
`ifdef USE_POWER_PINS
    D, D_N, CLK, CLK_N, Q, Q_N, VPWR, VGND, KAPWR, VBN, VPB, VNB
`else
    D, D_N, CLK, CLK_N, Q, Q_N
`endif
);
    input D;
    input D_N;
    input CLK;
    input CLK_N;
    output Q;
    output Q_N;
`ifdef USE_POWER_PINS
    inout VPWR;
    inout VGND;
    inout KAPWR;
    inout VBN;
    inout VPB;
    inout VNB;
`endif
    assign Q = CLK ? D : Q;
    assign Q_N = CLK ? !D : Q_N;
endmodule
// scl_latch_dt_t2: SCL D latch, transparent when CLK = 1; clock pair below a D pair and a cross-coupled hold pair, nfet_01v8 0.51/0.15
`timescale 1ns/1ps
module scl_latch_dt_t2 (
`ifdef USE_POWER_PINS
    D, D_N, CLK, CLK_N, Q, Q_N, VPWR, VGND, KAPWR, VBN, VPB, VNB
`else
    D, D_N, CLK, CLK_N, Q, Q_N
`endif
);
    input D;
    input D_N;
    input CLK;
    input CLK_N;
    output Q;
    output Q_N;
`ifdef USE_POWER_PINS
    inout VPWR;
    inout VGND;
    inout KAPWR;
    inout VBN;
    inout VPB;
    inout VNB;
`endif
    assign Q = CLK ? D : Q;
    assign Q_N = CLK ? !D : Q_N;
endmodule
// scl_latch_dt_t4: SCL D latch, transparent when CLK = 1; clock pair below a D pair and a cross-coupled hold pair, nfet_01v8 0.51/0.15
`timescale 1ns/1ps
module scl_latch_dt_t4 (
`ifdef USE_POWER_PINS
    D, D_N, CLK, CLK_N, Q, Q_N, VPWR, VGND, KAPWR, VBN, VPB, VNB
`else
    D, D_N, CLK, CLK_N, Q, Q_N
`endif
);
    input D;
    input D_N;
    input CLK;
    input CLK_N;
    output Q;
    output Q_N;
`ifdef USE_POWER_PINS
    inout VPWR;
    inout VGND;
    inout KAPWR;
    inout VBN;
    inout VPB;
    inout VNB;
`endif
    assign Q = CLK ? D : Q;
    assign Q_N = CLK ? !D : Q_N;
endmodule
// scl_mux2_cm_t1: SCL MUX2 (Y = S ? B : A), select pair below the A and B pairs, nfet_01v8 0.51/0.15
`timescale 1ns/1ps
module scl_mux2_cm_t1 (
`ifdef USE_POWER_PINS
    A, A_N, B, B_N, S, S_N, Y, Y_N, VPWR, VGND, KAPWR, VBN, VPB, VNB
`else
    A, A_N, B, B_N, S, S_N, Y, Y_N
`endif
);
    input A;
    input A_N;
    input B;
    input B_N;
    input S;
    input S_N;
    output Y;
    output Y_N;
`ifdef USE_POWER_PINS
    inout VPWR;
    inout VGND;
    inout KAPWR;
    inout VBN;
    inout VPB;
    inout VNB;
`endif
    assign Y = S ? B : A;
    assign Y_N = !(S ? B : A);
endmodule
// scl_mux2_cm_t2: SCL MUX2 (Y = S ? B : A), select pair below the A and B pairs, nfet_01v8 0.51/0.15
`timescale 1ns/1ps
module scl_mux2_cm_t2 (
`ifdef USE_POWER_PINS
    A, A_N, B, B_N, S, S_N, Y, Y_N, VPWR, VGND, KAPWR, VBN, VPB, VNB
`else
    A, A_N, B, B_N, S, S_N, Y, Y_N
`endif
);
    input A;
    input A_N;
    input B;
    input B_N;
    input S;
    input S_N;
    output Y;
    output Y_N;
`ifdef USE_POWER_PINS
    inout VPWR;
    inout VGND;
    inout KAPWR;
    inout VBN;
    inout VPB;
    inout VNB;
`endif
    assign Y = S ? B : A;
    assign Y_N = !(S ? B : A);
endmodule
// scl_mux2_cm_t4: SCL MUX2 (Y = S ? B : A), select pair below the A and B pairs, nfet_01v8 0.51/0.15
`timescale 1ns/1ps
module scl_mux2_cm_t4 (
`ifdef USE_POWER_PINS
    A, A_N, B, B_N, S, S_N, Y, Y_N, VPWR, VGND, KAPWR, VBN, VPB, VNB
`else
    A, A_N, B, B_N, S, S_N, Y, Y_N
`endif
);
    input A;
    input A_N;
    input B;
    input B_N;
    input S;
    input S_N;
    output Y;
    output Y_N;
`ifdef USE_POWER_PINS
    inout VPWR;
    inout VGND;
    inout KAPWR;
    inout VBN;
    inout VPB;
    inout VNB;
`endif
    assign Y = S ? B : A;
    assign Y_N = !(S ? B : A);
endmodule
// scl_mux2_dt_t1: SCL MUX2 (Y = S ? B : A), select pair below the A and B pairs, nfet_01v8 0.51/0.15
`timescale 1ns/1ps
module scl_mux2_dt_t1 (
`ifdef USE_POWER_PINS
    A, A_N, B, B_N, S, S_N, Y, Y_N, VPWR, VGND, KAPWR, VBN, VPB, VNB
`else
    A, A_N, B, B_N, S, S_N, Y, Y_N
`endif
);
    input A;
    input A_N;
    input B;
    input B_N;
    input S;
    input S_N;
    output Y;
    output Y_N;
`ifdef USE_POWER_PINS
    inout VPWR;
    inout VGND;
    inout KAPWR;
    inout VBN;
    inout VPB;
    inout VNB;
`endif
    assign Y = S ? B : A;
    assign Y_N = !(S ? B : A);
endmodule
// scl_mux2_dt_t2: SCL MUX2 (Y = S ? B : A), select pair below the A and B pairs, nfet_01v8 0.51/0.15
`timescale 1ns/1ps
module scl_mux2_dt_t2 (
`ifdef USE_POWER_PINS
    A, A_N, B, B_N, S, S_N, Y, Y_N, VPWR, VGND, KAPWR, VBN, VPB, VNB
`else
    A, A_N, B, B_N, S, S_N, Y, Y_N
`endif
);
    input A;
    input A_N;
    input B;
    input B_N;
    input S;
    input S_N;
    output Y;
    output Y_N;
`ifdef USE_POWER_PINS
    inout VPWR;
    inout VGND;
    inout KAPWR;
    inout VBN;
    inout VPB;
    inout VNB;
`endif
    assign Y = S ? B : A;
    assign Y_N = !(S ? B : A);
endmodule
// scl_mux2_dt_t4: SCL MUX2 (Y = S ? B : A), select pair below the A and B pairs, nfet_01v8 0.51/0.15
`timescale 1ns/1ps
module scl_mux2_dt_t4 (
`ifdef USE_POWER_PINS
    A, A_N, B, B_N, S, S_N, Y, Y_N, VPWR, VGND, KAPWR, VBN, VPB, VNB
`else
    A, A_N, B, B_N, S, S_N, Y, Y_N
`endif
);
    input A;
    input A_N;
    input B;
    input B_N;
    input S;
    input S_N;
    output Y;
    output Y_N;
`ifdef USE_POWER_PINS
    inout VPWR;
    inout VGND;
    inout KAPWR;
    inout VBN;
    inout VPB;
    inout VNB;
`endif
    assign Y = S ? B : A;
    assign Y_N = !(S ? B : A);
endmodule
// scl_nand2_cm_t1: SCL NAND2/AND2, stacked pairs (B below, A above), nfet_01v8 0.51/0.15
`timescale 1ns/1ps
module scl_nand2_cm_t1 (
`ifdef USE_POWER_PINS
    A, A_N, B, B_N, Y, Y_N, VPWR, VGND, KAPWR, VBN, VPB, VNB
`else
    A, A_N, B, B_N, Y, Y_N
`endif
);
    input A;
    input A_N;
    input B;
    input B_N;
    output Y;
    output Y_N;
`ifdef USE_POWER_PINS
    inout VPWR;
    inout VGND;
    inout KAPWR;
    inout VBN;
    inout VPB;
    inout VNB;
`endif
    assign Y = !(A & B);
    assign Y_N = A & B;
endmodule
// scl_nand2_cm_t2: SCL NAND2/AND2, stacked pairs (B below, A above), nfet_01v8 0.51/0.15
`timescale 1ns/1ps
module scl_nand2_cm_t2 (
`ifdef USE_POWER_PINS
    A, A_N, B, B_N, Y, Y_N, VPWR, VGND, KAPWR, VBN, VPB, VNB
`else
    A, A_N, B, B_N, Y, Y_N
`endif
);
    input A;
    input A_N;
    input B;
    input B_N;
    output Y;
    output Y_N;
`ifdef USE_POWER_PINS
    inout VPWR;
    inout VGND;
    inout KAPWR;
    inout VBN;
    inout VPB;
    inout VNB;
`endif
    assign Y = !(A & B);
    assign Y_N = A & B;
endmodule
// scl_nand2_cm_t4: SCL NAND2/AND2, stacked pairs (B below, A above), nfet_01v8 0.51/0.15
`timescale 1ns/1ps
module scl_nand2_cm_t4 (
`ifdef USE_POWER_PINS
    A, A_N, B, B_N, Y, Y_N, VPWR, VGND, KAPWR, VBN, VPB, VNB
`else
    A, A_N, B, B_N, Y, Y_N
`endif
);
    input A;
    input A_N;
    input B;
    input B_N;
    output Y;
    output Y_N;
`ifdef USE_POWER_PINS
    inout VPWR;
    inout VGND;
    inout KAPWR;
    inout VBN;
    inout VPB;
    inout VNB;
`endif
    assign Y = !(A & B);
    assign Y_N = A & B;
endmodule
// scl_nand2_dt_t1: SCL NAND2/AND2, stacked pairs (B below, A above), nfet_01v8 0.51/0.15
`timescale 1ns/1ps
module scl_nand2_dt_t1 (
`ifdef USE_POWER_PINS
    A, A_N, B, B_N, Y, Y_N, VPWR, VGND, KAPWR, VBN, VPB, VNB
`else
    A, A_N, B, B_N, Y, Y_N
`endif
);
    input A;
    input A_N;
    input B;
    input B_N;
    output Y;
    output Y_N;
`ifdef USE_POWER_PINS
    inout VPWR;
    inout VGND;
    inout KAPWR;
    inout VBN;
    inout VPB;
    inout VNB;
`endif
    assign Y = !(A & B);
    assign Y_N = A & B;
endmodule
// scl_nand2_dt_t2: SCL NAND2/AND2, stacked pairs (B below, A above), nfet_01v8 0.51/0.15
`timescale 1ns/1ps
module scl_nand2_dt_t2 (
`ifdef USE_POWER_PINS
    A, A_N, B, B_N, Y, Y_N, VPWR, VGND, KAPWR, VBN, VPB, VNB
`else
    A, A_N, B, B_N, Y, Y_N
`endif
);
    input A;
    input A_N;
    input B;
    input B_N;
    output Y;
    output Y_N;
`ifdef USE_POWER_PINS
    inout VPWR;
    inout VGND;
    inout KAPWR;
    inout VBN;
    inout VPB;
    inout VNB;
`endif
    assign Y = !(A & B);
    assign Y_N = A & B;
endmodule
// scl_nand2_dt_t4: SCL NAND2/AND2, stacked pairs (B below, A above), nfet_01v8 0.51/0.15
`timescale 1ns/1ps
module scl_nand2_dt_t4 (
`ifdef USE_POWER_PINS
    A, A_N, B, B_N, Y, Y_N, VPWR, VGND, KAPWR, VBN, VPB, VNB
`else
    A, A_N, B, B_N, Y, Y_N
`endif
);
    input A;
    input A_N;
    input B;
    input B_N;
    output Y;
    output Y_N;
`ifdef USE_POWER_PINS
    inout VPWR;
    inout VGND;
    inout KAPWR;
    inout VBN;
    inout VPB;
    inout VNB;
`endif
    assign Y = !(A & B);
    assign Y_N = A & B;
endmodule
// scl_xor2_cm_t1: SCL XOR2/XNOR2, B pair below two cross-wired A pairs, nfet_01v8 0.51/0.15
`timescale 1ns/1ps
module scl_xor2_cm_t1 (
`ifdef USE_POWER_PINS
    A, A_N, B, B_N, Y, Y_N, VPWR, VGND, KAPWR, VBN, VPB, VNB
`else
    A, A_N, B, B_N, Y, Y_N
`endif
);
    input A;
    input A_N;
    input B;
    input B_N;
    output Y;
    output Y_N;
`ifdef USE_POWER_PINS
    inout VPWR;
    inout VGND;
    inout KAPWR;
    inout VBN;
    inout VPB;
    inout VNB;
`endif
    assign Y = A ^ B;
    assign Y_N = !(A ^ B);
endmodule
// scl_xor2_cm_t2: SCL XOR2/XNOR2, B pair below two cross-wired A pairs, nfet_01v8 0.51/0.15
`timescale 1ns/1ps
module scl_xor2_cm_t2 (
`ifdef USE_POWER_PINS
    A, A_N, B, B_N, Y, Y_N, VPWR, VGND, KAPWR, VBN, VPB, VNB
`else
    A, A_N, B, B_N, Y, Y_N
`endif
);
    input A;
    input A_N;
    input B;
    input B_N;
    output Y;
    output Y_N;
`ifdef USE_POWER_PINS
    inout VPWR;
    inout VGND;
    inout KAPWR;
    inout VBN;
    inout VPB;
    inout VNB;
`endif
    assign Y = A ^ B;
    assign Y_N = !(A ^ B);
endmodule
// scl_xor2_cm_t4: SCL XOR2/XNOR2, B pair below two cross-wired A pairs, nfet_01v8 0.51/0.15
`timescale 1ns/1ps
module scl_xor2_cm_t4 (
`ifdef USE_POWER_PINS
    A, A_N, B, B_N, Y, Y_N, VPWR, VGND, KAPWR, VBN, VPB, VNB
`else
    A, A_N, B, B_N, Y, Y_N
`endif
);
    input A;
    input A_N;
    input B;
    input B_N;
    output Y;
    output Y_N;
`ifdef USE_POWER_PINS
    inout VPWR;
    inout VGND;
    inout KAPWR;
    inout VBN;
    inout VPB;
    inout VNB;
`endif
    assign Y = A ^ B;
    assign Y_N = !(A ^ B);
endmodule
// scl_xor2_dt_t1: SCL XOR2/XNOR2, B pair below two cross-wired A pairs, nfet_01v8 0.51/0.15
`timescale 1ns/1ps
module scl_xor2_dt_t1 (
`ifdef USE_POWER_PINS
    A, A_N, B, B_N, Y, Y_N, VPWR, VGND, KAPWR, VBN, VPB, VNB
`else
    A, A_N, B, B_N, Y, Y_N
`endif
);
    input A;
    input A_N;
    input B;
    input B_N;
    output Y;
    output Y_N;
`ifdef USE_POWER_PINS
    inout VPWR;
    inout VGND;
    inout KAPWR;
    inout VBN;
    inout VPB;
    inout VNB;
`endif
    assign Y = A ^ B;
    assign Y_N = !(A ^ B);
endmodule
// scl_xor2_dt_t2: SCL XOR2/XNOR2, B pair below two cross-wired A pairs, nfet_01v8 0.51/0.15
`timescale 1ns/1ps
module scl_xor2_dt_t2 (
`ifdef USE_POWER_PINS
    A, A_N, B, B_N, Y, Y_N, VPWR, VGND, KAPWR, VBN, VPB, VNB
`else
    A, A_N, B, B_N, Y, Y_N
`endif
);
    input A;
    input A_N;
    input B;
    input B_N;
    output Y;
    output Y_N;
`ifdef USE_POWER_PINS
    inout VPWR;
    inout VGND;
    inout KAPWR;
    inout VBN;
    inout VPB;
    inout VNB;
`endif
    assign Y = A ^ B;
    assign Y_N = !(A ^ B);
endmodule
// scl_xor2_dt_t4: SCL XOR2/XNOR2, B pair below two cross-wired A pairs, nfet_01v8 0.51/0.15
`timescale 1ns/1ps
module scl_xor2_dt_t4 (
`ifdef USE_POWER_PINS
    A, A_N, B, B_N, Y, Y_N, VPWR, VGND, KAPWR, VBN, VPB, VNB
`else
    A, A_N, B, B_N, Y, Y_N
`endif
);
    input A;
    input A_N;
    input B;
    input B_N;
    output Y;
    output Y_N;
`ifdef USE_POWER_PINS
    inout VPWR;
    inout VGND;
    inout KAPWR;
    inout VBN;
    inout VPB;
    inout VNB;
`endif
    assign Y = A ^ B;
    assign Y_N = !(A ^ B);
endmodule
// tap: Well and substrate tap. Ties the row n-well (VPB) to the always-on KAPWR rail (tap) or to the switched VPWR rail (tap_vpwr, for rows of switched cells: no p+ junction of theirs reverse-biased against KAPWR asleep), and the p-well (VNB) to VGND; place every <= 15 um (LU.2/LU.3).
`timescale 1ns/1ps
module tap (
`ifdef USE_POWER_PINS
    VPWR, VGND, KAPWR, VBN, VPB, VNB
`else
    
`endif
);
`ifdef USE_POWER_PINS
    inout VPWR;
    inout VGND;
    inout KAPWR;
    inout VBN;
    inout VPB;
    inout VNB;
`endif
endmodule
// tap_vpwr: Well and substrate tap. Ties the row n-well (VPB) to the always-on KAPWR rail (tap) or to the switched VPWR rail (tap_vpwr, for rows of switched cells: no p+ junction of theirs reverse-biased against KAPWR asleep), and the p-well (VNB) to VGND; place every <= 15 um (LU.2/LU.3).
`timescale 1ns/1ps
module tap_vpwr (
`ifdef USE_POWER_PINS
    VPWR, VGND, KAPWR, VBN, VPB, VNB
`else
    
`endif
);
`ifdef USE_POWER_PINS
    inout VPWR;
    inout VGND;
    inout KAPWR;
    inout VBN;
    inout VPB;
    inout VNB;
`endif
endmodule
// tie: Tie cell with both levels (HI, LO); gates never meet a rail directly.
`timescale 1ns/1ps
module tie (
`ifdef USE_POWER_PINS
    HI, LO, VPWR, VGND, KAPWR, VBN, VPB, VNB
`else
    HI, LO
`endif
);
    output HI;
    output LO;
`ifdef USE_POWER_PINS
    inout VPWR;
    inout VGND;
    inout KAPWR;
    inout VBN;
    inout VPB;
    inout VNB;
`endif
    assign HI = 1'b1;
    assign LO = 1'b0;
endmodule
