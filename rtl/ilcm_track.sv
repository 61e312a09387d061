// ilcm_track: the integral frequency-tracking loop of the injection-locked ring.
//
// Each rising clk_ref edge, while en is high, the accumulator takes one step of the bang-bang
// decision:  acc += gain * (bb ? -1 : +1).
//   bb = 1 means the ring was early at the reference edge (too fast), so the code goes down;
//   the tail DAC adds current as the code goes up, so code up = frequency up.
// acc has ND integer bits (the DAC code) and F fractional bits, so one unit of gain moves the
// code by 2^-F LSB a reference cycle: the fraction sets how slow (how narrow) the loop can be
// made without a DAC finer than one LSB. dac is acc's integer part.
// Defaults (ilcm_pkg): ND = 10, F = 10, GW = 12, so a gain reaches 4095/1024, about 4 LSB a cycle.
// ilcm_ctrl uses two gains: GAIN_ACQ (3 LSB a cycle) to slew from the code left by the search, then
// GAIN_TRK (64/1024 LSB a cycle) to track (docs/notes/logic-gain.md, docs/registers.md).
// The co-simulation top ilcm_loop_core sets ND = 8, GW = 8 for its deck.
// acc saturates at 0 and at 2^(ND+F)-1; sat_lo / sat_hi are high after an update that was
// clamped at that end (the loop pushes past the DAC's range: the band is wrong).
// While en is low, acc holds the preset code plus half an LSB, so that the first move up and the
// first move down of the integer part are equally far away (the code rounds, not truncates).
// While en is high, load takes load_code (plus half an LSB) in place of the step: the hand-over
// from acquisition to tracking (rtl/ilcm_handover.sv).
//
// bb comes from the detector's set-reset latch, which holds it for a whole reference cycle but is
// not timed against clk_ref: it is synchronised by two flops. The loop's latency from the
// detector's decision to a new code is therefore three clk_ref edges (two synchroniser flops and
// the accumulator); the loop gain was chosen with this latency in the model (model/).
//
// Reset: rst_n is asynchronous and active low. With RST_SYNC = 1 it goes through a two-flop
// reset synchroniser here (asserted at once, released on a clk_ref edge); a parent that already
// synchronises its reset sets RST_SYNC = 0. During reset: acc = RST_CODE (+ half an LSB), flags
// low, synchroniser flops low, so every output is known.
`timescale 1ns / 1ps

module ilcm_track #(
    parameter int ND = 10,                // integer bits: the DAC code width (ilcm_pkg::ND)
    parameter int F = 10,                 // fractional bits of the accumulator, F >= 1 (ilcm_pkg::F)
    parameter int GW = 12,                // width of the gain input (ilcm_pkg::GW)
    parameter int RST_CODE = 1 << (ND - 1), // DAC code held during reset
    parameter bit RST_SYNC = 1'b1          // 1: synchronise the release of rst_n here
) (
    input  logic          clk_ref,  // reference clock
    input  logic          rst_n,    // asynchronous reset, active low
    input  logic          en,       // 1: track; 0: load the preset (synchronous to clk_ref)
    input  logic          bb,       // detector: 1 = ring early (asynchronous to clk_ref)
    input  logic [GW-1:0] gain,     // step in units of 2^-F LSB a reference cycle
    input  logic [ND-1:0] preset,   // code loaded while en is low
    input  logic          load,     // while en is high: take load_code (+ half an LSB) this edge
    input  logic [ND-1:0] load_code,
    output logic [ND-1:0] dac,      // DAC code: acc's integer part
    output logic          sat_lo,   // the last update was clamped at code 0
    output logic          sat_hi,   // the last update was clamped at code 2^ND-1
    output logic          bb_sync   // bb after the synchroniser (for a lock detector)
);
  localparam int W = ND + F;
  localparam logic [W-1:0] ACC_MAX = {W{1'b1}};
  localparam logic [F-1:0] HALF = {1'b1, {(F - 1) {1'b0}}};
  localparam logic [ND-1:0] RST_CODE_V = RST_CODE[ND-1:0];

  // ---- reset synchroniser: asserts at once, releases on the second clk_ref edge
  logic rst_ns;
  generate
    if (RST_SYNC) begin : g_rst_sync
      logic [1:0] rst_q;
      always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) rst_q <= 2'b00;
        else rst_q <= {rst_q[0], 1'b1};
      end
      assign rst_ns = rst_q[1];
    end else begin : g_rst_direct
      assign rst_ns = rst_n;
    end
  endgenerate

  // ---- two-flop synchroniser for the detector's decision
  logic bb_q1, bb_q2;
  always_ff @(posedge clk_ref or negedge rst_ns) begin
    if (!rst_ns) begin
      bb_q1 <= 1'b0;
      bb_q2 <= 1'b0;
    end else begin
      bb_q1 <= bb;
      bb_q2 <= bb_q1;
    end
  end
  assign bb_sync = bb_q2;

  // ---- accumulator with saturation
  logic [W-1:0] acc;
  logic [W:0] gain_x, acc_up, acc_dn;
  assign gain_x = {{(W + 1 - GW) {1'b0}}, gain};
  assign acc_up = {1'b0, acc} + gain_x;  // acc_up[W]: carry out, past the top
  assign acc_dn = {1'b0, acc} - gain_x;  // acc_dn[W]: borrow, below zero

  always_ff @(posedge clk_ref or negedge rst_ns) begin
    if (!rst_ns) begin
      acc    <= {RST_CODE_V, HALF};
      sat_lo <= 1'b0;
      sat_hi <= 1'b0;
    end else if (!en) begin
      acc    <= {preset, HALF};
      sat_lo <= 1'b0;
      sat_hi <= 1'b0;
    end else if (load) begin  // the hand-over from acquisition (ilcm_handover)
      acc    <= {load_code, HALF};
      sat_lo <= 1'b0;
      sat_hi <= 1'b0;
    end else if (bb_q2) begin  // early: code down
      acc    <= acc_dn[W] ? '0 : acc_dn[W-1:0];
      sat_lo <= acc_dn[W];
      sat_hi <= 1'b0;
    end else begin  // late: code up
      acc    <= acc_up[W] ? ACC_MAX : acc_up[W-1:0];
      sat_lo <= 1'b0;
      sat_hi <= acc_up[W];
    end
  end

  assign dac = acc[W-1:F];

`ifndef SYNTHESIS
  // An unknown decision would be read as "late" (code up) with no sign of it: while tracking, the
  // synchronised decision must be known. Counted here (bb_unknown) so that a bench can check it.
  int unsigned bb_unknown;
  initial bb_unknown = 0;
  always @(posedge clk_ref) begin
    if (rst_ns === 1'b1 && en === 1'b1 && $isunknown(bb_q2)) begin
      bb_unknown <= bb_unknown + 1;
      $error("ilcm_track: bb unknown while tracking at %0t", $realtime);
    end
  end
`endif

endmodule
