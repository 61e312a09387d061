// ilcm_sync: a W-bit two-flop synchroniser into clk. Each bit is synchronised on its own, so it
// suits a level that changes slowly against clk (a comparator's flag, an enable) or a Gray code
// (one bit changes at a time); it must never carry a binary count.
// Reset: asynchronous, active low; both stages at RST_VAL.
`timescale 1ns / 1ps

module ilcm_sync #(
    parameter int W = 1,
    parameter logic [W-1:0] RST_VAL = '0
) (
    input  logic         clk,
    input  logic         rst_n,
    input  logic [W-1:0] d,     // asynchronous to clk
    output logic [W-1:0] q      // d two clk edges later
);
  logic [W-1:0] s1;
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      s1 <= RST_VAL;
      q  <= RST_VAL;
    end else begin
      s1 <= d;
      q  <= s1;
    end
  end
endmodule
