// ilcm_loop_core: the logic that acts during a closed-loop transistor run, as one module for
// co-simulation in ngspice (d_cosim). It holds the tracking integrator (ilcm_track) with the
// product's gains and acquisition (the registers' reset values in ilcm_pkg, and ilcm_handover, the
// rule of ilcm_seq's ACQ state: the code held ACQ_HOLD = 12 cycles at most (the pull-in's end can
// end it from cycle ACQ_HOLD_MIN = 3 on), R_GAIN_ACQ to the decisions' first turn, the code of
// ACQ_BACK = 4 cycles before loaded, ACQ_FINE_SETTLE + 2^ACQ_FINE_AVG = 64 cycles at R_GAIN_ACQ >>
// ACQ_FINE (twice that for the first ACQ_FINE_GEAR) and the mean of the last 32 codes loaded (the
// hand-over), then R_GAIN_TRK), the last divide-by-2
// (ilcm_div2), and the run's own sequencing: a settled flag, the lock window, the reference phase
// step and the done flag on which ngspice stops. It is a test top, not the product's controller:
// the start-up sequencer, band search, lock detector and registers are in ilcm_ctrl. The band,
// trim, en and inj_en do not change during a run, so the deck drives them from kit tie cells, not
// from here.
//
// ngspice's Verilator wrapper (vlnggen) reorders a module's ports, so this module has exactly one
// packed input vector and one packed output vector; the bit map below is the deck's contract:
//   in_v[0] clk_ref   reference clock (the IP's ref pin through a kit buffer)
//   in_v[1] rst_n     asynchronous reset, active low (synchronised here, released on clk_ref)
//   in_v[2] bb        detector decision, 1 = ring early (synchronised in ilcm_track)
//   in_v[3] div8      ring / 8 from the transistor dividers
//   out_v[ND-1:0]  dac       tail DAC code
//   out_v[ND]      div16     ring / 16
//   out_v[ND+1]    sat_lo    integrator clamped at code 0
//   out_v[ND+2]    sat_hi    integrator clamped at code 2^ND - 1
//   out_v[ND+3]    bb_sync   synchronised decision (to watch the loop)
//   out_v[ND+4]    settled   the loop is tracking in balance (see below); stays high
//   out_v[ND+5]    step      WINDOW reference cycles after settled: the bench's reference takes its
//                            phase step from the next rising edge on (the deck's reference mux)
//   out_v[ND+6]    step_n    its complement (the mux's other select)
//   out_v[ND+7]    done      STEP_CYCLES reference cycles after the step: the run may stop
//
// settled: the hand-over has loaded its code and the integrator has tracked at the tracking gain
// for at least TRK_MIN cycles since, and the synchronised decision has changed at least MIN_TOGGLES
// times over the last HIST cycles (the fine stage's limit cycle gives them). TRK_MIN = 6 (benches/loop.py sets it; 4
// before): the lock criterion wants the phase and code within its tolerances from 4 cycles before
// the window, which starts on the edge after the flag, and with TRK_MIN 3 the loop model (model/
// tb_loop_model.sv +mode=handover) missed that in 72 of 180 starts (view 0, hold 4, back 4); the
// flag rises on the 7th edge after the load. The cycle budget of a bench run (reference edges from
// the first): reset and TRK_WAIT 3, hold 12 (or its early end), the slew and the turn, the fine
// stage 64, the hand-over to the flag 7 (5 with TRK_MIN 4): on the model (hold 12, back 4, TRK_MIN 4;
// starts 4 to 6 LSB and 0.25 to 0.35 of a period off) the flag by cycle 91 to 95 at worst over the
// four views; then the window 32, the step and STEP_CYCLES 12: done at the flag + 45
// (docs/notes/loop-start-phase.md, loop-handover-lag.md). The flag only times the run; the
// bench measures from the waveforms whether the loop had settled before the lock window, and a flag
// that came too early shows there as not locked.
//
// Per-run settings are parameters, set when the co-simulation object is built
// (iverilog -P ilcm_loop_core.NAME=V, or verilator -GNAME=V): see benches/build_cosim.sh.
//   PRESET      DAC code the run starts from
//   GAIN        tracking step, in 2^-F LSB a reference cycle (default: the tracking gain's reset value)
//   GAIN_ACQ    acquisition step (default: its reset value)
//   HOLD, HOLD_MIN, BLIND, BACK, FINE, FINE_SETTLE, FINE_GEAR, FINE_AVG, RELOAD  the hand-over's settings (ilcm_handover; defaults: the package's)
//   TRK_WAIT    reference cycles after the reset's release before tracking starts
//   HIST, MIN_TOGGLES, TRK_MIN, WINDOW, STEP_CYCLES: the run's sequencing above
`timescale 1ns / 1ps

module ilcm_loop_core #(
    parameter int ND = ilcm_pkg::ND,
    parameter int F = ilcm_pkg::F,
    parameter int GW = ilcm_pkg::GW,
    parameter int PRESET = 512,
    parameter int GAIN = int'(ilcm_pkg::R_GAIN_TRK),
    parameter int GAIN_ACQ = int'(ilcm_pkg::R_GAIN_ACQ),
    parameter int HOLD = ilcm_pkg::ACQ_HOLD,
    parameter int HOLD_MIN = ilcm_pkg::ACQ_HOLD_MIN,
    parameter int BLIND = ilcm_pkg::ACQ_BLIND,
    parameter int BACK = ilcm_pkg::ACQ_BACK,
    parameter int FINE = ilcm_pkg::ACQ_FINE,
    parameter int FINE_SETTLE = ilcm_pkg::ACQ_FINE_SETTLE,
    parameter int FINE_GEAR = ilcm_pkg::ACQ_FINE_GEAR,
    parameter int FINE_AVG = ilcm_pkg::ACQ_FINE_AVG,
    parameter bit RELOAD = 1'b1,
    parameter int TRK_WAIT = 1,
    parameter int HIST = 16,
    parameter int MIN_TOGGLES = 1,
    parameter int TRK_MIN = 4,
    parameter int WINDOW = 32,
    parameter int STEP_CYCLES = 16,
    parameter bit TRACE = 1'b0
) (
    input  logic [3:0]    in_v,
    output logic [ND+7:0] out_v
);
  logic clk_ref, rst_n, bb, div8;
  assign clk_ref = in_v[0];
  assign rst_n   = in_v[1];
  assign bb      = in_v[2];
  assign div8    = in_v[3];

  // reset synchroniser on clk_ref: asserts at once, releases on the second edge
  logic [1:0] rst_q;
  logic rst_ns;
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) rst_q <= 2'b00;
    else rst_q <= {rst_q[0], 1'b1};
  end
  assign rst_ns = rst_q[1];

  // the wait before tracking
  localparam int CW = (TRK_WAIT < 2) ? 1 : $clog2(TRK_WAIT + 1);
  logic [CW-1:0] wait_cnt;
  logic wait_done;
  always_ff @(posedge clk_ref or negedge rst_ns) begin
    if (!rst_ns) wait_cnt <= '0;
    else if (!wait_done) wait_cnt <= wait_cnt + 1'b1;
  end
  assign wait_done = (wait_cnt >= CW'(TRK_WAIT));

  logic [ND-1:0] dac;
  logic sat_lo, sat_hi, bb_sync, div16;
  localparam logic [GW-1:0] GAIN_V = GAIN[GW-1:0];
  localparam logic [GW-1:0] GAIN_ACQ_V = GAIN_ACQ[GW-1:0];

  // ---- acquisition and its hand-over to tracking: the product's rule (ilcm_handover, as in
  // ilcm_seq's ACQ state): the code held for the pull-in, GAIN_ACQ to the turn, the code of ACQ_BACK
  // edges before the turn loaded, the fine stage and its mean loaded (the hand-over), then the
  // tracking gain
  logic at_trk, hv_load;
  logic [GW-1:0] gain_now;
  logic [ND-1:0] hv_code;
  ilcm_handover #(
      .ND(ND),
      .GW(GW),
      .HOLD(HOLD),
      .HOLD_MIN(HOLD_MIN),
      .BLIND(BLIND),
      .BACK(BACK),
      .FINE(FINE),
      .FINE_SETTLE(FINE_SETTLE),
      .FINE_GEAR(FINE_GEAR),
      .FINE_AVG(FINE_AVG),
      .RELOAD(RELOAD)
  ) u_handover (
      .clk_ref  (clk_ref),
      .rst_n    (rst_ns),
      .run      (wait_done),
      .bb_sync  (bb_sync),
      .dac      (dac),
      .gain_acq (GAIN_ACQ_V),
      .gain_trk (GAIN_V),
      .gain     (gain_now),
      .load     (hv_load),
      .turn     (),
      .load_code(hv_code),
      .trk      (at_trk)
  );
  localparam logic [ND-1:0] PRESET_V = PRESET[ND-1:0];

  ilcm_track #(
      .ND(ND),
      .F(F),
      .GW(GW),
      .RST_CODE(PRESET),
      .RST_SYNC(1'b0)
  ) u_track (
      .clk_ref(clk_ref),
      .rst_n  (rst_ns),
      .en     (wait_done),
      .bb     (bb),
      .gain   (gain_now),
      .preset (PRESET_V),
      .load   (hv_load),
      .load_code(hv_code),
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

  // ---- the run's sequencing: settled, the lock window, the step, done
  localparam int SW = $clog2(WINDOW + STEP_CYCLES + HIST + 2);
  logic [HIST-1:0] hist;       // the last HIST synchronised decisions
  logic [SW-1:0] trk_cnt;      // cycles tracked, saturating at HIST
  logic [SW-1:0] seq_cnt;      // cycles since settled
  logic settled, step_q, done_q;
  int toggles;
  always_comb begin
    toggles = 0;
    for (int k = 1; k < HIST; k++) toggles += int'(hist[k] != hist[k-1]);
  end
  always_ff @(posedge clk_ref or negedge rst_ns) begin
    if (!rst_ns) begin
      hist    <= '0;
      trk_cnt <= '0;
      seq_cnt <= '0;
      settled <= 1'b0;
      step_q  <= 1'b0;
      done_q  <= 1'b0;
    end else if (wait_done) begin
      hist <= {hist[HIST-2:0], bb_sync};
      if (at_trk && trk_cnt < SW'(HIST)) trk_cnt <= trk_cnt + 1'b1;
      if (!settled) begin
        settled <= (trk_cnt >= SW'(TRK_MIN)) && (toggles >= MIN_TOGGLES);
      end else begin
        if (!done_q) seq_cnt <= seq_cnt + 1'b1;
        if (seq_cnt == SW'(WINDOW - 1)) step_q <= 1'b1;
        if (seq_cnt == SW'(WINDOW + STEP_CYCLES - 1)) done_q <= 1'b1;
      end
    end
  end

  assign out_v = {done_q, ~step_q, step_q, settled, bb_sync, sat_hi, sat_lo, div16, dac};

  // ---- TRACE = 1 (the loop bench's object): one line a reference cycle on the simulator's output,
  // flushed at once, so that a running bench shows its progress: the cycle, the DAC code, and the
  // delay from the reference edge to the next rising div8 edge modulo the output period (the ring's
  // phase plus the dividers' delay, to within the bridges' sampling; constant when locked). Not a
  // figure: the bench measures from its waveforms.
  generate
    if (TRACE) begin : g_trace
      realtime t_ref_last, t_div8_first;
      int n_cyc;
      bit seen;
      initial begin
        t_ref_last = 0;
        t_div8_first = 0;
        n_cyc = 0;
        seen = 1'b0;
      end
      always @(posedge div8) begin
        if (!seen) t_div8_first = $realtime;
        seen = 1'b1;
      end
      always @(posedge clk_ref) begin
        realtime tn, t_out, d;
        tn = $realtime;
        if (n_cyc > 0 && seen) begin
          t_out = (tn - t_ref_last) / 16.0;
          d = t_div8_first - t_ref_last;
          while (d >= t_out) d = d - t_out;
          $display("loop: cycle %0d dac %0d phase_ps %.1f settled %0d step %0d", n_cyc - 1, dac,
                   d * 1.0e3, settled, step_q);
          $fflush();
        end
        t_ref_last = tn;
        seen = 1'b0;
        n_cyc = n_cyc + 1;
      end
    end
  endgenerate

endmodule
