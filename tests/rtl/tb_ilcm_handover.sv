// Self-checking bench of ilcm_handover (acquisition and its hand-over to tracking), on its own: the
// decisions and the code are driven here. Known answers with the package's ACQ_HOLD 1, ACQ_BLIND 5,
// ACQ_BACK 3, RELOAD on and gains 3072 / 64 given at the ports:
//   - reset: every output low before any clock edge;
//   - the hold: gain 0 for the first edge of run, then 3072;
//   - the first sign change after 2 one-sided decisions (the pull-in's end) reloads the code the
//     acquisition started from (the code is a ramp here, so the moves are undone by a known amount)
//     and stays in acquisition; a second early change loads nothing (one reload);
//   - the first sign change after 5 or more one-sided decisions loads the code of 3 edges before
//     (on the ramp: 3 below the present code, so a wrong depth or sign shows), and trk and the
//     tracking gain follow on the next edge; later sign changes load nothing;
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
  logic load, turn, trk;
  logic [ND-1:0] load_code;
  always #(TREF / 2) clk_ref = ~clk_ref;
  ilcm_handover dut (
      .clk_ref(clk_ref), .rst_n(rst_n), .run(run), .bb_sync(bb), .dac(dac),
      .gain_acq(12'd3072), .gain_trk(12'd64), .gain(gain), .load(load), .turn(turn), .load_code(load_code),
      .trk(trk)
  );
  // the code: a ramp of 1 a cycle while ramp is set (a quarter cycle after each edge)
  bit ramp = 1'b0;
  always @(posedge clk_ref) if (ramp) #(TREF / 4) dac <= dac + 1'b1;
  task automatic edges(input int n);
    repeat (n) @(posedge clk_ref);
    #(TREF / 2);
  endtask
  int n_load, c_acq;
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
    #(TREF / 4);
    check(gain == '0, "hold: gain 0 on the first edge of run");
    edges(1);
    check(gain == 12'd3072 && !trk, $sformatf("after the 1-edge hold: acquisition gain (%0d)", gain));
    c_acq = int'(dac);
    ramp = 1'b1;
    // two decisions low, then a change: the pull-in's end, the start's code reloaded
    edges(2);
    bb = 1'b1;
    #(TREF / 4);
    check(load === 1'b1 && turn === 1'b0 && int'(load_code) == c_acq && int'(dac) == c_acq + 2,
          $sformatf("early change: reload the start's code %0d (load %b, code %0d, now %0d)", c_acq, load,
                    load_code, dac));
    edges(1);
    check(n_load == 1 && !trk && gain == 12'd3072, "early change: still acquiring");
    bb = 1'b0;
    #(TREF / 4);
    check(load === 1'b0, "a second early change loads nothing (one reload)");
    // five one-sided decisions with the code ramping, then the turn
    edges(5);
    bb = 1'b1;
    #(TREF / 4);
    check(load === 1'b1 && turn === 1'b1 && int'(load_code) == int'(dac) - 3,
          $sformatf("the turn: load the code of 3 edges before (%0d, code %0d)", load_code, dac));
    edges(1);
    check(n_load == 2 && trk && gain == 12'd64, $sformatf("after the turn: trk, tracking gain (%0d)", gain));
    bb = 1'b0;
    edges(6);
    bb = 1'b1;
    edges(6);
    check(n_load == 2 && trk, "later sign changes load nothing");
    run = 1'b0;
    edges(1);
    check(!trk && gain == '0, "run low clears trk, gain 0");
    run = 1'b1;
    #(TREF / 4);
    check(gain == '0, "a new run starts with the hold");
    finish_checks("tb_ilcm_handover");
  end
  initial begin
    #5000;
    time_out("tb_ilcm_handover");
  end
endmodule
