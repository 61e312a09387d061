// Self-checking bench of ilcm_sync (the two-flop synchroniser), W = 2, RST_VAL = 2'b10. Known
// answers:
//   - reset: q at RST_VAL before any clock edge, and at once (no clock) when reset is asserted
//     mid-run;
//   - a new d, set between two rising edges, is not on q after the first edge after it (one flop
//     would put it there) and is on q after the second;
//   - a d that is high for one clock cycle is on q for one cycle, two edges late;
//   - each bit goes its own way (01 then 11: bit 1 follows two edges after its change).
// d is set a quarter cycle after a rising edge; q is read a quarter cycle after an edge.
// It prints 'N passed, M failed' and ends with $fatal when any check failed.
// Run: bash tests/rtl/run.sh   (Icarus and Verilator)
`timescale 1ns / 1ps

module tb_ilcm_sync;
  localparam real TREF = 4.0;  // ns

  `include "tb_checks.svh"

  logic clk = 1'b0;
  logic rst_n;
  logic [1:0] d, q;
  bit clk_run = 1'b0;

  ilcm_sync #(.W(2), .RST_VAL(2'b10)) dut (
      .clk  (clk),
      .rst_n(rst_n),
      .d    (d),
      .q    (q)
  );

  always begin
    #(TREF / 2);
    if (clk_run) clk = ~clk;
  end

  // one rising edge, then a quarter cycle (where q shows that edge)
  task automatic edge_();
    @(posedge clk);
    #(TREF / 4);
  endtask

  initial begin
    rst_n = 1'b0;
    d = 2'b00;
    #1;
    check(q === 2'b10, "reset: q at RST_VAL before any clock edge");
    clk_run = 1'b1;
    edge_();
    edge_();
    check(q === 2'b10, "reset held: q at RST_VAL over clock edges, d = 00");
    @(negedge clk);
    rst_n = 1'b1;
    edge_();
    edge_();
    check(q === 2'b00, "out of reset: q = d (00) after two edges");

    // a new d between two edges: not on q after the first edge, on q after the second
    d = 2'b01;
    edge_();
    check(q === 2'b00, "d 00 -> 01: q still 00 after the first edge");
    edge_();
    check(q === 2'b01, "d 00 -> 01: q = 01 after the second edge");
    d = 2'b11;
    edge_();
    check(q === 2'b01, "d 01 -> 11: q still 01 after the first edge");
    edge_();
    check(q === 2'b11, "d 01 -> 11: q = 11 after the second edge");

    // a one-cycle pulse: on q for one cycle, two edges late
    d = 2'b00;
    edge_();
    edge_();
    check(q === 2'b00, "d back to 00: q = 00");
    d = 2'b01;
    edge_();
    d = 2'b00;
    check(q === 2'b00, "one-cycle pulse: not on q after its first edge");
    edge_();
    check(q === 2'b01, "one-cycle pulse: on q after the second edge");
    edge_();
    check(q === 2'b00, "one-cycle pulse: gone from q one cycle later");

    // reset mid-run: q at RST_VAL at once
    d = 2'b01;
    edge_();
    edge_();
    #0.3;
    rst_n = 1'b0;
    #0.1;
    check(q === 2'b10, "reset mid-run: q at RST_VAL at once (no clock edge)");

    finish_checks("tb_ilcm_sync");
  end

  initial begin
    #10000;
    time_out("tb_ilcm_sync");
  end
endmodule
