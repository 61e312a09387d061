// ilcm_handover: acquisition and its hand-over to tracking, shared by the product's sequencer
// (ilcm_seq, state ACQ) and the transistor loop bench's logic (ilcm_loop_core), so that the bench
// runs the product's rule. While run is high:
//   hold   gain 0, the code holds while the decisions follow the start's pull-in by the injection,
//          not the frequency error (docs/notes/loop-handover.md): HOLD reference edges, or fewer
//          when bb_sync changes sign at an edge from the HOLD_MIN-th on (edges counted from 0): the
//          hold ends after that edge (the pull-in has carried the phase across the detector's null,
//          so the decisions from there read the frequency error; the first HOLD_MIN cycles hold the
//          synchroniser's reset value). The package's HOLD 12 covers a pull-in of up to 12 cycles
//          (on transistors at tt one read the start's side for about 10: docs/notes/loop-start-phase.md);
//          a pull-in that ends sooner ends the hold from edge HOLD_MIN = 3 on;
//   slew   a turn is a sign change of bb_sync that follows at least BLIND decisions of one sign
//          (before the first turn, an earlier change is the pull-in's end: the code goes back once
//          to where the slew started; every change restarts the count). The injected ring's phase
//          follows the code late (the loop's latency and the injection's own lag), so at a turn
//          the code has passed the detector's null by the slew rate times that lag; the lag is
//          longer on the side where the injection pulls less (docs/notes/loop-handover-lag.md).
//          Two pairs of turns, each a turn and the next turn back to the other sign (a turn to the
//          pair's first sign again replaces its first code):
//            pair 1 at gain_acq: the mean of its two codes lands within the slew rate times half
//                   the lags' difference of the null (2.5 LSB at 3 LSB a cycle on transistors at tt);
//            pair 2 at gain_acq >> FINE (gain_trk at least), from that mean: the same error FINE
//                   halvings smaller. Its two turns are the second and third after pair 1's load:
//                   the first follows pair 1's excursion, which the phase is still leaving, not
//                   the null (counted, it gave pair 2 a first turn that was no turn on transistors,
//                   docs/notes/loop-handover-lag.md);
//   load   at each pair's second turn load is high and load_code is the mean of its two codes,
//          rounded down; the integrator (ilcm_track's load port) takes it instead of its own step.
//          After pair 1 the gain falls to gain_acq >> FINE; pair 2's load is the hand-over (turn);
//   trk    from the edge after the hand-over: gain_trk, trk high.
// run low clears everything (a new acquisition starts with a hold).
// Reset: asynchronous, active low; everything low.
`timescale 1ns / 1ps

module ilcm_handover #(
    parameter int ND = ilcm_pkg::ND,
    parameter int GW = ilcm_pkg::GW,
    parameter int HOLD = ilcm_pkg::ACQ_HOLD,
    parameter int HOLD_MIN = ilcm_pkg::ACQ_HOLD_MIN,
    parameter int BLIND = ilcm_pkg::ACQ_BLIND,
    parameter int FINE = ilcm_pkg::ACQ_FINE,
    parameter bit RELOAD = 1'b1
) (
    input  logic          clk_ref,
    input  logic          rst_n,
    input  logic          run,        // high: acquiring or tracking after it; low: clears
    input  logic          bb_sync,    // synchronised decision, 1 = ring early
    input  logic [ND-1:0] dac,        // the integrator's code
    input  logic [GW-1:0] gain_acq,
    input  logic [GW-1:0] gain_trk,
    output logic [GW-1:0] gain,       // to the integrator
    output logic          load,       // this edge: the integrator takes load_code
    output logic          turn,       // this edge: the hand-over (the load that ends acquisition)
    output logic [ND-1:0] load_code,
    output logic          trk         // handed over: at the tracking gain
);
  localparam int HW = $clog2(HOLD + 2);
  localparam int NW = $clog2(BLIND + 2);
  logic [HW-1:0] hold_cnt;
  logic [NW-1:0] n_dec;        // decisions since the hold or the last sign change, saturating at BLIND
  logic hold_done, prev, reloaded, early_chg, chg, at_turn, pair_end;
  logic turned;                // the present pair has its first turn (code c_turn, sign s_turn)
  logic s_turn;
  logic fine;                  // pair 1 done: pair 2 at gain_acq >> FINE
  logic skip;                  // pair 2's first turn not yet seen (it is not one of the pair's two)
  logic any_turn;              // a turn has been seen in this acquisition (no pull-in reload after it)
  logic [ND-1:0] c_start;      // the code when the acquisition gain started
  logic [ND-1:0] c_turn;
  logic [ND:0] c_sum;

  initial begin
    if (BLIND < 1 || FINE < 0 || FINE >= GW) $error("ilcm_handover: needs BLIND >= 1 and 0 <= FINE < GW");
  end

  logic hold_cut;              // the hold ended early, on a sign change
  assign hold_done = hold_cut || hold_cnt >= HW'(HOLD);
  assign chg = run && hold_done && !trk && (bb_sync != prev);
  assign at_turn = chg && (n_dec >= NW'(BLIND));
  // the pair's second turn: a turn back to the other sign
  assign pair_end = at_turn && turned && !skip && (bb_sync != s_turn);
  // early_chg: before any turn, the first sign change after fewer than BLIND one-sided decisions
  // (the start's pull-in ending): with RELOAD the code goes back to c_start, undoing its moves
  assign early_chg = RELOAD && chg && !any_turn && !reloaded && (n_dec != '0) && (n_dec < NW'(BLIND));
  assign turn = pair_end && fine;
  assign load = pair_end || early_chg;
  assign c_sum = {1'b0, c_turn} + {1'b0, dac};
  assign load_code = early_chg ? c_start : ND'(c_sum >> 1);
  // pair 2's gain: gain_acq >> FINE, never below gain_trk (a small GAIN_ACQ register would stall it)
  logic [GW-1:0] gain_fine;
  assign gain_fine = ((gain_acq >> FINE) > gain_trk) ? (gain_acq >> FINE) : gain_trk;
  assign gain = trk ? gain_trk : !hold_done ? '0 : fine ? gain_fine : gain_acq;

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      hold_cnt <= '0;
      n_dec    <= '0;
      prev     <= 1'b0;
      trk      <= 1'b0;
      reloaded <= 1'b0;
      turned   <= 1'b0;
      s_turn   <= 1'b0;
      fine     <= 1'b0;
      skip     <= 1'b0;
      any_turn <= 1'b0;
      c_start  <= '0;
      c_turn   <= '0;
      hold_cut <= 1'b0;
    end else if (!run) begin
      hold_cnt <= '0;
      n_dec    <= '0;
      prev     <= 1'b0;
      trk      <= 1'b0;
      reloaded <= 1'b0;
      turned   <= 1'b0;
      fine     <= 1'b0;
      skip     <= 1'b0;
      any_turn <= 1'b0;
      hold_cut <= 1'b0;
    end else if (!hold_done) begin
      hold_cnt <= hold_cnt + 1'b1;
      c_start  <= dac;
      prev     <= bb_sync;
      // the pull-in's end: a sign change once the synchroniser holds real decisions
      if (hold_cnt >= HW'(HOLD_MIN) && bb_sync != prev) hold_cut <= 1'b1;
    end else if (!trk) begin
      prev <= bb_sync;
      if (n_dec == '0) c_start <= dac;
      if (early_chg) reloaded <= 1'b1;
      if (at_turn) any_turn <= 1'b1;
      if (pair_end) begin
        turned <= 1'b0;
        fine   <= 1'b1;
        skip   <= !fine;               // after pair 1's end only
      end else if (at_turn && skip) begin
        skip <= 1'b0;              // pair 2's first turn after the load: not one of its two
      end else if (at_turn) begin  // a pair's first turn, or one to its first sign again
        turned <= 1'b1;
        s_turn <= bb_sync;
        c_turn <= dac;
      end
      if (n_dec != '0 && bb_sync != prev) n_dec <= NW'(1);
      else if (n_dec < NW'(BLIND)) n_dec <= n_dec + 1'b1;
      if (turn) trk <= 1'b1;
    end
  end
endmodule
