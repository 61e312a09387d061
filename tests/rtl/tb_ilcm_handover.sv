// Self-checking bench of ilcm_handover (acquisition and its hand-over to tracking), on its own: the
// decisions and the code are driven here. Known answers with HOLD 4 (the instance dut; the hold of
// the logic before the frequency search), the package's ACQ_HOLD_MIN 3, ACQ_BLIND 5, ACQ_BACK 4,
// ACQ_FINE 3, ACQ_FINE_SETTLE 32, ACQ_FINE_GEAR 16, ACQ_FINE_AVG 5, RELOAD on and gains 3072 / 64 given at the ports:
//   - reset: every output low before any clock edge;
//   - the hold: gain 0 for the first 4 edges of run, then 3072, with or without sign changes in
//     cycles 0 to 2 (cycle 0 against the reset value; a change in cycle 3 ends it after 4 edges too);
//   - the first sign change after 2 one-sided decisions (the pull-in's end) reloads the code the
//     acquisition started from (the code is a ramp here, so the moves are undone by a known amount)
//     and stays in acquisition; a second early change loads nothing (one reload);
//   - the first sign change after 5 or more one-sided decisions (the turn) loads the code of 4 edges
//     before (on the ramp: 4 below the present code, so a wrong depth or sign shows) and is not the
//     hand-over; the fine stage follows on the next edge, at 3072 >> 2 = 768 for 16 edges, then
//     3072 >> 3 = 384, sign changes in it load nothing; 64 edges after the turn the hand-over loads the mean of the last 32 codes (on the
//     ramp: the present code minus 15), and trk and the tracking gain follow on the next edge; later
//     sign changes load nothing;
//   - run low clears: the next run starts with the hold again.
// A second instance with HOLD 6 (HOLD_MIN the package's 3) shows the early end, which HOLD =
// HOLD_MIN + 1 cannot shorten: a change in cycle 3 ends the hold after 4 edges, in cycle 4 after 5
// (both signs); changes in cycles 0 to 2 only, or none, give the full 6; run low clears it.
// A third instance with the package's own settings (ACQ_HOLD 12, ACQ_HOLD_MIN 3): no change, or
// changes in cycles 0 to 2 only, hold 12 edges; a change in cycle 3 ends it after 4, in cycle 9 (a
// pull-in that reads one side for 9 cycles, then the frequency error's side) after 10.
// It prints 'N passed, M failed' and ends with $fatal when any check failed.
`timescale 1ns / 1ps

module tb_ilcm_handover;
  import ilcm_pkg::*;
  `include "tb_checks.svh"
  localparam real TREF = 4.0;
  logic clk_ref = 1'b0, rst_n = 1'b1, run = 1'b0, run6 = 1'b0, bb = 1'b0;
  logic [ND-1:0] dac = 10'd500;
  logic [GW-1:0] gain, gain6;
  logic load, turn, trk;
  logic [ND-1:0] load_code;
  always #(TREF / 2) clk_ref = ~clk_ref;
  ilcm_handover #(.HOLD(4)) dut (
      .clk_ref(clk_ref), .rst_n(rst_n), .run(run), .bb_sync(bb), .dac(dac),
      .gain_acq(12'd3072), .gain_trk(12'd64), .gain(gain), .load(load), .turn(turn), .load_code(load_code),
      .trk(trk)
  );
  // dutg: dut's settings and run with a GAIN_ACQ of 256, whose >> 3 (32) lies below the tracking
  // gain: its fine stage runs at the tracking gain, 64
  logic [GW-1:0] gaing;
  ilcm_handover #(.HOLD(4)) dutg (
      .clk_ref(clk_ref), .rst_n(rst_n), .run(run), .bb_sync(bb), .dac(dac),
      .gain_acq(12'd256), .gain_trk(12'd64), .gain(gaing), .load(), .turn(), .load_code(), .trk()
  );
  logic load6, turn6, trk6;
  logic [ND-1:0] load_code6;
  ilcm_handover #(.HOLD(6)) dut6 (
      .clk_ref(clk_ref), .rst_n(rst_n), .run(run6), .bb_sync(bb), .dac(dac),
      .gain_acq(12'd3072), .gain_trk(12'd64), .gain(gain6), .load(load6), .turn(turn6),
      .load_code(load_code6), .trk(trk6)
  );
  logic runp = 1'b0, loadp, turnp, trkp;
  logic [GW-1:0] gainp;
  logic [ND-1:0] load_codep;
  ilcm_handover dutp (
      .clk_ref(clk_ref), .rst_n(rst_n), .run(runp), .bb_sync(bb), .dac(dac),
      .gain_acq(12'd3072), .gain_trk(12'd64), .gain(gainp), .load(loadp), .turn(turnp),
      .load_code(load_codep), .trk(trkp)
  );
  // the code: a ramp of 1 a cycle while ramp is set (a quarter cycle after each edge)
  bit ramp = 1'b0;
  always @(posedge clk_ref) if (ramp) #(TREF / 4) dac <= dac + 1'b1;
  task automatic edges(input int n);
    repeat (n) @(posedge clk_ref);
    #(TREF / 2);
  endtask
  // one run of dut (which = 0), dut6 (1) or dutp (2) from half a cycle before its first edge: pat[i]
  // is the decision at edge i; n is the number of leading edges taken at gain 0 (the hold); run low
  // again after it
  task automatic hold_len(input int which, input string pat, output int n);
    bit held;
    logic [GW-1:0] g;
    n = 0;
    held = 1'b1;
    if (which == 1) run6 = 1'b1;
    else if (which == 2) runp = 1'b1;
    else run = 1'b1;
    for (int i = 0; i < pat.len(); i++) begin
      bb = (pat[i] == "1");
      #0.01;
      g = (which == 1) ? gain6 : (which == 2) ? gainp : gain;
      if (held && g == '0) n++;
      else held = 1'b0;
      edges(1);
    end
    run = 1'b0;
    run6 = 1'b0;
    runp = 1'b0;
    bb = 1'b0;
    edges(1);
  endtask
  int n_load, c_acq, n_hold;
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
    // ---- the hold at HOLD 4: 4 edges, changes in cycles 0 to 3 do not shorten it
    hold_len(0, "00000000", n_hold);
    check(n_hold == 4, $sformatf("hold, no sign change: 4 edges at gain 0 (%0d)", n_hold));
    hold_len(0, "11111111", n_hold);
    check(n_hold == 4, $sformatf("hold, cycle 0 against the reset value: still 4 edges (%0d)", n_hold));
    hold_len(0, "01000000", n_hold);
    check(n_hold == 4, $sformatf("hold, changes in cycles 1 and 2: still 4 edges (%0d)", n_hold));
    hold_len(0, "00011111", n_hold);
    check(n_hold == 4, $sformatf("hold, a change in cycle 3: ends after 4 edges (%0d)", n_hold));
    // ---- the package's hold, ACQ_HOLD 12
    check(ACQ_HOLD == 12 && ACQ_HOLD_MIN == 3, $sformatf("bench written for ACQ_HOLD 12, ACQ_HOLD_MIN 3 (%0d, %0d)",
                                                          ACQ_HOLD, ACQ_HOLD_MIN));
    check(ACQ_FINE == 3 && ACQ_FINE_SETTLE == 32 && ACQ_FINE_GEAR == 16 && ACQ_FINE_AVG == 5,
          $sformatf("bench written for ACQ_FINE 3, ACQ_FINE_SETTLE 32, ACQ_FINE_GEAR 16, ACQ_FINE_AVG 5 (%0d, %0d, %0d, %0d)",
                    ACQ_FINE, ACQ_FINE_SETTLE, ACQ_FINE_GEAR, ACQ_FINE_AVG));
    hold_len(2, "0000000000000000", n_hold);
    check(n_hold == 12, $sformatf("package hold, no sign change: 12 edges (%0d)", n_hold));
    hold_len(2, "0111111111111111", n_hold);
    check(n_hold == 12, $sformatf("package hold, a change in cycle 1 only: 12 edges (%0d)", n_hold));
    hold_len(2, "0001111111111111", n_hold);
    check(n_hold == 4, $sformatf("package hold, a change in cycle 3: 4 edges (%0d)", n_hold));
    hold_len(2, "1111111110000000", n_hold);
    check(n_hold == 10, $sformatf("package hold, one side for 9 cycles, then the other: 10 edges (%0d)", n_hold));
    // ---- the early end, with HOLD 6: from cycle HOLD_MIN = 3 on, either sign
    hold_len(1, "00011111", n_hold);
    check(n_hold == 4, $sformatf("HOLD 6: a change 0 to 1 in cycle 3 ends the hold after 4 edges (%0d)", n_hold));
    hold_len(1, "00000000", n_hold);
    check(n_hold == 6, $sformatf("HOLD 6: no change (after an early end): 6 edges (%0d)", n_hold));
    hold_len(1, "11100000", n_hold);
    check(n_hold == 4, $sformatf("HOLD 6: a change 1 to 0 in cycle 3: 4 edges (%0d)", n_hold));
    hold_len(1, "11110000", n_hold);
    check(n_hold == 5, $sformatf("HOLD 6: a change 1 to 0 in cycle 4: 5 edges (%0d)", n_hold));
    hold_len(1, "00001111", n_hold);
    check(n_hold == 5, $sformatf("HOLD 6: a change 0 to 1 in cycle 4: 5 edges (%0d)", n_hold));
    hold_len(1, "00111111", n_hold);
    check(n_hold == 6, $sformatf("HOLD 6: a change in cycle 2 only does not end it: 6 edges (%0d)", n_hold));
    hold_len(1, "01111111", n_hold);
    check(n_hold == 6, $sformatf("HOLD 6: a change in cycle 1 only does not end it: 6 edges (%0d)", n_hold));
    hold_len(1, "11111111", n_hold);
    check(n_hold == 6, $sformatf("HOLD 6: cycle 0 against the reset value does not end it: 6 edges (%0d)", n_hold));
    // ---- the acquisition after the hold (changes in cycles 1 and 2 of it), the reload and the turn
    n_load = 0;
    run = 1'b1;
    #(TREF / 4);
    check(gain == '0, "hold: gain 0 on the first edge of run");
    edges(1);
    bb = 1'b1;
    edges(1);
    bb = 1'b0;
    edges(1);
    check(gain == '0 && n_load == 0, "hold: gain 0 after 3 edges, changes in cycles 1 and 2 load nothing");
    edges(1);
    check(gain == 12'd3072 && !trk, $sformatf("after the 4-edge hold: acquisition gain (%0d)", gain));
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
    check(load === 1'b1 && turn === 1'b0 && int'(load_code) == int'(dac) - 4,
          $sformatf("the turn: load the code of 4 edges before, not yet the hand-over (%0d, code %0d, turn %b)",
                    load_code, dac, turn));
    edges(1);
    check(n_load == 2 && !trk && gain == 12'd768,
          $sformatf("after the turn: the fine stage's first 16 edges at 3072 >> 2 = 768, trk low (%0d, trk %b)", gain, trk));
    check(gaing == 12'd64, $sformatf("GAIN_ACQ 256: the fine stage at the tracking gain 64, not 256 >> 2 (%0d)", gaing));
    // the fine stage: 32 edges to settle (16 at 768, then 384), then 32 codes averaged; sign
    // changes in it load nothing
    bb = 1'b0;
    edges(6);
    bb = 1'b1;
    edges(9);
    check(n_load == 2 && !trk && gain == 12'd768,
          $sformatf("fine stage: its 16th edge still at 768, sign changes load nothing (%0d)", gain));
    edges(1);
    check(n_load == 2 && !trk && gain == 12'd384, $sformatf("fine stage: from its 17th edge at 3072 >> 3 = 384 (%0d)", gain));
    check(gaing == 12'd64, $sformatf("GAIN_ACQ 256: still the tracking gain 64 (%0d)", gaing));
    edges(47);
    #(TREF / 4);
    // the ramp's codes at the fine stage's edges 33 to 64 after the turn: their mean is the present
    // code minus 15.5, rounded up: minus 15 (a window one edge off gives 14 or 16)
    check(load === 1'b1 && turn === 1'b1 && int'(load_code) == int'(dac) - 15,
          $sformatf("64 edges after the turn: the hand-over loads the mean of the last 32 codes, the code minus 15 (%0d, code %0d, turn %b)",
                    load_code, dac, turn));
    edges(1);
    check(n_load == 3 && trk && gain == 12'd64, $sformatf("after the hand-over: trk, tracking gain (%0d)", gain));
    bb = 1'b0;
    edges(6);
    bb = 1'b1;
    edges(6);
    check(n_load == 3 && trk, "later sign changes load nothing");
    ramp = 1'b0;
    run = 1'b0;
    edges(1);
    check(!trk && gain == '0, "run low clears trk, gain 0");
    run = 1'b1;
    #(TREF / 4);
    check(gain == '0, "a new run starts with the hold");
    finish_checks("tb_ilcm_handover");
  end
  initial begin
    #6000;
    time_out("tb_ilcm_handover");
  end
endmodule
