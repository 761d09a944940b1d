// The retention flop's Verilog model (module rdff of views/alkeep.v) against its definition in
// cells/rdff/cell.yaml: positive-edge D flip-flop; SAVE high copies the slave into the shadow;
// RESTORE high with CLK low writes the shadow back; SAVE and RESTORE low leave the flop alone.
// Compiled with -DUSE_POWER_PINS it also sleeps: VPWR at 0 loses the flop (Q = x, also after
// VPWR returns, until RESTORE), the shadow on KAPWR keeps the saved value.
// Prints "tb_rdff: PASS" or one line per wrong check and "tb_rdff: FAIL".
`timescale 1ns/1ps
module tb;
  reg D = 0, CLK = 0, SAVE = 0, RESTORE = 0;
  wire Q;
  integer bad = 0, checks = 0;
`ifdef USE_POWER_PINS
  reg vpwr = 1;
  wire VPWR = vpwr, KAPWR = 1'b1, VPB = vpwr, VGND = 1'b0, VNB = 1'b0, VBN = 1'b0;
  rdff dut (.D(D), .CLK(CLK), .SAVE(SAVE), .RESTORE(RESTORE), .Q(Q), .VPWR(VPWR), .VGND(VGND),
            .KAPWR(KAPWR), .VBN(VBN), .VPB(VPB), .VNB(VNB));
`else
  rdff dut (.D(D), .CLK(CLK), .SAVE(SAVE), .RESTORE(RESTORE), .Q(Q));
`endif
  task expect(input v, input [8*48-1:0] what);
    begin
      checks = checks + 1;
      if (Q !== v) begin bad = bad + 1; $display("%0t: %0s: Q = %b, expected %b", $time, what, Q, v); end
    end
  endtask
  task clock(input d); begin D = d; #2 CLK = 1; #3 CLK = 0; #2; end endtask
  task save; begin #1 SAVE = 1; #3 SAVE = 0; #1; end endtask
  task restore; begin #1 RESTORE = 1; #3 RESTORE = 0; #1; end endtask
  integer k;
  reg [7:0] pattern = 8'b10110010;
  initial begin
    // several clocks, SAVE and RESTORE idle
    for (k = 0; k < 8; k = k + 1) begin clock(pattern[k]); expect(pattern[k], "after a clock"); end
    // D moving while CLK is low, or high after its rising edge, leaves Q (1 after the pattern)
    D = 0; #2 expect(1'b1, "D moved while CLK low");
    D = 1; #1 CLK = 1; #1 D = 0; #1 expect(1'b1, "D moved while CLK high"); CLK = 0; #2;
    // save a 1, clock other values (SAVE low): the shadow keeps the 1, RESTORE (CLK low) brings it back
    clock(1); save; expect(1'b1, "SAVE leaves Q");
    clock(0); expect(1'b0, "clock after SAVE of 1");
    clock(0); clock(1); clock(0); expect(1'b0, "clocks with SAVE low");
    restore; expect(1'b1, "RESTORE of the saved 1");
    clock(0); expect(1'b0, "clock after RESTORE");
    clock(1); expect(1'b1, "clock after RESTORE");
    // save a 0 over the saved 1
    clock(0); save; clock(1); expect(1'b1, "clock after SAVE of 0");
    restore; expect(1'b0, "RESTORE of the saved 0");
    restore; expect(1'b0, "RESTORE again: the shadow is kept");
    // RESTORE idle, SAVE idle: a long run of clocks and no change of the shadow
    for (k = 0; k < 8; k = k + 1) begin clock(~pattern[k]); expect(~pattern[k], "after a clock"); end
    restore; expect(1'b0, "RESTORE after clocks: still the saved 0");
    // SAVE held high through a clock: the shadow follows the slave
    clock(0); SAVE = 1; #1 clock(1); SAVE = 0; #1 clock(0); restore; expect(1'b1, "SAVE held through a clock");
    // RESTORE with CLK high is not a restore (the slave follows the master): unknown
    clock(1); save; clock(0); CLK = 1; #1 RESTORE = 1; #2 expect(1'bx, "RESTORE with CLK high");
    RESTORE = 0; #1 CLK = 0; #1 clock(0); expect(1'b0, "clock after the bad RESTORE");
`ifdef USE_POWER_PINS
    // sleep: save v, clock !v, VPWR off (D and CLK low), SAVE while asleep, VPWR on, RESTORE
    clock(1); save; clock(0); D = 0;
    #2 vpwr = 0; #5 expect(1'bx, "asleep");
    save; #5 vpwr = 1; #2 expect(1'bx, "awake before RESTORE");
    restore; expect(1'b1, "RESTORE after sleep (saved 1)");
    clock(1); save; clock(0); D = 0; #2 vpwr = 0; #5 vpwr = 1; #2 clock(1); expect(1'b1, "clock after wake without RESTORE");
    clock(0); restore; expect(1'b1, "shadow kept through sleep: RESTORE gives the saved 1");
    clock(0); save; clock(1); #2 vpwr = 0; #5 vpwr = 1; #2 restore; expect(1'b0, "RESTORE after sleep (saved 0)");
`endif
    if (bad == 0) $display("tb_rdff: PASS (%0d checks)", checks);
    else $display("tb_rdff: FAIL (%0d of %0d checks wrong)", bad, checks);
    $finish;
  end
endmodule
