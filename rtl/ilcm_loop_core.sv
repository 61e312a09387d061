// ilcm_loop_core: the logic that acts during a closed-loop transistor run, as one module for
// co-simulation in ngspice (d_cosim). It holds the tracking integrator (ilcm_track) and the last
// divide-by-2 (ilcm_div2), with fixed band, preset and gain. It is a test top, not the product's
// controller: the start-up sequencer, band search, lock detector and registers are elsewhere.
//
// ngspice's Verilator wrapper (vlnggen) reorders a module's ports, so this module has exactly one
// packed input vector and one packed output vector; the bit map below is the deck's contract:
//   in_v[0] clk_ref   reference clock
//   in_v[1] rst_n     asynchronous reset, active low (synchronised here, released on clk_ref)
//   in_v[2] bb        detector decision, 1 = ring early (synchronised in ilcm_track)
//   in_v[3] div8      ring / 8 from the transistor dividers
//   in_v[4] trk_en    1: let the integrator track (synchronised here); 0: hold the preset code
//   out_v[7:0]   dac       tail DAC code
//   out_v[12:8]  band      band code (the BAND parameter)
//   out_v[13]    en        ring, bias and buffers on
//   out_v[14]    inj_en    injection on
//   out_v[15]    div16     ring / 16
//   out_v[16]    sat_lo    integrator clamped at code 0
//   out_v[17]    sat_hi    integrator clamped at code 255
//   out_v[18]    bb_sync   synchronised decision (to watch the loop)
// Per-run settings are parameters, set when the co-simulation object is built
// (iverilog -P ilcm_loop_core.NAME=V, or verilator -GNAME=V): see benches/build_cosim.sh.
//   BAND, PRESET   band and DAC codes the run starts from
//   GAIN           integrator step, in 2^-F LSB a reference cycle
//   TRK_WAIT       reference cycles after the reset's release before tracking starts
//   EN_AT_RESET    1: en and inj_en are high during reset too, so that a transistor run starts with
//                  the ring already running at the preset codes (a bench setting: the product
//                  keeps the ring off in reset)
`timescale 1ns / 1ps

module ilcm_loop_core #(
    parameter int ND = 8,
    parameter int NB = 5,
    parameter int F = 10,
    parameter int GW = 8,
    parameter int BAND = 16,
    parameter int PRESET = 128,
    parameter int GAIN = 128,
    parameter int TRK_WAIT = 2,
    parameter bit EN_AT_RESET = 1'b0
) (
    input  logic [4:0]           in_v,
    output logic [ND+NB+5:0]     out_v
);
  logic clk_ref, rst_n, bb, div8, trk_en;
  assign clk_ref = in_v[0];
  assign rst_n   = in_v[1];
  assign bb      = in_v[2];
  assign div8    = in_v[3];
  assign trk_en  = in_v[4];

  // reset synchroniser on clk_ref: asserts at once, releases on the second edge
  logic [1:0] rst_q;
  logic rst_ns;
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) rst_q <= 2'b00;
    else rst_q <= {rst_q[0], 1'b1};
  end
  assign rst_ns = rst_q[1];

  // trk_en comes from the bench, asynchronous to clk_ref: two flops
  logic [1:0] trk_q;
  always_ff @(posedge clk_ref or negedge rst_ns) begin
    if (!rst_ns) trk_q <= 2'b00;
    else trk_q <= {trk_q[0], trk_en};
  end

  // enables and the wait before tracking
  localparam int CW = (TRK_WAIT < 2) ? 1 : $clog2(TRK_WAIT + 1);
  logic [CW-1:0] wait_cnt;
  logic en_q, wait_done;
  always_ff @(posedge clk_ref or negedge rst_ns) begin
    if (!rst_ns) begin
      en_q     <= EN_AT_RESET;
      wait_cnt <= '0;
    end else begin
      en_q <= 1'b1;
      if (!wait_done) wait_cnt <= wait_cnt + 1'b1;
    end
  end
  assign wait_done = (wait_cnt >= CW'(TRK_WAIT));

  logic [ND-1:0] dac;
  logic sat_lo, sat_hi, bb_sync, div16;
  localparam logic [GW-1:0] GAIN_V = GAIN[GW-1:0];
  localparam logic [ND-1:0] PRESET_V = PRESET[ND-1:0];
  localparam logic [NB-1:0] BAND_V = BAND[NB-1:0];

  ilcm_track #(
      .ND(ND),
      .F(F),
      .GW(GW),
      .RST_CODE(PRESET),
      .RST_SYNC(1'b0)
  ) u_track (
      .clk_ref(clk_ref),
      .rst_n  (rst_ns),
      .en     (en_q & wait_done & trk_q[1]),
      .bb     (bb),
      .gain   (GAIN_V),
      .preset (PRESET_V),
      .dac    (dac),
      .sat_lo (sat_lo),
      .sat_hi (sat_hi),
      .bb_sync(bb_sync)
  );

  ilcm_div2 #(.RST_SYNC(1'b1)) u_div2 (
      .div8 (div8),
      .rst_n(rst_n),
      .div16(div16)
  );

  assign out_v = {bb_sync, sat_hi, sat_lo, div16, en_q, en_q, BAND_V, dac};

endmodule
