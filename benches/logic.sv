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
//   cold_start    reset, band search, DAC search, acquisition, tracking: the lock flag within the
//                 specification's 5 us, a band whose DAC range holds 16 fref, lock held, no st_fail;
//                 den (divider enable) low in reset, rising floor(BIAS_WAIT / 2) + 1 reference edges
//                 after en, never high while en is low, and div8 counted (the count moving) before
//                 the band search's first sample
//   calibration   the detector-offset calibration after the lock flag: the trim that leaves at most
//                 one trim step plus 1 ps of offset, the lock flag never dropping, cal_done
//   calibration_neg  the same with the detector's null 7 ps early and beta 0.6 early, 0.4 late
//   loss_relock   the reference moves by +4 % after lock: lol, then a new lock in another band
//   cal_fail_low  a reference of 150 MHz (2.4 GHz out, below every band): cal_fail, no lock, the ring
//                 off, state FAIL with cause 1
//   cal_fail_high a reference of 350 MHz (5.6 GHz, above every band): the same
//   monitor       ring held by overrides 0.3 % above and below 16 fref and 0.02 % off: MON_COUNT
//                 against the count that the model's frequency gives, MON_ERR, st_fail only for
//                 the error beyond MON_TOL
//   duty_flag     clk_ib at 57 % duty (parameter file): st_fail and the duty flag after lock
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
    logic [DW-1:0] r;
    u.reset_pulse();
    wait_lock(2000, got);
    check(got, "lock flag before the calibration");
    dropped = 1'b0;
    for (int i = 0; i < 400000; i++) begin
      u.cycles(1);
      if (u.lock !== 1'b1) dropped = 1'b1;
      if (u.u_ctrl.u_seq.cal_done === 1'b1) break;
    end
    u.reg_read(A_STATUS, r);
    check(r[8] === 1'b1, $sformatf("cal_done (STATUS %h)", r));
    check(!dropped, "lock flag held through the calibration");
    check(u.cal_fail === 1'b0, "no cal_fail");
    step = u.u_ana.u_pulse.trim_ps_per_lsb;
    e_res = u.u_ana.u_bbpd.bb_offset_s * 1.0e12 + step * real'(int'(u.trim) - 16);
    check(absr(e_res) <= step + 1.0,
          $sformatf("trim %0d leaves %.2f ps of detector offset (at most one step %.2f + 1 ps)", u.trim, e_res, step));
    u.reg_read(A_CAL_CODE, r);
    $display("# calibration: trim %0d, tracked code %0d, %.1f us", u.trim, r, now_ns() * 1.0e-3);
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
    saw_lol = 1'b0;
    for (int i = 0; i < 1000; i++) begin
      u.cycles(1);
      if (u.lol === 1'b1) begin
        saw_lol = 1'b1;
        break;
      end
    end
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

  initial begin
    if (!$value$plusargs("case=%s", cname)) $fatal(1, "logic_bench: no +case=NAME");
    case (cname)
      "registers": case_registers();
      "preset_lock": case_preset_lock();
      "cold_start": case_cold_start();
      "calibration", "calibration_neg": case_calibration();
      "loss_relock": case_loss_relock();
      "cal_fail_low", "cal_fail_high": case_cal_fail();
      "monitor": case_monitor();
      "duty_flag": case_duty_flag();
      default: $fatal(1, "logic_bench: unknown case %s", cname);
    endcase
    if (n_chk == 0) $fatal(1, "logic_bench: case %s ran no check", cname);
    $display("case %s failed %0d of %0d", cname, n_bad, n_chk);
    $finish;
  end
endmodule
