// cbuf: CMOS buffer (named cbuf since buf is a Verilog keyword), two stages (0.68/1.02 then 1.02/1.36); cbuf_ao takes its pull-ups from the always-on KAPWR rail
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
// cbuf_ao: CMOS buffer (named cbuf since buf is a Verilog keyword), two stages (0.68/1.02 then 1.02/1.36); cbuf_ao takes its pull-ups from the always-on KAPWR rail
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
// header_2: Power header: pfet_01v8_hvt fingers (W 1.19, L 0.15 each) from the always-on KAPWR rail to the switched VPWR rail; SLEEP high turns it off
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
// header_4: Power header: pfet_01v8_hvt fingers (W 1.19, L 0.15 each) from the always-on KAPWR rail to the switched VPWR rail; SLEEP high turns it off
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
// isolo: Isolation clamp: X = A & SLEEP_B, a nand2 into an inverter powered from the always-on KAPWR rail; while the switched domain sleeps (SLEEP_B low) X is held low whatever A does, floating included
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
// tap: Well and substrate tap. Ties the row n-well (VPB) to the always-on KAPWR rail and the p-well (VNB) to VGND; place every <= 15 um (LU.2/LU.3).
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
