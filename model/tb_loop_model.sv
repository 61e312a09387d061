// tb_loop_model: the tracking loop closed around the real integrator (rtl/ilcm_track.sv) with the
// behavioural ring, detector and DAC (model/ilcm_ring_bb_model.sv), to choose the loop gain.
//
// Three studies, chosen by +mode= (default all), and the hand-over study (+mode=handover only):
//   settle  acquisition from a preset code 6 LSB off the settling code, with a quarter output
//           period of phase error, noiseless (as the transistor loop run is) and with 0.5 ps rms of
//           detector noise; beta 0.3 to 0.7, both signs of the offset, DAC lag 0 and 1 cycle;
//           per gain: the last cycle outside +/-2 LSB of the settling code, the code's peak-to-peak
//           dither and the detector error's peak-to-peak over the last 32 cycles.
//   lin     the loop linearised at the detector's timing noise sigma_t (Kbb = sqrt(2/pi)/sigma_t):
//           L(z) = Ki Kbb Kdac T_ref / f * z^-4 / ((1 - z^-1)(1 - (1 - beta) z^-1)), where z^-4 is
//           the ring's cycle (1), the synchroniser (2) and the accumulator (1); unity-gain
//           frequency and phase margin from L on the unit circle, next to the first-order
//           relations f_c ~ G fref / 2 pi, G = Ki Kdac Kbb T_ref / (f beta).
//   step    the same loop in time, with Gaussian noise of sigma_t at the detector: the mean over
//           seeds of the code's response to a step of the free-running frequency (a quarter LSB),
//           whose 63 % time gives a measured f_c = fref / (2 pi tau), to compare with lin.
//   handover the transistor bench's logic (rtl/ilcm_loop_core.sv with rtl/ilcm_handover.sv) around a
//           second ring model, started as a bench run starts: per start (beta 0.3 to 0.7, 4 to 6 LSB
//           and 0.25 to 0.35 of a period off, four views) the settled flag's cycle and the judge
//           of benches/measure.py's lock verdict. Its logic settings are the HV_ parameters
//           (defaults: the package's ACQ_HOLD, ACQ_HOLD_MIN, ACQ_BLIND, ACQ_BACK, R_GAIN_ACQ and
//           benches/loop.py's HIST, MIN_TOGGLES, TRK_MIN = 16, 1, 4); a sweep sets them with
//           -GHV_HOLD=6 and the like at the Verilator build.
// Settings by plusargs (defaults: typical corner's first guesses): +fref= (Hz) +kdac= (Hz/LSB)
// +code0= (settling code, need not be whole) +nseeds= (step study, default 400); F and GW are parameters (-P / -G).
// Run: bash model/run_loop_model.sh   (writes build/model/loop_model.log)
`timescale 1ns / 1ps

module tb_loop_model;
  parameter int F = 10;
  parameter int GW = 8;
  localparam int ND = 8;

  // the hand-over study's logic settings (ilcm_loop_core's, -G at the build)
  parameter int HV_HOLD = ilcm_pkg::ACQ_HOLD;
  parameter int HV_HOLD_MIN = ilcm_pkg::ACQ_HOLD_MIN;
  parameter int HV_BLIND = ilcm_pkg::ACQ_BLIND;
  parameter int HV_BACK = ilcm_pkg::ACQ_BACK;
  parameter int HV_GAIN_ACQ = int'(ilcm_pkg::R_GAIN_ACQ);
  parameter int HV_HIST = 16;
  parameter int HV_MIN_TOGGLES = 1;
  parameter int HV_TRK_MIN = 4;  // benches/loop.py's TRK_MIN when the study's figures were taken (6 now)
  parameter bit HV_RELOAD = 1'b1;
  parameter int HV_FLAG_BY = 100;  // the settled flag's latest cycle that the loop bench's tt run allows:
                                   // its max_cycles 145 less the window 32, the step's 12 and TRK_WAIT 1

  logic clk_ref = 1'b0;
  logic rst_n = 1'b0;
  logic en = 1'b0;
  logic bb;
  logic [GW-1:0] gain = '0;
  logic [ND-1:0] preset = 8'd128;
  logic [ND-1:0] dac;
  logic sat_lo, sat_hi, bb_sync;

  real fref = 250e6;
  real kdac = 1.5e6;
  real code0 = 128.3;
  real tref_ns = 4.0;
  int nseeds = 400;

  ilcm_track #(
      .ND(ND),
      .F (F),
      .GW(GW)
  ) dut (
      .clk_ref(clk_ref),
      .rst_n(rst_n),
      .en(en),
      .bb(bb),
      .gain(gain),
      .preset(preset),
      .load(1'b0),
      .load_code('0),
      .dac(dac),
      .sat_lo(sat_lo),
      .sat_hi(sat_hi),
      .bb_sync(bb_sync)
  );

  ilcm_ring_bb_model #(.ND(ND)) ring (
      .clk_ref(clk_ref),
      .dac(dac),
      .bb(bb)
  );

  initial begin
    forever begin
      #(tref_ns / 2.0);
      clk_ref = ~clk_ref;
    end
  end

  // ---- the hand-over study: the transistor bench's logic (ilcm_loop_core, PRESET 512) around a
  // second ring model (10-bit code) on its own reference, started as the bench starts a run: reset
  // released before the first reference edge, which is cycle 0; the injection acts from it
  localparam int HND = ilcm_pkg::ND;
  logic hv_clk = 1'b0, hv_rst_n = 1'b1, hv_bb;  // rst_n falls in each case: an edge for Icarus' 4-state reset
  logic [HND+7:0] hv_out;
  ilcm_loop_core #(
      .PRESET(512),
      .GAIN_ACQ(HV_GAIN_ACQ),
      .HOLD(HV_HOLD),
      .HOLD_MIN(HV_HOLD_MIN),
      .BLIND(HV_BLIND),
      .BACK(HV_BACK),
      .RELOAD(HV_RELOAD),
      .HIST(HV_HIST),
      .MIN_TOGGLES(HV_MIN_TOGGLES),
      .TRK_MIN(HV_TRK_MIN),
      .WINDOW(32),
      .STEP_CYCLES(10)
  ) hv_core (
      .in_v ({1'b0, hv_bb, hv_rst_n, hv_clk}),
      .out_v(hv_out)
  );
  ilcm_ring_bb_model #(.ND(HND)) hv_ring (
      .clk_ref(hv_clk),
      .dac(hv_out[HND-1:0]),
      .bb(hv_bb)
  );

  task automatic cycles(input int n);
    repeat (n) @(posedge clk_ref);
    #(tref_ns * 0.75);
  endtask

  // reset the integrator and the model, load a preset, start tracking with the given error
  task automatic start(input real beta, input int g, input real sigma, input int unsigned seed,
                       input real tau_dac, input int p, input real e0);
    en = 1'b0;
    rst_n = 1'b0;
    gain = GW'(g);
    preset = ND'(p);
    ring.fref = fref;
    ring.kdac = kdac;
    ring.code0 = code0;
    ring.beta = beta;
    ring.sigma_t = sigma;
    ring.seed = seed;
    ring.tau_dac = tau_dac;
    ring.df_ext = 0.0;
    cycles(2);
    rst_n = 1'b1;
    cycles(4);
    ring.restart(e0, real'(p));
    en = 1'b1;
  endtask

  // ---------------- settle study
  task automatic settle_case(input real beta, input int g, input real sigma, input real tau_dac,
                             input int off, output int t_settle, output int dither_pp,
                             output real e_pp_ps, output int slips);
    localparam int NC = 400;
    int c, cmin, cmax;
    real emin, emax, e0;
    e0 = 0.25 / (16.0 * fref);  // a quarter output period
    start(beta, g, sigma, 32'd7 + 32'(g), tau_dac, int'(code0 + 0.5) + off, (off > 0) ? -e0 : e0);
    t_settle = 0;
    cmin = 999;
    cmax = -1;
    emin = 1.0;
    emax = -1.0;
    for (int k = 1; k <= NC; k++) begin
      cycles(1);
      c = int'(dac);
      if ((real'(c) - code0 > 2.0) || (code0 - real'(c) > 2.0)) t_settle = k;
      if (k > NC - 64) begin
        if (c < cmin) cmin = c;
        if (c > cmax) cmax = c;
      end
      if (k > NC - 32) begin
        if (ring.e_before < emin) emin = ring.e_before;
        if (ring.e_before > emax) emax = ring.e_before;
      end
    end
    dither_pp = cmax - cmin;
    e_pp_ps = (emax - emin) * 1e12;
    slips = ring.slips;
  endtask

  // ---------------- hand-over study: one bench-like run, judged as benches/measure.py's
  // lock_verdict judges the transistor run: the window is the 32 cycles after the settled flag's
  // edge S (cycles S+1 .. S+32, the step after them); final code and phase are the window's medians;
  // settled_before_window: from a cycle at least 4 before the window, every cycle to the window's
  // end within +/-2 % of an output period and +/-2 LSB of them; start_dac_ok: the preset at least
  // 4 LSB from the final code; start_phase: the first edge's phase against the final lock (UI).
  localparam int HNC = 220;
  int hv_code[HNC];
  real hv_e[HNC];
  bit hv_set[HNC];
  real mq[32];  // the window's 32 values, for median32 (module scope: Icarus takes no queue argument)
  function automatic real median32();  // insertion sort of mq, then the mean of the middle two
    real t;
    int j;
    for (int i = 1; i < 32; i++) begin
      t = mq[i];
      j = i - 1;
      while (j >= 0 && mq[j] > t) begin
        mq[j+1] = mq[j];
        j--;
      end
      mq[j+1] = t;
    end
    return 0.5 * (mq[15] + mq[16]);
  endfunction
  function automatic real wrap_ui(input real x);  // to (-0.5, 0.5]
    return x - $ceil(x - 0.5);
  endfunction
  task automatic handover_case(input real beta, input int off, input real ph0_ui, input real sigma,
                               input real tau_dac, input int n_lock, input bit sin_pull,
                               output int s_flag, output int s_idx, output bit ok_settled,
                               output bit ok_dac, output real start_ui, output real dac_err,
                               output int slips);
    real t_out, e_med, c_med, p;
    int first, last_bad;
    t_out = 1.0 / (16.0 * fref);
    hv_ring.fref = fref;
    hv_ring.kdac = kdac;
    // the balance lies |off| + the fraction of +code0 from the preset, on the side of -off
    hv_ring.code0 = 512.0 - real'(off) - ((off > 0) ? 1.0 : -1.0) * (code0 - $floor(code0));
    hv_ring.beta = beta;
    hv_ring.sigma_t = sigma;
    hv_ring.seed = 32'd11 + 32'(off + 16);
    hv_ring.tau_dac = tau_dac;
    hv_ring.df_ext = 0.0;
    hv_ring.n_lock = n_lock;
    hv_ring.sin_pull = sin_pull;
    hv_rst_n = 1'b0;
    #(tref_ns);
    hv_ring.restart(ph0_ui * t_out, 512.0);
    hv_rst_n = 1'b1;
    #(0.1);
    for (int k = 0; k < HNC; k++) begin
      hv_clk = 1'b1;
      #(tref_ns * 0.75);
      hv_code[k] = int'(hv_out[HND-1:0]);
      hv_e[k] = hv_ring.e_before;
      hv_set[k] = hv_out[HND+4];
      hv_clk = 1'b0;
      #(tref_ns * 0.25);
    end
    s_flag = -1;
    for (int k = 0; k < HNC; k++) if (hv_set[k] && s_flag < 0) s_flag = k;
    ok_settled = 1'b0;
    ok_dac = 1'b0;
    s_idx = -1;
    start_ui = 0.0;
    dac_err = 99.0;
    slips = hv_ring.slips;
    if (s_flag < 0 || s_flag + 33 > HNC) return;
    first = s_flag + 1;
    for (int k = 0; k < 32; k++) mq[k] = real'(hv_code[first + k]);
    c_med = median32();
    // the window's median phase, taken about the window's first cycle's so that a wrap does not split it
    for (int k = 0; k < 32; k++) mq[k] = wrap_ui((hv_e[first + k] - hv_e[first]) / t_out);
    e_med = hv_e[first] + median32() * t_out;
    last_bad = -1;
    for (int k = 0; k < first + 32; k++) begin
      p = wrap_ui((hv_e[k] - e_med) / t_out);
      if (p > 0.02 || p < -0.02 || real'(hv_code[k]) - c_med > 2.0 || c_med - real'(hv_code[k]) > 2.0)
        last_bad = k;
    end
    s_idx = last_bad + 1;
    ok_settled = (s_idx <= first - 4);
    ok_dac = (512.0 - c_med >= 4.0) || (c_med - 512.0 >= 4.0);
    start_ui = wrap_ui((hv_e[0] - e_med) / t_out);
    dac_err = c_med - hv_ring.code0;
  endtask

  // ---------------- linearised loop
  task automatic lin_loop(input real ki, input real beta, input real sigma, output real fc,
                          output real pm, output real fc_approx, output real pm_approx);
    real kbb, g0, w, mag, ph, a1, a2, d1, d2, f_out, g_lin, f_inj;
    f_out = 16.0 * fref;
    kbb = $sqrt(2.0 / 3.141592653589793) / sigma;
    g0 = ki * kbb * kdac / (fref * f_out);
    fc = -1.0;
    pm = -999.0;
    for (int i = 0; i < 40000; i++) begin
      w = 1e-5 * $pow(3.141592653589793 / 1e-5, real'(i) / 39999.0);
      d1 = $sqrt((1.0 - $cos(w)) ** 2 + $sin(w) ** 2);
      d2 = $sqrt((1.0 - (1.0 - beta) * $cos(w)) ** 2 + ((1.0 - beta) * $sin(w)) ** 2);
      mag = g0 / (d1 * d2);
      if (mag < 1.0) begin
        a1 = $atan2($sin(w), 1.0 - $cos(w));
        a2 = $atan2((1.0 - beta) * $sin(w), 1.0 - (1.0 - beta) * $cos(w));
        ph = -4.0 * w - a1 - a2;
        fc = w * fref / (2.0 * 3.141592653589793);
        pm = 180.0 + ph * 180.0 / 3.141592653589793;
        break;
      end
    end
    g_lin = g0 / beta;
    fc_approx = g_lin * fref / (2.0 * 3.141592653589793);
    f_inj = -$ln(1.0 - beta) * fref / (2.0 * 3.141592653589793);
    pm_approx = 90.0 - 360.0 * fc_approx * 3.0 / fref - $atan(fc_approx / f_inj) * 180.0 / 3.141592653589793;
  endtask

  // ---------------- step study: mean response of the code to a frequency step, over seeds
  task automatic step_case(input real beta, input int g, input real sigma, input real dstep_lsb,
                           output real fc_td, output real code_rms_lsb, output real e_rms_ps);
    localparam int NPRE = 1500;
    localparam int NPOST = 1200;
    real mean[NPOST];
    real base, target, s2, sm, se2;
    int n2, tau;
    for (int i = 0; i < NPOST; i++) mean[i] = 0.0;
    s2 = 0.0;
    se2 = 0.0;
    n2 = 0;
    for (int s = 0; s < nseeds; s++) begin
      start(beta, g, sigma, 32'd1001 + 32'(s) * 32'd7919, 0.0, int'(code0 + 0.5), 0.0);
      cycles(NPRE - 300);
      base = 0.0;
      for (int k = 0; k < 300; k++) begin
        cycles(1);
        base += real'(dac) / 300.0;
        s2 += (real'(dac) - code0) ** 2;
        se2 += ring.e_before ** 2;
        n2++;
      end
      ring.df_ext = -dstep_lsb * kdac;  // the ring slows: the code must rise by dstep_lsb
      for (int k = 0; k < NPOST; k++) begin
        cycles(1);
        mean[k] += (real'(dac) - base) / real'(nseeds);
      end
    end
    if ($test$plusargs("trace"))
      for (int k = 0; k < NPOST; k += 50) $display("trace k=%0d mean_dcode=%.4f", k, mean[k]);
    // the DAC code is whole: its mean over seeds is smoothed over 16 cycles (centred) before
    // the 63 % point is found
    target = (1.0 - $exp(-1.0)) * dstep_lsb;
    tau = -1;
    for (int k = 8; k < NPOST - 8; k++) begin
      sm = 0.0;
      for (int j = -8; j < 8; j++) sm += mean[k + j] / 16.0;
      if (sm >= target) begin
        tau = k + 1;
        break;
      end
    end
    // three reference cycles of the response are the loop's pure latency, not its time constant
    fc_td = (tau > 3) ? fref / (2.0 * 3.141592653589793 * real'(tau - 3)) : -1.0;
    code_rms_lsb = $sqrt(s2 / real'(n2));
    e_rms_ps = $sqrt(se2 / real'(n2)) * 1e12;
  endtask

  string mode;
  real betas[5] = '{0.3, 0.4, 0.5, 0.6, 0.7};
  real sigmas[3] = '{0.3e-12, 0.5e-12, 1.0e-12};
  int gains_acq[7] = '{32, 64, 96, 128, 160, 192, 255};
  int gains_trk[8] = '{1, 2, 3, 4, 6, 8, 12, 16};
  initial begin
    int ts, dpp, sl, worst_ts, worst_dpp, worst_sl;
    real epp, worst_epp, fc, pm, fca, pma, fct, crms;
    if (!$value$plusargs("mode=%s", mode)) mode = "all";
    if (!$value$plusargs("fref=%f", fref)) fref = 250e6;
    if (!$value$plusargs("kdac=%f", kdac)) kdac = 1.5e6;
    if (!$value$plusargs("code0=%f", code0)) code0 = 128.3;
    if (!$value$plusargs("nseeds=%d", nseeds)) nseeds = 400;
    tref_ns = 1e9 / fref;
    $display("loop model: fref = %.1f MHz, f = %.3f GHz, Kdac = %.2f MHz/LSB, code0 = %.2f, F = %0d, GW = %0d",
             fref / 1e6, 16.0 * fref / 1e9, kdac / 1e6, code0, F, GW);

    if (mode == "all" || mode == "settle") begin
      $display("== settle: preset code0 +/- 6 LSB, a quarter output period of phase error, 400 cycles");
      $display("   worst over beta 0.3..0.7, offset +6 and -6, DAC lag 0 and 1 cycle");
      for (int sg = 0; sg < 2; sg++) begin
        for (int gi = 0; gi < 7; gi++) begin
          worst_ts = 0;
          worst_dpp = 0;
          worst_epp = 0.0;
          worst_sl = 0;
          for (int bi = 0; bi < 5; bi++)
          for (int oi = 0; oi < 2; oi++)
          for (int li = 0; li < 2; li++) begin
            settle_case(betas[bi], gains_acq[gi], sg * 0.5e-12, real'(li), oi ? -6 : 6, ts, dpp, epp, sl);
            if (ts > worst_ts) worst_ts = ts;
            if (dpp > worst_dpp) worst_dpp = dpp;
            if (epp > worst_epp) worst_epp = epp;
            worst_sl += sl;
          end
          $display("settle sigma=%.1fps gain=%0d (Ki=%.4f LSB/cycle): settle_cycles_worst=%0d dither_pp_lsb_worst=%0d e_pp32_ps_worst=%.2f slips=%0d",
                   sg * 0.5, gains_acq[gi], real'(gains_acq[gi]) / real'(1 << F), worst_ts, worst_dpp,
                   worst_epp, worst_sl);
        end
      end
      $display("== settle detail, gains 128 and 160, noiseless, no DAC lag");
      for (int gi = 3; gi < 5; gi++)
      for (int bi = 0; bi < 5; bi++) begin
        settle_case(betas[bi], gains_acq[gi], 0.0, 0.0, 6, ts, dpp, epp, sl);
        $display("settle_detail gain=%0d beta=%.1f offset=+6: settle_cycles=%0d dither_pp_lsb=%0d e_pp32_ps=%.2f",
                 gains_acq[gi], betas[bi], ts, dpp, epp);
      end
    end

    if (mode == "handover") begin
      int sf, si, sl, worst_sf, n_bad, n_dac, n_set, n_late, n_noflag, n_far;
      bit oks, okd;
      real su, de;
      int offs[6] = '{4, 5, 6, -4, -5, -6};
      real phs[6] = '{0.25, 0.30, 0.35, -0.25, -0.30, -0.35};
      $display("== handover: ilcm_loop_core (HOLD %0d HOLD_MIN %0d BLIND %0d BACK %0d RELOAD %0d GAIN_ACQ %0d, settled: TRK_MIN %0d MIN_TOGGLES %0d HIST %0d) around the ring model",
               HV_HOLD, HV_HOLD_MIN, HV_BLIND, HV_BACK, HV_RELOAD, HV_GAIN_ACQ, HV_TRK_MIN, HV_MIN_TOGGLES, HV_HIST);
      $display("   flag: the settled flag's cycle (first reference edge = 0); settle: lock_verdict's settle index; done at flag + 43");
      for (int vi = 0; vi < 4; vi++) begin
        // views: linear pull, one lock point; then two lock points with the sinusoidal pull; each
        // noiseless and with 0.5 ps of detector noise; DAC lag 0
        worst_sf = 0;
        n_bad = 0;
        n_dac = 0;
        n_set = 0;
        n_late = 0;
        n_noflag = 0;
        n_far = 0;
        for (int bi = 0; bi < 5; bi++)
        for (int oi = 0; oi < 6; oi++)
        for (int pi = 0; pi < 6; pi++) begin
          handover_case(betas[bi], offs[oi], phs[pi], (vi % 2) * 0.5e-12, 0.0, (vi < 2) ? 1 : 2,
                        vi >= 2, sf, si, oks, okd, su, de, sl);
          if (sf > worst_sf || sf < 0) worst_sf = (sf < 0) ? 999 : sf;
          if (!(oks && okd) || sf < 0 || sf > HV_FLAG_BY) n_bad++;
          if (sf < 0) n_noflag++;
          else begin
            if (!okd) n_dac++;
            if (!oks) n_set++;
            if (sf > HV_FLAG_BY) n_late++;
            if (de > 2.0 || de < -2.0) n_far++;
          end
          $display("handover view=%0d beta=%.1f off=%0d ph0=%.2f: flag=%0d settle=%0d settled_before=%0d start_dac_ok=%0d start_ui=%.3f final_code_err=%.2f slips=%0d",
                   vi, betas[bi], offs[oi], phs[pi], sf, si, oks, okd, su, de, sl);
        end
        $display("handover_summary view=%0d (%s, sigma %.1f ps): worst_flag=%0d cases_missed=%0d of 180 (no flag %0d, start_dac_ok 0: %0d, not settled before the window: %0d, flag after cycle %0d: %0d; window's code more than 2 LSB from the balance: %0d)",
                 vi, (vi < 2) ? "one lock point, linear pull" : "two lock points, sinusoidal pull",
                 (vi % 2) * 0.5, worst_sf, n_bad, n_noflag, n_dac, n_set, HV_FLAG_BY, n_late, n_far);
      end
    end

    if (mode == "all" || mode == "lin") begin
      $display("== lin: loop linearised at sigma_t (exact L(z) on the unit circle; first-order relations beside)");
      for (int gi = 0; gi < 8; gi++)
      for (int si = 0; si < 3; si++)
      for (int bi = 0; bi < 5; bi += 2) begin
        lin_loop(real'(gains_trk[gi]) / real'(1 << F), betas[bi], sigmas[si], fc, pm, fca, pma);
        $display("lin gain=%0d sigma=%.1fps beta=%.1f: fc_mhz=%.3f pm_deg=%.1f (first-order: fc_mhz=%.3f pm_deg=%.1f)%s",
                 gains_trk[gi], sigmas[si] * 1e12, betas[bi], fc / 1e6, pm, fca / 1e6, pma,
                 (fc >= 0.5e6 && fc <= 2e6 && pm >= 55.0) ? " in-window" : "");
      end
      $display("== lin: gains in the window (0.5-2 MHz, >= 55 deg) for each beta and sigma_t");
      for (int si = 0; si < 3; si++)
      for (int bi = 0; bi < 5; bi++) begin
        int glo, ghi;
        glo = -1;
        ghi = -1;
        for (int g = 1; g < (1 << GW); g++) begin
          lin_loop(real'(g) / real'(1 << F), betas[bi], sigmas[si], fc, pm, fca, pma);
          if (fc >= 0.5e6 && fc <= 2e6 && pm >= 55.0) begin
            if (glo < 0) glo = g;
            ghi = g;
          end
          if (fc > 2e6) break;
        end
        $display("window sigma=%.1fps beta=%.1f: gains %0d..%0d", sigmas[si] * 1e12, betas[bi], glo, ghi);
      end
    end

    if (mode == "all" || mode == "step") begin
      $display("== step: locked loop with detector noise sigma_t, %0d seeds; mean code response to a step of the free-running frequency by -0.25 LSB x Kdac", nseeds);
      $display("   e_rms: rms error at the detector in lock (noise plus the loop's own dither); fc_lin_eff: the linearised f_c at sqrt(sigma_t^2 + e_rms^2)");
      for (int si = 0; si < 3; si += 2)
      for (int bi = 0; bi < 5; bi += 2)
      for (int g = 2; g <= 8; g *= 2) begin
        real erms, fce, pme;
        lin_loop(real'(g) / real'(1 << F), betas[bi], sigmas[si], fc, pm, fca, pma);
        step_case(betas[bi], g, sigmas[si], 0.25, fct, crms, erms);
        lin_loop(real'(g) / real'(1 << F), betas[bi], $sqrt(sigmas[si] ** 2 + (erms * 1e-12) ** 2), fce, pme, fca, pma);
        $display("step gain=%0d sigma=%.1fps beta=%.1f: fc_time_mhz=%.3f fc_lin_mhz=%.3f e_rms_ps=%.2f fc_lin_eff_mhz=%.3f pm_lin_eff_deg=%.1f code_rms_lsb=%.2f",
                 g, sigmas[si] * 1e12, betas[bi], fct / 1e6, fc / 1e6, erms, fce / 1e6, pme, crms);
      end
    end
    $display("loop model: done");
    $finish;
  end
endmodule
