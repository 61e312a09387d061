// ilcm_ring_bb_model: behavioural stand-in for the injected ring, the bang-bang detector and the
// tail DAC, once a reference cycle, in real numbers. It is closed around the real integrator
// (rtl/ilcm_track.sv) by model/tb_loop_model.sv.
//
// State: e, the ring's timing error at the output (s, ring edge minus its ideal place; < 0 early).
// At each rising clk_ref edge k:
//   detector: bb = (e + n_k < 0), n_k Gaussian of rms sigma_t (fixed seed), out t_bb later,
//             held for the cycle (the set-reset latch);
//   injection: e <- (1 - beta) e;
//   over the cycle: the code that the logic set at this edge (read half a cycle later, after an
//             optional first-order DAC lag of tau_dac cycles) sets the free-running frequency
//             f_free = f + Kdac (code - code0) + df_ext, and e <- e - T_ref (f_free - f) / f.
// f = N fref is the target. A ring error beyond half an output period is a cycle slip: e wraps by
// one period and the slip is counted.
// n_lock = 2 (the macro: the switch shorts both of stage 0's crossings, and bb = q3 XOR q1 reads
// both locks alike, docs/notes/loop-two-lock-points.md, bbpd-replay-polarity.md): lock points every
// half output period; the detector and the pull act on e wrapped to the nearest one (ew). sin_pull
// = 1: the pull is beta Tp / (2 pi) sin(2 pi ew / Tp) (Tp the lock points' spacing), which is
// beta ew near a lock point and weak near the unstable point between two, as a start there is.
//
// Where it is optimistic (check against the transistors): the pull of each pulse is linear in e
// (a real pulse pulls less at large e, and its pull depends on where in the cycle it lands); the
// DAC settles within half a cycle (tau_dac = 0 by default) and is linear (Kdac the same at every
// code); the detector has no offset, no hysteresis and no metastable window (a noiseless decision
// is exact at any e); supply and reference are clean.
`timescale 1ns / 1ps

module ilcm_ring_bb_model #(
    parameter int ND = 8
) (
    input  logic          clk_ref,
    input  logic [ND-1:0] dac,
    output logic          bb
);
  // settings, written by the bench before a run (defaults: the typical corner's first guesses)
  real fref = 250e6;      // Hz
  real n_mult = 16.0;     // output / reference
  real kdac = 1.5e6;      // Hz per LSB at the output
  real code0 = 128.0;     // code where the free-running ring is at n_mult * fref
  real beta = 0.5;        // pull of one injection pulse
  real sigma_t = 0.0;     // s rms, timing noise at the detector's decision
  real df_ext = 0.0;      // Hz, an external free-running frequency offset (a step input)
  real tau_dac = 0.0;     // reference cycles, first-order lag of the DAC (0: none)
  real t_bb = 0.3;        // ns, detector clock to bb
  int n_lock = 1;         // lock points an output period (1 or 2)
  bit sin_pull = 1'b0;    // 1: sinusoidal pull in ew (see above); 0: linear, (1 - beta) e
  int unsigned seed = 1;  // noise seed

  // state and probes
  real e = 0.0;           // s, error before the next injection
  real e_before = 0.0;    // s, error the detector saw at the last edge
  real c_eff = 128.0;     // DAC code in effect (after the lag)
  real df = 0.0;          // Hz, free-running frequency error over the last cycle
  int slips = 0;
  int unsigned rng = 1;

  function automatic real uniform01();  // (0, 1), a portable LCG (same in Icarus and Verilator)
    rng = rng * 32'd1664525 + 32'd1013904223;
    return (real'(rng >> 8) + 0.5) / 16777216.0;
  endfunction

  function automatic real gauss();  // Box-Muller
    real u1, u2;
    u1 = uniform01();
    u2 = uniform01();
    return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endfunction

  task automatic restart(input real e0, input real c0);
    e = e0;
    e_before = e0;
    c_eff = c0;
    slips = 0;
    rng = seed;
    bb = 1'b0;
  endtask

  initial bb = 1'b0;

  // e wrapped to the nearest lock point (spacing tp)
  function automatic real wrap_lock(input real x, input real tp);
    return x - tp * $floor(x / tp + 0.5);
  endfunction

  always @(posedge clk_ref) begin
    real tref, t_out, a, tp, ew;
    logic decision;
    tref = 1.0 / fref;
    t_out = tref / n_mult;
    tp = t_out / real'((n_lock == 2) ? 2 : 1);
    e_before = e;
    ew = wrap_lock(e, tp);
    decision = (ew + ((sigma_t > 0.0) ? sigma_t * gauss() : 0.0)) < 0.0;
    bb <= #(t_bb) decision;
    if (sin_pull) e = e - beta * tp / 6.283185307179586 * $sin(6.283185307179586 * ew / tp);
    else e = e - beta * ew;
    #(0.5e9 * tref);  // the code set at this edge, read half a cycle later
    a = (tau_dac > 0.0) ? 1.0 - $exp(-1.0 / tau_dac) : 1.0;
    c_eff = c_eff + a * (real'(dac) - c_eff);
    df = kdac * (c_eff - code0) + df_ext;
    e = e - tref * df / (n_mult * fref);
    if (e > 0.5 * t_out) begin
      e = e - t_out;
      slips++;
    end else if (e < -0.5 * t_out) begin
      e = e + t_out;
      slips++;
    end
  end
endmodule
