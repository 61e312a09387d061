// tb_model: the macro's model (ilcm_analog_model) closed by the logic (ilcm_ctrl), for the two
// model commands (model/run_cold_start.sh, model/run_step.sh). Plusargs: +params=FILE (the
// parameter file), +mode=cold|step; for step: +step_ps=S +band=B +dac=D +trim=T; +max_cycles=N
// (count limit, default 20000 reference cycles).
//   fstep: from the preset codes (as step), the ring's free-running frequency takes steps of +DF and
//         -DF Hz in turn (+df_hz=DF, +reps=N, default 0.2e6 Hz and 64), each after 512 cycles of
//         settling; the DAC code's response, sign-corrected and averaged over the steps, gives the
//         tracking loop's time constant: fstep_tau_cycles (63 % of the final move) and
//         fstep_fc_mhz = fref / (2 pi tau), the loop's bandwidth in the time domain (model).
//   cold: reset held with the ring off, then released; the logic runs its whole sequence (band
//         search, DAC search by counting, acquisition, tracking) to the lock flag. Prints
//         lock_time_us (reset release to the lock flag), cold_start_band, cold_start_dac (at the
//         lock flag), cold_start_cycles; $fatal when no lock flag within the count limit.
//   step: the logic starts from the preset codes (CTRL.preset, trim from TRIM_SET, no calibration),
//         locks, settles LOCK_SETTLE cycles, then the reference takes a phase step of S ps (positive:
//         the reference later). From the step on it prints one line a reference cycle, `k phase_ps`:
//         the output's phase against the reference, i.e. the delay from reference edge k to the
//         next rising clk_i edge, less its mean over the 64 cycles before the step, wrapped into
//         one output period; it starts near -S and settles back to 0. With each such line, one
//         `pre k e_ps`: the ring's timing error just before reference edge k's pulse (negative: the
//         ring early), less its mean over the 64 cycles before the step (the model's clk_i edge sits
//         at the pulse, so `k phase_ps` reads before or after the pulse as the lock point and the
//         step's sign put it; `pre` is before the pulse at every k). It stops when the phase has
//         stayed within max(2 % of |S|, 3 bb_sigma_ps, 0.5 ps, 1.25 x the largest distance of the
//         64 cycles before the step from their mean) of 0 for 64 cycles, after at least 64 cycles,
//         and prints step_settled_cycles and that tolerance (step_tolerance_ps); $fatal when that
//         is not reached by the limit. (The last term: with bb_sigma_ps = 0 the locked loop keeps
//         a limit cycle of one DAC LSB, about Kdac T_ref / (f beta) of phase, which can exceed
//         0.5 ps.)
`timescale 1ns / 1fs

module tb_model;
  import ilcm_pkg::*;

  ilcm_closed_loop u ();

  localparam int LOCK_SETTLE = 1024;

  // +acq_trace: one line a reference cycle, `acq n state dac d_ps` (the sequencer's state, the DAC
  // code, the delay from the reference edge to the next rising clk_i edge), for sizing the
  // acquisition and the gear from a preset code off the null (step mode; lines run_step.sh drops)
  initial begin
    if ($test$plusargs("acq_trace")) begin
      int n;
      n = 0;
      forever begin
        u.cycles(1);
        #(0.9 * u.tref_ns);
        $display("acq %0d %0d %0d %.4f", n, u.u_ctrl.state, u.dac, u.d_ps);
        n++;
      end
    end
  end

  // +freq_trace: one line at each decision of the frequency search (FREQ): the trial code, the count
  // since the window began, the window's shift, the bracket, and the model's free-running frequency
  always @(posedge u.u_ctrl.u_seq.clk_ref)
    if ($test$plusargs("freq_trace") && u.u_ctrl.state == 4'd11 && u.u_ctrl.u_seq.measuring && u.u_ctrl.u_seq.f_at_w)
      $display("freq t=%.1f ns code %0d count %0d window %0d lo %0d hi %0d f %g", $realtime, u.u_ctrl.u_seq.preset,
               u.u_ctrl.u_seq.f_res, u.u_ctrl.u_seq.srch_win << u.u_ctrl.u_seq.f_sh, u.u_ctrl.u_seq.f_lo,
               u.u_ctrl.u_seq.f_hi, u.u_ana.u_ring.f_now);
  initial begin
    string mode;
    int max_cycles, b, d, t;
    real step_ps, t0, tol, t_out_ps;
    logic [DW-1:0] r;
    if (!$value$plusargs("mode=%s", mode)) mode = "cold";
    if (!$value$plusargs("max_cycles=%d", max_cycles)) max_cycles = 20000;
    if (mode == "cold") begin
      u.reset_pulse();
      t0 = u.t_release;
      fork
        begin : wait_lock
          wait (u.lock === 1'b1);
        end
        begin : limit
          u.cycles(max_cycles);
        end
      join_any
      disable fork;
      if (u.lock !== 1'b1) begin
        $display("cold_start_state = %0d", u.u_ctrl.state);
        $fatal(1, "tb_model: no lock flag within %0d reference cycles", max_cycles);
      end
      begin
        real tn;
        tn = $realtime;  // copied first: Verilator 5.046 truncates `$realtime * k` to whole ns
        $display("lock_time_us = %.4f", (tn - t0) * 1.0e-3);
      end
      $display("cold_start_band = %0d", u.band);
      $display("cold_start_dac = %0d", u.dac);
      $display("cold_start_cycles = %0d", u.u_ctrl.lock_time);
      $finish;
    end else if (mode == "step") begin
      if (!$value$plusargs("step_ps=%f", step_ps)) $fatal(1, "tb_model: +step_ps= missing");
      if (!$value$plusargs("band=%d", b)) $fatal(1, "tb_model: +band= missing");
      if (!$value$plusargs("dac=%d", d)) $fatal(1, "tb_model: +dac= missing");
      if (!$value$plusargs("trim=%d", t)) $fatal(1, "tb_model: +trim= missing");
      if (step_ps <= -250.0 || step_ps >= 250.0) $fatal(1, "tb_model: |step_ps| must stay below a quarter reference period");
      if (b < 0 || b >= (1 << NB) || d < 0 || d >= (1 << ND) || t < 0 || t >= (1 << NT))
        $fatal(1, "tb_model: band %0d, dac %0d or trim %0d out of range", b, d, t);
      u.reset_pulse();
      u.reg_write(A_CTRL, 16'h0000);  // stop, configure, start from the presets
      u.reg_write(A_BAND_SET, DW'(b));
      u.reg_write(A_DAC_SET, DW'(d));
      u.reg_write(A_TRIM_SET, DW'(t));
      u.reg_write(A_CTRL, DW'((1 << C_START) | (1 << C_PRESET) | (1 << C_RELOCK)));
      fork
        begin : wait_lock2
          wait (u.lock === 1'b1);
        end
        begin : limit2
          u.cycles(max_cycles);
        end
      join_any
      disable fork;
      if (u.lock !== 1'b1) $fatal(1, "tb_model: no lock from the presets within %0d cycles", max_cycles);
      u.cycles(LOCK_SETTLE);
      t_out_ps = 1.0e12 / (16.0 * u.u_ana.fref_hz);
      begin
        real d_pre, ph, pre[64], wander, e_pre, e_ps;
        int k, n_in;
        int unsigned n_inj;
        d_pre = 0.0;
        e_pre = 0.0;
        for (int i = 0; i < 64; i++) begin
          u.cycles(1);
          #(0.9 * u.tref_ns);  // the next clk_i edge after this reference edge has come
          pre[i] = u.d_ps;
          d_pre += u.d_ps / 64.0;
          e_pre += -u.u_ana.u_ring.last_d / u.u_ana.f_now * 1.0e12 / 64.0;
        end
        // the locked loop's own wander before the step (the bang-bang loop's limit cycle of a DAC
        // LSB, which a noiseless detector, bb_sigma_ps = 0, does not break up): the largest
        // distance of the 64 cycles from their mean
        wander = 0.0;
        for (int i = 0; i < 64; i++) begin
          ph = pre[i] - d_pre;
          while (ph > t_out_ps / 2.0) ph -= t_out_ps;
          while (ph <= -t_out_ps / 2.0) ph += t_out_ps;
          if (ph < 0) ph = -ph;
          if (ph > wander) wander = ph;
        end
        tol = 0.02 * ((step_ps < 0) ? -step_ps : step_ps);
        if (tol < 3.0 * u.u_ana.bb_sigma_ps) tol = 3.0 * u.u_ana.bb_sigma_ps;
        if (tol < 0.5) tol = 0.5;
        if (tol < 1.25 * wander) tol = 1.25 * wander;
        @(posedge u.ref_clk);
        #(0.25 * u.tref_ns);
        u.step_phase(step_ps);  // the next rising edge (k = 0) comes step_ps later
        #(0.5 * u.tref_ns);  // before the stepped edge, for a step of either sign below T/4
        k = 0;
        n_in = 0;
        while (1) begin
          n_inj = u.u_ana.u_ring.n_inject;
          u.cycles(1);
          #(0.9 * u.tref_ns);
          ph = u.d_ps - d_pre;
          while (ph > t_out_ps / 2.0) ph -= t_out_ps;
          while (ph <= -t_out_ps / 2.0) ph += t_out_ps;
          $display("%0d %.4f", k, ph);
          // the ring's timing error just before this cycle's pulse (the model's injection null as
          // 0; negative: the ring early, the sign of the phase above), less its mean over the 64
          // cycles before the step: the same at every k whichever side of the pulse clk_i's edge falls
          if (u.u_ana.u_ring.n_inject != n_inj + 1)
            $fatal(1, "tb_model: %0d pulses in step cycle %0d (one expected)", u.u_ana.u_ring.n_inject - n_inj, k);
          e_ps = -u.u_ana.u_ring.last_d / u.u_ana.f_now * 1.0e12 - e_pre;
          $display("pre %0d %.4f", k, e_ps);
          if (ph < tol && ph > -tol) n_in++;
          else n_in = 0;
          k++;
          if (k >= 64 && n_in >= 64) break;
          if (k >= max_cycles) $fatal(1, "tb_model: the step did not settle within %0d cycles", max_cycles);
        end
        $display("step_settled_cycles = %0d", k - 64);
        $display("step_tolerance_ps = %.4f", tol);
        $display("step_lock = %0d", u.lock);
      end
      $finish;
    end else if (mode == "fstep") begin
      real df, resp[512], c0, cfin, tau, fc;
      int reps, nresp;
      if (!$value$plusargs("df_hz=%f", df)) df = 0.2e6;
      if (!$value$plusargs("reps=%d", reps)) reps = 64;
      if (!$value$plusargs("band=%d", b)) $fatal(1, "tb_model: +band= missing");
      if (!$value$plusargs("dac=%d", d)) $fatal(1, "tb_model: +dac= missing");
      if (!$value$plusargs("trim=%d", t)) $fatal(1, "tb_model: +trim= missing");
      nresp = 512;
      for (int i = 0; i < nresp; i++) resp[i] = 0.0;
      u.reset_pulse();
      u.reg_write(A_CTRL, 16'h0000);
      u.reg_write(A_BAND_SET, DW'(b));
      u.reg_write(A_DAC_SET, DW'(d));
      u.reg_write(A_TRIM_SET, DW'(t));
      u.reg_write(A_CTRL, DW'((1 << C_START) | (1 << C_PRESET) | (1 << C_RELOCK)));
      fork
        begin : wait_lock3
          wait (u.lock === 1'b1);
        end
        begin : limit3
          u.cycles(max_cycles);
        end
      join_any
      disable fork;
      if (u.lock !== 1'b1) $fatal(1, "tb_model: no lock from the presets within %0d cycles", max_cycles);
      for (int r = 0; r < reps; r++) begin
        real sgn;
        sgn = (r % 2 == 0) ? 1.0 : -1.0;
        u.cycles(512);
        c0 = 0.0;
        for (int i = 0; i < 64; i++) begin
          u.cycles(1);
          c0 += real'(u.dac) / 64.0;
        end
        u.u_ana.u_ring.set_offset((r % 2 == 0) ? df : 0.0);
        for (int i = 0; i < nresp; i++) begin
          u.cycles(1);
          resp[i] += -sgn * (real'(u.dac) - c0) / real'(reps);
        end
        if (u.lock !== 1'b1) $fatal(1, "tb_model: lock lost during the frequency steps");
      end
      cfin = 0.0;
      for (int i = nresp - 128; i < nresp; i++) cfin += resp[i] / 128.0;
      tau = -1.0;
      for (int i = 0; i < nresp; i++) if (tau < 0.0 && resp[i] >= 0.632 * cfin) tau = real'(i + 1);
      if (tau < 0.0 || !(cfin > 0.0)) $fatal(1, "tb_model: no 63 %% point in the averaged response (final %g)", cfin);
      fc = u.u_ana.fref_hz / (6.283185307179586 * tau) * 1.0e-6;
      $display("fstep_final_lsb = %.3f", cfin);
      $display("fstep_tau_cycles = %.1f", tau);
      $display("fstep_fc_mhz = %.3f", fc);
      $finish;
    end else $fatal(1, "tb_model: unknown +mode=%s", mode);
  end
endmodule
