// ilcm_analog_model: real-number model of the analog macro ilcm_analog with its digital ports
// (ref, en, den, inj_en, band, dac, trim in; clk_i, div8, bb, dcd_hi, dcd_lo out), made of the block
// models: ilcm_pulse_model (pulse_gen), ilcm_ring_model (ring_osc with band bank, tail DAC and the
// injection switch's pull), ilcm_bbpd_model (bbpd), ilcm_div_model (the three div2), ilcm_dcd_model
// (the four dcd). clk_q, clk_ib, clk_qb are not modelled as waveforms; their duty cycles reach the
// duty detector model from the parameter file.
//
// den (divider enable): while low the three div2 are held in reset and div8 stays low (the ring may
// run); the logic raises it during its bias wait, after en. Assertion: den is never high while en
// is low (checked 1 ps after either changes, so that two outputs of the same logic edge may settle).
//
// Parameters: a plain text file named by the plusarg +params=FILE, one `key value` per line (a key,
// white space, a real number in SI units or a whole number), in any order. The model stops with
// $fatal on a missing key, an unknown key, a line that does not parse, or a value out of range:
//   fref_hz          reference frequency, Hz                          150e6 .. 350e6
//   nb, nd           band and DAC widths (whole)                      6, 10 (this model's ports)
//   f_b<k>_lo_hz, f_b<k>_mid_hz, f_b<k>_hi_hz, k = 0 .. 2^nb - 1: the ring's free-running frequency
//                    at DAC codes 0, 2^(nd-1), 2^nd - 1 in band k     0.5e9 .. 20e9, lo < mid < hi,
//                    and f_mid decreasing with k (band code up = frequency down)
//   beta_early, beta_late   share of the timing error one pulse removes, ring early / late   (0, 1]
//   pull_max_early_ui, pull_max_late_ui   the largest timing correction of one pulse, output
//                    periods, of a ring early / late: the pull is beta d up to this and no more
//                    (the injection's hold range: a free-running ring more than pull_max_late_ui / N
//                    of f slow, or pull_max_early_ui / N fast, slips)         (0, 0.5]
//   bb_offset_ps     detector null minus injection null at trim code 16, ps (positive: the loop
//                    settles with the ring late)                      -100 .. 100
//   trim_ps_per_lsb  clk_bb trim gain, ps a trim LSB (code up = later)    0 .. 10 (> 0)
//   bb_sigma_ps      rms timing noise at the detector's decision, ps   0 .. 50
//   bias_settle_ns   en rising to the ring running at its set frequency, ns   0 .. 2000
//   duty_pct_0 .. duty_pct_3   duty cycle of clk_i, clk_q, clk_ib, clk_qb, %    1 .. 99
//   dcd_hi_pct, dcd_lo_pct     the duty detector's thresholds, %       0 .. 100, lo < hi
//   seed             whole number >= 0, the noise seed
// fref_hz is read here for the bench, which makes the reference (the model takes ref as an input).
`timescale 1ns / 1fs

module ilcm_analog_model #(
    parameter int NB = 6,
    parameter int ND = 10,
    parameter int NT = 5
) (
    input  logic          ref_clk,
    input  logic          en,
    input  logic          den,
    input  logic          inj_en,
    input  logic [NB-1:0] band,
    input  logic [ND-1:0] dac,
    input  logic [NT-1:0] trim,
    output logic          clk_i,
    output logic          div8,
    output logic          bb,
    output logic [3:0]    dcd_hi,
    output logic [3:0]    dcd_lo
);
  localparam int NBANDS = 1 << NB;

  // ---- values read from the file (the bench reads fref_hz)
  real fref_hz = 0.0;
  real bb_sigma_ps = 0.0;
  bit loaded = 1'b0;

  logic pulse, clk_bb, running;
  real t_sample, phi_upd, t_upd, f_now;

  ilcm_pulse_model #(.NT(NT)) u_pulse (
      .ref_clk (ref_clk),
      .inj_en  (inj_en),
      .trim    (trim),
      .pulse   (pulse),
      .clk_bb  (clk_bb),
      .t_sample(t_sample)
  );

  ilcm_ring_model #(.NB(NB), .ND(ND)) u_ring (
      .en     (en),
      .band   (band),
      .dac    (dac),
      .pulse  (pulse),
      .clk_i  (clk_i),
      .phi_upd(phi_upd),
      .t_upd  (t_upd),
      .f_now  (f_now),
      .running(running)
  );

  ilcm_bbpd_model u_bbpd (
      .clk_bb  (clk_bb),
      .t_sample(t_sample),
      .phi_upd (phi_upd),
      .t_upd   (t_upd),
      .f_now   (f_now),
      .running (running),
      .bb      (bb)
  );

  ilcm_div_model u_div (
      .clk_in(clk_i),
      .den   (den),
      .div8  (div8)
  );

  always @(en or den) begin
    #0.001;
    if (den === 1'b1 && en !== 1'b1) $fatal(1, "ilcm_analog_model: den high while en is %b", en);
  end

  ilcm_dcd_model u_dcd (
      .ref_clk(ref_clk),
      .running(running),
      .hi     (dcd_hi),
      .lo     (dcd_lo)
  );

  // ---- the parameter file
  localparam int NKEYS = 18;  // scalar keys, in this order (kval's index)
  string knames[NKEYS];
  initial begin
    knames[0] = "fref_hz";
    knames[1] = "nb";
    knames[2] = "nd";
    knames[3] = "beta_early";
    knames[4] = "beta_late";
    knames[5] = "bb_offset_ps";
    knames[6] = "trim_ps_per_lsb";
    knames[7] = "bb_sigma_ps";
    knames[8] = "bias_settle_ns";
    knames[9] = "duty_pct_0";
    knames[10] = "duty_pct_1";
    knames[11] = "duty_pct_2";
    knames[12] = "duty_pct_3";
    knames[13] = "dcd_hi_pct";
    knames[14] = "dcd_lo_pct";
    knames[15] = "seed";
    knames[16] = "pull_max_early_ui";
    knames[17] = "pull_max_late_ui";
  end
  real kval[NKEYS];
  bit kseen[NKEYS];
  real fb[3][NBANDS];
  bit fbseen[3][NBANDS];

  task automatic parse_real(input string s, output real r, output bit ok);
    string rest;
    int n;
    rest = "";
    r = 0.0;
    n = $sscanf(s, "%f", r);
    ok = 1'b0;
    if (n == 1) begin
      void'($sscanf(s, "%f%s", r, rest));
      ok = rest.len() == 0;
    end
  endtask

  task automatic check_range(input string k, input real v, input real lo, input real hi);
    if (!(v >= lo && v <= hi)) $fatal(1, "ilcm_analog_model: %s = %g outside %g .. %g", k, v, lo, hi);
  endtask

  task automatic check_whole(input string k, input real v);
    if (v != $floor(v)) $fatal(1, "ilcm_analog_model: %s = %g is not a whole number", k, v);
  endtask

  initial begin
    string fname, line, key, val, sfx, tail;
    int fd, n, lineno, k, idx;
    real v;
    bit ok;
    #0;  // after the key names are set
    if (!$value$plusargs("params=%s", fname)) $fatal(1, "ilcm_analog_model: no +params=FILE");
    fd = $fopen(fname, "r");
    if (fd == 0) $fatal(1, "ilcm_analog_model: cannot open %s", fname);
    lineno = 0;
    while (!$feof(fd)) begin
      line = "";
      n = $fgets(line, fd);
      if (n <= 0) break;
      lineno++;
      key = "";
      val = "";
      tail = "";
      n = $sscanf(line, "%s %s %s", key, val, tail);
      if (key.len() == 0) continue;  // a blank line
      if (val.len() == 0 || tail.len() != 0)
        $fatal(1, "ilcm_analog_model: %s line %0d does not parse as `key value`: %s", fname, lineno, line);
      parse_real(val, v, ok);
      if (!ok)
        $fatal(1, "ilcm_analog_model: %s line %0d: value of %s is not a number: %s", fname, lineno, key, val);
      idx = -1;
      for (int i = 0; i < NKEYS; i++) if (key == knames[i]) idx = i;
      if (idx >= 0) begin
        if (kseen[idx]) $fatal(1, "ilcm_analog_model: %s line %0d: %s given twice", fname, lineno, key);
        kseen[idx] = 1'b1;
        kval[idx] = v;
      end else begin
        // f_b<k>_lo_hz, f_b<k>_mid_hz, f_b<k>_hi_hz
        int which;
        which = -1;
        k = -1;
        sfx = "";
        if (key.len() > 4 && key.substr(0, 2) == "f_b") begin
          int p;
          string num;
          p = 3;
          while (p < key.len() && key[p] >= 8'h30 && key[p] <= 8'h39) p++;
          if (p > 3 && p < key.len() - 1 && key[p] == 8'h5f) begin
            num = key.substr(3, p - 1);
            k = num.atoi();
            sfx = key.substr(p + 1, key.len() - 1);
          end
          if (k >= 0 && k < NBANDS && key == $sformatf("f_b%0d_%s", k, sfx)) begin
            if (sfx == "lo_hz") which = 0;
            else if (sfx == "mid_hz") which = 1;
            else if (sfx == "hi_hz") which = 2;
          end
        end
        if (which < 0) $fatal(1, "ilcm_analog_model: %s line %0d: unknown key %s", fname, lineno, key);
        if (fbseen[which][k]) $fatal(1, "ilcm_analog_model: %s line %0d: %s given twice", fname, lineno, key);
        fbseen[which][k] = 1'b1;
        fb[which][k] = v;
      end
    end
    $fclose(fd);
    for (int i = 0; i < NKEYS; i++)
      if (!kseen[i]) $fatal(1, "ilcm_analog_model: %s: key %s missing", fname, knames[i]);
    for (int b = 0; b < NBANDS; b++)
      for (int w = 0; w < 3; w++)
        if (!fbseen[w][b]) begin
          string miss, which_s;
          if (w == 0) which_s = "lo";
          else if (w == 1) which_s = "mid";
          else which_s = "hi";
          miss = $sformatf("f_b%0d_%s", b, which_s);
          $fatal(1, "ilcm_analog_model: %s: key %s_hz missing", fname, miss);
        end
    // ranges
    check_range("fref_hz", kval[0], 150.0e6, 350.0e6);
    if (kval[1] != real'(NB)) $fatal(1, "ilcm_analog_model: nb = %g, the model's band port has %0d bits", kval[1], NB);
    if (kval[2] != real'(ND)) $fatal(1, "ilcm_analog_model: nd = %g, the model's DAC port has %0d bits", kval[2], ND);
    if (!(kval[3] > 0.0 && kval[3] <= 1.0)) $fatal(1, "ilcm_analog_model: beta_early = %g outside (0, 1]", kval[3]);
    if (!(kval[4] > 0.0 && kval[4] <= 1.0)) $fatal(1, "ilcm_analog_model: beta_late = %g outside (0, 1]", kval[4]);
    check_range("bb_offset_ps", kval[5], -100.0, 100.0);
    check_range("trim_ps_per_lsb", kval[6], 1.0e-3, 10.0);
    check_range("bb_sigma_ps", kval[7], 0.0, 50.0);
    check_range("bias_settle_ns", kval[8], 0.0, 2000.0);
    for (int i = 9; i <= 12; i++) check_range(knames[i], kval[i], 1.0, 99.0);
    check_range("dcd_hi_pct", kval[13], 0.0, 100.0);
    check_range("dcd_lo_pct", kval[14], 0.0, 100.0);
    if (!(kval[14] < kval[13])) $fatal(1, "ilcm_analog_model: dcd_lo_pct %g not below dcd_hi_pct %g", kval[14], kval[13]);
    check_range("seed", kval[15], 0.0, 4294967295.0);
    for (int i = 16; i <= 17; i++)
      if (!(kval[i] > 0.0 && kval[i] <= 0.5)) $fatal(1, "ilcm_analog_model: %s = %g outside (0, 0.5]", knames[i], kval[i]);
    check_whole("nb", kval[1]);
    check_whole("nd", kval[2]);
    check_whole("seed", kval[15]);
    for (int b = 0; b < NBANDS; b++) begin
      for (int w = 0; w < 3; w++) check_range($sformatf("f_b%0d", b), fb[w][b], 0.5e9, 20.0e9);
      if (!(fb[0][b] < fb[1][b] && fb[1][b] < fb[2][b]))
        $fatal(1, "ilcm_analog_model: band %0d: lo %g, mid %g, hi %g not increasing with the code", b, fb[0][b], fb[1][b], fb[2][b]);
      if (b > 0 && !(fb[1][b] < fb[1][b-1]))
        $fatal(1, "ilcm_analog_model: band %0d's mid frequency %g not below band %0d's %g", b, fb[1][b], b - 1, fb[1][b-1]);
    end
    // hand the values to the block models
    fref_hz = kval[0];
    bb_sigma_ps = kval[7];
    for (int b = 0; b < NBANDS; b++) begin
      u_ring.f_lo[b] = fb[0][b];
      u_ring.f_mid[b] = fb[1][b];
      u_ring.f_hi[b] = fb[2][b];
    end
    u_ring.beta_early = kval[3];
    u_ring.beta_late = kval[4];
    u_ring.pull_max_early = kval[16];
    u_ring.pull_max_late = kval[17];
    u_ring.bias_settle_ns = kval[8];
    u_ring.duty = kval[9] / 100.0;
    u_ring.phi_start = real'(int'(kval[15]) % 1000) / 1000.0;
    u_ring.params_ok = 1'b1;
    u_pulse.trim_ps_per_lsb = kval[6];
    u_pulse.params_ok = 1'b1;
    u_bbpd.bb_offset_s = kval[5] * 1.0e-12;
    u_bbpd.sigma_s = kval[7] * 1.0e-12;
    u_bbpd.seed = 32'(longint'(kval[15]));
    u_bbpd.params_ok = 1'b1;
    for (int i = 0; i < 4; i++) u_dcd.duty_pct[i] = kval[9+i];
    u_dcd.hi_pct = kval[13];
    u_dcd.lo_pct = kval[14];
    u_dcd.params_ok = 1'b1;
    loaded = 1'b1;
  end
endmodule
