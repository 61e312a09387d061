// ilcm_edge_count: counts the rising edges of div8 (the ring divided by 8, up to 600 MHz) and brings
// the count into the clk_ref domain; a second counter on div8's falling edges gives count_h, the
// edges of both kinds (half-edges: four a reference cycle on target, one every four output periods),
// for the lock detector's slip test.
//
// Crossing from div8 into clk_ref (synchronised): the counter runs in the div8 domain and is held
// there as a Gray code, registered, so that exactly one bit changes per div8 edge; ilcm_sync samples
// the Gray word with two clk_ref flops, and it is turned back to binary in the clk_ref domain. A
// sample caught during a change reads the count before or after that one edge, never a mixture, so
// the difference of two samples taken by clk_ref is the number of div8 edges between them within
// +/-1 (both samples have the same two-edge latency). div8 may be faster than clk_ref (up to three
// div8 edges a reference cycle): the Gray word then moves by more than one step between samples,
// which is fine, since at any instant at most one bit is changing.
// The count wraps at 2^CW; a user takes differences modulo 2^CW (at most 2^CW - 1 edges a window).
//
// Reset: rst_n asserts at once in both domains; its release is synchronised to div8 (two flops), so
// the counter starts cleanly when the ring starts; while div8 is still, it stays at zero. The
// falling-edge counter takes the same released reset (it changes on a rising edge, half a div8
// period before the falling edge that first sees it).
// count_h: the two counts added in the clk_ref domain. Each is within +/-1 of its true number, and
// the two kinds of edge lie half a div8 period apart, so at most one of them can be caught changing
// at a sample: for a ring locked to the reference (a whole number of div8 periods a reference
// cycle) the difference of two samples of count_h is within +/-1 of 4 half-edges a cycle.
`timescale 1ns / 1ps

module ilcm_edge_count #(
    parameter int CW = 16
) (
    input  logic          div8,     // ring / 8 from the analog macro
    input  logic          clk_ref,  // reference
    input  logic          rst_n,    // asynchronous reset, active low (not yet synchronised)
    input  logic          rst_ref_n, // rst_n already released synchronously to clk_ref
    output logic [CW-1:0] count,    // div8 edges counted, in the clk_ref domain (binary)
    output logic [CW-1:0] count_h,  // rising and falling div8 edges counted (clk_ref domain)
    output logic          div16     // div8 / 2 (the counter's LSB), the 16th subharmonic
);
  // ---- div8 domain: reset release synchronised to div8
  logic rst8_s1, rst8_ns;
  always_ff @(posedge div8 or negedge rst_n) begin
    if (!rst_n) begin
      rst8_s1 <= 1'b0;
      rst8_ns <= 1'b0;
    end else begin
      rst8_s1 <= 1'b1;
      rst8_ns <= rst8_s1;
    end
  end

  logic [CW-1:0] bin8, bin8_nx, gray8;
  assign bin8_nx = bin8 + 1'b1;
  always_ff @(posedge div8 or negedge rst8_ns) begin
    if (!rst8_ns) begin
      bin8  <= '0;
      gray8 <= '0;
    end else begin
      bin8  <= bin8_nx;
      gray8 <= bin8_nx ^ (bin8_nx >> 1);  // registered Gray: one bit changes an edge
    end
  end
  assign div16 = bin8[0];

  // ---- the falling edges, counted the same way
  logic [CW-1:0] bin8f, bin8f_nx, gray8f;
  assign bin8f_nx = bin8f + 1'b1;
  always_ff @(negedge div8 or negedge rst8_ns) begin
    if (!rst8_ns) begin
      bin8f  <= '0;
      gray8f <= '0;
    end else begin
      bin8f  <= bin8f_nx;
      gray8f <= bin8f_nx ^ (bin8f_nx >> 1);
    end
  end

  // ---- crossing into clk_ref: two flops on the Gray word, then Gray to binary
  logic [CW-1:0] gray_r;
  ilcm_sync #(.W(CW)) u_sync (
      .clk  (clk_ref),
      .rst_n(rst_ref_n),
      .d    (gray8),
      .q    (gray_r)
  );

  logic [CW-1:0] grayf_r;
  ilcm_sync #(.W(CW)) u_syncf (
      .clk  (clk_ref),
      .rst_n(rst_ref_n),
      .d    (gray8f),
      .q    (grayf_r)
  );

  function automatic logic [CW-1:0] gray2bin(input logic [CW-1:0] g);
    logic [CW-1:0] b;
    b[CW-1] = g[CW-1];
    for (int i = CW - 2; i >= 0; i--) b[i] = b[i+1] ^ g[i];
    return b;
  endfunction
  assign count = gray2bin(gray_r);
  assign count_h = count + gray2bin(grayf_r);
endmodule
