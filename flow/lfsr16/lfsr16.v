// 16-bit maximal-length Fibonacci LFSR, the kit baseline block for `alkeep sleep-leak lfsr16`.
// Polynomial x^16 + x^15 + x^13 + x^4 + 1 (taps 16, 15, 13, 4): period 65535.
// Shifts left each rising clk edge: q <= {q[14:0], q[15] ^ q[14] ^ q[12] ^ q[3]}.
// Reset: asynchronous, active low (rst_n = 0 loads SEED at once, independent of clk).
module lfsr16 #(
    parameter [15:0] SEED = 16'hACE1  // nonzero: the all-zero state is the lock-up state
) (
    input  wire        clk,
    input  wire        rst_n,
    output reg  [15:0] q
);
    wire feedback = q[15] ^ q[14] ^ q[12] ^ q[3];

    always @(posedge clk or negedge rst_n)
        if (!rst_n)
            q <= SEED;
        else
            q <= {q[14:0], feedback};
endmodule
