// ilcm_bbpd_model: real-number model of the bang-bang detector (StrongARM latch and set-reset latch).
// At each rising clk_bb it decides whether the ring is early at its sampling instant:
//   e      = -(p - round(p)) / f            the ring's timing error (s) at the sampling instant,
//            p = phi_upd + f (t_clk + t_sample - t_upd), the ring's phase extrapolated there;
//   bb     = 1 (early) when e - bb_offset + sigma n < 0, n a seeded standard Gaussian;
// so that the loop settles where e = bb_offset + trim_ps_per_lsb (trim - 16): positive, the ring
// late (the parameter file's bb_offset_ps). bb changes T_CQ after clk_bb and holds for the cycle
// (the set-reset latch). The noise sigma = bb_sigma_ps stands for the spread of the timing error the
// detector sees in the closed loop (the ring's jitter and the DAC's dither held by the injection,
// the reference's: the noise budget's sigma_t) and the latch's noise: an estimate, not a simulated
// figure.
// Where it is optimistic: no metastable window (a decision at any e takes T_CQ), no hysteresis, an
// input-referred offset that does not move with the ring's swing.
// Assertions: the ring's frequency is positive when it runs; a decision with the ring stopped reads
// its output held low (late) and is counted (n_stopped).
`timescale 1ns / 1fs

module ilcm_bbpd_model (
    input  logic clk_bb,
    input  real  t_sample,   // s after the clk_bb edge (pulse model)
    input  real  phi_upd,    // ring phase, cycles, at t_upd
    input  real  t_upd,      // s
    input  real  f_now,      // Hz
    input  logic running,
    output logic bb
);
  localparam real T_CQ = 0.100;  // ns

  real bb_offset_s = 0.0;   // loaded by the top model
  real sigma_s = 0.0;
  int unsigned seed = 1;
  bit params_ok = 1'b0;

  // probes
  real last_e = 0.0;        // s, the error at the last decision (noise excluded)
  int unsigned n_stopped = 0;

  int unsigned rng = 1;
  bit seeded = 1'b0;
  function automatic real uniform01();  // (0, 1), a portable LCG (the same in Icarus and Verilator)
    rng = rng * 32'd1664525 + 32'd1013904223;
    return (real'(rng >> 8) + 0.5) / 16777216.0;
  endfunction
  function automatic real gauss();  // Box-Muller
    real u1, u2;
    u1 = uniform01();
    u2 = uniform01();
    return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endfunction

  initial bb = 1'b0;

  always @(posedge clk_bb) begin
    real p, e, n, tn;
    logic early;
    if (!params_ok) $fatal(1, "ilcm_bbpd_model: clocked before the parameters were loaded");
    if (!seeded) begin
      rng = seed;
      seeded = 1'b1;
    end
    n = (sigma_s > 0.0) ? sigma_s * gauss() : 0.0;
    if (running === 1'b1) begin
      if (!(f_now > 0.0)) $fatal(1, "ilcm_bbpd_model: ring running with f = %g", f_now);
      tn = $realtime;  // copied first: Verilator 5.046 truncates `$realtime * k` to whole ns
      p = phi_upd + f_now * (tn * 1.0e-9 + t_sample - t_upd);
      e = -(p - $floor(p + 0.5)) / f_now;
      last_e = e;
      early = (e - bb_offset_s + n) < 0.0;
    end else begin
      early = 1'b0;
      n_stopped++;
    end
    bb <= #(T_CQ) early;
  end
endmodule
