// Self-checking bench of ilcm_seq's acquisition (ACQ) and the calibration's settle, on its own: the datapath's signals (the
// synchronised decision, the clamp flags, the lock detector's verdicts, the div8 count) are driven
// here, not simulated. What it checks:
//   - reset: state OFF, lock and lk_run low, before any clock edge;
//   - from presets, FREQ (the count driven here runs at 2 x fref while the state is FREQ, so each
//     of its windows reads on target and the preset code is kept, less FREQ_SHIFT), then ACQ: the hold (gain 0) for
//     ACQ_HOLD = 12 edges, sign changes in its cycles 1 and 2 not ending it (ACQ_HOLD_MIN = 3),
//     then the acquisition gain; a
//     sign change after 2 one-sided decisions (the pull-in's end) reloads the start's code and keeps
//     ACQ; the first change after 5 one-sided decisions is the turn: still ACQ, at the fine gain
//     GAIN_ACQ >> ACQ_FINE with the lock detector idle, whatever the decisions, for ACQ_FINE_SETTLE
//     + 2^ACQ_FINE_AVG = 64 edges, then TRK on that edge (ilcm_handover loads the balance), lk_run
//     high (the lock detector's windows start with TRK), the tracking gain;
//   - the lock flag after LK_GOOD = 3 balanced windows in TRK, not after 2;
//   - a loss of lock with relock: ACQ again with lk_run low; one-sided decisions for
//     ACQ_MAX x LK_WIN = 512 cycles: the band search (state BAND), on the 512th cycle exactly;
//   - from presets, the hand-over's first window slewing stays in TRK; a slewing window after it
//     goes back to ACQ (lk_run low), with the hold again and
//     (gain 0 for 12 edges, then the acquisition gain) and no turn from one-sided decisions in
//     the first 19 cycles back, and the bound counts
//     the cycles of both visits to ACQ: 512 in all, then FAIL with cause 2;
//   - from presets, a clamp (sat_hi, then sat_lo in another run) for one cycle: FAIL, cause 2, on
//     the edge that sees it;
//   - the calibration: in CAL_SET after a count, slewing windows during the settle are not a loss
//     of lock; in CAL_AVG after it, a slewing window is;
//   - FREQ (the frequency search by counting, SRCH_WIN 8 here: windows of 8, 16 and 32 cycles)
//     with a ring 16 x fref at code c_star, 1e-4 of f a code: from presets 150 codes above and 230
//     below c_star (1.5 and 2.3 % off) and from c_star + 0.4 (on target within a count), ACQ from a
//     code within 1 / (2 x 32) of f of c_star (156 codes at 1e-4 a code: the certificate of an equal
//     count at the longest window) and within the cycles of 12 trials; c_star 2.8 % above the
//     DAC's top (1300) and 2.5 % below code 0 (-250), beyond that resolution: FAIL with cause 1, the
//     code held at the end it reached (a target nearer the end than the resolution ends in ACQ's
//     clamp instead: FAIL, cause 2, checked above).
// Inputs change a quarter cycle after a rising edge. ACQ cycles are counted as the rising edges
// at which the state was ACQ.
// It prints 'N passed, M failed' and ends with $fatal when any check failed.
// Run: bash tests/rtl/run.sh   (Icarus and Verilator)
`timescale 1ns / 1ps

module tb_ilcm_seq_acq;
  import ilcm_pkg::*;
  localparam real TREF = 4.0;  // ns, 250 MHz
  localparam int S_BAND = 2, S_ACQ = 4, S_TRK = 5, S_LOCKED = 6, S_FAIL = 10, S_FREQ = 11;
  localparam int BOUND = 512;  // ACQ_MAX x LK_WIN with the package's 16 and 32

  `include "tb_checks.svh"

  logic clk_ref = 1'b0;
  bit clk_run = 1'b0;
  always begin
    #(TREF / 2);
    if (clk_run) clk_ref = ~clk_ref;
  end

  logic rst_n, start, preset_mode, relock_en, restart, cal_en;
  logic sat_lo, sat_hi, lk_done, lk_bal, lk_slew, bb_sync;
  logic en, den, inj_en, trk_en, lk_run, lock, lol, lol_seen, cal_fail, cal_done;
  logic [NB-1:0] band;
  logic [NT-1:0] trim;
  logic [ND-1:0] preset, cal_code;
  logic [GW-1:0] gain;
  logic [3:0] state;
  logic [2:0] cause;
  logic [DW-1:0] lock_time;
  // the div8 count while the state is FREQ: a ring whose frequency is 16 x fref at code c_star and
  // moves 1e-4 of it a code, 2 (1 + 1e-4 (preset - c_star)) edges a cycle, the phase kept exact in
  // real numbers from the bench's start (ph0, the first edge's fraction) and floored; held
  // otherwise (the calibration's counts then read slow). c_star = 300, the preset: every window on
  // target.
  real c_star = 300.0, ph = 0.37;
  logic [CW-1:0] cnt = '0;
  always @(posedge clk_ref) if (state == 4'(S_FREQ)) begin
    ph = ph + 2.0 * (1.0 + 1.0e-4 * (real'(preset) - c_star));
    cnt <= CW'(longint'($floor(ph)));
  end
  // cycles spent in FREQ since the last restart (the state before each edge)
  int freq_edges = 0;
  always @(posedge clk_ref) if (state == 4'(S_FREQ)) freq_edges++;

  ilcm_seq dut (
      .clk_ref    (clk_ref),
      .rst_n      (rst_n),
      .start      (start),
      .cal_en     (cal_en),
      .relock_en  (relock_en),
      .preset_mode(preset_mode),
      .restart    (restart),
      .band_set   (6'd20),
      .dac_set    (10'd300),
      .trim_set   (5'd16),
      .gain_acq   (12'd2048),
      .gain_trk   (12'd64),
      .bias_wait  (10'd4),
      .srch_win   (8'd8),
      .settle     (4'd2),
      .fine_bits  (2'd2),
      .fail_tol   (4'd3),
      .cal_win    (15'd16),
      .clr_lol    (1'b0),
      .count      (cnt),
      .dac_trk    (10'd300),
      .sat_lo     (sat_lo),
      .sat_hi     (sat_hi),
      .lk_done    (lk_done),
      .lk_bal     (lk_bal),
      .lk_slew    (lk_slew),
      .bb_sync    (bb_sync),
      .en         (en),
      .den        (den),
      .inj_en     (inj_en),
      .band       (band),
      .trim       (trim),
      .preset     (preset),
      .trk_en     (trk_en),
      .gain       (gain),
      .lk_run     (lk_run),
      .lock       (lock),
      .lol        (lol),
      .lol_seen   (lol_seen),
      .cal_fail   (cal_fail),
      .cal_done   (cal_done),
      .state_o    (state),
      .cause      (cause),
      .cal_code   (cal_code),
      .lock_time  (lock_time)
  );

  // rising edges at which the state was ACQ (read before the edge's update)
  int acq_edges = 0;
  always @(posedge clk_ref) if (state == 4'(S_ACQ)) acq_edges++;

  `include "tb_seq_steps.svh"

  // from OFF (restart or reset), through BIAS and FREQ (its three windows on target: the preset
  // code kept), into ACQ with the presets
  task automatic to_acq(input string why);
    bit ok;
    wait_state(S_ACQ, 120, ok);
    check(ok && preset == 10'(300 - FREQ_SHIFT), $sformatf("%s: ACQ reached from the presets through FREQ, FREQ_SHIFT below the code kept (%0d)",
                                             why, preset));
  endtask

  // the hand-over, called on the edge that entered ACQ: the hold's 12 edges and 6 late decisions,
  // then one early: the turn, the fine stage at 2048 >> 3 = 256, then TRK
  task automatic turn_to_trk(input string why);
    feed("000000000000000000");
    check(state == 4'(S_ACQ) && !dut.load, {why, ": one-sided decisions: ACQ, no load"});
    feed("1");
    fine_to_trk(why, 256, 64);
  endtask

  task automatic do_restart();
    restart = 1'b1;
    edges(1);
    restart = 1'b0;
  endtask

  int n0;
  bit ok;
  initial begin
    check(ACQ_MAX * LK_WIN == BOUND && ACQ_HOLD == 12 && ACQ_HOLD_MIN == 3 && ACQ_BLIND == 5
          && ACQ_BACK == 4 && LK_GOOD == 3 && ACQ_FINE == 3,
          "bench written for ACQ_MAX x LK_WIN = 512, ACQ_HOLD 12, ACQ_HOLD_MIN 3, ACQ_BLIND 5, ACQ_BACK 4, LK_GOOD 3, ACQ_FINE 3");
    rst_n = 1'b0;
    start = 1'b1;
    preset_mode = 1'b1;
    relock_en = 1'b1;
    cal_en = 1'b0;
    restart = 1'b0;
    sat_lo = 1'b0;
    sat_hi = 1'b0;
    lk_done = 1'b0;
    lk_bal = 1'b0;
    lk_slew = 1'b0;
    bb_sync = 1'b0;
    #1;
    check(state === 4'd0 && lock === 1'b0 && lk_run === 1'b0 && trk_en === 1'b0,
          $sformatf("reset: state OFF, lock, lk_run, trk_en low before any edge (%h %b %b %b)",
                    state, lock, lk_run, trk_en));
    clk_run = 1'b1;
    edges(2);
    rst_n = 1'b1;

    // ---- from presets: ACQ, the hold, a change after 2 decisions (the pull-in's end) kept in ACQ,
    // then the turn after 5 one-sided decisions: TRK
    to_acq("presets");
    check(gain == 12'd0 && inj_en && !lk_run && band == 6'd20,
          $sformatf("ACQ: the hold (gain 0), injection on, lock detector idle (%0d %b %b)",
                    gain, inj_en, lk_run));
    feed("010");  // the hold's first 3 edges: changes in cycles 1 and 2 do not end it
    check(gain == 12'd0 && !dut.load, $sformatf("the hold after 3 edges: gain 0, no load (%0d)", gain));
    feed("000000000");  // its 4th to 12th edges
    check(gain == 12'd2048 && trk_en, $sformatf("after the 12-edge hold: acquisition gain, tracking on (%0d %b)", gain, trk_en));
    feed("00");
    bb_sync = 1'b1;
    #0.01;
    check(dut.load && !dut.turn, "a change after 2 one-sided decisions: the start's code reloaded, no turn");
    edges(1);
    check(state == 4'(S_ACQ) && !lk_run, "after the reload: still ACQ");
    feed("1111");
    check(state == 4'(S_ACQ) && !dut.load, "5 one-sided decisions: still ACQ, no load");
    feed("0");
    fine_to_trk("presets", 256, 64);

    // ---- the lock flag: LK_GOOD balanced windows
    for (int w = 1; w < LK_GOOD; w++) begin
      edges(5);
      verdict(1'b1, 1'b0);
    end
    check(!lock && state == 4'(S_TRK), "two balanced windows: no lock flag");
    edges(5);
    verdict(1'b1, 1'b0);
    check(lock && state == 4'(S_LOCKED), "three balanced windows: lock flag");

    // ---- loss of lock with relock: ACQ from the present code; the bound then goes to the search
    edges(5);
    verdict(1'b0, 1'b1);
    check(state == 4'(S_ACQ) && lol && !lock && !lk_run, "loss of lock: ACQ, lol high, lk_run low");
    n0 = acq_edges;
    bb_sync = 1'b1;
    wait_state(S_BAND, BOUND + 8, ok);
    check(ok, "relock: one-sided decisions end in the band search");
    check(acq_edges - n0 == BOUND, $sformatf("relock: ACQ lasted %0d cycles (%0d)", BOUND, acq_edges - n0));

    // ---- from presets: a slewing window in TRK back to ACQ; the bound counts both visits
    do_restart();
    to_acq("restart");
    n0 = acq_edges;
    turn_to_trk("first visit");
    feed("101010101010");  // decisions that change in TRK: not kept for the next acquisition
    verdict(1'b0, 1'b1);
    check(state == 4'(S_TRK) && lk_run, "the hand-over's first window slewing: still TRK (tracking's settle)");
    edges(5);
    verdict(1'b1, 1'b0);
    edges(5);
    verdict(1'b1, 1'b0);
    check(!lock && state == 4'(S_TRK), "two balanced windows after the slewing first one: no lock flag");
    edges(5);
    verdict(1'b0, 1'b1);
    check(state == 4'(S_ACQ) && !lk_run, "a slewing window in TRK after the first: ACQ, lk_run low");
    begin : back_in_acq
      bit any;
      any = 0;
      for (int i = 0; i < 19; i++) begin
        edges(1);
        any |= (state != 4'(S_ACQ)) || (dut.load !== 1'b0) || (gain != ((i < 11) ? 12'd0 : 12'd2048));
      end
      check(!any, "back in ACQ: the hold again, no turn from one-sided decisions (19 cycles)");
    end
    wait_state(S_FAIL, BOUND + 8, ok);
    check(ok && cause == 3'd2 && cal_fail, $sformatf("presets: the bound ends in FAIL, cause 2 (%0d)", cause));
    check(acq_edges - n0 == BOUND,
          $sformatf("the bound counts both visits to ACQ: %0d cycles (%0d)", BOUND, acq_edges - n0));

    // ---- from presets: a clamp for one cycle ends in FAIL at once
    do_restart();
    to_acq("clamp high");
    edges(6);
    sat_hi = 1'b1;
    edges(1);
    sat_hi = 1'b0;
    check(state == 4'(S_FAIL) && cause == 3'd2, $sformatf("sat_hi in ACQ: FAIL, cause 2 (%0d %0d)", state, cause));
    do_restart();
    to_acq("clamp low");
    edges(6);
    sat_lo = 1'b1;
    edges(1);
    sat_lo = 1'b0;
    check(state == 4'(S_FAIL) && cause == 3'd2, $sformatf("sat_lo in ACQ: FAIL, cause 2 (%0d %0d)", state, cause));

    // ---- calibration: after a count, CAL_SET's windows are not judged; CAL_AVG's are
    do_restart();
    to_acq("calibration");
    turn_to_trk("calibration");
    cal_en = 1'b1;
    for (int w = 0; w < LK_GOOD; w++) begin
      edges(5);
      verdict(1'b1, 1'b0);
    end
    wait_state(9, 2000, ok);  // CAL_CNT (the div8 count driven here stays 0: every trial reads slow)
    check(ok && lock, "calibration: CAL_CNT reached with the lock flag");
    wait_state(7, 200, ok);  // CAL_SET after the count
    check(ok && dut.skip_win, "calibration: CAL_SET after the count");
    for (int k = 0; k < 3; k++) begin
      edges(30);
      verdict(1'b0, 1'b1);
    end
    check(state == 4'd7 && lock && !lol,
          "CAL_SET after a count: 3 slewing windows in the settle are not a loss of lock");
    wait_state(8, 300, ok);  // CAL_AVG
    check(ok && !dut.skip_win, "calibration: CAL_AVG after the settle");
    edges(3);
    verdict(1'b0, 1'b1);
    check(state == 4'(S_ACQ) && lol && !lock, "CAL_AVG: a slewing window is a loss of lock (relock: ACQ)");

    // ---- FREQ: from presets off the ring's 16 fref code, and a target out of reach
    begin : freq_cases
      real stars[5] = '{150.0, 530.0, 299.6, 1300.0, -250.0};
      string what[5] = '{"presets 150 codes above", "presets 230 codes below", "presets on target",
                         "target above code 1023", "target below code 0"};
      for (int k = 0; k < 5; k++) begin
        c_star = stars[k];
        do_restart();
        freq_edges = 0;
        if (k < 3) begin
          wait_state(S_ACQ, 2000, ok);
          check(ok && (real'(preset) - c_star) * 1.0e-4 <= 1.0 / 64.0 && (c_star - real'(preset)) * 1.0e-4 <= 1.0 / 64.0,
                $sformatf("FREQ, %s: ACQ from code %0d, %.1f codes from 16 fref's %.1f (within 156)", what[k],
                          preset, real'(preset) - c_star, c_star));
          check(freq_edges <= 12 * (2 + 32 + 2), $sformatf("FREQ, %s: %0d cycles (at most 12 trials of 36)", what[k], freq_edges));
        end else begin
          wait_state(S_FAIL, 2000, ok);
          check(ok && cause == 3'd1 && preset == ((k == 3) ? 10'd1023 : 10'd0),
                $sformatf("FREQ, %s: FAIL with cause 1 at code %0d (%0d)", what[k], preset, cause));
        end
      end
      c_star = 300.0;
    end

    finish_checks("tb_ilcm_seq_acq");
  end

  initial begin
    #100000;
    time_out("tb_ilcm_seq_acq");
  end
endmodule
