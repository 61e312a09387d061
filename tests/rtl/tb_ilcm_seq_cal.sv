// Self-checking bench of ilcm_seq's detector-offset calibration (CAL_SET, CAL_AVG, CAL_CNT) on its
// own, with the datapath's signals driven here. The div8 count is a stand-in for the ring held at
// the tracked code with injection off: over a count of CAL_WIN cycles it reads exactly
//   2 x CAL_WIN + 4 (null - trim)      (4 counts a trim code; the null in quarter codes)
// so that the count's error points to the null from any trim (above target: the null is at a later
// code, the trial's bit is kept). Each run: reset, the lock flag from presets at a start trim
// (TRIM_SET), then the calibration (CTRL.cal_en) to cal_done. Checked in each run:
//   - the trim at cal_done, cal_fail and its cause (3 beyond an end only, 0 otherwise);
//   - the trials' codes (the trim at each CAL_CNT) and their number;
//   - the calibration's length in reference cycles, from the edge that enters CAL_SET to the one
//     that raises cal_done (edges at which the state was CAL_SET, CAL_AVG or CAL_CNT);
//   - the lock flag high and lol low at every edge of the calibration; injection and tracking off
//     through every count (CAL_CNT past its first edge);
//   - each CAL_SET CAL_SETTLE + 1 = 257 edges long, its first CAL_FAST = 128 at GAIN_ACQ, then 5
//     halvings of 4 edges (3072 >> 1 .. >> 5 = 1536, 768, 384, 192, 96, all above GAIN_TRK = 64;
//     3072 >> 6 = 48 is below it), so its last 257 - 128 - 5 x 4 = 109 at GAIN_TRK;
//   - the same answers from the start trims 0, the mid code and the top code (the trials do not
//     depend on the start); after cal_done, 300 more edges with CTRL.cal_en high: LOCKED, the trim
//     held, no second calibration.
// The time of a trial, with SETTLE = 2 and CAL_WIN = W:
//   T_TRIAL = (CAL_SETTLE + 1) + 2^CAL_AVG_LOG2 + (SETTLE + W + 4) = 257 + 256 + (W + 6)
// (CAL_CNT: one edge to hold the code, SETTLE + 1 before the window's start, W in the window, two
// for its result), and the calibration n trials then one more CAL_SET: n x T_TRIAL + 257. With
// W = 512 (the count stays positive: 1024 - 4 x (31 + 20) = 820 at least), T_TRIAL = 1031:
//   n = 1: 1288, n = 4: 4381, n = 5: 5412, n = 6: 6443 (and at NT = 7, n = 7: 7474, n = 8: 8505).
//
// Known answers at NT = 5 (codes 0..31, mid 16), derived by hand from the count above (f: the count
// above target, bit kept; s: below, bit cleared; 0: exactly on target, the end):
//   null 0      16 s, 8 s, 4 s, 2 s, 1 s (every trial slow), 0 on target: trim 0, 6 trials
//   null 0.25   16 s .. 1 s (-3 at 1), 0 f (+1): the better of 0 (error 1) and 1 (3): trim 0, 6
//   null 0.75   16 s .. 1 s (-1), 0 f (+3): trim 1, 6
//   null 1      16 s, 8 s, 4 s, 2 s, 1 on target: trim 1, 5
//   null 10.25  16 s (-23), 8 f (+9), 12 s (-7), 10 f (+1), 11 s (-3): res 10; 10 (1) against
//               11 (3): trim 10, 5
//   null 10.5   the same codes, 10 (+2) and 11 (-2) a tie: res, trim 10, 5
//   null 10.75  the same codes, 10 (+3) and 11 (-1): trim 11, 5
//   null 15     16 s (-4), 8 f, 12 f, 14 f (+4), 15 on target: trim 15, 5
//   null 16     16 on target: trim 16, 1
//   null 17     16 f (+4), 24 s, 20 s, 18 s (-4), 17 on target: trim 17, 5
//   null 30     16 f, 24 f, 28 f (+8), 30 on target: trim 30, 4
//   null 30.75  16 f, 24 f, 28 f, 30 f (+3), 31 s (-1): trim 31, 5
//   null 31     16 f, 24 f, 28 f, 30 f, 31 on target: trim 31, 5
//   null -0.25  16 s .. 1 s, 0 s (-1): the null below 0: cal_fail, cause 3, trim 0, 6
//   null -20    the same: cal_fail, cause 3, trim 0, 6
//   null 31.25  16 f .. 31 f (+1): every trial fast, the null above 31: cal_fail, cause 3, trim 31, 5
//   null 60     the same: cal_fail, cause 3, trim 31, 5
// One run more with the reset value CAL_WIN = 4096, the null at 0 from start 31 (6 trials, the
// worst case): 6 x (257 + 256 + 4102) + 257 = 6 x 4615 + 257 = 27947 cycles (111.8 us at 250 MHz).
//
// The same bench runs with the package's NT = 7 (tests/rtl/run.sh builds a copy of ilcm_pkg with
// NT = 7, mid code 64: the sequencer's calibration is written for any NT) on its own table, the
// known answers of the 7-bit trim (codes 0..127; W = 512: 1024 - 4 x (127 + 40) = 356 at least):
//   null 0: 64 32 16 8 4 2 1 s, 0 on target: trim 0, 8 trials;  null 1: 64 .. 2 s, 1 on target: 1, 7
//   null 30: 64 s, 32 s, 16 f, 24 f, 28 f, 30 on target: 30, 6;  null 64: 64 on target: 64, 1
//   null 100: 64 f, 96 f, 112 s, 104 s, 100 on target: 100, 5
//   null 126: 64 96 112 120 124 f, 126 on target: 126, 6;  null 127: 64 .. 126 f, 127: 127, 7
//   null 30.25: 64 s, 32 s, 16 f, 24 f, 28 f, 30 f (+1), 31 s (-3): 30, 7;  30.75: the same codes, 31, 7
//   null -0.25, -40: 64 .. 1 s, 0 s: cal_fail at 0, 8;  null 127.25, 200: 64 .. 127 f: cal_fail at 127, 7
// and the worst case with CAL_WIN = 4096: 8 x 4615 + 257 = 37177 cycles.
// It prints 'N passed, M failed' and ends with $fatal when any check failed.
// Run: bash tests/rtl/run.sh   (Icarus and Verilator)
`timescale 1ns / 1ps

module tb_ilcm_seq_cal;
  import ilcm_pkg::*;
  localparam real TREF = 4.0;  // ns, 250 MHz
  localparam int S_ACQ = 4, S_TRK = 5, S_LOCKED = 6, S_CAL_SET = 7, S_CAL_AVG = 8, S_CAL_CNT = 9;
  localparam int SETTLE_V = 2;
  localparam int GA = 3072, GT = 64;
  localparam int HALVINGS = 5;  // 3072 >> 1 .. >> 5 above 64, >> 6 below

  `include "tb_checks.svh"

  logic clk_ref = 1'b0;
  bit clk_run = 1'b0;
  always begin
    #(TREF / 2);
    if (clk_run) clk_ref = ~clk_ref;
  end

  // the sequencer's ports, by their own names (the dut is connected with .*)
  logic rst_n, start, restart, cal_en;
  logic relock_en = 1'b1, preset_mode = 1'b1, clr_lol = 1'b0;
  logic [NB-1:0] band_set = 6'd20;
  logic [ND-1:0] dac_set = 10'd300, dac_trk = 10'd300;
  logic [NT-1:0] trim_set;
  logic [GW-1:0] gain_acq = 12'(GA), gain_trk = 12'(GT);
  logic [9:0] bias_wait = 10'd4;
  logic [7:0] srch_win = 8'd8;
  logic [3:0] settle = 4'(SETTLE_V), fail_tol = 4'd3;
  logic [1:0] fine_bits = 2'd2;
  logic [14:0] cal_win;
  logic [CW-1:0] count;
  logic sat_lo = 1'b0, sat_hi = 1'b0;
  logic lk_done, lk_bal, lk_slew, bb_sync;
  logic en, den, inj_en, trk_en, lk_run, lock, lol, lol_seen, cal_fail, cal_done, load;
  logic [NB-1:0] band;
  logic [NT-1:0] trim;
  logic [ND-1:0] preset, cal_code, load_code;
  logic [GW-1:0] gain;
  logic [3:0] state_o, state;
  logic [2:0] cause;
  logic [DW-1:0] lock_time;
  assign state = state_o;

  ilcm_seq dut (.*);

  // ---- the count: 2 + 4 (null - trim) / CAL_WIN div8 edges a cycle, kept exact in units of
  // 1 / (4 CAL_WIN) edge (null4: the null in quarter codes); 2 a cycle exactly while the state is
  // FREQ (the ring at 16 x fref at the preset code: the frequency search keeps the preset)
  int null4 = 0;
  longint acc = 0;  // edges x 4 CAL_WIN
  always @(posedge clk_ref) begin
    #(TREF / 4);
    if (state == 4'd11) acc += 8 * longint'(cal_win);
    else acc += 8 * longint'(cal_win) + 4 * (longint'(null4) - 4 * longint'(trim));
    count = CW'(acc / (4 * longint'(cal_win)));
  end

  // ---- watch of the calibration, at each rising edge (the state before the edge)
  bit watching = 1'b0;
  int n_cal = 0;        // edges in CAL_SET, CAL_AVG or CAL_CNT
  int n_trials = 0;     // counts (CAL_CNT visits)
  int n_unlocked = 0;   // calibration edges with the lock flag low or lol high
  int n_inj_cnt = 0;    // CAL_CNT edges past the first with injection or tracking on
  int n_set = 0, n_set_acq = 0, n_set_trk = 0;  // CAL_SET edges; at GAIN_ACQ; at GAIN_TRK
  int n_set_last_trk = 0;  // CAL_SET visits whose last edge (tmr = CAL_SETTLE) ran at GAIN_TRK
  int codes[$];         // the trials' codes
  logic [3:0] st_prev = '0;
  always @(posedge clk_ref) begin
    if (watching) begin
      if (state == 4'(S_CAL_SET) || state == 4'(S_CAL_AVG) || state == 4'(S_CAL_CNT)) begin
        n_cal++;
        if (lock !== 1'b1 || lol !== 1'b0) n_unlocked++;
      end
      if (state == 4'(S_CAL_CNT) && st_prev != 4'(S_CAL_CNT)) begin
        n_trials++;
        codes.push_back(int'(trim));
      end
      if (state == 4'(S_CAL_CNT) && st_prev == 4'(S_CAL_CNT) && (inj_en !== 1'b0 || trk_en !== 1'b0))
        n_inj_cnt++;
      if (state == 4'(S_CAL_SET)) begin
        n_set++;
        if (gain == 12'(GA)) n_set_acq++;
        if (gain == 12'(GT)) n_set_trk++;
      end
      if (state == 4'(S_CAL_SET) && dut.tmr == 16'(CAL_SETTLE) && gain == 12'(GT)) n_set_last_trk++;
      st_prev = state;
    end
  end

  `include "tb_seq_steps.svh"

  function automatic string codes_str();
    string s;
    s = "";
    foreach (codes[i]) s = {s, $sformatf(" %0d", codes[i])};
    return s;
  endfunction

  // reset, then the lock flag from presets at trim t0: FREQ on target, ACQ, its hold of 12 and 6
  // one-sided decisions, the turn on the first early one, the fine stage (64 edges at GAIN_ACQ >> 3),
  // the hand-over (TRK), LK_GOOD = 3 balanced windows (LOCKED)
  task automatic lock_at(input string name, input int t0);
    bit ok;
    trim_set = NT'(t0);
    rst_n = 1'b0;
    edges(2);
    rst_n = 1'b1;
    wait_state(S_ACQ, 160, ok);
    check(ok, {name, ": ACQ from the presets"});
    feed("000000000000000000");
    feed("1");
    fine_to_trk(name, GA >> ACQ_FINE, GT);
    for (int w = 0; w < LK_GOOD; w++) begin
      edges(3);
      verdict(1'b1, 1'b0);
    end
    check(lock === 1'b1 && state == 4'(S_LOCKED) && trim == NT'(t0),
          $sformatf("%s: locked at the start trim %0d (trim %0d, state %0d)", name, t0, trim, state));
  endtask

  // one calibration: the lock flag at trim t0, the calibration to cal_done; checks the end trim,
  // the flags, the trials, their codes and the length against the known answers
  task automatic run_cal(input string name, input int n4, input int t0, input int win,
                         input int want_trim, input bit want_fail, input int want_trials,
                         input int want_cycles, input string want_codes);
    int t_trial, held;
    null4 = n4;
    cal_win = 15'(win);
    lock_at(name, t0);
    n_cal = 0;
    n_trials = 0;
    n_unlocked = 0;
    n_inj_cnt = 0;
    n_set = 0;
    n_set_acq = 0;
    n_set_trk = 0;
    n_set_last_trk = 0;
    codes.delete();
    st_prev = state;
    watching = 1'b1;
    cal_en = 1'b1;
    for (int i = 0; i < 60000 && cal_done !== 1'b1; i++) edges(1);
    watching = 1'b0;
    t_trial = (CAL_SETTLE + 1) + (1 << CAL_AVG_LOG2) + (SETTLE_V + win + 4);
    check(cal_done === 1'b1 && state == 4'(S_LOCKED),
          $sformatf("%s: cal_done, LOCKED (state %0d)", name, state));
    check(int'(trim) == want_trim, $sformatf("%s: trim %0d at the end (%0d)", name, trim, want_trim));
    check(cal_fail === want_fail && cause == (want_fail ? 3'd3 : 3'd0),
          $sformatf("%s: cal_fail %b cause %0d (%b, %0d)", name, cal_fail, cause, want_fail, want_fail ? 3 : 0));
    check(n_unlocked == 0 && lock === 1'b1 && lol === 1'b0,
          $sformatf("%s: lock flag high, lol low through the calibration (%0d edges not)", name, n_unlocked));
    check(n_trials == want_trials, $sformatf("%s: %0d trials (%0d)", name, n_trials, want_trials));
    check(codes_str() == want_codes, $sformatf("%s: trial codes%s (%s)", name, codes_str(), want_codes));
    check(n_cal == want_cycles && want_cycles == want_trials * t_trial + CAL_SETTLE + 1,
          $sformatf("%s: %0d cycles from CAL_SET to cal_done (%0d = %0d x %0d + %0d)", name, n_cal,
                    want_cycles, want_trials, t_trial, CAL_SETTLE + 1));
    check(n_inj_cnt == 0, $sformatf("%s: injection and tracking off through the counts (%0d edges on)", name, n_inj_cnt));
    check(n_set == (want_trials + 1) * (CAL_SETTLE + 1) && n_set_acq == (want_trials + 1) * CAL_FAST
          && n_set_last_trk == want_trials + 1
          && n_set_trk == (want_trials + 1) * (CAL_SETTLE + 1 - CAL_FAST - HALVINGS * CAL_GEAR_STEP),
          $sformatf("%s: each CAL_SET %0d edges, %0d at GAIN_ACQ, its last %0d at GAIN_TRK (%0d %0d %0d %0d)",
                    name, CAL_SETTLE + 1, CAL_FAST, CAL_SETTLE + 1 - CAL_FAST - HALVINGS * CAL_GEAR_STEP,
                    n_set, n_set_acq, n_set_trk, n_set_last_trk));
    // once since the start: cal_en still high, no second calibration, the trim held
    held = 0;
    for (int i = 0; i < 300; i++) begin
      edges(1);
      if (state == 4'(S_LOCKED) && int'(trim) == want_trim && cal_done === 1'b1) held++;
    end
    check(held == 300, $sformatf("%s: 300 edges after cal_done: LOCKED, trim held, no new calibration (%0d)", name, held));
    cal_en = 1'b0;
    $display("# %s: start %0d, null %0.2f: trim %0d, cal_fail %b, %0d trials (%s), %0d cycles", name, t0,
             real'(n4) / 4.0, trim, cal_fail, n_trials, codes_str(), n_cal);
  endtask

  // the known answers (parallel arrays: Icarus has no unpacked structs); nulls in quarter codes
  localparam int NC5 = 17;
  int c5_n4[NC5] = '{0, 1, 3, 4, 41, 42, 43, 60, 64, 68, 120, 123, 124, -1, -80, 125, 240};
  int c5_trim[NC5] = '{0, 0, 1, 1, 10, 10, 11, 15, 16, 17, 30, 31, 31, 0, 0, 31, 31};
  bit c5_fail[NC5] = '{0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 1, 1, 1, 1};
  int c5_trials[NC5] = '{6, 6, 6, 5, 5, 5, 5, 5, 1, 5, 4, 5, 5, 6, 6, 5, 5};
  int c5_cycles[NC5] = '{6443, 6443, 6443, 5412, 5412, 5412, 5412, 5412, 1288, 5412, 4381, 5412, 5412,
                         6443, 6443, 5412, 5412};
  string c5_codes[NC5] = '{" 16 8 4 2 1 0", " 16 8 4 2 1 0", " 16 8 4 2 1 0", " 16 8 4 2 1",
                           " 16 8 12 10 11", " 16 8 12 10 11", " 16 8 12 10 11", " 16 8 12 14 15", " 16",
                           " 16 24 20 18 17", " 16 24 28 30", " 16 24 28 30 31", " 16 24 28 30 31",
                           " 16 8 4 2 1 0", " 16 8 4 2 1 0", " 16 24 28 30 31", " 16 24 28 30 31"};
  string c5_name[NC5] = '{"null_0", "null_0.25", "null_0.75", "null_1", "null_10.25", "null_10.5",
                          "null_10.75", "null_15", "null_16", "null_17", "null_30", "null_30.75", "null_31",
                          "null_-0.25", "null_-20", "null_31.25", "null_60"};
  int starts5[3] = '{0, 16, 31};

  localparam int NC7 = 13;
  int c7_n4[NC7] = '{0, 4, 120, 256, 400, 504, 508, 121, 123, -1, -160, 509, 800};
  int c7_trim[NC7] = '{0, 1, 30, 64, 100, 126, 127, 30, 31, 0, 0, 127, 127};
  bit c7_fail[NC7] = '{0, 0, 0, 0, 0, 0, 0, 0, 0, 1, 1, 1, 1};
  int c7_trials[NC7] = '{8, 7, 6, 1, 5, 6, 7, 7, 7, 8, 8, 7, 7};
  int c7_cycles[NC7] = '{8505, 7474, 6443, 1288, 5412, 6443, 7474, 7474, 7474, 8505, 8505, 7474, 7474};
  string c7_codes[NC7] = '{" 64 32 16 8 4 2 1 0", " 64 32 16 8 4 2 1", " 64 32 16 24 28 30", " 64",
                           " 64 96 112 104 100", " 64 96 112 120 124 126", " 64 96 112 120 124 126 127",
                           " 64 32 16 24 28 30 31", " 64 32 16 24 28 30 31", " 64 32 16 8 4 2 1 0",
                           " 64 32 16 8 4 2 1 0", " 64 96 112 120 124 126 127", " 64 96 112 120 124 126 127"};
  string c7_name[NC7] = '{"null_0", "null_1", "null_30", "null_64", "null_100", "null_126", "null_127",
                          "null_30.25", "null_30.75", "null_-0.25", "null_-40", "null_127.25", "null_200"};
  int starts7[3] = '{0, 64, 127};

  bit ok;
  initial begin
    check(CAL_SETTLE == 256 && CAL_AVG_LOG2 == 8 && CAL_FAST == 128 && CAL_GEAR_STEP == 4
          && (GA >> HALVINGS) > GT && (GA >> (HALVINGS + 1)) < GT && (NT == 5 || NT == 7),
          "bench written for NT 5 or 7, CAL_SETTLE 256, CAL_FAST 128, 2^8 averaged, CAL_GEAR_STEP 4, 5 halvings");
    rst_n = 1'b0;
    start = 1'b1;
    restart = 1'b0;
    cal_en = 1'b0;
    lk_done = 1'b0;
    lk_bal = 1'b0;
    lk_slew = 1'b0;
    bb_sync = 1'b0;
    cal_win = 15'd512;
    trim_set = NT'(1 << (NT - 1));
    count = '0;
    clk_run = 1'b1;
    if (NT == 5) begin
      for (int k = 0; k < NC5; k++)
        for (int j = 0; j < 3; j++)
          run_cal($sformatf("%s_from_%0d", c5_name[k], starts5[j]), c5_n4[k], starts5[j], 512,
                  c5_trim[k], c5_fail[k], c5_trials[k], c5_cycles[k], c5_codes[k]);
      // the worst case with the reset value of CAL_WIN: 6 x 4615 + 257 = 27947 cycles
      run_cal("worst_win4096", 0, 31, 4096, 0, 1'b0, 6, 27947, " 16 8 4 2 1 0");
    end else if (NT == 7) begin
      for (int k = 0; k < NC7; k++)
        for (int j = 0; j < 3; j++)
          run_cal($sformatf("nt7_%s_from_%0d", c7_name[k], starts7[j]), c7_n4[k], starts7[j], 512,
                  c7_trim[k], c7_fail[k], c7_trials[k], c7_cycles[k], c7_codes[k]);
      // the worst case with the reset value of CAL_WIN: 8 x 4615 + 257 = 37177 cycles
      run_cal("nt7_worst_win4096", 0, 127, 4096, 0, 1'b0, 8, 37177, " 64 32 16 8 4 2 1 0");
    end

    // the first trial's settle (from LOCKED, the trim moved to the mid code) judges no window: three
    // slewing windows in it keep the lock flag; a slewing window in CAL_AVG is a loss of lock
    null4 = 0;
    cal_win = 15'd512;
    lock_at("first settle", 0);
    cal_en = 1'b1;
    edges(1);
    check(state == 4'(S_CAL_SET) && int'(trim) == (1 << (NT - 1)) && dut.skip_win,
          $sformatf("first settle: CAL_SET at the mid code, windows not judged (state %0d trim %0d)", state, trim));
    for (int k = 0; k < 3; k++) begin
      edges(30);
      verdict(1'b0, 1'b1);
    end
    check(state == 4'(S_CAL_SET) && lock === 1'b1 && lol === 1'b0,
          "first settle: 3 slewing windows in CAL_SET are not a loss of lock");
    wait_state(S_CAL_AVG, 300, ok);
    check(ok && !dut.skip_win, "first settle: CAL_AVG after it, its windows judged");
    edges(3);
    verdict(1'b0, 1'b1);
    check(state == 4'(S_ACQ) && lol === 1'b1 && lock === 1'b0,
          $sformatf("CAL_AVG: a slewing window is a loss of lock (relock: ACQ; state %0d)", state));
    cal_en = 1'b0;
    finish_checks("tb_ilcm_seq_cal");
  end

  initial begin
    #6000000;
    time_out("tb_ilcm_seq_cal");
  end
endmodule
