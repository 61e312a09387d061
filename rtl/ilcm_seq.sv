// ilcm_seq: the start-up sequencer of the ILCM, with the band search, the fine search of the DAC by
// counting, the frequency search by counting (FREQ), acquisition and tracking, the lock flag, relock
// after a loss of lock and the calibration of the detector's timing offset (the clk_bb trim). All in the clk_ref domain: the div8 count comes
// through ilcm_edge_count's Gray crossing, the detector's decisions through ilcm_track's two-flop
// synchroniser (bb_sync: the lock detector's verdicts, and the end of acquisition here).
//
// States (STATUS.state):
//   OFF     0  ring off (en low), injection off. Leaves for BIAS while CTRL.start is high.
//   BIAS    1  en high; waits BIAS_WAIT reference cycles for the bias and the ring to settle. den
//              (divider enable: low holds the macro's three transistor div2 in reset) rises on the
//              reference edge where the BIAS timer reaches BIAS_WAIT / 2 (rounded down), i.e.
//              floor(BIAS_WAIT / 2) + 1 edges after the edge where en rose (21 with the reset
//              value 40), and stays high while en is high. The first search window takes its first
//              sample 4 edges after BIAS ends with SETTLE = 2 (edge 45 after en with the reset values),
//              so the dividers are out of reset 24 reference cycles before it: room for the two div8
//              edges that ilcm_edge_count's reset synchroniser takes and the two-flop Gray crossing
//              (the logic bench's cold_start case checks the 21 edges).
//   BAND    2  successive approximation of the band code, MSB first, DAC at mid code, injection off:
//              each trial sets the band, waits SETTLE cycles, counts div8 over SRCH_WIN cycles and
//              keeps the bit when the count is at least 2 x SRCH_WIN (div8 runs at 2 x fref on
//              target, and band code up = frequency down): the result is the slowest band that still
//              reaches 16 x fref at mid code.
//   FINE    3  the same search on the top FINE_BITS bits of the DAC (code up = frequency up: a bit is
//              kept when the count is at most the target); the code is then set to the middle of
//              the interval that is left. When every trial went one way and the last count is more
//              than FAIL_TOL off the target, the target is out of reach: FAIL (cause 1). Off with
//              the reset value FINE_BITS = 0 (FREQ finds the code); the self-test sets 1.
//   FREQ   11  injection off: the DAC code that puts the free ring within 1/256 of 16 x fref, by
//              counting div8 at trial codes (docs/notes/loop-acquisition-range.md). A trial counts
//              over W = SRCH_WIN << f_sh cycles, SETTLE cycles after its code is set; the count is
//              within +/-1 edge of the true number, so a count above 2 W means the ring is surely
//              fast at that code, below it surely slow, and equal to it within 1/(2 W) of 16 x fref.
//              A sure count closes the bracket on its side (codes below f_lo read slow, codes from
//              f_hi on fast) and the next trial is the bracket's middle (from presets, while the
//              bracket is still open on that side, FREQ_GALLOP = 8 codes away, the step doubling:
//              a preset near the target stays near it), one window shorter; an equal count goes on
//              counting at the same code to twice the window, up to SRCH_WIN << FREQ_SH_MAX = 128
//              cycles, where an equal count (the free ring within 1/256 of f, 0.39 %) ends the
//              search: ACQ from that code. A bracket closed on both sides by sure readings and at
//              most FREQ_END = 32 codes wide ends it at its middle (within 16 codes: 0.15 % at 0.0096
//              % of f a code, tt); one that closes to a code ends it there, or, at an end of the DAC
//              with the target beyond it, in FAIL (cause 1). Acquisition starts FREQ_SHIFT = 12
//              codes below the code found (0.12 % of f at about 0.01 % a code): the injection's hold
//              range lies below 16 x fref, from -0.47 to +0.14 % at tt and -0.29 to +0.08 % at ff
//              (the model bench's hold runs), the early side pulling less. Why: acquisition by the detector's decisions starts from a code inside the
//              injection's hold range, where the decisions carry the sign of the frequency error;
//              from outside it the ring slips and they do not. Bounded by its trials: at most 11
//              closings and FREQ_SH_MAX lengthenings.
//   ACQ     4  injection on, the integrator tracking from that code; the lock detector idle (lk_run
//              low). Acquisition and its hand-over are ilcm_handover's, the rule that the transistor
//              loop bench's logic (ilcm_loop_core) uses: the code held ACQ_HOLD = 12 cycles, or
//              fewer when bb_sync changes sign from the hold's ACQ_HOLD_MIN-th cycle on (the start's
//              pull-in ending, which can take 10 cycles on transistors: the decisions then read
//              the start's phase, not the frequency error; docs/notes/loop-start-phase.md), then
//              GAIN_ACQ; a sign change of
//              bb_sync after fewer than ACQ_BLIND one-sided decisions (the pull-in ending) reloads
//              the start's code once; the first one after at least ACQ_BLIND is the turn: the
//              integrator takes the code of ACQ_BACK = 4 cycles before (load); then the fine stage,
//              ACQ_FINE_SETTLE = 32 cycles (the first ACQ_FINE_GEAR = 16 at GAIN_ACQ >> 2, the rest
//              at GAIN_ACQ >> ACQ_FINE = 3) and 2^ACQ_FINE_AVG = 32 more at GAIN_ACQ >> 3, whose
//              codes' mean the integrator takes (the hand-over), and the state goes to TRK on
//              that edge (the turn's code lies off the balance by the slew rate times the loop's
//              lag, which depends on the slew's direction: docs/notes/loop-handover-lag.md). Bound by count: ACQ_MAX x LK_WIN = 512
//              reference cycles in ACQ since the acquisition began (a return from TRK goes on
//              counting; a start from a search, the presets or a relock counts from 0), or the
//              integrator clamped at an end of the DAC (sat_lo / sat_hi, any cycle): after a search
//              or from presets, FAIL (cause 2); after a relock, the band search is redone.
//   TRK     5  GAIN_TRK; LK_GOOD = 3 balanced windows in a row set the lock flag (LOCKED); a slewing
//              window goes back to ACQ (a hand-over that loaded a code far from the balance walks
//              one-sided at the tracking gain: acquisition again), except the first window after
//              the hand-over, which only clears the count: the fine stage's mean lies off tracking's
//              balance by about 1.75 LSB on transistors at tt (its limit cycle spends longer on the
//              side where the injection pulls harder), which tracking walks in about that window
//              (docs/notes/loop-handover-lag.md). The lock detector's windows start with TRK (lk_run
//              rises at the hand-over).
//   LOCKED  6  lock high. A slewing window is a loss of lock: lock low, lol high (until the next
//              lock flag; STATUS.lol_seen holds it), then, with CTRL.relock, ACQ from the present
//              code (and the search if that fails); without it, TRK. With CTRL.cal_en and no
//              calibration done since the start: CAL_SET, the trim at the first trial code (the mid
//              code, 16 with NT = 5).
// The calibration of the detector offset is a successive approximation of the trim, MSB first, over
// its whole range 0 .. 2^NT - 1, whatever the trim was (TRIM_SET sets the trim of the lock that
// precedes it, not its trials), the lock flag held (a slewing window in CAL_AVG is still a loss of
// lock). A trial is CAL_SET, CAL_AVG and CAL_CNT at a trial code:
//   CAL_SET 7  the loop settles for CAL_SETTLE cycles at the trial's trim: the first CAL_FAST of them
//              at GAIN_ACQ (the code slews to the new trim's null: a trial may move the trim by half
//              its range), then the gain halves every CAL_GEAR_STEP cycles down to GAIN_TRK. None of
//              these cycles' lock-detector windows is judged: the injection pulls the ring back into
//              phase after a count and the code slews, which gives windows of one-sided decisions
//              (docs/notes/logic-sequencer.md); CAL_AVG judges its windows again;
//   CAL_AVG 8  the tracked code is averaged over 2^CAL_AVG_LOG2 cycles (d_trk);
//   CAL_CNT 9  the code is held at d_trk with injection off, and div8 is counted over CAL_WIN
//              cycles. A count above 2 x CAL_WIN means the ring at the tracked code is faster than
//              16 x fref (the loop settled with the ring early: the detector's null is at a later
//              trim), so the trial's bit is kept (the null is above the trial code); below, it is
//              cleared; a count of exactly 2 x CAL_WIN ends the calibration at the trial code.
//              Trial codes (NT = 5): 16, then res | 8, res | 4, res | 2, res | 1 (res: the bits kept).
//              After the NT-th trial the null lies between res (its last trial read fast) and res + 1
//              (read slow): the one of the two with the smaller count error is kept (res on a tie).
//              Ends: every trial fast (the null above 31): cal_fail (cause 3) at 31; every trial
//              slow: one more trial at code 0, fast: the better of 0 and 1, slow (the null below 0):
//              cal_fail (cause 3) at 0; the lock kept either way.
//              Then CAL_SET once more at the chosen trim, and LOCKED with STATUS.cal_done.
// Calibration time, from the edge that enters CAL_SET to cal_done: n trials x T_TRIAL + CAL_SETTLE
//   + 1 reference cycles, T_TRIAL = (CAL_SETTLE + 1) + 2^CAL_AVG_LOG2 + (SETTLE + CAL_WIN + 4)
//   = 257 + 256 + 4102 = 4615 with the reset values; n = NT + 1 = 6 when every trial reads slow (a
//   null below code 1), NT = 5 for any other null, fewer when a count reads exactly on target: at
//   most 6 x 4615 + 257 = 27947 cycles, 111.8 us at 250 MHz (139.7 at 200, 93.2 at 300), whatever
//   the start code (tests/rtl/tb_ilcm_seq_cal.sv). The walk by one code from the start trim that
//   it replaced took up to 17 trials from the mid code (17 x 4615 + 257 = 78712 cycles, 314.8 us
//   at 250 MHz) and 32 from an end.
//   FAIL   10  the defined end state of a calibration that cannot succeed: cal_fail high, ring and
//              injection off, codes held where the search ended; it stays until CTRL.restart (or
//              CTRL.start low, or reset).
// CTRL.preset skips BAND and FINE: FREQ starts from BAND_SET and DAC_SET.
//
// Cold-start budget, in reference cycles, with the reset values (fref 200 MHz at the fast corner
// allows 1000 cycles for the specification's 5 us; 300 MHz at the slow corner, 1500):
//   reset release (two-flop synchroniser)                          2
//   BIAS: BIAS_WAIT                                               40  (200 ns at 200 MHz, 133 at 300)
//   BAND: 6 trials x (SETTLE 2 + SRCH_WIN 32 + 3 of handshake)   222
//   FREQ: from the mid code, trials of 32 to 128 cycles: 310 on average, 510 at the 99th
//        percentile and 607 at most over 20000 targets across the DAC and DAC gains of 0.009 to
//        0.012 % of f a code (the sizing script of docs/notes/loop-acquisition-range.md)
//   ACQ: the hold (12 at most), the slew at GAIN_ACQ = 3 LSB a cycle from within 1/256 of f
//        (at most about 40 LSB at 0.01 % a code), the turn 5 to 8 cycles after the code
//        passes the balance, the fine stage's 64                                     84 .. 99
//        (bound: 512)
//   TRK: LK_GOOD = 3 balanced windows from the hand-over (3 x 32 + 2)                 98 .. 162
//   total                                          about 775 on average, 1135 at most:
//   3.9 us on average at 200 MHz (5.7 us at most: over the specification's 5 us), 2.6 us at 300 MHz.
// The model with the test parameters (tests/cases/model_params_*.txt, model/run_cold_start.sh)
// locked in 614 cycles at 250 MHz (2.47 us), 745 at 200 MHz (3.74 us), 686 at 300 MHz (2.30 us),
// 613 with the detector's offset negative (2.46 us) and 612 with the phase lagging the code (2.46 us).
`timescale 1ns / 1ps

module ilcm_seq
  import ilcm_pkg::*;
(
    input  logic          clk_ref,
    input  logic          rst_n,       // reset of the clk_ref domain (released synchronously)
    // configuration (registers)
    input  logic          start,
    input  logic          cal_en,
    input  logic          relock_en,
    input  logic          preset_mode,
    input  logic          restart,     // one cycle
    input  logic [NB-1:0] band_set,
    input  logic [ND-1:0] dac_set,
    input  logic [NT-1:0] trim_set,
    input  logic [GW-1:0] gain_acq,
    input  logic [GW-1:0] gain_trk,
    input  logic [9:0]    bias_wait,
    input  logic [7:0]    srch_win,
    input  logic [3:0]    settle,
    input  logic [1:0]    fine_bits,
    input  logic [3:0]    fail_tol,
    input  logic [14:0]   cal_win,
    input  logic          clr_lol,
    // from the datapath
    input  logic [CW-1:0] count,       // div8 edges, clk_ref domain
    input  logic [ND-1:0] dac_trk,     // the integrator's code
    input  logic          sat_lo,
    input  logic          sat_hi,
    input  logic          lk_done,     // lock detector: a window ended
    input  logic          lk_bal,      //   it was balanced
    input  logic          lk_slew,     //   it was slewing
    input  logic          bb_sync,     // the detector's decision after ilcm_track's synchroniser
    // to the datapath and the macro
    output logic          en,
    output logic          den,         // divider enable: rises in BIAS after en; low while en is low
    output logic          inj_en,
    output logic [NB-1:0] band,
    output logic [NT-1:0] trim,
    output logic [ND-1:0] preset,      // the integrator's code while trk_en is low
    output logic          trk_en,
    output logic [GW-1:0] gain,        // ACQ: ilcm_handover's (0 in its hold, then GAIN_ACQ); else GAIN_TRK
    output logic          load,        // the hand-over: the integrator takes load_code this edge
    output logic [ND-1:0] load_code,
    output logic          lk_run,
    // flags and status
    output logic          lock,
    output logic          lol,
    output logic          lol_seen,
    output logic          cal_fail,
    output logic          cal_done,
    output logic [3:0]    state_o,
    output logic [2:0]    cause,
    output logic [ND-1:0] cal_code,
    output logic [DW-1:0] lock_time
);
  typedef enum logic [3:0] {
    S_OFF     = 4'd0,
    S_BIAS    = 4'd1,
    S_BAND    = 4'd2,
    S_FINE    = 4'd3,
    S_ACQ     = 4'd4,
    S_TRK     = 4'd5,
    S_LOCKED  = 4'd6,
    S_CAL_SET = 4'd7,
    S_CAL_AVG = 4'd8,
    S_CAL_CNT = 4'd9,
    S_FAIL    = 4'd10,
    S_FREQ    = 4'd11
  } state_t;

  state_t st;
  assign state_o = st;
  logic [GW-1:0] gain_hv;
  // CAL_SET's gear: GAIN_ACQ for its first CAL_FAST cycles, then halved every CAL_GEAR_STEP cycles
  // down to GAIN_TRK (never below it)
  localparam int GCW = $clog2(CAL_GEAR_STEP + 1);
  logic [3:0] gear_sh;
  logic [GCW-1:0] gear_cnt;
  logic [GW-1:0] gain_gear;
  assign gain_gear = ((gain_acq >> gear_sh) > gain_trk) ? (gain_acq >> gear_sh) : gain_trk;
  assign gain = (st == S_ACQ) ? gain_hv : (st == S_CAL_SET) ? gain_gear : gain_trk;

  // ---- the window counter shared by the searches and the calibration
  logic w_start, w_busy, w_done;
  logic [14:0] w_len;
  logic [CW-1:0] w_res;
  ilcm_win_count #(.CW(CW), .LW(15)) u_win (
      .clk_ref(clk_ref),
      .rst_n  (rst_n),
      .count  (count),
      .start  (w_start),
      .len    (w_len),
      .busy   (w_busy),
      .done   (w_done),
      .result (w_res)
  );

  logic [CW-1:0] srch_target, cal_target;
  assign srch_target = {{(CW - 9) {1'b0}}, srch_win, 1'b0};
  assign cal_target = {cal_win, 1'b0};
  assign w_len = (st == S_CAL_CNT) ? cal_win : {7'd0, srch_win};

  // ---- acquisition and its hand-over (ilcm_handover, the rule of the transistor loop bench's logic
  // too): the code held for the pull-in, GAIN_ACQ to the turn, the code of ACQ_BACK edges before the
  // turn loaded, the fine stage, its mean loaded (the hand-over, hv_turn) and TRK; it clears whenever
  // the sequencer is outside ACQ
  logic hv_load, hv_turn, hv_trk_unused;
  ilcm_handover u_handover (
      .clk_ref  (clk_ref),
      .rst_n    (rst_n),
      .run      (st == S_ACQ),
      .bb_sync  (bb_sync),
      .dac      (dac_trk),
      .gain_acq (gain_acq),
      .gain_trk (gain_trk),
      .gain     (gain_hv),
      .load     (hv_load),
      .turn     (hv_turn),
      .load_code(load_code),
      .trk      (hv_trk_unused)
  );
  assign load = hv_load && (st == S_ACQ) && trk_en;
  logic turn;
  assign turn = hv_turn && (st == S_ACQ) && trk_en;
  // acquisition's bound: ACQ_MAX lock-detector windows' worth of reference cycles
  localparam int ACQ_CYCLES = ACQ_MAX * LK_WIN;
  localparam int AQW = $clog2(ACQ_CYCLES);

  // ---- state registers
  logic [15:0] tmr;          // cycles in the present step
  logic        measuring;    // a window is running for the present trial
  logic [3:0]  idx;          // bit under trial
  logic [NB-1:0] band_res;
  logic [ND-1:0] dac_res;
  logic        searched;     // the present acquisition follows a search
  logic        from_preset;
  logic [AQW-1:0] acq_cyc;   // reference cycles spent in ACQ since the acquisition began
  logic [1:0]  n_good;
  logic        trk_first;  // TRK's first window after a hand-over: a slewing verdict does not end TRK
  logic        skip_win;     // CAL_SET: its lock-detector windows are not judged
  logic        cal_fin;      // the calibration has decided; one more CAL_SET then LOCKED
  logic [ND+CAL_AVG_LOG2-1:0] avg_sum;
  logic [NT-1:0] cal_res;    // the trim bits kept by the calibration's trials
  logic        cal_have_lo;  // a trial read fast (the last such one was at cal_res)
  logic        cal_have_hi;  // a trial read slow (the last such one was at cal_res + 1)
  logic [CW:0] cal_lo_abs;   // |count error| of those two trials
  logic [CW:0] cal_hi_abs;
  logic        cal_z0;       // the present trial is the extra one at code 0
  logic        counting_time;
  // FREQ: the bisection's bracket, codes below f_lo read slow and codes from f_hi on read fast
  // (0 and 2^ND: nothing known yet), and the window's length as a shift of SRCH_WIN
  logic [ND:0] f_lo, f_hi;
  localparam int FSW = $clog2(FREQ_SH_MAX + 1);
  localparam logic [FSW-1:0] F_SH_MAX = FSW'(FREQ_SH_MAX);
  logic [FSW-1:0] f_sh;
  logic          f_gal;      // galloping: the next trial steps f_g from the present one (presets)
  logic [ND:0]   f_g;
  logic [CW-1:0] f_c0;       // the count when the present trial's window began
  logic [14:0]   f_n;        // reference cycles since then

  // trial codes
  logic [NB-1:0] band_bit;
  logic [ND-1:0] dac_bit;
  assign band_bit = NB'(1) << idx;
  assign dac_bit = ND'(1) << idx;

  // search decisions on the finished window
  logic cnt_ge, cnt_le, off_far;
  logic [CW-1:0] d_abs;
  assign cnt_ge = w_res >= srch_target;
  assign cnt_le = w_res <= srch_target;
  assign d_abs = cnt_ge ? (w_res - srch_target) : (srch_target - w_res);
  assign off_far = d_abs > {{(CW - 4) {1'b0}}, fail_tol};

  // FREQ's decision when its window reaches W = SRCH_WIN << f_sh cycles (count against 2 x W): a
  // count is within +/-1 edge of the true number, so a count above the target means the ring is
  // surely fast, below it surely slow, and equal to it within 1/(2W) of 16 x fref either way
  logic [CW-1:0] freq_target, f_res;
  logic f_fast, f_slow, f_at_w;
  assign f_res = count - f_c0;
  assign f_at_w = (f_n + 1'b1) == (15'(srch_win) << f_sh);
  logic [ND:0] f_sum_lo, f_sum_hi;
  logic [ND-1:0] f_mid_lo, f_mid_hi;  // the next trial code after a slow or a fast reading
  assign freq_target = (CW'(srch_win) << f_sh) << 1;
  assign f_fast = f_res > freq_target;
  assign f_slow = f_res < freq_target;
  // the middle of the bracket [preset + 1, f_hi) or [f_lo, preset): below 2^ND, as f_hi <= 2^ND
  assign f_sum_lo = {1'b0, preset} + f_hi;
  assign f_sum_hi = f_lo + {1'b0, preset} - 1'b1;
  logic f_lo_half_unused, f_hi_half_unused;  // the halves dropped (the bracket's middle rounds down)
  assign {f_mid_lo, f_lo_half_unused} = f_sum_lo;
  assign {f_mid_hi, f_hi_half_unused} = f_sum_hi;

  // calibration decision
  logic [CW:0] cal_diff, cal_abs;
  logic cal_fast, cal_zero;
  assign cal_diff = {1'b0, w_res} - {1'b0, cal_target};
  assign cal_fast = !cal_diff[CW] && cal_diff != '0;
  assign cal_zero = cal_diff == '0;
  assign cal_abs = cal_diff[CW] ? ({1'b0, cal_target} - {1'b0, w_res}) : cal_diff;

  // the trial's outcome folded into the successive approximation's state (the trial's code is
  // trim = cal_res | its bit: a fast count keeps the bit)
  logic [NT-1:0] cal_res_n;
  logic cal_have_lo_n, cal_have_hi_n, cal_pick_lo;
  logic [CW:0] cal_lo_abs_n, cal_hi_abs_n;
  assign cal_res_n = cal_fast ? trim : cal_res;
  assign cal_have_lo_n = cal_have_lo || cal_fast;
  assign cal_have_hi_n = cal_have_hi || !cal_fast;
  assign cal_lo_abs_n = cal_fast ? cal_abs : cal_lo_abs;
  assign cal_hi_abs_n = cal_fast ? cal_hi_abs : cal_abs;
  assign cal_pick_lo = cal_lo_abs_n <= cal_hi_abs_n;

  logic [ND-1:0] avg_code;  // the averaged code, rounded
  logic [CAL_AVG_LOG2-1:0] avg_frac_unused;
  assign {avg_code, avg_frac_unused} = avg_sum + (ND + CAL_AVG_LOG2)'(1 << (CAL_AVG_LOG2 - 1));

  logic [ND-1:0] fine_lsb;  // the middle of the interval left by the fine search
  assign fine_lsb = ND'(1) << (4'(ND - 1) - {2'b00, fine_bits});

  logic [3:0] fine_last;  // index of the last fine bit
  assign fine_last = 4'(ND - fine_bits);

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      st            <= S_OFF;
      en            <= 1'b0;
      den           <= 1'b0;
      inj_en        <= 1'b0;
      band          <= R_BAND;
      trim          <= R_TRIM;
      preset        <= R_DAC;
      trk_en        <= 1'b0;
      lk_run        <= 1'b0;
      lock          <= 1'b0;
      lol           <= 1'b0;
      lol_seen      <= 1'b0;
      cal_fail      <= 1'b0;
      cal_done      <= 1'b0;
      cause         <= 3'd0;
      cal_code      <= R_DAC;
      lock_time     <= '0;
      tmr           <= '0;
      measuring     <= 1'b0;
      w_start       <= 1'b0;
      idx           <= '0;
      band_res      <= '0;
      dac_res       <= '0;
      searched      <= 1'b0;
      from_preset   <= 1'b0;
      acq_cyc       <= '0;
      n_good        <= '0;
      trk_first     <= 1'b0;
      skip_win      <= 1'b0;
      cal_fin       <= 1'b0;
      avg_sum       <= '0;
      cal_res       <= '0;
      cal_have_lo   <= 1'b0;
      cal_have_hi   <= 1'b0;
      cal_lo_abs    <= '0;
      cal_hi_abs    <= '0;
      cal_z0        <= 1'b0;
      gear_sh       <= '0;
      gear_cnt      <= '0;
      counting_time <= 1'b0;
      f_lo          <= '0;
      f_hi          <= '0;
      f_sh          <= '0;
      f_c0          <= '0;
      f_n           <= '0;
      f_gal         <= 1'b0;
      f_g           <= '0;
    end else begin
      w_start <= 1'b0;
      tmr <= tmr + 1'b1;
      if (clr_lol) lol_seen <= 1'b0;
      if (counting_time && !lock && lock_time != 16'hFFFF) lock_time <= lock_time + 1'b1;

      if (restart || !start) begin
        st            <= S_OFF;
        en            <= 1'b0;
        den           <= 1'b0;
        inj_en        <= 1'b0;
        trk_en        <= 1'b0;
        lk_run        <= 1'b0;
        lock          <= 1'b0;
        lol           <= 1'b0;
        cal_fail      <= 1'b0;
        cal_done      <= 1'b0;
        cause         <= 3'd0;
        measuring     <= 1'b0;
        counting_time <= 1'b0;
      end else begin
        case (st)
          S_OFF: begin
            en <= 1'b1;
            den <= 1'b0;
            tmr <= '0;
            lock_time <= '0;
            counting_time <= 1'b1;
            trim <= trim_set;
            st <= S_BIAS;
          end

          S_BIAS: begin
            // dividers released half way through the bias wait (at the latest with its end)
            if (tmr >= {7'd0, bias_wait[9:1]}) den <= 1'b1;
            if (tmr >= {6'd0, bias_wait}) begin
              tmr <= '0;
              measuring <= 1'b0;
              if (preset_mode) begin
                band <= band_set;
                preset <= dac_set;
                from_preset <= 1'b1;
                searched <= 1'b0;
                goto_freq(1'b1);
              end else begin
                begin_band();
              end
            end
          end

          S_BAND: begin
            if (!measuring) begin
              if (tmr >= {12'd0, settle} && !w_busy) begin
                w_start <= 1'b1;
                measuring <= 1'b1;
              end
            end else if (w_done) begin
              measuring <= 1'b0;
              tmr <= '0;
              if (cnt_ge) band_res <= band_res | band_bit;
              if (idx == 0) begin
                band <= cnt_ge ? (band_res | band_bit) : band_res;
                idx <= 4'(ND - 1);
                dac_res <= '0;
                if (fine_bits == 0) begin
                  preset <= R_DAC;
                  searched <= 1'b1;
                  from_preset <= 1'b0;
                  goto_freq(1'b0);
                end else begin
                  st <= S_FINE;
                  preset <= ND'(1) << (ND - 1);
                end
              end else begin
                idx <= idx - 1'b1;
                band <= (cnt_ge ? (band_res | band_bit) : band_res) | (NB'(1) << (idx - 1'b1));
              end
            end
          end

          S_FINE: begin
            if (!measuring) begin
              if (tmr >= {12'd0, settle} && !w_busy) begin
                w_start <= 1'b1;
                measuring <= 1'b1;
              end
            end else if (w_done) begin
              measuring <= 1'b0;
              tmr <= '0;
              if (cnt_le) dac_res <= dac_res | dac_bit;
              if (idx == fine_last) begin
                // every trial one way, and still far off the target: out of reach
                if (off_far && ((cnt_le && ((dac_res | dac_bit) == ~(fine_lsb + fine_lsb - 1'b1)))
                                || (!cnt_le && dac_res == '0))) begin
                  preset <= (cnt_le ? (dac_res | dac_bit) : dac_res) | fine_lsb;
                  goto_fail(3'd1);
                end else begin
                  preset <= (cnt_le ? (dac_res | dac_bit) : dac_res) | fine_lsb;
                  searched <= 1'b1;
                  from_preset <= 1'b0;
                  goto_freq(1'b0);
                end
              end else begin
                idx <= idx - 1'b1;
                preset <= (cnt_le ? (dac_res | dac_bit) : dac_res) | (ND'(1) << (idx - 1'b1));
              end
            end
          end

          S_FREQ: begin
            // injection off, the code held at the trial (preset); the window starts SETTLE cycles
            // after the code changed and runs on at the same code when it is lengthened
            if (!measuring) begin
              if (tmr >= {12'd0, settle}) begin
                f_c0 <= count;
                f_n <= '0;
                measuring <= 1'b1;
              end
            end else if (!f_at_w) begin
              f_n <= f_n + 1'b1;
            end else if (!f_fast && !f_slow) begin
              // within 1/(2W) of 16 x fref: the window goes on to twice its length at the same
              // code (its count telescopes: still within +/-1 edge), or done at the longest
              f_n <= f_n + 1'b1;
              if (f_sh == F_SH_MAX) freq_done(preset);
              else f_sh <= f_sh + 1'b1;
            end else begin
              // a sure reading: the bracket closes on that side; the next trial starts one window
              // shorter (it lies nearer the target than the bracket's width, not always nearer
              // than this code)
              measuring <= 1'b0;
              tmr <= '0;
              if (f_sh != '0) f_sh <= f_sh - 1'b1;
              // a bracket closed on both sides by sure readings and at most FREQ_END codes wide ends
              // the search at its middle (the target within FREQ_END / 2 codes); else, from presets
              // while the bracket is still open on the side the code moves to, the next trial is f_g
              // away (f_g doubling: a preset near the target stays near it); else the bracket's middle
              f_g <= f_g << 1;
              if (f_slow) begin
                f_lo <= {1'b0, preset} + 1'b1;
                if ({1'b0, preset} + 1'b1 >= f_hi) freq_end(f_hi == (ND + 1)'(1 << ND), 1'b0);
                else if (f_hi != (ND + 1)'(1 << ND) && f_hi - {1'b0, preset} - 1'b1 <= (ND + 1)'(FREQ_END))
                  freq_done(f_mid_lo);
                else if (f_gal && f_hi == (ND + 1)'(1 << ND) && {1'b0, preset} + f_g < f_hi)
                  preset <= preset + f_g[ND-1:0];
                else begin
                  f_gal <= 1'b0;
                  preset <= f_mid_lo;
                end
              end else begin
                f_hi <= {1'b0, preset};
                if (f_lo >= {1'b0, preset}) freq_end(preset == '0, 1'b1);
                else if (f_lo != '0 && {1'b0, preset} - f_lo <= (ND + 1)'(FREQ_END))
                  freq_done(f_mid_hi);
                else if (f_gal && f_lo == '0 && {1'b0, preset} >= f_g)
                  preset <= preset - f_g[ND-1:0];
                else begin
                  f_gal <= 1'b0;
                  preset <= f_mid_hi;
                end
              end
            end
          end

          S_ACQ: begin
            // the lock detector is idle here (lk_run low); its windows start with TRK
            trk_en <= 1'b1;
            acq_cyc <= acq_cyc + 1'b1;
            if (sat_lo || sat_hi || acq_cyc == AQW'(ACQ_CYCLES - 1)) begin
              if (searched || from_preset) goto_fail(3'd2);
              else begin_band();
            end else if (turn) begin
              st <= S_TRK;
              n_good <= '0;
              trk_first <= 1'b1;
              lk_run <= 1'b1;
            end
          end

          S_TRK: begin
            if (lk_done) begin
              trk_first <= 1'b0;
              if (lk_bal) begin
                if (n_good == 2'(LK_GOOD - 1)) begin
                  st <= S_LOCKED;
                  lock <= 1'b1;
                  lol <= 1'b0;
                  counting_time <= 1'b0;
                end else n_good <= n_good + 1'b1;
              end else if (lk_slew && !trk_first) begin
                st <= S_ACQ;  // acq_cyc goes on from where this acquisition left it
                lk_run <= 1'b0;
              end else n_good <= '0;  // the hand-over's first window may slew: tracking's settle
            end
          end

          S_LOCKED: begin
            if (lk_done && lk_slew) lose_lock();
            else if (cal_en && !cal_done) begin
              // the first trial: the trim's MSB alone (the mid code), whatever the trim was
              st <= S_CAL_SET;
              tmr <= '0;
              gear_sh <= '0;
              gear_cnt <= '0;
              skip_win <= 1'b1;
              cal_fin <= 1'b0;
              idx <= 4'(NT - 1);
              trim <= NT'(1) << (NT - 1);
              cal_res <= '0;
              cal_have_lo <= 1'b0;
              cal_have_hi <= 1'b0;
              cal_z0 <= 1'b0;
            end
          end

          S_CAL_SET: begin
            // after a trim change or a count (skip_win), no window of the CAL_SETTLE cycles is
            // judged: the injection pulls the ring back into phase and the code slews to the new
            // trim's null, at GAIN_ACQ for CAL_FAST cycles, then the gain halves every CAL_GEAR_STEP
            if (tmr >= 16'(CAL_FAST - 1)) begin
              if (gear_cnt == '0) begin
                if (gear_sh != 4'hF) gear_sh <= gear_sh + 1'b1;
                gear_cnt <= GCW'(CAL_GEAR_STEP - 1);
              end else gear_cnt <= gear_cnt - 1'b1;
            end
            if (lk_done && lk_slew && !skip_win) lose_lock();
            else if (tmr >= 16'(CAL_SETTLE)) begin
              tmr <= '0;
              skip_win <= 1'b0;
              if (cal_fin) begin
                st <= S_LOCKED;
                cal_done <= 1'b1;
              end else begin
                st <= S_CAL_AVG;
                avg_sum <= '0;
              end
            end
          end

          S_CAL_AVG: begin
            if (lk_done && lk_slew) lose_lock();
            else begin
              avg_sum <= avg_sum + {{CAL_AVG_LOG2{1'b0}}, dac_trk};
              if (tmr == 16'((1 << CAL_AVG_LOG2) - 1)) begin
                st <= S_CAL_CNT;
                tmr <= '0;
                measuring <= 1'b0;
              end
            end
          end

          S_CAL_CNT: begin
            if (tmr == 16'd0) begin
              // hold the averaged code, injection off
              preset <= avg_code;
              cal_code <= avg_code;
              trk_en <= 1'b0;
              inj_en <= 1'b0;
              lk_run <= 1'b0;
            end else if (!measuring) begin
              if (tmr >= {12'd0, settle} + 16'd1 && !w_busy) begin
                w_start <= 1'b1;
                measuring <= 1'b1;
              end
            end else if (w_done) begin
              measuring <= 1'b0;
              tmr <= '0;
              st <= S_CAL_SET;
              skip_win <= 1'b1;
              inj_en <= 1'b1;
              trk_en <= 1'b1;
              lk_run <= 1'b1;
              gear_sh <= '0;
              gear_cnt <= '0;
              cal_res <= cal_res_n;
              cal_have_lo <= cal_have_lo_n;
              cal_have_hi <= cal_have_hi_n;
              cal_lo_abs <= cal_lo_abs_n;
              cal_hi_abs <= cal_hi_abs_n;
              if (cal_zero) begin
                cal_fin <= 1'b1;  // on target at this trial's code
              end else if (cal_z0) begin
                // the extra trial at code 0 (every other trial read slow)
                cal_fin <= 1'b1;
                if (cal_fast) trim <= cal_pick_lo ? NT'(0) : NT'(1);
                else begin
                  cal_fail <= 1'b1;  // the null below code 0: the trim stays at 0
                  cause <= 3'd3;
                end
              end else if (idx == 4'd0) begin
                if (!cal_have_hi_n) begin
                  cal_fin <= 1'b1;   // every trial fast, the null above the top code: the trim stays there
                  cal_fail <= 1'b1;
                  cause <= 3'd3;
                end else if (!cal_have_lo_n) begin
                  cal_z0 <= 1'b1;    // every trial slow: one more at code 0
                  trim <= '0;
                end else begin
                  cal_fin <= 1'b1;   // the better of cal_res_n (read fast) and cal_res_n + 1 (slow)
                  trim <= cal_pick_lo ? cal_res_n : cal_res_n + 1'b1;
                end
              end else begin
                idx <= idx - 1'b1;
                trim <= cal_res_n | (NT'(1) << (idx - 1'b1));
              end
            end
          end

          S_FAIL: begin
            en <= 1'b0;
            den <= 1'b0;
            inj_en <= 1'b0;
            trk_en <= 1'b0;
            lk_run <= 1'b0;
          end

          default: st <= S_OFF;
        endcase
      end
    end
  end

  // ---- step tasks (called from the sequential block above)
  task automatic begin_band();
    st <= S_BAND;
    inj_en <= 1'b0;
    trk_en <= 1'b0;
    lk_run <= 1'b0;
    idx <= 4'(NB - 1);
    band_res <= '0;
    band <= NB'(1) << (NB - 1);
    preset <= ND'(1) << (ND - 1);
    tmr <= '0;
    measuring <= 1'b0;
  endtask

  // FREQ from the code in preset: the whole DAC unknown, the shortest window; gallop: from presets
  task automatic goto_freq(input logic gallop);
    st <= S_FREQ;
    inj_en <= 1'b0;
    trk_en <= 1'b0;
    lk_run <= 1'b0;
    tmr <= '0;
    measuring <= 1'b0;
    f_lo <= '0;
    f_hi <= (ND + 1)'(1 << ND);
    f_sh <= '0;
    f_gal <= gallop;
    f_g <= (ND + 1)'(FREQ_GALLOP);
  endtask

  // the bracket has closed at the present code: every code below it reads slow and it reads fast
  // (or the reverse); at the DAC's end with the target beyond it (beyond_end), out of reach: FAIL
  // (cause 1) with the code held there; else acquisition from the present code
  task automatic freq_end(input logic beyond_end, input logic read_fast);
    if (beyond_end) goto_fail(3'd1);
    else freq_done(read_fast ? preset : preset + 1'b1);  // the bracket's fast side: within 1 LSB
  endtask

  // FREQ's end: acquisition from the code found, FREQ_SHIFT codes lower (at 0 at least), the middle
  // of the injection's hold range, which lies below 16 x fref (the early side pulls less)
  task automatic freq_done(input logic [ND-1:0] code);
    preset <= (code > ND'(FREQ_SHIFT)) ? code - ND'(FREQ_SHIFT) : '0;
    goto_acq();
  endtask

  task automatic goto_acq();  // trk_en rises on ACQ's first cycle, once the preset is loaded
    st <= S_ACQ;
    inj_en <= 1'b1;
    trk_en <= 1'b0;
    lk_run <= 1'b0;
    acq_cyc <= '0;
  endtask

  task automatic goto_fail(input logic [2:0] why);
    st <= S_FAIL;
    cal_fail <= 1'b1;
    cause <= why;
    en <= 1'b0;
    den <= 1'b0;
    inj_en <= 1'b0;
    trk_en <= 1'b0;
    lk_run <= 1'b0;
    lock <= 1'b0;
    counting_time <= 1'b0;
  endtask

  task automatic lose_lock();
    lock <= 1'b0;
    lol <= 1'b1;
    lol_seen <= 1'b1;
    counting_time <= 1'b0;
    if (relock_en) begin
      st <= S_ACQ;
      acq_cyc <= '0;
      searched <= 1'b0;
      from_preset <= 1'b0;
      inj_en <= 1'b1;
      trk_en <= 1'b1;
      lk_run <= 1'b0;
    end else begin
      st <= S_TRK;
      n_good <= '0;
      trk_first <= 1'b0;
      inj_en <= 1'b1;
      trk_en <= 1'b1;
      lk_run <= 1'b1;
    end
  endtask
endmodule
