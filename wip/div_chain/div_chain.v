// div_chain: behavioural model of the ETSPC divide-by-2 chain (issue 15).
// Eight divide-by-2 cells in a ripple chain; tap k toggles on every rising edge of tap k-1 (tap 0 = clk);
// out = tap (sel + 1), so N = 2^(sel+1) = 2 .. 256. The mux is combinational (as the transmission-gate
// tree is): a sel change takes effect at once. Power-up: while VDD is low the state is unknown (x);
// when VDD rises every cell starts low (the transistor chain starts in some state; the model picks 0).
`timescale 1ps/1fs
module div_chain (
    input  wire VDD,
    input  wire VSS,
    input  wire clk,
    input  wire sel0,
    input  wire sel1,
    input  wire sel2,
    output wire out
);
    reg  [8:1] tap;
    wire [8:0] ck = {tap, clk};
    // power-up: unknown while VDD is low; every cell starts low when VDD rises
    always @(VDD) tap = (VDD === 1'b1) ? 8'b0 : 8'bx;
    genvar k;
    generate
        for (k = 1; k <= 8; k = k + 1) begin : stage
            always @(posedge ck[k-1])
                if (VDD === 1'b1) tap[k] <= ~tap[k];
        end
    endgenerate
    wire [2:0] sel = {sel2, sel1, sel0};
    assign out = (VDD === 1'b1 && VSS === 1'b0) ? tap[sel + 1] : 1'bx;
endmodule
