// Self-checking bench of ilcm_handover (acquisition and its hand-over to tracking), on its own: the
// decisions and the code are driven here. Known answers with the package's ACQ_HOLD 5, ACQ_BLIND 3,
// ACQ_BACK 4 and gains 2048 / 64:
//   - reset: every output low before any clock edge;
//   - the hold: gain 0 for the first 5 edges of run, then 2048;
//   - a sign change after 2 one-sided decisions (the pull-in's end) loads nothing;
//   - the first sign change after 3 or more one-sided decisions loads the code driven 4 edges
//     before (the code is a ramp here, so a wrong depth or sign shows), and trk and the tracking
//     gain follow on the next edge; later sign changes load nothing;
//   - run low clears: the next run starts with the hold again.
// It prints 'N passed, M failed' and ends with $fatal when any check failed.
`timescale 1ns / 1ps

module tb_ilcm_handover;
  import ilcm_pkg::*;
  `include "tb_checks.svh"
  localparam real TREF = 4.0;
  logic clk_ref = 1'b0, rst_n = 1'b1, run = 1'b0, bb = 1'b0;
  logic [ND-1:0] dac = 10'd500;
  logic [GW-1:0] gain;
  logic load, trk;
  logic [ND-1:0] load_code;
  always #(TREF / 2) clk_ref = ~clk_ref;
  ilcm_handover dut (
      .clk_ref(clk_ref), .rst_n(rst_n), .run(run), .bb_sync(bb), .dac(dac),
      .gain_acq(12'd2048), .gain_trk(12'd64), .gain(gain), .load(load), .load_code(load_code),
      .trk(trk)
  );
  // the code: a ramp of 1 a cycle while ramp is set (a quarter cycle after each edge)
  bit ramp = 1'b0;
  always @(posedge clk_ref) if (ramp) #(TREF / 4) dac <= dac + 1'b1;
  task automatic edges(input int n);
    repeat (n) @(posedge clk_ref);
    #(TREF / 2);
  endtask
  int n_load;
  always @(posedge clk_ref) if (load === 1'b1) n_load++;
  initial begin
    n_load = 0;
    #0.5;
    rst_n = 1'b0;  // an edge for the asynchronous reset (4-state: no edge from an initial 0)
    #0.5;
    check(gain == '0 && load == 1'b0 && trk == 1'b0, "reset: gain 0, no load, trk low");
    edges(2);
    rst_n = 1'b1;
    edges(1);
    run = 1'b1;
    for (int k = 1; k <= 5; k++) begin
      check(gain == '0, $sformatf("hold: gain 0 at edge %0d of run", k - 1));
      edges(1);
    end
    check(gain == 12'd2048 && !trk, $sformatf("after the 5-edge hold: acquisition gain (%0d)", gain));
    ramp = 1'b1;
    // two decisions low, then a change: the pull-in's end, no load
    edges(2);
    bb = 1'b1;
    edges(1);
    check(n_load == 0 && !trk, "a change after 2 one-sided decisions loads nothing");
    // three more high with the code ramping, then the turn
    edges(3);
    bb = 1'b0;
    #(TREF / 4);
    check(load === 1'b1 && load_code == dac - 10'd4,
          $sformatf("the turn: load the code of 4 edges before (%0d, code %0d)", load_code, dac));
    edges(1);
    check(n_load == 1 && trk && gain == 12'd64, $sformatf("after the turn: trk, tracking gain (%0d)", gain));
    bb = 1'b1;
    edges(4);
    bb = 1'b0;
    edges(4);
    check(n_load == 1 && trk, "later sign changes load nothing");
    run = 1'b0;
    edges(1);
    check(!trk && gain == '0, "run low clears trk, gain 0");
    run = 1'b1;
    edges(1);
    check(gain == '0, "a new run starts with the hold");
    finish_checks("tb_ilcm_handover");
  end
  initial begin
    #5000;
    time_out("tb_ilcm_handover");
  end
endmodule
