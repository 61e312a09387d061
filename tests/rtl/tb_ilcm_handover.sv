// Self-checking bench of ilcm_handover (acquisition and its hand-over to tracking), on its own: the
// decisions are driven here, and the code is a model of the integrator (ilcm_track without its
// synchroniser: it takes the dut's gain, load and load_code, 3 LSB a cycle exactly at the gain
// 3072, 3/8 LSB at 3072 >> ACQ_FINE = 384), so that a load or a missing one shows in the code.
// Known answers with HOLD 4 (the instance dut; the hold of the logic before the frequency search),
// the package's ACQ_HOLD_MIN 3, ACQ_BLIND 5, ACQ_FINE 3, RELOAD on and gains 3072 / 64 given at the
// ports, every run from code 500 (a load puts the code at load_code and half an LSB; from there the
// fine gain moves it 3/8 LSB an edge, so that n fine steps up (down) from a load of c read
// c + (4 + 3n) / 8 (c + (4 - 3n) / 8) rounded down):
//   - reset: every output low before any clock edge;
//   - the hold: gain 0 for the first 4 edges of run, then 3072, with or without sign changes in
//     cycles 0 to 2 (cycle 0 against the reset value; a change in cycle 3 ends it after 4 edges too);
//   - run A: the first sign change after 2 one-sided decisions (the pull-in's end) reloads the code
//     the acquisition started from (500, the code 6 above it) and stays in acquisition; a second
//     early change loads nothing (one reload). Pair 1 at 3072: its first turn (to high, at 515)
//     loads nothing, no turn, no trk, the code slews down; the turn back (to low, at 500) ends the
//     pair: load, load_code (515 + 500) >> 1 = 507 (c1 above c2, an odd sum rounded down), turn and
//     trk low, the gain exactly 384 from the next edge. Pair 2 at 384: the first turn after pair 1's
//     load (to high, at 509) is skipped: no load, no turn, trk low, gain 384, not recorded; pair 2's
//     first turn (to low, at 506) loads nothing (a skipped turn recorded as pair 2's first would
//     end the pair there with (509 + 506) >> 1 = 507); the turn back (at 507) is the hand-over: load
//     and turn high, load_code (506 + 507) >> 1 = 506 (c1 below c2, odd sum; 508 with the skipped
//     turn's 509), trk and gain 64 from the next edge; later sign changes load nothing;
//   - run E: cut by run low in pair 2 (after its first turn, to high: fine, any_turn, a first turn
//     pending), not handed over; a change 2 decisions after pair 1's load (at 508, not a turn)
//     makes the skipped turn one to low (at 506), so that pair 2's first turn is to high (at 508);
//   - run B, after run E: the hold again, at 3072 again, the reload again; pair 1's first turn is to
//     low (at 488: a first turn to high left from run E would take it for the pair's end) and loads
//     nothing; its end (to high, at 503) loads (488 + 503) >> 1 = 495 (c1 below c2, odd sum) and is
//     not the hand-over (a fine gain left from run E would make it one); pair 2 at 384: the skipped
//     turn (low, at 494), first turn (high, at 496), the hand-over (low, at 493):
//     (496 + 493) >> 1 = 494 (c1 above c2, odd sum; 495 at the first turn had the skipped turn been
//     recorded);
//   - run C: after pair 1's first turn (high, 515) a change back after 2 decisions (at 509) neither
//     reloads the start's code (no reload yet in this run) nor counts as a turn; the next turn, to
//     high again at 524, replaces the first turn's code; the pair's end at 509 loads
//     (524 + 509) >> 1 = 516 (not 512, the mean with 515). Pair 2 the same at 384, after the skipped
//     turn (high, 518): first turn (low, 516), a change back after 2 decisions (516: not a turn), a
//     turn to low again (515) replaces, the hand-over at 516 loads (515 + 516) >> 1 = 515 (not 516,
//     the mean with 516);
//   - run D: every sign change restarts the count: after pair 1's change back, a change after 4
//     decisions (at 521) is no turn and replaces nothing; pair 1's end, 6 decisions later at 503,
//     loads (515 + 503) >> 1 = 509 (an even sum: the exact mean). A change 2 decisions after that
//     load and one 2 decisions after it (no reload, no turn, and skip stays high: the next turn
//     proper, to high at 511, is the skipped one) make pair 2's first turn one to low, the sign of
//     pair 1's end (508: a pair that kept pair 1's first turn would end there; so would a pair 2
//     whose skip a short change had cleared, with (511 + 508) >> 1 = 509); the hand-over at 509
//     loads (508 + 509) >> 1 = 508;
//   - run G: cut by run low between pair 1's end (507) and the skipped turn: skip high, fine;
//   - run H, after run G: run low cleared skip: pair 1's first turn (high, at 515) is recorded and
//     its end (500) loads 507; pair 2 again skips the first turn after that load (high, at 509), its
//     first turn (low, at 507) loads nothing, the hand-over at 509 loads (507 + 509) >> 1 = 508;
//   - run F, the instance dutf with FINE = 0: pair 2 runs at 3072 (gain_acq >> 0): pair 1 ends at
//     500 with 507, the skipped turn at 519 (4 steps of 3 from 507), pair 2's first turn at 501 (6
//     steps down), its end at 516 (5 steps up) loads (501 + 516) >> 1 = 508 and hands over (a FINE
//     the module ignored would give 384 there; 510 at 501 had the skipped turn been recorded).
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
  localparam int C0 = 500;  // the code each run starts from
  localparam int GA = 3072, GF = 384, GT = 64;  // gain_acq, gain_acq >> ACQ_FINE (3072 >> 3), gain_trk
  bit use_f = 1'b0;  // the model and the runs on dutf (FINE = 0) instead of dut
  logic [ND-1:0] dac;
  logic [GW-1:0] gain, gain6;
  logic load, turn, trk;
  logic [ND-1:0] load_code;
  always #(TREF / 2) clk_ref = ~clk_ref;
  ilcm_handover #(.HOLD(4)) dut (
      .clk_ref(clk_ref), .rst_n(rst_n), .run(run && !use_f), .bb_sync(bb), .dac(dac),
      .gain_acq(12'(GA)), .gain_trk(12'(GT)), .gain(gain), .load(load), .turn(turn), .load_code(load_code),
      .trk(trk)
  );
  logic load6, turn6, trk6;
  logic [ND-1:0] load_code6;
  ilcm_handover #(.HOLD(6)) dut6 (
      .clk_ref(clk_ref), .rst_n(rst_n), .run(run6), .bb_sync(bb), .dac(dac),
      .gain_acq(12'(GA)), .gain_trk(12'(GT)), .gain(gain6), .load(load6), .turn(turn6),
      .load_code(load_code6), .trk(trk6)
  );
  logic runp = 1'b0, loadp, turnp, trkp;
  logic [GW-1:0] gainp;
  logic [ND-1:0] load_codep;
  ilcm_handover dutp (
      .clk_ref(clk_ref), .rst_n(rst_n), .run(runp), .bb_sync(bb), .dac(dac),
      .gain_acq(12'(GA)), .gain_trk(12'(GT)), .gain(gainp), .load(loadp), .turn(turnp),
      .load_code(load_codep), .trk(trkp)
  );
  // FINE = 0 as a parameter override: pair 2 at gain_acq itself
  logic loadf, turnf, trkf;
  logic [GW-1:0] gainf;
  logic [ND-1:0] load_codef;
  ilcm_handover #(.HOLD(4), .FINE(0)) dutf (
      .clk_ref(clk_ref), .rst_n(rst_n), .run(run && use_f), .bb_sync(bb), .dac(dac),
      .gain_acq(12'(GA)), .gain_trk(12'(GT)), .gain(gainf), .load(loadf), .turn(turnf),
      .load_code(load_codef), .trk(trkf)
  );
  // the outputs of the instance the model follows (dut, or dutf while use_f is set)
  logic [GW-1:0] m_gain;
  logic m_load, m_turn, m_trk;
  logic [ND-1:0] m_code;
  assign m_gain = use_f ? gainf : gain;
  assign m_load = use_f ? loadf : load;
  assign m_turn = use_f ? turnf : turn;
  assign m_trk = use_f ? trkf : trk;
  assign m_code = use_f ? load_codef : load_code;
  // the code: a model of the integrator on those outputs while integ is set (each edge: load_code
  // plus half an LSB on a load, else a step of gain, down when bb is high, up when low); C0 plus half
  // an LSB while integ is low
  localparam int W = ND + F;
  bit integ = 1'b0;
  logic [W-1:0] acc = W'((C0 << F) + (1 << (F - 1)));
  always @(posedge clk_ref) begin
    if (!integ) acc <= W'((C0 << F) + (1 << (F - 1)));
    else if (m_load) acc <= {m_code, 1'b1, {(F - 1) {1'b0}}};
    else if (bb) acc <= acc - W'(m_gain);
    else acc <= acc + W'(m_gain);
  end
  assign dac = acc[W-1:F];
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
  // one acquisition run of dut (dutf while use_f is set) from half a cycle before its first edge,
  // the code from the model: pat[i] is the decision at edge i (edges counted from 0), r_*[i] the
  // instance's outputs, the code and the model's accumulator a quarter cycle before edge i (what
  // edge i takes); run stays high (end_run lowers it)
  localparam int NE = 64;
  logic r_load[NE], r_turn[NE], r_trk[NE];
  int r_code[NE], r_gain[NE], r_dac[NE], r_acc[NE];
  task automatic acq_run(input string pat);
    run = 1'b1;
    integ = 1'b1;
    for (int i = 0; i < NE; i++) begin
      r_load[i] = 1'bx;
      r_turn[i] = 1'bx;
      r_trk[i] = 1'bx;
      r_code[i] = -1;
      r_gain[i] = -1;
      r_dac[i] = -1;
      r_acc[i] = -1;
    end
    if (pat.len() > NE) check(1'b0, $sformatf("acq_run: a pattern of %0d edges, over NE = %0d", pat.len(), NE));
    for (int i = 0; i < pat.len() && i < NE; i++) begin
      bb = (pat[i] == "1");
      #(TREF / 4);
      r_load[i] = m_load;
      r_turn[i] = m_turn;
      r_trk[i] = m_trk;
      r_code[i] = int'(m_code);
      r_gain[i] = int'(m_gain);
      r_dac[i] = int'(dac);
      r_acc[i] = int'(acc);
      @(posedge clk_ref);
      #(TREF / 2);
    end
  endtask
  // run low: on the next edge everything clears (trk low, gain 0); the model back at C0 an edge later
  task automatic end_run(input string why);
    run = 1'b0;
    bb = 1'b0;
    edges(1);
    integ = 1'b0;
    check(m_trk === 1'b0 && m_gain == '0 && m_load === 1'b0 && m_turn === 1'b0,
          $sformatf("%s: run low clears trk, gain 0, no load (%b %0d %b)", why, m_trk, m_gain, m_load));
    edges(1);
  endtask
  // edges from..to: how many had load high; turn high; trk high; gain g
  function automatic int n_of(input string what, input int from, input int to, input int g = 0);
    int n;
    n = 0;
    for (int i = from; i <= to; i++)
      if ((what == "load" && r_load[i] === 1'b1) || (what == "turn" && r_turn[i] === 1'b1)
          || (what == "trk" && r_trk[i] === 1'b1) || (what == "gain" && r_gain[i] == g)) n++;
    return n;
  endfunction
  // the model's accumulator moved by exactly n steps of g from edge i to edge j (dir -1: down)
  function automatic bit slewed(input int i, input int j, input int g, input int dir);
    return r_acc[j] - r_acc[i] == dir * (j - i) * g;
  endfunction
  int n_hold;
  initial begin
    #0.5;
    rst_n = 1'b0;  // an edge for the asynchronous reset (4-state: no edge from an initial 0)
    #0.5;
    check(gain == '0 && load == 1'b0 && turn == 1'b0 && trk == 1'b0, "reset: gain 0, no load, no turn, trk low");
    check(gainf == '0 && loadf == 1'b0 && turnf == 1'b0 && trkf == 1'b0, "reset (FINE 0): gain 0, no load, no turn, trk low");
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
    check(ACQ_BLIND == 5 && ACQ_FINE == 3 && (GA >> ACQ_FINE) == GF && GF == 384,
          $sformatf("bench written for ACQ_BLIND 5, ACQ_FINE 3: 3072 >> 3 = 384 (%0d, %0d)", ACQ_BLIND, ACQ_FINE));
    // ---- run A: the hold (changes in its cycles 1 and 2), the reload once, pair 1 at 3072, pair 2
    // at 384, tracking. Edges: 0-3 the hold; 4, 5 low (the code 500 + 3 + 3); 6 high: the pull-in's
    // end, the reload; 7 low: a second early change; 8-11 low (5 low decisions from edge 7: the code
    // 500 + 5 x 3 = 515 at edge 12); 12 high: pair 1's first turn; 13-16 high (down 3 a cycle: 500
    // at edge 17); 17 low: pair 1's end, 507 loaded; 18-21 low (up 3/8 a cycle from 507.5: 509.0
    // at edge 22); 22 high: the first turn after pair 1's load, skipped; 23-29 high (down 8 x 3/8
    // from 509.0: 506.0 at edge 30); 30 low: pair 2's first turn; 31-34 low (up 5 x 3/8 from 506.0:
    // 507.875 at edge 35); 35 high: the hand-over; 36-41 low and 42-47 high: tracking
    // (the skipped turn inserted at edge 22: pair 2's turns are the second and third after the load)
    acq_run({"0100", "00", "1", "0", "0000", "1", "1111", "0", "0000", "1", "1111111", "0", "0000", "1", "000000",
             "111111"});
    check(r_gain[0] == 0, $sformatf("hold: gain 0 on the first edge of run (%0d)", r_gain[0]));
    check(n_of("gain", 0, 3, 0) == 4 && n_of("load", 0, 3) == 0,
          "hold: gain 0 for 4 edges, changes in cycles 1 and 2 load nothing");
    check(r_gain[4] == GA && r_trk[4] === 1'b0, $sformatf("after the 4-edge hold: acquisition gain (%0d)", r_gain[4]));
    // the code 2 steps of 3 up from the start's 500
    check(r_load[6] === 1'b1 && r_turn[6] === 1'b0 && r_code[6] == C0 && r_dac[6] == C0 + 6,
          $sformatf("early change after 2 decisions: reload the start's code 500 (load %b turn %b, code %0d, now %0d)",
                    r_load[6], r_turn[6], r_code[6], r_dac[6]));
    check(r_dac[7] == C0 && r_trk[7] === 1'b0 && r_gain[7] == GA,
          $sformatf("after the reload: the code back at 500, still acquiring (%0d %b %0d)", r_dac[7], r_trk[7], r_gain[7]));
    check(r_load[7] === 1'b0 && r_turn[7] === 1'b0, "a second early change loads nothing (one reload)");
    // (a) 5 low decisions from edge 7 at 3 a cycle: 515
    check(r_dac[12] == C0 + 15 && r_load[12] === 1'b0 && r_turn[12] === 1'b0 && n_of("load", 7, 16) == 0,
          $sformatf("pair 1's first turn (high, after 5 low decisions, at 515): no load, no turn (code %0d, load %b turn %b)",
                    r_dac[12], r_load[12], r_turn[12]));
    // (a) from 515 down 3 a cycle: 512 at edge 13, 500 at edge 17
    check(n_of("trk", 12, 17) == 0 && n_of("gain", 12, 17, GA) == 6 && r_dac[13] == C0 + 12 && r_dac[17] == C0
          && slewed(12, 17, GA, -1),
          $sformatf("after pair 1's first turn: no trk, gain_acq, the code slewing the other way (515 to %0d, %0d)",
                    r_dac[13], r_dac[17]));
    // (b) c1 515 above c2 500, the sum 1015 odd: 507; not the hand-over
    check(r_load[17] === 1'b1 && r_turn[17] === 1'b0 && r_code[17] == 507 && r_code[17] == (515 + r_dac[17]) >> 1,
          $sformatf("pair 1's end (low, at %0d): load, no turn, the mean of 515 and 500 rounded down, 507 (%b %b %0d)",
                    r_dac[17], r_load[17], r_turn[17], r_code[17]));
    // (b) the load's edge still at gain_acq, 3072 >> 3 = 384 from the next, trk low
    check(r_trk[17] === 1'b0 && r_gain[17] == GA && r_trk[18] === 1'b0 && r_gain[18] == GF && r_dac[18] == 507
          && r_acc[18] == (507 << F) + (1 << (F - 1)),
          $sformatf("after pair 1's end: trk low, gain 384 from the next edge, the code at 507 and a half (%b %0d, %b %0d, %0d)",
                    r_trk[17], r_gain[17], r_trk[18], r_gain[18], r_dac[18]));
    // (a) 4 steps of 3/8 up from 507.5: 509.0 at edge 22; the first turn after pair 1's load is
    // skipped: no load, no turn, trk low and the fine gain on it and on the next edge
    check(r_dac[22] == 509 && slewed(18, 22, GF, 1) && r_load[22] === 1'b0 && r_turn[22] === 1'b0
          && r_trk[22] === 1'b0 && r_gain[22] == GF && r_trk[23] === 1'b0 && r_gain[23] == GF
          && n_of("load", 18, 34) == 0,
          $sformatf("the first turn after pair 1's load (high, at %0d, up 4 x 3/8 from 507.5): skipped, no load, no turn, trk low, gain 384 (%b %b %b %0d %0d)",
                    r_dac[22], r_load[22], r_turn[22], r_trk[23], r_gain[22], r_gain[23]));
    // (c) from 509.0 down 3/8 a cycle: 508.625 at edge 23, 506.0 at edge 30
    check(n_of("trk", 18, 35) == 0 && n_of("gain", 18, 35, GF) == 18 && r_dac[23] == 508 && r_dac[30] == 506
          && slewed(22, 30, GF, -1),
          $sformatf("after the skipped turn: no trk, gain 384, the code slewing the other way (509 to %0d, %0d)",
                    r_dac[23], r_dac[30]));
    // (c) pair 2's first turn, the second after the load (a skipped turn recorded as pair 2's first
    // would end the pair here: load and turn, (509 + 506) >> 1 = 507)
    check(r_dac[30] == 506 && r_load[30] === 1'b0 && r_turn[30] === 1'b0 && r_trk[31] === 1'b0 && r_gain[31] == GF
          && r_dac[31] == 506 && slewed(30, 35, GF, 1),
          $sformatf("pair 2's first turn (low, at %0d, 8 x 3/8 down from 509.0): no load, no turn, the code slews up (%b %b %0d)",
                    r_dac[30], r_load[30], r_turn[30], r_dac[35]));
    // (c) c1 506 below c2 507, the sum 1013 odd: 506; the hand-over; (a) not the mean with the
    // skipped turn's 509, (509 + 507) >> 1 = 508
    check(r_load[35] === 1'b1 && r_turn[35] === 1'b1 && r_code[35] == 506 && r_code[35] == (506 + r_dac[35]) >> 1
          && r_code[35] != (509 + r_dac[35]) >> 1,
          $sformatf("pair 2's end (high, at %0d): load and turn, the mean of 506 and 507 rounded down, 506, not 508 with the skipped 509 (%b %b %0d)",
                    r_dac[35], r_load[35], r_turn[35], r_code[35]));
    check(r_trk[35] === 1'b0 && r_gain[35] == GF && r_trk[36] === 1'b1 && r_gain[36] == GT && r_dac[36] == 506,
          $sformatf("after the hand-over: trk and gain_trk from the next edge, the code at 506 (%b %0d, %b %0d, %0d)",
                    r_trk[35], r_gain[35], r_trk[36], r_gain[36], r_dac[36]));
    check(n_of("load", 36, 47) == 0 && n_of("turn", 36, 47) == 0 && n_of("trk", 36, 47) == 12
          && n_of("gain", 36, 47, GT) == 12 && n_of("load", 0, 47) == 3 && n_of("turn", 0, 47) == 1,
          "later sign changes load nothing, trk and gain_trk stay (3 loads and 1 turn in the run)");
    // (g) run low clears everything
    end_run("run A");
    // ---- run E: cut in pair 2, after its first turn (to high). Edges: 0-3 the hold; 4-8 low (515
    // at edge 9); 9 high: pair 1's first turn; 10-13 high (500 at edge 14); 14 low: pair 1's end,
    // 507; 15, 16 low (508.25 at edge 17); 17 high: a change 2 decisions after the load, no turn;
    // 18-21 high (down 5 x 3/8 from 508.25: 506.375 at edge 22); 22 low: the skipped turn; 23-26 low
    // (up 5 x 3/8: 508.25 at edge 27); 27 high: pair 2's first turn; 28, 29 high; then run low
    // (the short change and the skipped turn inserted, so that pair 2's first turn is still to high)
    acq_run({"0000", "00000", "1", "1111", "0", "00", "1", "1111", "0", "0000", "1", "11"});
    check(r_load[14] === 1'b1 && r_turn[14] === 1'b0 && r_code[14] == 507 && r_gain[15] == GF,
          $sformatf("run E: pair 1's end at 500 loads 507, no turn, then gain 384 (%b %b %0d %0d)", r_load[14],
                    r_turn[14], r_code[14], r_gain[15]));
    check(r_dac[17] == 508 && r_dac[22] == 506 && r_dac[27] == 508 && n_of("load", 0, 29) == 1
          && n_of("turn", 0, 29) == 0 && n_of("trk", 0, 29) == 0 && n_of("gain", 15, 29, GF) == 15,
          $sformatf("run E: a short change (at %0d), the skipped turn (low, at %0d) and pair 2's first turn (high, at %0d) load nothing, no trk",
                    r_dac[17], r_dac[22], r_dac[27]));
    end_run("run E");
    // ---- run B: a new run after run E (fine gain, a turn seen, pair 2's first turn to high pending):
    // the hold again, gain_acq again, the reload again, and two pairs again. Edges: 0-3 the hold; 4, 5
    // low (506); 6 high: the reload (500); 7-10 high (down 3 a cycle: 488 at edge 11); 11 low: pair
    // 1's first turn (to low); 12-15 low (up: 503 at edge 16); 16 high: pair 1's end, 495; 17-20
    // high (down 4 x 3/8 from 495.5: 494.0 at edge 21); 21 low: the skipped turn; 22-26 low (up 6 x
    // 3/8 from 494.0 by edge 27: 496.25); 27 high: pair 2's first turn; 28-33 high (down 7 x 3/8:
    // 493.625 at edge 34); 34 low: the hand-over; 35 tracking
    // (the skipped turn inserted at edge 21: pair 2's turns are the second and third after the load)
    acq_run({"0000", "00", "1", "1111", "0", "0000", "1", "1111", "0", "00000", "1111111", "0", "0"});
    check(n_of("gain", 0, 3, 0) == 4 && r_gain[4] == GA && r_gain[5] == GA && n_of("load", 0, 5) == 0,
          $sformatf("run B: a new run starts with the 4-edge hold (%0d edges at gain 0), then gain_acq 3072 (%0d)",
                    n_of("gain", 0, 3, 0), r_gain[4]));
    check(r_load[6] === 1'b1 && r_turn[6] === 1'b0 && r_code[6] == C0 && r_dac[6] == C0 + 6 && r_dac[7] == C0,
          $sformatf("run B: the early reload again after run low (load %b, code %0d, %0d then %0d)", r_load[6],
                    r_code[6], r_dac[6], r_dac[7]));
    // 4 steps of 3 down from 500: 488
    check(r_dac[11] == C0 - 12 && r_load[11] === 1'b0 && r_turn[11] === 1'b0 && r_trk[12] === 1'b0 && r_gain[12] == GA,
          $sformatf("run B: pair 1's first turn (low, at %0d): no load, no hand-over (load %b turn %b)", r_dac[11],
                    r_load[11], r_turn[11]));
    // 5 steps of 3 up from 488: 491 at edge 12, 503 at edge 16
    check(r_dac[12] == C0 - 9 && r_dac[16] == C0 + 3 && n_of("gain", 11, 16, GA) == 6 && n_of("trk", 11, 16) == 0
          && n_of("load", 7, 15) == 0 && slewed(11, 16, GA, 1),
          $sformatf("run B: after pair 1's first turn the code slews up at gain_acq (%0d, %0d)", r_dac[12], r_dac[16]));
    // (b) c1 488 below c2 503, the sum 991 odd: 495; not the hand-over
    check(r_load[16] === 1'b1 && r_turn[16] === 1'b0 && r_code[16] == 495 && r_code[16] == (488 + r_dac[16]) >> 1,
          $sformatf("run B: pair 1's end (high, at %0d): no turn, the mean of 488 and 503 rounded down, 495 (%b %b %0d)",
                    r_dac[16], r_load[16], r_turn[16], r_code[16]));
    check(r_trk[17] === 1'b0 && r_gain[17] == GF && r_dac[17] == 495,
          $sformatf("run B: after pair 1's end trk low, gain 384, the code at 495 (%b %0d %0d)", r_trk[17], r_gain[17], r_dac[17]));
    // (a) 4 steps of 3/8 down from 495.5: 494.0; the skipped turn
    check(r_dac[21] == 494 && slewed(17, 21, GF, -1) && r_load[21] === 1'b0 && r_turn[21] === 1'b0
          && r_trk[22] === 1'b0 && r_gain[22] == GF
          && n_of("load", 17, 33) == 0 && n_of("trk", 17, 34) == 0 && n_of("gain", 17, 34, GF) == 18,
          $sformatf("run B: the first turn after pair 1's load (low, at %0d): skipped, no load, gain 384 through pair 2", r_dac[21]));
    // 6 steps of 3/8 up from 494.0: 496.25 (with the skipped turn recorded, this would end the pair
    // with (494 + 496) >> 1 = 495)
    check(r_dac[27] == 496 && slewed(21, 27, GF, 1) && r_load[27] === 1'b0 && r_turn[27] === 1'b0,
          $sformatf("run B: pair 2's first turn (high, at %0d): no load, no turn (%b %b)", r_dac[27], r_load[27], r_turn[27]));
    // (c) 7 steps of 3/8 down from 496.25: 493.625; c1 496 above c2 493, the sum 989 odd: 494 (with
    // the skipped turn's 494: (494 + 493) >> 1 = 493)
    check(r_dac[34] == 493 && slewed(27, 34, GF, -1) && r_load[34] === 1'b1 && r_turn[34] === 1'b1
          && r_code[34] == 494 && r_code[34] == (496 + r_dac[34]) >> 1 && r_code[34] != (494 + r_dac[34]) >> 1,
          $sformatf("run B: pair 2's end (low, at %0d): the hand-over, the mean of 496 and 493 rounded down, 494 (%b %b %0d)",
                    r_dac[34], r_load[34], r_turn[34], r_code[34]));
    check(r_trk[34] === 1'b0 && r_trk[35] === 1'b1 && r_gain[35] == GT && r_dac[35] == 494,
          $sformatf("run B: trk, gain_trk from the next edge, the code at 494 (%b %0d %0d)", r_trk[35], r_gain[35], r_dac[35]));
    end_run("run B");
    // ---- run C: a change back within BLIND after a first turn, and a turn to the first turn's sign
    // again, in both pairs. Edges: 0-3 the hold; 4-8 low (up 3 a cycle: 515 at edge 9); 9 high: pair
    // 1's first turn; 10 high (509 at edge 11); 11 low: the change back after 2 decisions; 12-15 low
    // (up from 509: 524 at edge 16); 16 high: a turn to high again; 17-20 high (down: 509 at edge
    // 21); 21 low: pair 1's end, 516; 22-25 low (up 4 x 3/8 from 516.5: 518.0 at edge 26); 26 high:
    // the skipped turn; 27-30 high (down 5 x 3/8: 516.125 at edge 31); 31 low: pair 2's first turn;
    // 32 low (516.5 at edge 33); 33 high: the change back after 2 decisions; 34-37 high (down 5 x
    // 3/8 from 516.875: 515.0 at edge 38); 38 low: a turn to low again; 39-42 low (up 5 x 3/8:
    // 516.875 at edge 43); 43 high: the hand-over; 44 tracking
    // (the skipped turn inserted at edge 26: pair 2's first turn is to low, and its pattern mirrored)
    acq_run({"0000", "00000", "1", "1", "0", "0000", "1", "1111", "0", "0000", "1", "1111", "0", "0", "1", "1111",
             "0", "0000", "1", "0"});
    check(r_dac[9] == C0 + 15 && r_load[9] === 1'b0 && r_turn[9] === 1'b0 && n_of("load", 0, 8) == 0,
          $sformatf("run C: pair 1's first turn (high, at %0d): no load", r_dac[9]));
    // (e) no reload to 500 yet in this run: a wrong reload would put the code at 500, not 512
    check(r_dac[11] == C0 + 9 && r_load[11] === 1'b0 && r_turn[11] === 1'b0 && r_dac[12] == C0 + 12,
          $sformatf("run C: a change back after 2 decisions (at %0d): no reload of the start's code, not a turn, the code up to %0d",
                    r_dac[11], r_dac[12]));
    // (d) 5 steps of 3 up from 509: 524
    check(r_dac[16] == C0 + 24 && r_load[16] === 1'b0 && r_turn[16] === 1'b0 && r_trk[17] === 1'b0
          && r_gain[17] == GA && r_dac[17] == C0 + 21,
          $sformatf("run C: a turn to high again (at %0d): no load, no hand-over, the code slews down (%0d)", r_dac[16], r_dac[17]));
    // (d) the mean with the replacing code: (524 + 509) >> 1 = 516; with 515 it would be 512
    check(r_dac[21] == C0 + 9 && r_load[21] === 1'b1 && r_turn[21] === 1'b0 && r_code[21] == 516
          && r_code[21] == (524 + r_dac[21]) >> 1 && r_gain[22] == GF,
          $sformatf("run C: pair 1's end (low, at %0d) loads the mean with the replacing code 524, 516, no turn (%b %b %0d)",
                    r_dac[21], r_load[21], r_turn[21], r_code[21]));
    check(r_dac[26] == 518 && r_load[26] === 1'b0 && r_turn[26] === 1'b0 && slewed(22, 26, GF, 1)
          && r_trk[27] === 1'b0 && r_gain[27] == GF,
          $sformatf("run C: the skipped turn (high, at %0d, up 4 x 3/8 from 516.5): no load", r_dac[26]));
    check(r_dac[31] == 516 && r_load[31] === 1'b0 && r_turn[31] === 1'b0 && slewed(26, 31, GF, -1),
          $sformatf("run C: pair 2's first turn (low, at %0d, down 5 x 3/8 from 518.0): no load", r_dac[31]));
    // (e) after a turn in pair 2 too: a change back after 2 decisions is no turn (a turn here would
    // end pair 2 with (516 + 516) >> 1 = 516)
    check(r_dac[33] == 516 && r_load[33] === 1'b0 && r_turn[33] === 1'b0 && r_trk[34] === 1'b0 && r_gain[34] == GF
          && r_dac[34] == 516,
          $sformatf("run C: in pair 2 a change back after 2 decisions (at %0d): no load, not a turn", r_dac[33]));
    // (d) in pair 2: 5 steps of 3/8 down from 516.875: 515.0; the turn to low again replaces 516
    check(r_dac[38] == 515 && slewed(33, 38, GF, -1) && r_load[38] === 1'b0 && r_turn[38] === 1'b0 && r_trk[39] === 1'b0,
          $sformatf("run C: in pair 2 a turn to low again (at %0d): no load, no hand-over", r_dac[38]));
    // (d) 5 steps of 3/8 up from 515.0: 516.875; the mean with 515: (515 + 516) >> 1 = 515; with
    // 516 it would be 516 (and with the skipped turn's 518, 517)
    check(r_dac[43] == 516 && slewed(38, 43, GF, 1) && r_load[43] === 1'b1 && r_turn[43] === 1'b1
          && r_code[43] == 515 && r_code[43] == (515 + r_dac[43]) >> 1,
          $sformatf("run C: pair 2's end (high, at %0d) loads the mean with the replacing code 515, 515 (%b %b %0d)",
                    r_dac[43], r_load[43], r_turn[43], r_code[43]));
    check(r_trk[44] === 1'b1 && r_gain[44] == GT && r_dac[44] == 515 && n_of("load", 0, 44) == 2
          && n_of("turn", 0, 44) == 1 && n_of("gain", 22, 43, GF) == 22,
          $sformatf("run C: trk, gain_trk after it, two loads in the run (%0d)", n_of("load", 0, 44)));
    end_run("run C");
    // ---- run D: every sign change restarts the count. Edges: 0-3 the hold; 4-8 low (515 at edge
    // 9); 9 high: pair 1's first turn; 10 high; 11 low: the change back (509, the count from 1
    // again); 12-14 low (up: 521 at edge 15); 15 high: a change after 4 decisions; 16-20 high (down
    // from 521: 503 at edge 21); 21 low: pair 1's end, 509; 22 low; 23 high: a change after 2
    // decisions (509.875); 24 high; 25 low: a change after 2 decisions (509.125); 26-29 low (up 5 x
    // 3/8 from 509.125: 511.0 at edge 30); 30 high: the skipped turn; 31-37 high (down 8 x 3/8:
    // 508.0 at edge 38); 38 low: pair 2's first turn, to low; 39-42 low (up 5 x 3/8: 509.875 at edge
    // 43); 43 high: the hand-over; 44 tracking
    // (a second short change and the skipped turn inserted: pair 2's first turn still to low)
    acq_run({"0000", "00000", "1", "1", "0", "000", "1", "11111", "0", "0", "1", "1", "0", "0000", "1", "1111111", "0",
             "0000", "1", "0"});
    check(r_dac[15] == C0 + 21 && r_load[11] === 1'b0 && r_load[15] === 1'b0 && r_turn[15] === 1'b0
          && n_of("load", 0, 20) == 0 && r_trk[16] === 1'b0,
          $sformatf("run D: a change after 4 decisions from the change back (at %0d): not a turn, no load", r_dac[15]));
    // c1 515 kept (a replacement by 521 would give 512), the sum 1018 even: 509 exactly
    check(r_dac[21] == C0 + 3 && r_load[21] === 1'b1 && r_turn[21] === 1'b0 && r_code[21] == 509
          && r_code[21] == (515 + r_dac[21]) >> 1,
          $sformatf("run D: pair 1's end (low, at %0d) loads the mean with pair 1's first turn's 515, 509 (%b %b %0d)",
                    r_dac[21], r_load[21], r_turn[21], r_code[21]));
    // (e) after pair 1's end: a change 2 decisions later reloads nothing and is no turn; so is the
    // change 2 decisions after that one
    check(r_dac[23] == 509 && r_load[23] === 1'b0 && r_turn[23] === 1'b0 && r_gain[23] == GF && r_trk[24] === 1'b0
          && r_dac[25] == 509 && r_load[25] === 1'b0 && r_turn[25] === 1'b0 && r_gain[25] == GF && r_trk[26] === 1'b0,
          $sformatf("run D: changes 2 decisions after pair 1's end (at %0d) and after that (at %0d): no reload, not a turn",
                    r_dac[23], r_dac[25]));
    // (b) the short changes left skip high: the turn at 511.0 (5 steps of 3/8 up from 509.125) is
    // the skipped one
    check(r_dac[30] == 511 && slewed(25, 30, GF, 1) && r_load[30] === 1'b0 && r_turn[30] === 1'b0
          && r_trk[31] === 1'b0 && r_gain[31] == GF,
          $sformatf("run D: the first turn after the short changes (high, at %0d): skipped, no load, no turn", r_dac[30]));
    // pair 2's first turn to low, pair 1's end's sign: 508.0 after 8 steps of 3/8 down from 511.0
    // ((b) a pair 2 that took the turn at 511 for its first would end here: (511 + 508) >> 1 = 509)
    check(r_dac[38] == 508 && slewed(30, 38, GF, -1) && r_load[38] === 1'b0 && r_turn[38] === 1'b0
          && r_trk[39] === 1'b0 && r_gain[39] == GF,
          $sformatf("run D: pair 2's first turn (low, at %0d): no load, no hand-over (%b %b)", r_dac[38], r_load[38], r_turn[38]));
    // 5 steps of 3/8 up from 508.0: 509.875; (508 + 509) >> 1 = 508 (odd sum; with the skipped
    // turn's 511, (511 + 509) >> 1 = 510)
    check(r_dac[43] == 509 && slewed(38, 43, GF, 1) && r_load[43] === 1'b1 && r_turn[43] === 1'b1 && r_code[43] == 508
          && r_code[43] == (508 + r_dac[43]) >> 1,
          $sformatf("run D: pair 2's end (high, at %0d): the hand-over, the mean of 508 and 509 rounded down, 508 (%b %b %0d)",
                    r_dac[43], r_load[43], r_turn[43], r_code[43]));
    check(r_trk[44] === 1'b1 && r_gain[44] == GT && n_of("load", 0, 44) == 2 && n_of("turn", 0, 44) == 1,
          "run D: trk, gain_trk after it, two loads, one turn");
    end_run("run D");
    // ---- run G: cut between pair 1's end and the skipped turn (skip high, fine, no turn pending).
    // Edges: 0-3 the hold; 4-8 low (515 at edge 9); 9 high: pair 1's first turn; 10-13 high (500 at
    // edge 14); 14 low: pair 1's end, 507; 15, 16 low; then run low
    acq_run({"0000", "00000", "1", "1111", "0", "00"});
    check(r_load[14] === 1'b1 && r_turn[14] === 1'b0 && r_code[14] == 507 && r_gain[15] == GF && r_gain[16] == GF
          && n_of("load", 15, 16) == 0 && n_of("trk", 0, 16) == 0,
          $sformatf("run G: pair 1's end at %0d loads 507, no turn, gain 384 after it (%b %b %0d %0d)", r_dac[14],
                    r_load[14], r_turn[14], r_code[14], r_gain[15]));
    end_run("run G");
    // ---- run H, after run G: (c) run low cleared skip. Edges as run G's to 14 (a skip left high
    // would take pair 1's first turn at 515 for the skipped one, and the end at 500 for a first
    // turn); 15-18 low (509.0 at edge 19); 19 high: the skipped turn again; 20-23 high (down 5 x 3/8:
    // 507.125 at edge 24); 24 low: pair 2's first turn; 25-28 low (up 5 x 3/8: 509.0 at edge 29); 29
    // high: the hand-over; 30 tracking
    acq_run({"0000", "00000", "1", "1111", "0", "0000", "1", "1111", "0", "0000", "1", "0"});
    check(r_dac[9] == C0 + 15 && r_load[9] === 1'b0 && r_dac[14] == C0 && r_load[14] === 1'b1 && r_turn[14] === 1'b0
          && r_code[14] == 507 && r_gain[15] == GF,
          $sformatf("run H after a cut with skip high: pair 1's first turn (at %0d) recorded, its end at %0d loads 507 (%b %b %0d)",
                    r_dac[9], r_dac[14], r_load[14], r_turn[14], r_code[14]));
    check(r_dac[19] == 509 && r_load[19] === 1'b0 && r_turn[19] === 1'b0 && r_trk[20] === 1'b0 && r_gain[20] == GF
          && r_dac[24] == 507 && r_load[24] === 1'b0 && r_turn[24] === 1'b0 && r_trk[25] === 1'b0 && r_gain[25] == GF,
          $sformatf("run H: pair 2 again skips the first turn after pair 1's load (at %0d); its first turn (at %0d) loads nothing",
                    r_dac[19], r_dac[24]));
    // (507 + 509) >> 1 = 508 (even sum)
    check(r_dac[29] == 509 && slewed(24, 29, GF, 1) && r_load[29] === 1'b1 && r_turn[29] === 1'b1 && r_code[29] == 508
          && r_trk[30] === 1'b1 && r_gain[30] == GT && n_of("load", 0, 30) == 2 && n_of("turn", 0, 30) == 1,
          $sformatf("run H: pair 2's end (high, at %0d): the hand-over with (507 + 509) >> 1 = 508 (%b %b %0d)", r_dac[29],
                    r_load[29], r_turn[29], r_code[29]));
    end_run("run H");
    // ---- run F, on dutf (FINE = 0): pair 2 at gain_acq >> 0 = 3072. Edges: 0-3 the hold; 4-8 low
    // (515 at edge 9); 9 high: pair 1's first turn; 10-13 high (500 at edge 14); 14 low: pair 1's
    // end, 507; 15-18 low (up 3 a cycle from 507.5: 519 at edge 19); 19 high: the skipped turn;
    // 20-24 high (501 at edge 25); 25 low: pair 2's first turn; 26-29 low (516 at edge 30); 30 high:
    // the hand-over; 31 tracking
    // (the skipped turn inserted at edge 19, its slew one step longer so that its code shows)
    use_f = 1'b1;
    acq_run({"0000", "00000", "1", "1111", "0", "0000", "1", "11111", "0", "0000", "1", "0"});
    check(r_load[14] === 1'b1 && r_turn[14] === 1'b0 && r_code[14] == 507 && r_trk[15] === 1'b0,
          $sformatf("FINE 0: pair 1's end at %0d loads 507, not the hand-over (%b %b %0d)", r_dac[14], r_load[14],
                    r_turn[14], r_code[14]));
    check(n_of("gain", 15, 30, GA) == 16 && r_dac[19] == 519 && slewed(15, 19, GA, 1) && r_load[19] === 1'b0
          && r_turn[19] === 1'b0 && r_trk[20] === 1'b0,
          $sformatf("FINE 0: pair 2 at gain_acq 3072 (gain %0d, the skipped turn at %0d)", r_gain[15], r_dac[19]));
    // with the skipped turn recorded this would end the pair: (519 + 501) >> 1 = 510
    check(r_dac[25] == 501 && slewed(19, 25, GA, -1) && r_load[25] === 1'b0 && r_turn[25] === 1'b0,
          $sformatf("FINE 0: pair 2's first turn (at %0d): no load, no turn (%b %b)", r_dac[25], r_load[25], r_turn[25]));
    // (501 + 516) >> 1 = 508 (odd sum)
    check(r_dac[30] == 516 && slewed(25, 30, GA, 1) && r_load[30] === 1'b1 && r_turn[30] === 1'b1 && r_code[30] == 508
          && r_trk[31] === 1'b1 && r_gain[31] == GT,
          $sformatf("FINE 0: pair 2's end (at %0d) hands over with (501 + 516) >> 1 = 508 (%b %b %0d)", r_dac[30],
                    r_load[30], r_turn[30], r_code[30]));
    end_run("run F");
    use_f = 1'b0;
    run = 1'b1;
    #(TREF / 4);
    check(gain == '0 && trk === 1'b0, "a new run starts with the hold");
    run = 1'b0;
    finish_checks("tb_ilcm_handover");
  end
  initial begin
    #5000;
    time_out("tb_ilcm_handover");
  end
endmodule
