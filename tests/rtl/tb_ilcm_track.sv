// Self-checking bench of the tracking integrator (ilcm_track), the logic divide-by-2 (ilcm_div2)
// and the co-simulation top (ilcm_loop_core).
// What it checks:
//   - reset: every output known (no X or Z) while rst_n is low and at the reset values, before any
//     clock edge (asynchronous assertion); release only on the second clk_ref edge;
//   - preset load while en is low (code = preset, acc = preset + half an LSB);
//   - steps up and down by gain, with the synchroniser's two-edge latency, against a reference
//     model of the integrator, for fixed and random decisions and several gains;
//   - saturation and the sat_lo / sat_hi flags at both ends, and their release;
//   - reset asserted mid-run returns every output to its reset value without a clock;
//   - div2: div16 toggles on each rising div8 edge, held low in reset, released after two edges;
//   - ilcm_loop_core: its output vector's fields (preset and dac stepping, flags low in reset), the
//     two-edge latency of the bb synchroniser both ways seen through the core, div16 toggling in
//     its field, and sat_lo / sat_hi each in its own field at code 0 and at the top code;
//   - ilcm_loop_core with the hand-over: the hold of 12 edges at gain 0, the acquisition gain, the
//     turn's load of the code 4 edges before, the fine stage at the tracking gain (its floor), the
//     hand-over 64 edges after the turn loading the mean of the last 32 codes, the settled flag on
//     the 5th edge after it;
//   - ilcm_track reports an unknown bb while tracking (Icarus only: Verilator is 2-state).
// It prints 'N passed, M failed' and ends with $fatal when any check failed.
// Run: bash tests/rtl/run.sh   (Icarus and Verilator)
`timescale 1ns / 1ps

module tb_ilcm_track;
  localparam int ND = 8;
  localparam int F = 10;
  localparam int GW = 8;
  localparam int GMAX = (1 << GW) - 1;
  localparam int RST_CODE = 128;
  localparam int W = ND + F;
  localparam int ACC_MAX = (1 << W) - 1;
  localparam real TREF = 4.0;  // ns, 250 MHz
  localparam real TDIV = 2.0;  // ns, div8 at 500 MHz

  `include "tb_checks.svh"

  // true when no bit is X or Z ($isunknown on a concatenation misbehaves in Icarus 13: the
  // value goes through a variable first)
  function automatic bit known(input logic [63:0] v);
    return !$isunknown(v);
  endfunction

  // ---------------- device under test: ilcm_track
  logic clk_ref = 1'b0;
  logic rst_n, en, bb;
  logic [GW-1:0] gain;
  logic [ND-1:0] preset;
  logic [ND-1:0] dac;
  logic sat_lo, sat_hi, bb_sync;
  bit clk_run = 1'b0;

  ilcm_track #(
      .ND(ND),
      .F(F),
      .GW(GW),
      .RST_CODE(RST_CODE)
  ) dut (
      .clk_ref(clk_ref),
      .rst_n(rst_n),
      .en(en),
      .bb(bb),
      .gain(gain),
      .preset(preset),
      .dac(dac),
      .sat_lo(sat_lo),
      .sat_hi(sat_hi),
      .bb_sync(bb_sync)
  );

  always begin
    #(TREF / 2);
    if (clk_run) clk_ref = ~clk_ref;
  end

  // ---------------- reference model of the integrator (runs on the same edges)
  int ref_acc;
  bit ref_b1, ref_b2, ref_lo, ref_hi;
  bit ref_rst_q0, ref_rst_q1;
  bit ref_on = 1'b0;  // compare only when the model was aligned

  always @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      ref_rst_q0 <= 1'b0;
      ref_rst_q1 <= 1'b0;
    end else begin
      ref_rst_q0 <= 1'b1;
      ref_rst_q1 <= ref_rst_q0;
    end
  end

  always @(posedge clk_ref or negedge ref_rst_q1) begin
    if (!ref_rst_q1) begin
      ref_acc <= (RST_CODE << F) + (1 << (F - 1));
      ref_b1 <= 1'b0;
      ref_b2 <= 1'b0;
      ref_lo <= 1'b0;
      ref_hi <= 1'b0;
    end else begin
      ref_b1 <= bb;
      ref_b2 <= ref_b1;
      if (!en) begin
        ref_acc <= (int'(preset) << F) + (1 << (F - 1));
        ref_lo <= 1'b0;
        ref_hi <= 1'b0;
      end else if (ref_b2) begin
        ref_acc <= (ref_acc - int'(gain) < 0) ? 0 : ref_acc - int'(gain);
        ref_lo <= (ref_acc - int'(gain) < 0);
        ref_hi <= 1'b0;
      end else begin
        ref_acc <= (ref_acc + int'(gain) > ACC_MAX) ? ACC_MAX : ref_acc + int'(gain);
        ref_lo <= 1'b0;
        ref_hi <= (ref_acc + int'(gain) > ACC_MAX);
      end
    end
  end

  int n_cmp = 0;
  int n_cmp_bad = 0;
  always @(negedge clk_ref) begin
    if (ref_on) begin
      n_cmp++;
      if (dac !== ND'(ref_acc >> F) || sat_lo !== ref_lo || sat_hi !== ref_hi ||
          bb_sync !== ref_b2) begin
        n_cmp_bad++;
        if (n_cmp_bad <= 5)
          $display("MISMATCH at %0.3f ns: dac %0d (model %0d) lo %b/%b hi %b/%b bb_sync %b/%b",
                   $realtime, dac, ref_acc >> F, sat_lo, ref_lo, sat_hi, ref_hi, bb_sync, ref_b2);
      end
    end
  end

  // ---------------- device under test: ilcm_div2
  logic div8 = 1'b0;
  logic rst_div_n;
  logic div16;
  bit div_run = 1'b0;
  ilcm_div2 u_div2 (
      .div8 (div8),
      .rst_n(rst_div_n),
      .div16(div16)
  );
  always begin
    #(TDIV / 2);
    if (div_run) div8 = ~div8;
  end

  // ---------------- device under test: ilcm_loop_core (fixed codes, as a deck would build it)
  localparam int CND = 10;  // ilcm_loop_core's DAC width (ilcm_pkg::ND)
  localparam int C_PRESET = 300;
  localparam int C_GAIN = 160;
  localparam int C_TOP = (1 << CND) - 1;
  // out_v fields: dac [CND-1:0], div16 CND, sat_lo CND+1, sat_hi CND+2, bb_sync CND+3,
  // settled CND+4, step CND+5, step_n CND+6, done CND+7
  logic [3:0] c_in;
  logic [CND+7:0] c_out;
  ilcm_loop_core #(
      .PRESET(C_PRESET),
      .GAIN(C_GAIN),
      .GAIN_ACQ(C_GAIN),  // no hand-over (no hold, no turn): the checks below see one gain throughout
      .HOLD(0),
      .BLIND(1000),
      .BACK(1),
      .FINE(1),         // and after the turn that a long run to one end gives, a fine stage of one
      .FINE_SETTLE(0),  // edge that loads the present code, at the same gain (GAIN_ACQ >> 1 lies
      .FINE_GEAR(0),    // below GAIN, its floor)
      .FINE_AVG(0),
      .RELOAD(1'b0),
      .TRK_WAIT(3)
  ) u_core (
      .in_v (c_in),
      .out_v(c_out)
  );
  // a second core with the hand-over (package's HOLD, HOLD_MIN, BLIND, BACK; TRK_MIN its default 4):
  // acquisition 1 LSB a cycle, then 1/4 LSB
  logic [CND+7:0] g_out;
  ilcm_loop_core #(
      .PRESET(C_PRESET),
      .GAIN(256),
      .GAIN_ACQ(1024),
      .TRK_WAIT(3)
  ) u_gear (
      .in_v (c_in),
      .out_v(g_out)
  );
  assign c_in[0] = clk_ref;
  assign c_in[3] = div8;
  // edges at which the hand-over core acquires with the code held (gain 0): its hold
  int n_gear_hold = 0;
  always @(posedge clk_ref) if (u_gear.wait_done === 1'b1 && u_gear.gain_now == '0) n_gear_hold++;

  // ---------------- helpers
  task automatic edges(input int n);
    repeat (n) @(posedge clk_ref);
    #(TREF / 4);  // look a quarter cycle after the edge
  endtask

  function automatic int code_after(input int p, input int g, input int n, input int dir);
    int a;
    a = (p << F) + (1 << (F - 1)) + dir * g * n;
    if (a < 0) a = 0;
    if (a > ACC_MAX) a = ACC_MAX;
    return a >> F;
  endfunction

  // portable fixed-seed generator (the same sequence in Icarus and Verilator)
  int unsigned lcg_state = 32'd12345;
  function automatic int unsigned rnd();
    lcg_state = lcg_state * 32'd1664525 + 32'd1013904223;
    return lcg_state >> 8;
  endfunction
  int k, c0, c1;
  logic [ND-1:0] d_before;
  logic c_rst_n, c_bb;
  assign c_in[1] = c_rst_n;
  assign c_in[2] = c_bb;

  initial begin
    // ---- reset asserted before any clock edge: outputs known at once (asserted after time 0,
    // so that no always block can miss the edge in the time-0 race)
    rst_n = 1'b1;
    rst_div_n = 1'b1;
    c_rst_n = 1'b1;
    #0.5;
    rst_n = 1'b0;
    rst_div_n = 1'b0;
    c_rst_n = 1'b0;
    en = 1'b0;
    bb = 1'b0;
    c_bb = 1'b0;
    gain = GW'(1);
    preset = 8'd100;
    #1;
    check(known({dac, sat_lo, sat_hi, bb_sync}), $sformatf("track outputs known in reset, no clock (dac %b lo %b hi %b bb %b)", dac, sat_lo, sat_hi, bb_sync));
    check(dac == RST_CODE && !sat_lo && !sat_hi && !bb_sync, "track reset values");
    check(known(div16) && div16 == 1'b0, "div16 known and low in reset, no clock");
    check(known(c_out), "loop_core outputs known in reset, no clock");
    check(c_out[CND-1:0] == C_PRESET, "loop_core dac = PRESET in reset");
    check(c_out[CND+5:CND] == 6'b000000 && c_out[CND+6] == 1'b1 && c_out[CND+7] == 1'b0,
          "loop_core div16, flags, bb_sync, settled, step low, step_n high, done low in reset");

    // ---- clock runs in reset: nothing moves
    clk_run = 1'b1;
    div_run = 1'b1;
    en = 1'b1;
    edges(5);
    check(dac == RST_CODE && !sat_lo && !sat_hi, "track holds reset values with the clock running");
    check(div16 == 1'b0, "div16 held low in reset with div8 running");

    // ---- release (between edges): acc keeps the reset code through the second edge
    en = 1'b0;
    #(TREF / 8);
    rst_n = 1'b1;
    edges(1);
    check(dac == RST_CODE, "release: no change after the first edge");
    edges(1);
    check(dac == RST_CODE, "release: no change at the second edge (synchroniser)");
    edges(1);
    check(dac == 100, "preset loaded on the third edge after the release");
    check(dut.acc == ((100 << F) | (1 << (F - 1))), "preset + half an LSB in acc");
    ref_on = 1'b1;

    // ---- steps up by gain (bb = 0): first step reaches acc on the third edge after en
    gain = GW'(GMAX);
    bb = 1'b0;
    edges(3);
    en = 1'b1;
    c0 = int'(dut.acc);
    edges(1);
    check(int'(dut.acc) == c0 + GMAX, "one step up of GMAX after en");
    edges(3);
    check(int'(dut.acc) == c0 + 4 * GMAX, "four steps up of GMAX");
    check(dac == code_after(100, GMAX, 4, 1), "dac after four steps up");

    // ---- bb goes high between edges: down steps start after two synchroniser edges
    #(TREF / 3);
    bb = 1'b1;
    c0 = int'(dut.acc);
    edges(1);
    check(int'(dut.acc) == c0 + GMAX, "edge 1 after bb rises: still up (synchroniser)");
    edges(1);
    check(int'(dut.acc) == c0 + 2 * GMAX, "edge 2 after bb rises: still up (synchroniser)");
    edges(1);
    check(int'(dut.acc) == c0 + GMAX, "edge 3 after bb rises: first step down");
    edges(4);
    check(int'(dut.acc) == c0 + GMAX - 4 * GMAX, "four more steps down of GMAX");

    // ---- several gains: n steps of gain g from a fresh preset
    for (int g = 1; g <= GMAX; g += 51) begin
      en = 1'b0;
      bb = 1'b1;
      gain = GW'(g);
      preset = 8'd60;
      edges(4);
      en = 1'b1;
      edges(50);
      check(dac == code_after(60, g, 50, -1), $sformatf("50 steps down of gain %0d", g));
      check(!sat_lo && !sat_hi, $sformatf("no flag after 50 steps of gain %0d", g));
    end

    // ---- saturation at the top
    en = 1'b0;
    bb = 1'b0;
    gain = GW'(GMAX);
    preset = 8'd254;
    edges(4);
    check(dac == 254 && !sat_hi, "preset 254 loaded, no flag");
    en = 1'b1;
    edges(12);
    check(dac == 255, "top: code holds at 255");
    check(int'(dut.acc) == ACC_MAX, "top: acc at its maximum");
    check(sat_hi && !sat_lo, "top: sat_hi high, sat_lo low");
    bb = 1'b1;
    edges(3);
    check(!sat_hi && dac == 255, "top: sat_hi clears on the first step down, code still 255");
    edges(8);
    check(dac < 255 && !sat_hi, "top: the code leaves 255 going down");

    // ---- saturation at the bottom
    en = 1'b0;
    preset = 8'd1;
    edges(4);
    en = 1'b1;
    edges(14);
    check(dac == 0, "bottom: code holds at 0");
    check(int'(dut.acc) == 0, "bottom: acc at zero");
    check(sat_lo && !sat_hi, "bottom: sat_lo high, sat_hi low");
    bb = 1'b0;
    edges(3);
    check(!sat_lo, "bottom: sat_lo clears on the first step up");
    edges(8);
    check(dac > 0, "bottom: the code leaves 0 going up");

    // ---- en low holds the preset whatever bb does
    en = 1'b0;
    preset = 8'd200;
    edges(3);
    for (k = 0; k < 20; k++) begin
      bb = rnd() & 1;
      edges(1);
      if (k == 19) check(dac == 200 && !sat_lo && !sat_hi, "en low: preset held, bb ignored");
    end

    // ---- random decisions and gains against the reference model, asynchronous bb edges
    for (k = 0; k < 3000; k++) begin
      if (k % 500 == 0) begin
        en = 1'b0;
        preset = ND'(rnd() % 256);
        gain = GW'(rnd() % (GMAX + 1));
        edges(3);
        en = 1'b1;
      end
      #(real'(rnd() % 300) / 100.0);
      bb = (rnd() % 4) != 0;  // biased: reaches the bottom at times
      if (k % 1000 > 500) bb = ~bb;  // and the top
      edges(1);
    end
    check(n_cmp > 3000 && n_cmp_bad == 0,
          $sformatf("random run matches the model (%0d compared, %0d bad)", n_cmp, n_cmp_bad));

    // ---- reset asserted mid-run: outputs to reset values at once, without an edge
    en = 1'b1;
    bb = 1'b0;
    gain = GW'(GMAX);
    edges(5);
    ref_on = 1'b0;
    @(posedge clk_ref);
    #(TREF / 4);
    d_before = dac;
    rst_n = 1'b0;
    #0.01;
    check(dac == RST_CODE && !sat_lo && !sat_hi && !bb_sync, "mid-run reset: reset values at once");
    edges(2);
    check(dac == RST_CODE, "mid-run reset: held");
    rst_n = 1'b1;

    // ---- div2: toggles on each rising div8 edge after a synchronised release
    @(negedge div8);
    rst_div_n = 1'b1;
    @(posedge div8);
    #0.1;
    check(div16 == 1'b0, "div16: still low at the first div8 edge after release");
    @(posedge div8);
    #0.1;
    check(div16 == 1'b0, "div16: still low at the second div8 edge after release");
    begin : div_count
      int n_tog, n_rise;
      real t_last, t_rise, per_min, per_max;
      logic prev;
      n_tog = 0;
      n_rise = 0;
      per_min = 1e9;
      per_max = 0;
      t_last = -1;
      for (int i = 0; i < 64; i++) begin
        prev = div16;
        @(posedge div8);
        #0.1;
        if (div16 !== ~prev) n_tog++;
        if (div16 == 1'b1) begin
          t_rise = $realtime;
          if (t_last >= 0) begin
            if (t_rise - t_last < per_min) per_min = t_rise - t_last;
            if (t_rise - t_last > per_max) per_max = t_rise - t_last;
          end
          t_last = t_rise;
          n_rise++;
        end
      end
      check(n_tog == 0, "div16 toggles on every rising div8 edge");
      check(n_rise == 32, $sformatf("div16: 32 rising edges in 64 div8 cycles (%0d)", n_rise));
      check(per_min > 2 * TDIV - 0.01 && per_max < 2 * TDIV + 0.01,
            $sformatf("div16 period = 2 div8 periods (%.3f .. %.3f ns)", per_min, per_max));
    end
    rst_div_n = 1'b0;
    #0.01;
    check(div16 == 1'b0, "div16 low at once on reset");

    // ---- ilcm_loop_core: release, TRK_WAIT, then tracking up by GAIN
    c_bb = 1'b0;
    @(negedge clk_ref);
    c_rst_n = 1'b1;
    edges(2);
    check(c_out[CND-1:0] == C_PRESET, "loop_core: preset held through the release");
    edges(10);  // reset synchroniser, TRK_WAIT, bb synchroniser
    c0 = int'(u_core.u_track.acc);
    edges(20);
    check(int'(u_core.u_track.acc) == c0 + 20 * C_GAIN, "loop_core: 20 steps up of GAIN");
    check(c_out[CND-1:0] == CND'((c0 + 20 * C_GAIN) >> F), "loop_core: dac field follows acc");
    check(u_gear.gain_now == 12'd1024 && !u_gear.at_trk, $sformatf("loop_core hand-over: acquisition gain 1024 until the decision changes (%0d)", u_gear.gain_now));
    check(n_gear_hold == ilcm_pkg::ACQ_HOLD && ilcm_pkg::ACQ_HOLD == 12,
          $sformatf("loop_core hand-over: the hold, the package's 12 edges at gain 0 after TRK_WAIT (%0d)", n_gear_hold));
    c1 = int'(u_gear.u_track.acc);
    edges(3);
    check(int'(u_gear.u_track.acc) == c1 + 3 * 1024, "loop_core hand-over: 3 steps up of the acquisition gain");

    // ---- ilcm_loop_core: bb goes through two synchroniser flops. Raised a quarter cycle after an
    // edge, the code keeps stepping up at the next two edges and takes its first step down at the
    // third; lowered, the same two edges of latency.
    // The hand-over core sees the same first sign change after more than ACQ_BLIND one-sided
    // decisions: the turn. On the third edge (where u_core steps down) it loads the code of
    // ACQ_BACK = 4 edges before instead, 4 LSB below the code before that edge at 1 LSB a cycle,
    // with half an LSB, and tracks at 256 from there; settled rises on the 5th edge after the load
    // (trk_cnt reaches TRK_MIN = 4 on the 4th, the flag's flop takes it on the next).
    c0 = int'(u_core.u_track.acc);
    c1 = int'(u_gear.dac);
    c_bb = 1'b1;  // a quarter cycle after an edge (edges() returns there)
    edges(1);
    check(int'(u_core.u_track.acc) == c0 + C_GAIN, "loop_core: bb rose: still up at the first edge (synchroniser)");
    edges(1);
    check(int'(u_core.u_track.acc) == c0 + 2 * C_GAIN, "loop_core: bb rose: still up at the second edge (synchroniser)");
    check(!u_gear.at_trk && u_gear.hv_load && int'(u_gear.dac) == c1 + 2,
          $sformatf("loop_core hand-over: turn seen, load pending, code up 2 (%0d %0d)", u_gear.hv_load, int'(u_gear.dac) - c1));
    edges(1);
    check(int'(u_core.u_track.acc) == c0 + C_GAIN, "loop_core: bb rose: first step down at the third edge");
    check(c_out[CND+3] === 1'b1, "loop_core: bb_sync field high");
    check(int'(u_gear.u_track.acc) == (((c1 + 2 - 4) << F) | (1 << (F - 1))),
          $sformatf("loop_core hand-over: the turn loads the code of 4 edges before (%0d, want %0d)",
                    int'(u_gear.dac) - c1, -2));
    check(!u_gear.at_trk && u_gear.gain_now == 12'd256 && g_out[CND+4] === 1'b0,
          $sformatf("loop_core hand-over: the fine stage at the tracking gain 256 (1024 >> 3 = 128 lies below it), not settled (%0d)",
                    u_gear.gain_now));
    // the fine stage: the hand-over on the 64th edge after the turn loads the mean of the codes at
    // its edges 33 to 64 (sampled here a quarter cycle after edges 32 to 63), rounded; one late
    // decision in it gives the sign changes in the last 16 that the settled flag needs
    begin : hv_fine
      int sum, want;
      bit early_load;
      sum = 0;
      early_load = 1'b0;
      for (int n = 1; n <= 63; n++) begin
        c_bb = (n != 58);  // one late decision in the fine stage: the sign changes that settled needs
        edges(1);
        if (n >= 32) sum += int'(u_gear.dac);
        if (n < 63) early_load |= (u_gear.hv_load !== 1'b0) || u_gear.at_trk;
      end
      want = (sum + 16) / 32;
      check(!early_load, "loop_core hand-over: no load and no tracking in the fine stage's first 62 edges");
      check(u_gear.hv_load === 1'b1 && int'(u_gear.hv_code) == want,
            $sformatf("loop_core hand-over: the 64th edge loads the mean of the last 32 codes (%0d, want %0d)",
                      int'(u_gear.hv_code), want));
      edges(1);
      check(u_gear.at_trk && u_gear.gain_now == 12'd256 && g_out[CND+4] === 1'b0
            && int'(u_gear.u_track.acc) == ((want << F) | (1 << (F - 1))),
            $sformatf("loop_core hand-over: after the hand-over, the loaded code and the tracking gain, not yet settled (%0d %0d)",
                      int'(u_gear.dac), u_gear.gain_now));
    end
    begin : hv_settled
      int n_set;
      n_set = -1;
      for (int n = 1; n <= 8; n++) begin
        edges(1);
        if (n_set < 0 && g_out[CND+4] === 1'b1) n_set = n;
      end
      check(n_set == 5, $sformatf("loop_core hand-over: settled on the 5th edge after the hand-over (%0d)", n_set));
    end
    edges(4);
    c0 = int'(u_core.u_track.acc);
    c_bb = 1'b0;
    edges(2);
    check(int'(u_core.u_track.acc) == c0 - 2 * C_GAIN, "loop_core: bb fell: still down at two edges");
    edges(1);
    check(int'(u_core.u_track.acc) == c0 - C_GAIN, "loop_core: bb fell: first step up at the third edge");
    check(c_out[CND+3] === 1'b0, "loop_core: bb_sync field low");
    // ---- ilcm_loop_core: div16 in the output vector toggles on every rising div8 edge
    begin : core_div16
      int n_tg;
      logic prev;
      n_tg = 0;
      prev = c_out[CND];
      for (int i = 0; i < 64; i++) begin
        @(posedge div8);
        #0.1;
        if (c_out[CND] === ~prev) n_tg++;
        prev = c_out[CND];
      end
      check(n_tg == 64, $sformatf("loop_core: div16 field toggles on each of 64 div8 edges (%0d)", n_tg));
      check(c_out[CND] === u_core.div16, "loop_core: div16 field is the divider's output");
    end
    // ---- ilcm_loop_core: sat_lo and sat_hi each in its own field, at both ends of the code
    c_bb = 1'b1;  // early: code down to 0
    edges(((C_PRESET + 16) * 1024) / C_GAIN + 16);
    check(c_out[CND-1:0] == 0, "loop_core: code down to 0");
    check(c_out[CND+1] === 1'b1 && c_out[CND+2] === 1'b0,
          $sformatf("loop_core: at code 0, sat_lo field high, sat_hi field low (%b %b)", c_out[CND+1], c_out[CND+2]));
    check(c_out[CND+1] === u_core.u_track.sat_lo && c_out[CND+2] === u_core.u_track.sat_hi,
          "loop_core: flag fields follow the integrator at code 0");
    c_bb = 1'b0;  // late: code up to the top
    edges((C_TOP * 1024) / C_GAIN + 16);
    check(c_out[CND-1:0] == C_TOP, "loop_core: code up to the top");
    check(c_out[CND+2] === 1'b1 && c_out[CND+1] === 1'b0,
          $sformatf("loop_core: at the top code, sat_hi field high, sat_lo field low (%b %b)", c_out[CND+2], c_out[CND+1]));
    check(c_out[CND+1] === u_core.u_track.sat_lo && c_out[CND+2] === u_core.u_track.sat_hi,
          "loop_core: flag fields follow the integrator at the top code");

`ifndef VERILATOR
    // ---- an unknown decision while tracking is reported (4-state only: Icarus)
    begin : bb_unknown
      int unsigned n0;
      en = 1'b0;
      preset = 8'd100;
      gain = GW'(10);
      bb = 1'b0;
      edges(3);
      en = 1'b1;
      n0 = dut.bb_unknown;
      edges(6);
      check(dut.bb_unknown == n0, "a known bb while tracking is not reported");
      bb = 1'bx;
      edges(4);
      check(dut.bb_unknown > n0, $sformatf("an unknown bb while tracking is reported (%0d)", dut.bb_unknown - n0));
      bb = 1'b0;
      edges(3);
      en = 1'b0;
      n0 = dut.bb_unknown;
      bb = 1'bx;
      edges(4);
      check(dut.bb_unknown == n0, "an unknown bb with en low (preset held) is not reported");
      bb = 1'b0;
    end
`endif

    finish_checks("tb_ilcm_track");
  end

  // a hung bench must fail too
  initial begin
    #400000;
    time_out("tb_ilcm_track");
  end
endmodule
