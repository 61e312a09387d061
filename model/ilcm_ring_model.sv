// ilcm_ring_model: real-number model of the four-stage ring with its band bank and tail DAC, and of
// the injection switch's pull on its timing. Event-driven: the ring's phase is kept in cycles,
// phi(t) = phi_upd + f (t - t_upd), and advanced at every event that changes it.
//
// Equations:
//   frequency (code up = frequency up inside a band, band code up = frequency down):
//     f(band, c) = f_lo[band] + (f_mid[band] - f_lo[band]) c / 2^(ND-1)                 c <= 2^(ND-1)
//                = f_mid[band] + (f_hi[band] - f_mid[band]) (c - 2^(ND-1)) / (2^(ND-1) - 1) above,
//     piecewise linear between the codes 0, 2^(ND-1) and 2^ND - 1 where the parameter file gives it;
//   start: en high for bias_settle_ns, then the ring runs from a seeded phase; en low stops it;
//   injection, at each rising pulse: the timing error of the ring against its ideal edge,
//     d = phi - round(phi) cycles (d > 0: the ring's edge came early), is pulled by
//     beta d, beta = beta_early when d > 0 and beta_late otherwise (Loop relations, Injection),
//     bounded to pull_max_early (d > 0) or pull_max_late cycles: d <- d - sign(d) min(beta |d|,
//     pull_max). A free-running ring whose drift a reference cycle, N |f - N fref| / f cycles,
//     exceeds the bound on its side slips: the model's hold range is f / (N fref) - 1 from
//     -pull_max_late / N (a slow ring's edges come late) to pull_max_early / N;
//   output: clk_i rises where phi crosses a whole number and falls at duty cycles after it;
//   a bench may add df_ext Hz to f (set_offset(), the tracking loop's frequency-step response).
// Outputs for the detector model: phi_upd, t_upd (s), f_now (Hz), running.
//
// Where it is optimistic (to be compared with the transistors): the pull is linear in d up to its
// bound and one lock point a period (the switch shorts both of stage 0's crossings, so the
// transistors have two, half a period apart, and a pull that falls to zero between them); the DAC and the band bank settle at once; the ring has no jitter (the detector model
// carries the timing noise); supply and temperature are fixed.
//
// Assertions: band and dac known while the ring runs; the frequency inside 0.5 .. 20 GHz; the
// parameters loaded (params_ok) before en first rises.
`timescale 1ns / 1fs

module ilcm_ring_model #(
    parameter int NB = 6,
    parameter int ND = 10
) (
    input  logic          en,
    input  logic [NB-1:0] band,
    input  logic [ND-1:0] dac,
    input  logic          pulse,     // injection pulse (its rising edge is the pulse's centre)
    output logic          clk_i,
    output real           phi_upd,   // cycles, at t_upd
    output real           t_upd,     // s
    output real           f_now,     // Hz (0 while stopped)
    output logic          running
);
  localparam int NBANDS = 1 << NB;
  localparam int CMID = 1 << (ND - 1);

  // parameters, loaded by the top model (ilcm_analog_model) before the ring starts
  real f_lo[NBANDS];
  real f_mid[NBANDS];
  real f_hi[NBANDS];
  real beta_early = 0.5;
  real beta_late = 0.5;
  real pull_max_early = 0.5; // cycles, the largest pull of one pulse, ring early (pull_max_early_ui)
  real pull_max_late = 0.5;  // and ring late (pull_max_late_ui)
  real bias_settle_ns = 0.0;
  real duty = 0.5;           // clk_i's high time, share of a period
  real phi_start = 0.0;      // cycles, the phase the ring starts from (seeded by the top model)
  bit params_ok = 1'b0;
  real df_ext = 0.0;         // Hz added to the free-running frequency (a bench's frequency step)

  // probes
  int unsigned n_inject = 0;
  real last_d = 0.0;         // cycles, error before the last pulse

  initial begin
    clk_i = 1'b0;
    phi_upd = 0.0;
    t_upd = 0.0;
    f_now = 0.0;
    running = 1'b0;
  end

  function automatic real f_code(input int b, input int c);
    if (c <= CMID) return f_lo[b] + (f_mid[b] - f_lo[b]) * real'(c) / real'(CMID);
    return f_mid[b] + (f_hi[b] - f_mid[b]) * real'(c - CMID) / real'(CMID - 1);
  endfunction

  // The time is copied into a variable (tnow) before any arithmetic: Verilator 5.046 was seen to
  // compute `$realtime * 1.0e-9` from the whole nanoseconds only (1.125 ns gave 1e-9; a scratch test).
  real tnow;
  function automatic real phase_at(input real t_s);
    return phi_upd + f_now * (t_s - t_upd);
  endfunction

  // bring the phase up to now (before any change of f or of phi)
  task automatic advance(input real t_s);
    phi_upd = phase_at(t_s);
    t_upd = t_s;  // phi grows without a wrap: 4e6 cycles a millisecond, far inside a double
  endtask

  task automatic set_freq();
    real f;
    if ($isunknown(band) || $isunknown(dac)) $fatal(1, "ilcm_ring_model: band or dac unknown while the ring runs (band %b dac %b)", band, dac);
    f = f_code(int'(band), int'(dac)) + df_ext;
    if (!(f > 0.5e9 && f < 20.0e9)) $fatal(1, "ilcm_ring_model: frequency %g Hz out of range (band %0d code %0d)", f, band, dac);
    f_now = f;
  endtask

  // the level that clk_i must have at phase p, and the next phase at which it changes
  real tgt = 0.0;
  task automatic resync();
    real fl, fr;
    logic want;
    fl = $floor(phi_upd);
    fr = phi_upd - fl;
    want = fr < duty;
    clk_i = want;
    tgt = want ? fl + duty : fl + 1.0;
  endtask

  // a step of the free-running frequency (bench use: the tracking loop's response)
  task automatic set_offset(input real df_hz);
    if (running) begin
      tnow = $realtime;
      advance(tnow * 1.0e-9);
    end
    df_ext = df_hz;
    if (running) set_freq();
  endtask

  // ---- start and stop with en
  always begin
    real t_on;
    wait (en === 1'b1);
    if (!params_ok) $fatal(1, "ilcm_ring_model: en rose before the parameters were loaded");
    t_on = $realtime;
    tnow = $realtime;
    while (en === 1'b1 && (tnow - t_on) < bias_settle_ns) begin
      #(0.05);
      tnow = $realtime;
    end
    if (en === 1'b1) begin
      tnow = $realtime;
      t_upd = tnow * 1.0e-9;
      phi_upd = phi_start;
      set_freq();
      running = 1'b1;
      resync();
    end
    wait (en !== 1'b1);
    if (running) begin tnow = $realtime; advance(tnow * 1.0e-9); end
    running = 1'b0;
    f_now = 0.0;
    clk_i = 1'b0;
  end

  // ---- code changes
  always @(band or dac) begin
    if (running) begin
      begin tnow = $realtime; advance(tnow * 1.0e-9); end
      set_freq();
    end
  end

  // ---- injection
  always @(posedge pulse) begin
    if (running) begin
      real n, d, b;
      begin tnow = $realtime; advance(tnow * 1.0e-9); end
      n = $floor(phi_upd + 0.5);
      d = phi_upd - n;
      b = (d > 0.0) ? beta_early : beta_late;
      last_d = d;
      // the pull b d, bounded to the side's pull_max
      if (b * d > pull_max_early) phi_upd = n + d - pull_max_early;
      else if (b * d < -pull_max_late) phi_upd = n + d + pull_max_late;
      else phi_upd = n + (1.0 - b) * d;
      n_inject++;
      resync();
    end
  end

  // ---- output edges: sleep until the phase reaches the next change of clk_i; an event in between
  // (pulse, code change) moves the phase, so the time is recomputed on waking
  always begin
    real dt;
    if (!running) wait (running);
    tnow = $realtime;
    dt = (tgt - phase_at(tnow * 1.0e-9)) / f_now;
    if (dt > 2.0e-15) #(dt * 1.0e9);  // more than the 1 fs time step away: sleep
    else if (running) begin
      clk_i = ~clk_i;
      tgt = clk_i ? $floor(tgt + 1.0e-6) + duty : $floor(tgt + 1.0e-6) + 1.0;
    end
  end
endmodule
