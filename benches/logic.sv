// logic bench: the whole logic (rtl/ilcm_ctrl.sv) closed around the macro's real-number model
// (model/ilcm_analog_model.sv, through model/ilcm_closed_loop.sv), one case a run:
//   +case=NAME +params=FILE    (benches/logic.py runs every case with its parameter file)
// Each check prints `check CASE: PASS|FAIL what`; the run ends with `case CASE failed N of M` and
// exits 0 whatever the checks gave (benches/logic.py turns the lines into figures); a run that
// stops before that line (a model's $fatal, a time-out) is a case that could not run.
// Cases:
//   registers     reset values of every register against ilcm_pkg, write and read back, read-only
//                 words, the overrides acting on the outputs (den following a forced en), CTRL.start
//                 low turning the ring off
//   preset_lock   from presets 24 LSB off the settling code: the lock flag, and the settled code
//                 against the code where the model's ring runs beta e_null f fref below 16 fref
//   handover      from presets 5 LSB above and below the settling code, the ring started at a phase
//                 and at that phase plus half an output period (the other lock point): the
//                 hand-over's turn (ACQ to TRK) within 40 cycles of ACQ, the lock flag within 200,
//                 the code a cycle after the turn and the mean code over 256 cycles after the lock
//                 flag within 6 and 4 LSB of the settling code (ilcm_handover)
//   cold_start    reset, band search, DAC search, acquisition, tracking: the lock flag within the
//                 specification's 5 us, a band whose DAC range holds 16 fref, lock held, no st_fail;
//                 den (divider enable) low in reset, rising floor(BIAS_WAIT / 2) + 1 reference edges
//                 after en, never high while en is low, and div8 counted (the count moving) before
//                 the band search's first sample
//   calibration   the detector-offset calibration after the lock flag: the trim that leaves at most
//                 one trim step plus 1 ps of offset, the lock flag never dropping, cal_done; the
//                 successive approximation's trials (counts) at most NT + 1 = 6 and its length from
//                 the edge that enters CAL_SET to cal_done n x 4615 + 257 reference cycles exactly
//                 (n trials of CAL_SETTLE + 1 + 256 + SETTLE + CAL_WIN + 4 at the reset values, then
//                 one more settle)
//   calibration_neg  the same with the detector's null 7 ps early and beta 0.6 early, 0.4 late
//   loss_relock   the reference moves by +4 % after lock: lol, then a new lock in another band
//   cal_fail_low  a reference of 150 MHz (2.4 GHz out, below every band): cal_fail, no lock, the ring
//                 off, state FAIL with cause 1
//   cal_fail_high a reference of 350 MHz (5.6 GHz, above every band): the same
//   monitor       ring held by overrides 0.3 % above and below 16 fref and 0.02 % off: MON_COUNT
//                 against the count that the model's frequency gives, MON_ERR, st_fail only for
//                 the error beyond MON_TOL
//   duty_flag     clk_ib at 57 % duty (parameter file): st_fail and the duty flag after lock
//   monitor_tol   ring held by overrides half a count inside and one and a half counts outside
//                 MON_TOL (reset value 3, then 10), both signs: each MON_COUNT floor or ceil of
//                 f_ring / 8 * 1024 / fref, MON_ERR, st_fail low inside and high outside
//   duty_each     in lock, each output's duty set in the model (the bench writes the detector
//                 model's duty_pct, and clk_i's waveform duty) to 55.5 and 44.5 %: its dcd_hi or
//                 dcd_lo bit alone in MON_DUTY, st_fail, sticky until cleared; 54 and 46 %: nothing
//   ref_lost      the reference stopped (low) for 2 us, twice (CTRL.mon_all, then judge = lock):
//                 lol, relock from the present code, the monitor's window over the stop; then moved
//                 to 150 MHz: lol, the relock's search ends in FAIL, which holds after the reference
//                 returns until CTRL.restart, and the lock flag again
//   slip_drop     a ring whose injection is too weak to hold it (a free-running offset the tracking
//                 loop cannot follow): the ring slips slowly and the lock flag drops (the lock
//                 detector's count summed over its windows)
//   slip_hold     the same parameter file with the ring held: the lock flag kept over 4096 cycles
//   acq_range     cold starts with the injection's hold range (the ring model's pull bounded a
//                 pulse): fref 200, 250 and 300 MHz; bounds early / late of 0.044 / 0.044, 0.024 /
//                 0.075 (the fast side's hold range 0.15 % of f, the slow side's 0.47 %: the model
//                 bench's hold runs at tt, benches/blockmeas.py hold_range) and 0.09 / 0.09 of a
//                 period; three start phases (27 starts): each reaches the lock flag within
//                 the specification's 5 us, and the ring does not slip after it (16 x 128 clk_i
//                 edges in the 128 reference cycles after the flag, the delay from each reference
//                 edge to the next clk_i edge within a tenth of a period, no lol)
//   acq_preset_far  presets 1.5 % of f below 16 fref (hold_narrow: a hold range of 0.25 %): the
//                 lock flag, and no slip after it, as in acq_range
`timescale 1ns / 1fs

module logic_bench;
  import ilcm_pkg::*;

  ilcm_closed_loop u ();

  string cname;
  int n_chk = 0;
  int n_bad = 0;

  task automatic check(input bit ok, input string what);
    n_chk++;
    if (!ok) n_bad++;
    $display("check %s: %s %s", cname, ok ? "PASS" : "FAIL", what);
  endtask

  function automatic real absr(input real x);
    return (x < 0.0) ? -x : x;
  endfunction

  function automatic real now_ns();
    real t;
    t = $realtime;
    return t;
  endfunction

  // den watch (cold_start): reference edges counted by u.n_ref, sampled at the falling edges
  bit den_watch = 1'b0;
  int n_rst_smp = 0;             // samples taken in reset
  bit den_in_rst = 1'b0;         // den not low at a sample in reset
  bit den_wo_en = 1'b0;          // den high while en was not
  longint en_edge = -1, den_edge = -1, w0_edge = -1;
  logic [CW-1:0] w0_count = '0;  // the edge count when the band search's first window starts
  always @(negedge u.ref_clk) begin
    if (den_watch) begin
      if (u.rst_n === 1'b0) begin
        n_rst_smp++;
        if (u.den !== 1'b0) den_in_rst = 1'b1;
      end
      if (u.den === 1'b1 && u.en !== 1'b1) den_wo_en = 1'b1;
      if (u.en === 1'b1 && en_edge < 0) en_edge = u.n_ref;
      if (u.den === 1'b1 && den_edge < 0) den_edge = u.n_ref;
      // w_start high after edge k: the window takes its first sample at edge k + 1
      if (u.u_ctrl.u_seq.w_start === 1'b1 && u.u_ctrl.state == 4'd2 && w0_edge < 0) begin
        w0_edge = u.n_ref + 1;
        w0_count = u.u_ctrl.count;
      end
    end
  end

  // calibration watch: reference edges at which the sequencer was in CAL_SET, CAL_AVG or CAL_CNT
  // (sampled at the falling edges, as the den watch), and the trials (entries to CAL_CNT)
  bit cal_watch = 1'b0;
  int n_cal_edges = 0, n_cal_trials = 0;
  logic [3:0] cal_st_prev = '0;
  always @(negedge u.ref_clk) begin
    if (cal_watch) begin
      if (u.u_ctrl.state inside {4'd7, 4'd8, 4'd9}) n_cal_edges++;
      if (u.u_ctrl.state == 4'd9 && cal_st_prev != 4'd9) n_cal_trials++;
      cal_st_prev = u.u_ctrl.state;
    end
  end

  // wait for a level with a cycle limit; returns 1 when it came
  task automatic wait_lock(input int limit, output bit got);
    got = 1'b0;
    for (int i = 0; i < limit; i++) begin
      u.cycles(1);
      if (u.lock === 1'b1) begin
        got = 1'b1;
        break;
      end
    end
  endtask

  // waits up to limit reference cycles for the loss-of-lock flag
  task automatic wait_lol(input int limit, output bit got);
    got = 1'b0;
    for (int i = 0; i < limit; i++) begin
      u.cycles(1);
      if (u.lol === 1'b1) begin
        got = 1'b1;
        break;
      end
    end
  endtask

  task automatic start_presets(input int b, input int d, input int t);
    u.reg_write(A_CTRL, 16'h0000);
    u.reg_write(A_BAND_SET, DW'(b));
    u.reg_write(A_DAC_SET, DW'(d));
    u.reg_write(A_TRIM_SET, DW'(t));
    u.reg_write(A_CTRL, DW'((1 << C_START) | (1 << C_PRESET) | (1 << C_RELOCK)));
  endtask

  // the code where the model's ring settles: f_free = 16 fref (1 - beta e_null fref)
  task automatic settle_code(input int b, input int t, output real c);
    real f, e_null, beta, ft, df;
    f = 16.0 * u.u_ana.fref_hz;
    e_null = u.u_ana.u_bbpd.bb_offset_s + u.u_ana.u_pulse.trim_ps_per_lsb * real'(t - 16) * 1.0e-12;
    beta = (e_null > 0.0) ? u.u_ana.u_ring.beta_late : u.u_ana.u_ring.beta_early;
    ft = f * (1.0 - beta * e_null * u.u_ana.fref_hz);
    c = -1.0;
    for (int k = 0; k < (1 << ND) - 1; k++) begin
      if (u.f_free(b, k) <= ft && u.f_free(b, k + 1) > ft) begin
        df = u.f_free(b, k + 1) - u.f_free(b, k);
        c = real'(k) + (ft - u.f_free(b, k)) / df;
      end
    end
  endtask

  // mean of the DAC code over n cycles
  task automatic mean_dac(input int n, output real m);
    m = 0.0;
    for (int i = 0; i < n; i++) begin
      u.cycles(1);
      m += real'(u.dac) / real'(n);
    end
  endtask

  // clk_i's rising edges (acq_range: a slip after the lock flag shows as a count off 16 a cycle)
  longint n_clk = 0;
  always @(posedge u.clk_i) n_clk++;

  // after the lock flag: n cycles with 16 n clk_i edges, the delay from each reference edge to the
  // next clk_i edge within a tenth of an output period (peak to peak, on the circle) and no lol
  task automatic check_no_slip(input string who, input int n);
    longint c0;
    real t_out, d0, d, lo, hi;
    bit lol_seen;
    t_out = u.tref_ns * 1.0e3 / 16.0;  // ps, at the reference the bench runs (set_fref)
    u.cycles(2);
    c0 = n_clk;
    d0 = u.d_ps;
    lo = 0.0;
    hi = 0.0;
    lol_seen = 1'b0;
    for (int i = 0; i < n; i++) begin
      u.cycles(1);
      d = u.d_ps - d0;
      d = d - t_out * $floor(d / t_out + 0.5);  // on the circle about the first delay
      if (d < lo) lo = d;
      if (d > hi) hi = d;
      if (u.lol === 1'b1) lol_seen = 1'b1;
    end
    check(n_clk - c0 == 16 * n, $sformatf("%s: %0d clk_i edges in the %0d cycles after the lock flag (%0d)", who,
                                          n_clk - c0, n, 16 * n));
    check(hi - lo <= 0.1 * t_out, $sformatf("%s: the delay to clk_i moved %.2f ps peak to peak after the flag (at most %.2f)",
                                            who, hi - lo, 0.1 * t_out));
    check(!lol_seen, $sformatf("%s: no lol in the %0d cycles after the flag", who, n));
  endtask

  // cold starts over the reference range, hold ranges and start phases (acq_range)
  task automatic case_acq_range();
    real frefs[3] = '{200.0e6, 250.0e6, 300.0e6};
    real pulls_e[3] = '{0.044, 0.024, 0.09};
    real pulls_l[3] = '{0.044, 0.075, 0.09};
    real p0;
    p0 = u.u_ana.u_ring.phi_start;
    for (int fi = 0; fi < 3; fi++)
    for (int pi = 0; pi < 3; pi++)
    for (int hi = 0; hi < 3; hi++) begin
      bit got;
      real t0, t_lock, ph;
      string who;
      ph = p0 + real'(hi) / 3.0;
      ph = ph - $floor(ph);
      who = $sformatf("fref %.0f MHz pull %.3f / %.3f phase %.2f", frefs[fi] / 1.0e6, pulls_e[pi], pulls_l[pi], ph);
      u.set_fref(frefs[fi]);
      u.u_ana.u_ring.pull_max_early = pulls_e[pi];
      u.u_ana.u_ring.pull_max_late = pulls_l[pi];
      u.u_ana.u_ring.phi_start = ph;
      u.reset_pulse();
      t0 = u.t_release;
      wait_lock(int'(5.0e-6 * frefs[fi]) + 10, got);
      t_lock = now_ns() - t0;
      check(got && t_lock <= 5000.0, $sformatf("%s: lock flag %.1f ns after the reset's release (at most 5000)", who,
                                               got ? t_lock : -1.0));
      if (got) check_no_slip(who, 128);
    end
  endtask

  // presets far off (acq_preset_far): the band holding 16 fref, the code where the ring runs 1.5 %
  // below it
  task automatic case_acq_preset_far();
    int b, c, cf;
    bit got;
    real f;
    u.reset_pulse();
    f = 16.0 * u.u_ana.fref_hz;
    u.best_codes(f, b, c);
    cf = c;
    for (int k = c; k >= 0; k--) if (u.f_free(b, k) >= 0.985 * f) cf = k;
    check(u.f_free(b, cf) < 0.986 * f && u.f_free(b, cf) > 0.984 * f,
          $sformatf("the preset code %0d runs the ring %.2f %% off 16 fref", cf, 100.0 * (u.f_free(b, cf) / f - 1.0)));
    start_presets(b, cf, 16);
    wait_lock(1250, got);
    check(got, $sformatf("lock flag from presets band %0d code %0d (1.5 %% below)", b, cf));
    if (got) check_no_slip($sformatf("preset %0d", cf), 128);
  endtask

  // ---------------------------------------------------------------- cases
  typedef struct {
    logic [AW-1:0] a;
    logic [DW-1:0] rst;
    logic [DW-1:0] mask;
    string name;
  } reg_t;

  task automatic case_registers();
    logic [DW-1:0] r;
    reg_t regs[12];
    regs[0] = '{A_CTRL, R_CTRL, 16'h001F, "CTRL"};
    regs[1] = '{A_OVR, R_OVR, 16'h007F, "OVR"};
    regs[2] = '{A_BAND_SET, DW'(R_BAND), 16'h003F, "BAND_SET"};
    regs[3] = '{A_DAC_SET, DW'(R_DAC), 16'h03FF, "DAC_SET"};
    regs[4] = '{A_TRIM_SET, DW'(R_TRIM), 16'h001F, "TRIM_SET"};
    regs[5] = '{A_GAIN_ACQ, DW'(R_GAIN_ACQ), 16'h0FFF, "GAIN_ACQ"};
    regs[6] = '{A_GAIN_TRK, DW'(R_GAIN_TRK), 16'h0FFF, "GAIN_TRK"};
    regs[7] = '{A_BIAS_WAIT, DW'(R_BIAS_WAIT), 16'h03FF, "BIAS_WAIT"};
    regs[8] = '{A_SRCH_WIN, DW'(R_SRCH_WIN), 16'h00FF, "SRCH_WIN"};
    regs[9] = '{A_SRCH_CFG, {4'd0, R_FAIL_TOL, 2'd0, R_FINE_BITS, R_SETTLE}, 16'h0F3F, "SRCH_CFG"};
    regs[10] = '{A_CAL_WIN, DW'(R_CAL_WIN), 16'h7FFF, "CAL_WIN"};
    regs[11] = '{A_MON_TOL, DW'(R_MON_TOL), 16'h00FF, "MON_TOL"};
    // reset held: outputs at their reset values, reg_rdata 0
    #1;
    u.rst_n = 1'b0;
    wait (u.u_ana.loaded);
    u.cycles(3);
    check(u.en === 1'b0 && u.den === 1'b0 && u.inj_en === 1'b0 && u.lock === 1'b0 && u.lol === 1'b0
          && u.cal_fail === 1'b0 && u.st_fail === 1'b0, "flags and enables (en, den, inj_en) low in reset");
    check(u.band === R_BAND && u.dac === R_DAC && u.trim === R_TRIM && u.reg_rdata === '0,
          $sformatf("codes at reset values in reset (band %0d dac %0d trim %0d rdata %h)", u.band, u.dac, u.trim, u.reg_rdata));
    // stop the sequencer first so that the ring stays off while the registers are read
    @(negedge u.ref_clk);
    u.rst_n = 1'b1;
    u.cycles(3);  // the logic's reset synchroniser lets go
    u.reg_write(A_CTRL, 16'h0000);
    u.cycles(2);
    check(u.en === 1'b0 && u.den === 1'b0, "CTRL.start low: ring off, dividers in reset");
    for (int i = 1; i < 12; i++) begin
      u.reg_read(regs[i].a, r);
      check(r === regs[i].rst, $sformatf("%s reset value %h (read %h)", regs[i].name, regs[i].rst, r));
    end
    u.reg_read(A_ID, r);
    check(r === ID_VALUE, $sformatf("ID reads %h", r));
    u.reg_read(A_STATUS, r);
    check(r[3:0] == 4'd0 && r[8:4] == 5'd0, $sformatf("STATUS after reset, stopped: %h", r));
    // write and read back two patterns in every writable word but CTRL
    for (int i = 1; i < 12; i++) begin
      u.reg_write(regs[i].a, 16'hA5A5);
      u.reg_read(regs[i].a, r);
      check(r === (16'hA5A5 & regs[i].mask), $sformatf("%s takes A5A5 (read %h)", regs[i].name, r));
      u.reg_write(regs[i].a, 16'h5A5A);
      u.reg_read(regs[i].a, r);
      check(r === (16'h5A5A & regs[i].mask), $sformatf("%s takes 5A5A (read %h)", regs[i].name, r));
    end
    u.reg_write(A_ID, 16'h0000);
    u.reg_read(A_ID, r);
    check(r === ID_VALUE, "ID is read-only");
    // overrides on the outputs
    u.reg_write(A_BAND_SET, 16'd9);
    u.reg_write(A_DAC_SET, 16'd777);
    u.reg_write(A_TRIM_SET, 16'd3);
    u.reg_write(A_OVR, DW'((1 << O_BAND) | (1 << O_DAC) | (1 << O_TRIM) | (1 << O_INJ) | (1 << O_INJ_V)
                          | (1 << O_EN) | (1 << O_EN_V)));
    u.cycles(1);
    check(u.band == 9 && u.dac == 777 && u.trim == 3 && u.en && u.den && u.inj_en,
          $sformatf("overrides drive band %0d dac %0d trim %0d en %b den %b inj_en %b", u.band, u.dac, u.trim, u.en, u.den, u.inj_en));
    u.reg_write(A_OVR, DW'((1 << O_INJ) | (1 << O_EN)));
    u.cycles(1);
    check(!u.en && !u.den && !u.inj_en && u.band == R_BAND && u.trim == R_TRIM,
          "override values low: en, den and inj_en low; band and trim back to the sequencer's");
    u.reg_write(A_OVR, 16'h0000);
  endtask

  task automatic case_preset_lock();
    int b, c, t;
    bit got;
    real cs, m;
    u.reset_pulse();
    u.best_codes(16.0 * u.u_ana.fref_hz, b, c);
    t = 16;
    settle_code(b, t, cs);
    start_presets(b, int'(cs) + 24, t);
    wait_lock(1000, got);
    check(got, $sformatf("lock flag from presets band %0d code %0d", b, int'(cs) + 24));
    u.cycles(1024);
    mean_dac(512, m);
    check(absr(m - cs) <= 4.0, $sformatf("settled code %.2f against the model's %.2f (within 4 LSB)", m, cs));
    check(u.lock === 1'b1 && u.lol === 1'b0, "lock held, no lol");
  endtask

  // a start of the hand-over cases: start k's ring phase (p0 for k < 2, half a period from it for
  // the others), a reset, the band b that reaches 16 fref, its settling code cs at trim t, and the
  // presets off LSB from cs
  task automatic start_off(input int k, input real p0, input int off, input int t, output int b, output real cs);
    int c;
    u.u_ana.u_ring.phi_start = (k < 2) ? p0 : p0 + 0.5 - $floor(p0 + 0.5);
    u.reset_pulse();
    u.best_codes(16.0 * u.u_ana.fref_hz, b, c);
    settle_code(b, t, cs);
    start_presets(b, int'(cs + 0.5) + off, t);
  endtask

  task automatic case_handover();
    int b, t, n_acq, n_turn, c_turn;
    bit got;
    real cs, m, p0;
    b = 0;
    t = 16;
    p0 = u.u_ana.u_ring.phi_start;
    for (int k = 0; k < 4; k++) begin
      int off;
      off = (k % 2) ? -5 : 5;
      start_off(k, p0, off, t, b, cs);
      n_acq = -1;
      n_turn = -1;
      c_turn = -1;
      for (int i = 0; i < 400 && n_turn < 0; i++) begin
        u.cycles(1);
        if (n_acq < 0 && u.u_ctrl.state == 4'd4) n_acq = i;
        if (n_acq >= 0 && n_turn < 0 && u.u_ctrl.state == 4'd5) n_turn = i;
      end
      u.cycles(1);
      c_turn = int'(u.dac);
      check(n_acq >= 0 && n_turn >= 0 && n_turn - n_acq <= 120,
            $sformatf("start %0d (code offset %0d, phase %.2f): the hand-over %0d cycles after ACQ (at most 120)", k, off,
                      u.u_ana.u_ring.phi_start, n_turn - n_acq));
      check(absr(real'(c_turn) - cs) <= 2.0,
            $sformatf("start %0d: code %0d after the hand-over against the settling code %.2f (within 2 LSB)", k,
                      c_turn, cs));
      wait_lock(200, got);
      check(got, $sformatf("start %0d: lock flag within 200 cycles of the turn", k));
      mean_dac(256, m);
      check(absr(m - cs) <= 4.0, $sformatf("start %0d: mean code %.2f after the lock flag against %.2f (within 4 LSB)",
                                           k, m, cs));
    end
  endtask

  // The hand-over with the phase lagging the code as on transistors (model_params_lag.txt: beta
  // 0.18 early, 0.4 late: the phase longer behind the code after a slew down than after a slew up;
  // a detector with 0.2 ps of noise), from presets whose frequency
  // search starts acquisition 19 and 10 LSB below the settling code, at two start phases: the
  // hand-over's code within 2 LSB of the settling code, the lock flag within 300 cycles of
  // acquisition's start, one entry into acquisition from the start to 128 cycles after the flag,
  // and the flag held over those cycles.
  task automatic case_handover_lag();
    int b, t, n_acq, n_entries, n_trk, c_trk, n_flag;
    bit got, dropped;
    logic [3:0] st_prev;
    real cs, p0;
    t = 16;
    p0 = u.u_ana.u_ring.phi_start;
    for (int k = 0; k < 4; k++) begin
      int off;
      off = (k % 2) ? 2 : -7;
      start_off(k, p0, off, t, b, cs);
      n_acq = -1;
      n_entries = 0;
      n_trk = -1;
      c_trk = -1;
      n_flag = -1;
      dropped = 1'b0;
      st_prev = u.u_ctrl.state;
      for (int i = 0; i < 1400; i++) begin
        u.cycles(1);
        if (u.u_ctrl.state == 4'd4 && st_prev != 4'd4) begin
          n_entries++;
          if (n_acq < 0) n_acq = i;
        end
        if (n_trk < 0 && u.u_ctrl.state == 4'd5 && st_prev == 4'd4) begin
          n_trk = i;
          c_trk = int'(u.dac);
        end
        if (n_flag < 0 && u.lock === 1'b1) n_flag = i;
        if (n_flag >= 0 && (u.lock !== 1'b1 || u.lol !== 1'b0)) dropped = 1'b1;
        st_prev = u.u_ctrl.state;
        if (n_flag >= 0 && i >= n_flag + 128) break;
      end
      check(n_trk >= 0 && absr(real'(c_trk) - cs) <= 2.0,
            $sformatf("start %0d (preset %0d LSB off, phase %.2f): the hand-over's code %0d against the settling code %.2f (within 2 LSB)",
                      k, off, u.u_ana.u_ring.phi_start, c_trk, cs));
      check(n_acq >= 0 && n_flag >= 0 && n_flag - n_acq <= 300,
            $sformatf("start %0d: the lock flag %0d cycles after acquisition began (at most 300)", k, n_flag - n_acq));
      check(n_entries == 1, $sformatf("start %0d: %0d entries into acquisition (one)", k, n_entries));
      check(n_flag >= 0 && !dropped, $sformatf("start %0d: the flag held for 128 cycles", k));
    end
  endtask

  task automatic case_cold_start();
    bit got, dropped;
    real t0, t_lock;
    int b, den_want;
    den_watch = 1'b1;
    u.reset_pulse();
    t0 = u.t_release;
    wait_lock(2000, got);
    t_lock = now_ns() - t0;
    check(got, "lock flag after a cold start");
    check(n_rst_smp >= 2 && !den_in_rst, $sformatf("den low at each of the %0d samples in reset", n_rst_smp));
    check(!den_wo_en, "den never high while en is low");
    den_want = int'(R_BIAS_WAIT) / 2 + 1;
    check(en_edge >= 0 && den_edge - en_edge == longint'(den_want),
          $sformatf("den rises %0d reference edges after en (floor(BIAS_WAIT / 2) + 1 = %0d)",
                    den_edge - en_edge, den_want));
    check(w0_edge > den_edge && den_edge >= 0 && w0_count != '0,
          $sformatf("div8 counted before the band search's first sample (den at edge %0d, sample at %0d, count %0d)",
                    den_edge - en_edge, w0_edge - en_edge, w0_count));
    $display("# den: en at reference edge %0d, den %0d edges later, first search sample %0d edges after en",
             en_edge, den_edge - en_edge, w0_edge - en_edge);
    check(t_lock <= 5000.0, $sformatf("cold start to lock flag %.1f ns (at most 5000)", t_lock));
    b = int'(u.band);
    check(u.f_free(b, 0) < 16.0 * u.u_ana.fref_hz && u.f_free(b, (1 << ND) - 1) > 16.0 * u.u_ana.fref_hz,
          $sformatf("band %0d's DAC range holds 16 fref", b));
    // hold: lock for 4096 cycles (the calibration runs meanwhile), no st_fail, no lol
    dropped = 1'b0;
    for (int i = 0; i < 4096; i++) begin
      u.cycles(1);
      if (u.lock !== 1'b1 || u.lol !== 1'b0) dropped = 1'b1;
    end
    check(!dropped, "lock held for 4096 cycles");
    check(u.st_fail === 1'b0, "no st_fail in lock (duty cycles and frequency in range)");
    check(u.cal_fail === 1'b0, "no cal_fail");
  endtask

  task automatic case_calibration();
    bit got, dropped;
    real e_res, step;
    int t_trial;
    logic [DW-1:0] r;
    u.reset_pulse();
    wait_lock(2000, got);
    check(got, "lock flag before the calibration");
    dropped = 1'b0;
    n_cal_edges = 0;
    n_cal_trials = 0;
    cal_st_prev = u.u_ctrl.state;
    cal_watch = 1'b1;
    for (int i = 0; i < 400000; i++) begin
      u.cycles(1);
      if (u.lock !== 1'b1) dropped = 1'b1;
      if (u.u_ctrl.u_seq.cal_done === 1'b1) break;
    end
    u.cycles(1);  // the falling edge after the one that raised cal_done: the watch has seen it all
    cal_watch = 1'b0;
    t_trial = (CAL_SETTLE + 1) + (1 << CAL_AVG_LOG2) + int'(R_SETTLE) + int'(R_CAL_WIN) + 4;
    check(n_cal_trials >= 1 && n_cal_trials <= NT + 1,
          $sformatf("%0d trials of the successive approximation (1 to NT + 1 = %0d)", n_cal_trials, NT + 1));
    check(n_cal_edges == n_cal_trials * t_trial + CAL_SETTLE + 1,
          $sformatf("%0d reference cycles from CAL_SET to cal_done (%0d x %0d + %0d = %0d)", n_cal_edges,
                    n_cal_trials, t_trial, CAL_SETTLE + 1, n_cal_trials * t_trial + CAL_SETTLE + 1));
    u.reg_read(A_STATUS, r);
    check(r[8] === 1'b1, $sformatf("cal_done (STATUS %h)", r));
    check(!dropped, "lock flag held through the calibration");
    check(u.cal_fail === 1'b0, "no cal_fail");
    step = u.u_ana.u_pulse.trim_ps_per_lsb;
    e_res = u.u_ana.u_bbpd.bb_offset_s * 1.0e12 + step * real'(int'(u.trim) - 16);
    check(absr(e_res) <= step + 1.0,
          $sformatf("trim %0d leaves %.2f ps of detector offset (at most one step %.2f + 1 ps)", u.trim, e_res, step));
    u.reg_read(A_CAL_CODE, r);
    $display("# calibration: trim %0d, tracked code %0d, %0d trials, %0d cycles from CAL_SET to cal_done, %.1f us",
             u.trim, r, n_cal_trials, n_cal_edges, now_ns() * 1.0e-3);
  endtask

  task automatic case_loss_relock();
    bit got, saw_lol;
    int b0;
    logic [DW-1:0] r;
    u.reset_pulse();
    u.reg_write(A_CTRL, DW'((1 << C_START) | (1 << C_RELOCK)));  // no calibration
    wait_lock(2000, got);
    check(got, "first lock");
    u.cycles(256);
    b0 = int'(u.band);
    u.set_fref(u.u_ana.fref_hz * 1.04);
    wait_lol(1000, saw_lol);
    check(saw_lol, "lol after the reference moved by +4 %");
    check(u.lock === 1'b0, "lock low after the loss");
    wait_lock(4000, got);
    check(got, "relock after the loss");
    check(int'(u.band) != b0, $sformatf("relocked in another band (%0d, was %0d)", u.band, b0));
    check(u.lol === 1'b0, "lol low again at the new lock");
    u.reg_read(A_STATUS, r);
    check(r[9] === 1'b1, "STATUS.lol_seen holds the loss");
    u.reg_write(A_STATUS, 16'h0200);
    u.reg_read(A_STATUS, r);
    check(r[9] === 1'b0, "STATUS.lol_seen clears on a write of 1");
  endtask

  task automatic case_cal_fail();
    bit got;
    logic [DW-1:0] r;
    u.reset_pulse();
    got = 1'b0;
    for (int i = 0; i < 2000; i++) begin
      u.cycles(1);
      if (u.lock === 1'b1) got = 1'b1;
      if (u.cal_fail === 1'b1) break;
    end
    check(u.cal_fail === 1'b1, "cal_fail when 16 fref is out of reach");
    check(!got, "no lock flag on the way");
    u.cycles(16);
    u.reg_read(A_STATUS, r);
    check(r[3:0] == 4'd10 && r[13:11] == 3'd1, $sformatf("state FAIL, cause 1 (STATUS %h)", r));
    check(u.en === 1'b0 && u.inj_en === 1'b0 && u.lock === 1'b0, "end state: ring and injection off, no lock");
    u.cycles(1000);
    check(u.cal_fail === 1'b1 && r[3:0] == 4'd10, "the end state holds");
    u.reg_write(A_CTRL, DW'(R_CTRL | (1 << C_RESTART)));
    u.cycles(4);
    check(u.cal_fail === 1'b0 && u.en === 1'b1, "CTRL.restart leaves FAIL and starts again");
  endtask

  task automatic case_monitor();
    int b, c;
    logic [DW-1:0] r;
    real f, expect_cnt, dfr[3];
    int tol_expect[3];
    u.reset_pulse();
    u.reg_write(A_CTRL, DW'(1 << C_MON_ALL));  // sequencer stopped; the monitor judges always
    u.best_codes(16.0 * u.u_ana.fref_hz, b, c);
    dfr[0] = 3.0e-3;
    dfr[1] = -3.0e-3;
    dfr[2] = 2.0e-4;
    for (int s = 0; s < 3; s++) begin
      // the code nearest the wanted offset in that band
      int cbest;
      real ebest, e;
      ebest = 1.0e30;
      cbest = 0;
      for (int k = 0; k < (1 << ND); k++) begin
        e = absr(u.f_free(b, k) - 16.0 * u.u_ana.fref_hz * (1.0 + dfr[s]));
        if (e < ebest) begin
          ebest = e;
          cbest = k;
        end
      end
      u.reg_write(A_BAND_SET, DW'(b));
      u.reg_write(A_DAC_SET, DW'(cbest));
      u.reg_write(A_OVR, DW'((1 << O_BAND) | (1 << O_DAC) | (1 << O_INJ) | (1 << O_EN) | (1 << O_EN_V)));
      u.cycles(3 * MON_WIN);  // the ring starts; a whole window at the new code
      u.reg_write(A_STATUS, 16'h0080);  // clear st_fail
      u.cycles(2 * MON_WIN + 8);
      f = u.f_free(b, cbest);
      expect_cnt = f / 8.0 * real'(MON_WIN) / u.u_ana.fref_hz;
      u.reg_read(A_MON_COUNT, r);
      check(absr(real'(r) - expect_cnt) <= 1.5,
            $sformatf("offset %.2f %%: MON_COUNT %0d against %.2f from the ring's %.6g Hz", dfr[s] * 100.0, r, expect_cnt, f));
      begin
        logic [DW-1:0] er;
        u.reg_read(A_MON_ERR, er);
        check($signed(er) == $signed(r) - 2048, $sformatf("MON_ERR %0d = MON_COUNT - 2048", $signed(er)));
        tol_expect[s] = (absr(expect_cnt - 2048.0) > real'(R_MON_TOL) + 1.5) ? 1 :
                        (absr(expect_cnt - 2048.0) < real'(R_MON_TOL) - 1.5) ? 0 : -1;
        if (tol_expect[s] >= 0)
          check(u.st_fail === tol_expect[s][0], $sformatf("st_fail = %0d for an error of %.1f counts (MON_TOL %0d)", u.st_fail, expect_cnt - 2048.0, R_MON_TOL));
      end
      u.reg_write(A_OVR, 16'h0000);
      u.cycles(8);
    end
  endtask

  task automatic case_duty_flag();
    bit got;
    logic [DW-1:0] r;
    u.reset_pulse();
    u.reg_write(A_CTRL, DW'((1 << C_START) | (1 << C_RELOCK)));
    wait_lock(2000, got);
    check(got, "lock flag");
    u.cycles(64);
    check(u.st_fail === 1'b1, "st_fail with clk_ib at 57 % duty");
    u.reg_read(A_MON_DUTY, r);
    check(r[6] === 1'b1 && r[7] === 1'b0 && r[5:4] == 2'b00 && r[3:0] == 4'b0000,
          $sformatf("MON_DUTY %h: dcd_hi of output 2 alone", r));
    u.reg_write(A_STATUS, 16'h0080);
    u.cycles(8);
    check(u.st_fail === 1'b1, "st_fail comes back while the flag stays");
  endtask


  // ---------------------------------------------------------------- model-level self-test cases
  // wait at falling reference edges (half a cycle from the flops' updates) until the monitor has
  // finished a window; returns with mon_count and the window's verdict already taken (two more edges)
  // lock watch (duty_each): lock low or lol high at any falling reference edge while watching
  bit lk_watch = 1'b0;
  bit lk_dropped = 1'b0;
  always @(negedge u.ref_clk) begin
    if (lk_watch && (u.lock !== 1'b1 || u.lol !== 1'b0)) lk_dropped = 1'b1;
  end

  task automatic wait_mon_done(input int limit, output bit got);
    got = 1'b0;
    for (int i = 0; i < limit; i++) begin
      @(negedge u.ref_clk);
      if (u.u_ctrl.u_mon.win_done === 1'b1) begin
        got = 1'b1;
        break;
      end
    end
    u.cycles(2);
  endtask

  // monitor_tol: the ring held by overrides (sequencer stopped, injection off, CTRL.mon_all), one
  // band, at the DAC code whose count of div8 edges over the monitor's window
  //   count = f_ring / 8 * 1024 / fref       (f_ring: the model's ring frequency, u_ring.f_now)
  // is nearest 2048 + e. A window of 1024 reference periods holds floor(count) or ceil(count) div8
  // edges (its two samples of the Gray count share their latency), so the points are put half a
  // count inside the tolerance, e = +-(tol - 0.5) (readings tol - 1 and tol off: never beyond), and
  // one and a half counts outside, e = +-(tol + 1.5) (readings tol + 1 and tol + 2: always beyond);
  // a point whose floor and ceil would get different verdicts is a failed check, not a skip. Done
  // at the reset MON_TOL (3) and at a written MON_TOL of 10, both signs. Each point: the window
  // in progress at the code change ends, st_fail is cleared, then WINS whole windows at the code:
  // every MON_COUNT in {floor, ceil} of the count, MON_ERR = MON_COUNT - 2048, st_fail low all
  // through inside, high after the first window outside.
  task automatic case_monitor_tol();
    localparam int WINS = 2;
    int b, c, tols[2];
    real fref, e_want[4];
    logic [DW-1:0] r, er;
    bit got;
    u.reset_pulse();
    fref = u.u_ana.fref_hz;  // loaded by now
    u.reg_write(A_CTRL, DW'(1 << C_MON_ALL));  // sequencer stopped; the monitor judges always
    u.best_codes(16.0 * fref, b, c);
    u.reg_write(A_BAND_SET, DW'(b));
    u.reg_write(A_DAC_SET, DW'(c));
    u.reg_write(A_OVR, DW'((1 << O_BAND) | (1 << O_DAC) | (1 << O_INJ) | (1 << O_EN) | (1 << O_EN_V)));
    u.cycles(2 * MON_WIN);  // the ring starts (bias_settle_ns), and a whole window runs
    tols[0] = int'(R_MON_TOL);
    tols[1] = 10;
    for (int t = 0; t < 2; t++) begin
      if (t > 0) u.reg_write(A_MON_TOL, DW'(tols[t]));
      u.reg_read(A_MON_TOL, r);
      check(int'(r) == tols[t], $sformatf("MON_TOL reads %0d (want %0d)", r, tols[t]));
      e_want[0] = real'(tols[t]) - 0.5;
      e_want[1] = -(real'(tols[t]) - 0.5);
      e_want[2] = real'(tols[t]) + 1.5;
      e_want[3] = -(real'(tols[t]) + 1.5);
      for (int p = 0; p < 4; p++) begin
        int cbest, lo_c, hi_c, v_lo, v_hi;
        real ebest, e, x, f;
        bit in_tol, fail_seen, bad_cnt, bad_err;
        ebest = 1.0e30;
        cbest = 0;
        for (int k = 0; k < (1 << ND); k++) begin
          e = absr(u.f_free(b, k) / 8.0 * real'(MON_WIN) / fref - (2048.0 + e_want[p]));
          if (e < ebest) begin
            ebest = e;
            cbest = k;
          end
        end
        in_tol = (p < 2);
        u.reg_write(A_DAC_SET, DW'(cbest));
        u.cycles(2);
        f = u.u_ana.u_ring.f_now;
        x = f / 8.0 * real'(MON_WIN) / fref;
        lo_c = int'($floor(x));
        hi_c = int'($ceil(x));
        // the verdict that each possible reading gets: 1 = beyond the tolerance
        v_lo = ((lo_c - 2048 > tols[t]) || (2048 - lo_c > tols[t])) ? 1 : 0;
        v_hi = ((hi_c - 2048 > tols[t]) || (2048 - hi_c > tols[t])) ? 1 : 0;
        check(v_lo == v_hi && v_lo == (in_tol ? 0 : 1) && absr(f - u.f_free(b, cbest)) < 1.0,
              $sformatf("tol %0d, point %.1f counts: code %0d gives %.4f counts (f_ring %.6g Hz), both readings %s the tolerance",
                        tols[t], e_want[p], cbest, x, f, in_tol ? "inside" : "beyond"));
        wait_mon_done(MON_WIN + 8, got);  // the window that holds the code change
        u.reg_write(A_STATUS, 16'h0080);  // clear st_fail (and the duty flags)
        u.cycles(2);
        check(u.st_fail === 1'b0, "st_fail cleared before the point's windows");
        fail_seen = 1'b0;
        bad_cnt = 1'b0;
        bad_err = 1'b0;
        for (int w = 0; w < WINS; w++) begin
          wait_mon_done(MON_WIN + 8, got);
          u.reg_read(A_MON_COUNT, r);
          u.reg_read(A_MON_ERR, er);
          if (!got || !(int'(r) == lo_c || int'(r) == hi_c)) bad_cnt = 1'b1;
          if ($signed(er) != $signed(r) - 2048) bad_err = 1'b1;
          if (u.st_fail === 1'b1) fail_seen = 1'b1;
          if (!in_tol && w == 0)
            check(u.st_fail === 1'b1, $sformatf("tol %0d, %.4f counts (MON_COUNT %0d): st_fail rises after the first window",
                                                tols[t], x, r));
          $display("# monitor_tol: tol %0d code %0d count %.4f window %0d MON_COUNT %0d MON_ERR %0d st_fail %b",
                   tols[t], cbest, x, w, r, $signed(er), u.st_fail);
        end
        check(!bad_cnt, $sformatf("tol %0d, %.4f counts: MON_COUNT in {%0d, %0d} in each of %0d windows", tols[t], x, lo_c, hi_c, WINS));
        check(!bad_err, $sformatf("tol %0d, %.4f counts: MON_ERR = MON_COUNT - 2048 in each window", tols[t], x));
        if (in_tol)
          check(!fail_seen, $sformatf("tol %0d, %.4f counts (%.1f off): st_fail low through %0d windows", tols[t], x, x - 2048.0, WINS));
        else begin
          u.reg_read(A_STATUS, r);
          check(r[7] === 1'b1, $sformatf("tol %0d, %.4f counts: STATUS.st_fail holds (STATUS %h)", tols[t], x, r));
        end
      end
    end
    u.reg_write(A_OVR, 16'h0000);
  endtask

  // duty_each: each duty flag of each output, in lock (CTRL start and relock, no calibration; the
  // monitor judges while locked). How the duty is set: the duty-detector model compares
  // duty_pct[i] (what the parameter file's duty_pct_<i> loads) with its thresholds (dcd_hi_pct,
  // dcd_lo_pct: 55 and 45 in the file) at each reference edge; the bench writes duty_pct[i] at run
  // time, and for clk_i (output 0) also the ring model's duty (clk_i's high time), so that the
  // waveform and the detector agree. The model's comparison is strict (hi: duty > hi_pct, lo:
  // duty < lo_pct), settles at once and has no hysteresis or offset, so any margin is unambiguous:
  // beyond is threshold +-0.5 %, inside threshold -+1 % (54 / 46 %). For each output in turn: 55.5 %
  // flags its dcd_hi bit alone (MON_DUTY [4 + i]) and st_fail; the flag stays in MON_DUTY after the
  // duty is back (sticky); a clear then leaves MON_DUTY 0 and st_fail low; 44.5 % the same with its
  // dcd_lo bit alone (MON_DUTY [i]); 54 % and 46 % flag nothing over 64 cycles. Lock held throughout.
  task automatic set_duty(input int i, input real d);
    u.u_ana.u_dcd.duty_pct[i] = d;
    if (i == 0) u.u_ana.u_ring.duty = d / 100.0;
  endtask

  task automatic case_duty_each();
    bit got;
    logic [DW-1:0] r, s;
    real hi, lo, nom[4];
    string oname[4];
    oname[0] = "clk_i";
    oname[1] = "clk_q";
    oname[2] = "clk_ib";
    oname[3] = "clk_qb";
    u.reset_pulse();
    u.reg_write(A_CTRL, DW'((1 << C_START) | (1 << C_RELOCK)));
    wait_lock(2000, got);
    check(got, "lock flag");
    u.cycles(64);
    hi = u.u_ana.u_dcd.hi_pct;
    lo = u.u_ana.u_dcd.lo_pct;
    for (int i = 0; i < 4; i++) nom[i] = u.u_ana.u_dcd.duty_pct[i];
    u.reg_read(A_MON_DUTY, r);
    check(r == 16'h0000 && u.st_fail === 1'b0,
          $sformatf("at the file's duties (%.1f %.1f %.1f %.1f %%): MON_DUTY %h, st_fail %b", nom[0], nom[1], nom[2], nom[3], r, u.st_fail));
    lk_dropped = 1'b0;
    lk_watch = 1'b1;
    for (int i = 0; i < 4; i++) begin
      for (int side = 0; side < 2; side++) begin
        real d;
        logic [7:0] want;
        string sname;
        d = (side == 0) ? hi + 0.5 : lo - 0.5;
        want = (side == 0) ? 8'(1 << (4 + i)) : 8'(1 << i);
        sname = (side == 0) ? "dcd_hi" : "dcd_lo";
        set_duty(i, d);
        u.cycles(8);
        u.reg_read(A_MON_DUTY, r);
        u.reg_read(A_STATUS, s);
        check(r == DW'(want) && u.st_fail === 1'b1 && s[7] === 1'b1,
              $sformatf("%s at %.1f %%: MON_DUTY %h (want %h, its %s alone), st_fail %b, STATUS.st_fail %b",
                        oname[i], d, r, want, sname, u.st_fail, s[7]));
        set_duty(i, nom[i]);
        u.cycles(8);
        u.reg_read(A_MON_DUTY, r);
        check(r == DW'(want) && u.st_fail === 1'b1,
              $sformatf("%s back at %.1f %%: MON_DUTY %h and st_fail %b held until cleared", oname[i], nom[i], r, u.st_fail));
        u.reg_write(A_STATUS, 16'h0080);
        u.cycles(16);
        u.reg_read(A_MON_DUTY, r);
        check(r == 16'h0000 && u.st_fail === 1'b0,
              $sformatf("%s back at %.1f %%, cleared: MON_DUTY %h, st_fail %b", oname[i], nom[i], r, u.st_fail));
      end
      for (int side = 0; side < 2; side++) begin
        real d;
        d = (side == 0) ? hi - 1.0 : lo + 1.0;
        set_duty(i, d);
        u.cycles(64);
        u.reg_read(A_MON_DUTY, r);
        check(r == 16'h0000 && u.st_fail === 1'b0,
              $sformatf("%s at %.1f %% (inside): MON_DUTY %h, st_fail %b", oname[i], d, r, u.st_fail));
      end
      set_duty(i, nom[i]);
      u.cycles(8);
    end
    lk_watch = 1'b0;
    check(!lk_dropped, "lock held and no lol through the duty steps");
  endtask

  // ref_lost: the reference is lost and comes back, twice, in lock (CTRL start and relock, no
  // calibration; CTRL.mon_all set after the lock flag so that the monitor judges through the loss).
  // How the bench does it: ilcm_closed_loop's reference source takes each half period from tref_ns
  // when it starts that half (set_fref()); the bench sets a period of 2 L in the middle of a high
  // half and puts the period back after the falling edge, so the reference rests low for L = 2 us
  // (instead of 2 ns) and then runs on at fref with an arbitrary phase. Everything in the logic is
  // clocked by clk_ref (div8 only feeds the edge counter), so nothing can change in the logic while
  // the reference is stopped: the lock flag stays as it was (printed), the ring runs free at the
  // held codes, injection and detector stop. Per the RTL, once edges come back:
  //   stop: a lock-detector window that holds the stop's div8 edges is slewing: lol within two
  //         windows (64 cycles plus the count's latency), lock low; relock from the present code
  //         (acquisition, no band search); the lock flag again, lol low, lol_seen; the monitor's
  //         window that holds the stop counts 2048 + f_ring / 8 * (L - T/2) (+-3). Done twice:
  //         with CTRL.mon_all that window is judged all through and sets st_fail; with the
  //         product's setting (judge = lock) the lock flag drops inside it, so the RTL's rule (a
  //         window is judged only when judge was high all through it) leaves st_fail low and lol
  //         carries the loss. After a clear, a whole window in lock gives 2048 +-1, no st_fail.
  //   moved: the reference moves to 150 MHz (2.4 GHz out, below every band; tests/cases/
  //         model_params_fref_low.txt's value): lol, relock, acquisition that cannot end in lock,
  //         then the band search, and FAIL with cause 1 (ring off, cal_fail); st_fail (mon_all).
  //         The reference comes back to fref: FAIL is the RTL's end state and holds (1000 cycles),
  //         CTRL.restart starts again and the lock flag comes back; a clear then holds st_fail low.
  task automatic case_ref_lost();
    localparam real L_NS = 2000.0;
    bit got, saw_lol, saw_band, lock_in_stop;
    real fref, f_stop, expect_cnt;
    int b0, n_after;
    logic [DW-1:0] r, s;
    u.reset_pulse();
    fref = u.u_ana.fref_hz;  // loaded by now
    u.reg_write(A_CTRL, DW'((1 << C_START) | (1 << C_RELOCK)));
    wait_lock(2000, got);
    check(got, "first lock");
    u.reg_write(A_CTRL, DW'((1 << C_START) | (1 << C_RELOCK) | (1 << C_MON_ALL)));
    wait_mon_done(MON_WIN + 8, got);  // the window that held the start-up ends
    u.reg_write(A_STATUS, 16'h0280);  // clear st_fail and lol_seen
    wait_mon_done(MON_WIN + 8, got);  // a window all in lock
    u.reg_read(A_MON_COUNT, r);
    check(got && u.st_fail === 1'b0 && u.lock === 1'b1 && (int'(r) - 2048) * (int'(r) - 2048) <= 1,
          $sformatf("before the loss: locked, MON_COUNT %0d, st_fail %b", r, u.st_fail));
    // two stops: the first with CTRL.mon_all (the monitor judges through the loss), the second
    // with the product's setting (judge = lock alone)
    for (int pass = 0; pass < 2; pass++) begin
      string pn;
      pn = (pass == 0) ? "stop (mon_all)" : "stop (judge = lock)";
      if (pass == 1) u.reg_write(A_CTRL, DW'((1 << C_START) | (1 << C_RELOCK)));
      b0 = int'(u.band);
      // ---- stop: in the middle of a monitor window, at the middle of a high half
      u.cycles(MON_WIN / 2);
      #(1.0e9 / fref / 4.0);
      f_stop = u.u_ana.u_ring.f_now;
      u.set_fref(1.0e9 / (2.0 * L_NS));  // period 2 L: the next half (low) lasts L
      #(1.0e9 / fref / 2.0);             // past the falling edge
      u.set_fref(fref);
      #(L_NS / 2.0);
      lock_in_stop = (u.lock === 1'b1);
      $display("# ref_lost: %s: reference stopped (low) for %.0f ns; in the stop lock %b lol %b, ring free at %.6g Hz (band %0d dac %0d)",
               pn, L_NS, u.lock, u.lol, u.u_ana.u_ring.f_now, u.band, u.dac);
      u.cycles(1);  // the first edge after the stop
      saw_lol = 1'b0;
      n_after = 0;
      for (int i = 0; i < 2 * LK_WIN + 8; i++) begin
        u.cycles(1);
        n_after++;
        if (u.lol === 1'b1) begin
          saw_lol = 1'b1;
          break;
        end
      end
      check(saw_lol, $sformatf("%s: lol %0d reference cycles after the reference came back (at most %0d)", pn, n_after, 2 * LK_WIN + 8));
      check(u.lock === 1'b0, $sformatf("%s: lock low at the loss", pn));
      // the monitor's window that holds the stop
      expect_cnt = 2048.0 + f_stop / 8.0 * (L_NS - 1.0e9 / fref / 2.0) * 1.0e-9;
      wait_mon_done(MON_WIN + 8, got);
      u.reg_read(A_MON_COUNT, r);
      check(got && absr(real'(r) - expect_cnt) <= 3.0,
            $sformatf("%s: the monitor's window over the stop counts %0d (want %.1f +-3: 2048 + f_ring / 8 x %.0f ns)",
                      pn, r, expect_cnt, L_NS - 1.0e9 / fref / 2.0));
      // the window held judge high all through only with CTRL.mon_all: lock drops within it
      if (pass == 0) check(u.st_fail === 1'b1, $sformatf("%s: st_fail from that window (judged all through)", pn));
      else check(u.st_fail === 1'b0, $sformatf("%s: no st_fail from that window (lock dropped in it: not judged)", pn));
      saw_band = 1'b0;
      got = 1'b0;
      for (int i = 0; i < 3000; i++) begin
        u.cycles(1);
        if (u.u_ctrl.state == 4'd2) saw_band = 1'b1;
        if (u.lock === 1'b1) begin
          got = 1'b1;
          break;
        end
      end
      check(got, $sformatf("%s: relock after the reference came back", pn));
      check(!saw_band && int'(u.band) == b0, $sformatf("%s: relocked from the present code, no band search (band %0d, was %0d)", pn, u.band, b0));
      check(u.lol === 1'b0, $sformatf("%s: lol low again at the new lock", pn));
      u.reg_read(A_STATUS, s);
      check(s[9] === 1'b1, $sformatf("%s: STATUS.lol_seen holds the loss (STATUS %h)", pn, s));
      wait_mon_done(MON_WIN + 8, got);  // the window that held the relock ends
      u.reg_write(A_STATUS, 16'h0280);  // clear st_fail and lol_seen
      wait_mon_done(MON_WIN + 8, got);  // a window all in lock
      u.reg_read(A_MON_COUNT, r);
      check(got && u.st_fail === 1'b0 && u.lock === 1'b1 && (int'(r) - 2048) * (int'(r) - 2048) <= 1,
            $sformatf("%s: after a clear, a whole window in lock: MON_COUNT %0d, st_fail %b, lock %b", pn, r, u.st_fail, u.lock));
    end
    u.reg_write(A_CTRL, DW'((1 << C_START) | (1 << C_RELOCK) | (1 << C_MON_ALL)));
    // ---- moved: the reference at 150 MHz
    u.set_fref(150.0e6);
    wait_lol(200, saw_lol);
    check(saw_lol, "moved: lol after the reference moved to 150 MHz");
    got = 1'b0;
    saw_band = 1'b0;
    for (int i = 0; i < 8000; i++) begin
      u.cycles(1);
      if (u.u_ctrl.state == 4'd2) saw_band = 1'b1;
      if (u.lock === 1'b1) got = 1'b1;
      if (u.cal_fail === 1'b1) break;
    end
    u.cycles(4);
    u.reg_read(A_STATUS, s);
    check(u.cal_fail === 1'b1 && s[3:0] == 4'd10 && s[13:11] == 3'd1 && saw_band,
          $sformatf("moved: the relock's band search ends in FAIL, cause 1 (STATUS %h, band search %b)", s, saw_band));
    check(!got, "moved: no lock flag at 150 MHz");
    check(u.en === 1'b0 && u.inj_en === 1'b0, "moved: ring and injection off in FAIL");
    check(u.st_fail === 1'b1, "moved: st_fail (the monitor judged the moved reference, CTRL.mon_all)");
    u.set_fref(fref);
    u.cycles(1000);
    u.reg_read(A_STATUS, s);
    check(u.cal_fail === 1'b1 && s[3:0] == 4'd10 && u.lock === 1'b0,
          $sformatf("moved: back at %.0f MHz, FAIL holds until CTRL.restart (STATUS %h)", fref * 1.0e-6, s));
    u.reg_write(A_CTRL, DW'((1 << C_START) | (1 << C_RELOCK) | (1 << C_MON_ALL) | (1 << C_RESTART)));
    wait_lock(2500, got);
    check(got && u.cal_fail === 1'b0 && u.lol === 1'b0, $sformatf("moved: CTRL.restart, lock again (cal_fail %b, lol %b)", u.cal_fail, u.lol));
    wait_mon_done(MON_WIN + 8, got);  // the window that held the relock ends
    u.reg_write(A_STATUS, 16'h0280);  // clear st_fail and lol_seen
    wait_mon_done(MON_WIN + 8, got);  // a window all in lock
    u.reg_read(A_MON_COUNT, r);
    check(got && u.st_fail === 1'b0 && u.lock === 1'b1 && (int'(r) - 2048) * (int'(r) - 2048) <= 1,
          $sformatf("moved: after a clear, a whole window in lock: MON_COUNT %0d, st_fail %b", r, u.st_fail));
    $display("# ref_lost: lock flag during the stop: %b (the logic has no clock then)", lock_in_stop);
  endtask

  // slip_drop, slip_hold (tests/cases/model_params_slip.txt: the typical file with the detector's
  // null on the injection's, bb_offset_ps 0, so that the settling code does not move with beta):
  // from presets 4 LSB above the settling code (CTRL start, preset, relock; no calibration) to the
  // lock flag, held 256 cycles; then the injection is weakened in the model (beta 0.05 each side,
  // written at run time: it holds the ring only while the ring runs within 0.025 output periods a
  // reference cycle of 16 fref, 6.25 MHz; at the file's 0.5 the product's acquisition ends, at 0.05
  // it did not, in 512 cycles) and the lock must hold 256 cycles more. slip_drop then adds 12.5 MHz
  // to the ring's free-running frequency (set_offset: 0.05 periods a cycle, twice the injection's
  // reach): the ring slips about one period in 22 cycles (the model: 12.4 periods in 9 windows),
  // its decisions stay two-sided and each window's half-edge count (div8's rising and falling
  // edges) 128 or 129, so only the count summed over the windows since they started (ilcm_lock_det's
  // slip check) can see it; lol must come within 1024 cycles, with the ring's phase (the model's own,
  // against 16 x the reference edges) slipped more than 4 periods (one half-edge) by then, and every
  // window up to the one that dropped the flag must have passed its own checks (8 .. 24 early,
  // 127 .. 129 half-edges). slip_hold keeps the offset at
  // 0 for 4096 cycles: the lock flag held, no lol, the ring's phase within one period of where it
  // started, every window's sum of counts within +/-1.
  task automatic case_slip();
    localparam int LIMIT = 1024;
    localparam int HOLD = 4096;
    int b, c, n_win, n_own_ok, last_early, last_div, acc_max;
    longint n0;
    bit got, saw_lol, dropped;
    real cs, fref, ph0, ph, slip, slip_max;
    u.reset_pulse();
    fref = u.u_ana.fref_hz;
    u.best_codes(16.0 * fref, b, c);
    settle_code(b, 16, cs);
    start_presets(b, int'(cs) + 4, 16);
    wait_lock(2000, got);
    check(got, $sformatf("lock flag from presets band %0d code %0d", b, int'(cs) + 4));
    u.cycles(256);
    u.u_ana.u_ring.beta_early = 0.05;
    u.u_ana.u_ring.beta_late = 0.05;
    u.cycles(256);
    check(u.lock === 1'b1 && u.lol === 1'b0, "lock held 256 cycles, then 256 more with beta 0.05");
    if (cname == "slip_drop") u.u_ana.u_ring.set_offset(0.05 * fref);
    // watch at falling reference edges: the ring's phase (cycles) against 16 x the reference edges
    // since the start, and each lock-detector window in its last cycle (before the edge that ends it)
    saw_lol = 1'b0;
    dropped = 1'b0;
    n_win = 0;
    n_own_ok = 0;
    acc_max = 0;
    slip_max = 0.0;
    last_early = -1;
    last_div = -1;
    @(negedge u.ref_clk);
    n0 = u.n_ref;
    ph0 = u.u_ana.u_ring.phi_upd + u.u_ana.u_ring.f_now * (now_ns() * 1.0e-9 - u.u_ana.u_ring.t_upd);
    slip = 0.0;
    for (int i = 0; i < ((cname == "slip_drop") ? LIMIT : HOLD); i++) begin
      @(negedge u.ref_clk);
      ph = u.u_ana.u_ring.phi_upd + u.u_ana.u_ring.f_now * (now_ns() * 1.0e-9 - u.u_ana.u_ring.t_upd);
      slip = (ph - ph0) - 16.0 * real'(u.n_ref - n0);
      if (absr(slip) > slip_max) slip_max = absr(slip);
      if (u.u_ctrl.u_lock.run && u.u_ctrl.u_lock.run_q && u.u_ctrl.u_lock.n_cyc == 5'(LK_WIN - 1)) begin
        n_win++;
        last_early = int'(u.u_ctrl.u_lock.n_early_nx);
        last_div = int'(u.u_ctrl.u_lock.n_div_nx);
        if (last_early >= LK_BAL_LO && last_early <= LK_BAL_HI && last_div >= 4 * LK_WIN - 1 && last_div <= 4 * LK_WIN + 1)
          n_own_ok++;
        if (int'(u.u_ctrl.u_lock.acc_nx) > acc_max) acc_max = int'(u.u_ctrl.u_lock.acc_nx);
        if (-int'(u.u_ctrl.u_lock.acc_nx) > acc_max) acc_max = -int'(u.u_ctrl.u_lock.acc_nx);
      end
      if (u.lock !== 1'b1 || u.lol !== 1'b0) dropped = 1'b1;
      if (u.lol === 1'b1) begin
        saw_lol = 1'b1;
        break;
      end
    end
    $display("# %s: %0d windows, %0d passing their own checks, the last %0d early %0d div8 edges; slip %.2f periods (largest %.2f); largest sum %0d",
             cname, n_win, n_own_ok, last_early, last_div, slip, slip_max, acc_max);
    if (cname == "slip_drop") begin
      check(saw_lol && u.lock === 1'b0, $sformatf("lol and lock low within %0d cycles of a 12.5 MHz offset (%0d windows)", LIMIT, n_win));
      check(slip >= 4.0, $sformatf("the ring slipped %.2f output periods by the loss (more than 4)", slip));
      check(n_win >= 2 && n_own_ok == n_win,
            $sformatf("every window before the loss passed its own checks (%0d of %0d; the last %0d early, %0d edges): the sum alone saw the slip",
                      n_own_ok, n_win, last_early, last_div));
      u.u_ana.u_ring.set_offset(0.0);
    end else begin
      check(!dropped, $sformatf("lock held, no lol, for %0d cycles", HOLD));
      check(slip_max <= 1.0, $sformatf("the ring's phase within one period of its start (largest %.3f)", slip_max));
      check(n_win >= HOLD / LK_WIN - 1 && acc_max <= 1, $sformatf("every one of %0d windows' sum of counts within +/-1 (largest %0d)", n_win, acc_max));
    end
  endtask

  initial begin
    if (!$value$plusargs("case=%s", cname)) $fatal(1, "logic_bench: no +case=NAME");
    case (cname)
      "registers": case_registers();
      "preset_lock": case_preset_lock();
      "handover": case_handover();
      "handover_lag": case_handover_lag();
      "cold_start": case_cold_start();
      "calibration", "calibration_neg": case_calibration();
      "loss_relock": case_loss_relock();
      "cal_fail_low", "cal_fail_high": case_cal_fail();
      "monitor": case_monitor();
      "duty_flag": case_duty_flag();
      "monitor_tol": case_monitor_tol();
      "duty_each": case_duty_each();
      "ref_lost": case_ref_lost();
      "slip_drop", "slip_hold": case_slip();
      "acq_range": case_acq_range();
      "acq_preset_far": case_acq_preset_far();
      default: $fatal(1, "logic_bench: unknown case %s", cname);
    endcase
    if (n_chk == 0) $fatal(1, "logic_bench: case %s ran no check", cname);
    $display("case %s failed %0d of %0d", cname, n_bad, n_chk);
    $finish;
  end
endmodule
