// ilcm_win_count: the number of div8 edges in a window of len reference cycles, from the count that
// ilcm_edge_count brings into clk_ref. start (one cycle) takes the first sample; len cycles later
// done is high for one cycle with result = the difference of the two samples (modulo 2^CW, within
// +/-1 edge). A start while busy restarts the window. All in the clk_ref domain.
`timescale 1ns / 1ps

module ilcm_win_count #(
    parameter int CW = 16,
    parameter int LW = 15  // width of len
) (
    input  logic          clk_ref,
    input  logic          rst_n,   // synchronous-release reset of the clk_ref domain
    input  logic [CW-1:0] count,   // running count of div8 edges (clk_ref domain)
    input  logic          start,   // take the first sample now
    input  logic [LW-1:0] len,     // window length in reference cycles (>= 1)
    output logic          busy,
    output logic          done,    // one cycle: result is valid
    output logic [CW-1:0] result
);
  logic [CW-1:0] c0;
  logic [LW-1:0] left;
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      c0     <= '0;
      left   <= '0;
      busy   <= 1'b0;
      done   <= 1'b0;
      result <= '0;
    end else begin
      done <= 1'b0;
      if (start) begin
        c0   <= count;
        left <= len;
        busy <= 1'b1;
      end else if (busy) begin
        if (left <= 1) begin
          result <= count - c0;
          done   <= 1'b1;
          busy   <= 1'b0;
        end
        left <= left - 1'b1;
      end
    end
  end
endmodule
