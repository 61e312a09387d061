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
//   slew   gain_acq; the first sign change that follows at least BLIND decisions of one sign is
//          the turn: the code has passed the detector's balance and the loop's latency has carried
//          it on (an earlier change is the pull-in's end; the count restarts from it). On that edge
//          load is high and load_code is the code of BACK edges before; the integrator (ilcm_track's
//          load port) takes it instead of its own step. That code still lies off the balance by the
//          slew rate times the part of the lag that BACK does not cover, which differs with the
//          slew's direction (1.5 to 9 LSB on transistors at tt: docs/notes/loop-handover-lag.md);
//   fine   from the edge after the turn, FINE_SETTLE edges to walk from the turn's code into a
//          limit cycle about the balance, the first FINE_GEAR of them at gain_acq >> (FINE - 1),
//          the rest at gain_acq >> FINE (gain_trk at least; the turn's code lay 14 and 22 LSB off
//          on transistors at ff and ss, beyond 32 edges at gain_acq >> FINE), then the codes of
//          2^FINE_AVG edges summed; on the last of them load is high again and load_code is their
//          mean, rounded: the limit cycle's centre, whatever the lag (within 0.7 LSB of the balance
//          on the model; 1.75 LSB below it on transistors at tt, where the limit cycle spends longer
//          on the side where the injection pulls harder, a walk that ilcm_seq gives tracking its
//          first window for). That load is the hand-over (turn).
//          Fixed counts, not decisions, end it: a rule that waited for turns at the fine gain
//          found none on transistors (its limit cycle shorter than BLIND) and never handed over;
//   trk    from the edge after the hand-over: gain_trk, trk high.
// run low clears everything (a new acquisition starts with a hold). The code history shifts in the
// hold too, so HOLD + BLIND >= BACK gives a load_code from this acquisition (checked below).
// Reset: asynchronous, active low; everything low.
`timescale 1ns / 1ps

module ilcm_handover #(
    parameter int ND = ilcm_pkg::ND,
    parameter int GW = ilcm_pkg::GW,
    parameter int HOLD = ilcm_pkg::ACQ_HOLD,
    parameter int HOLD_MIN = ilcm_pkg::ACQ_HOLD_MIN,
    parameter int BLIND = ilcm_pkg::ACQ_BLIND,
    parameter int BACK = ilcm_pkg::ACQ_BACK,
    parameter int FINE = ilcm_pkg::ACQ_FINE,
    parameter int FINE_SETTLE = ilcm_pkg::ACQ_FINE_SETTLE,
    parameter int FINE_GEAR = ilcm_pkg::ACQ_FINE_GEAR,
    parameter int FINE_AVG = ilcm_pkg::ACQ_FINE_AVG,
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
  localparam int NAVG = 1 << FINE_AVG;
  localparam int FCW = $clog2(FINE_SETTLE + NAVG + 1);
  localparam int SW = ND + FINE_AVG;     // the sum's width
  logic [HW-1:0] hold_cnt;
  logic [NW-1:0] n_dec;        // decisions taken since the hold, saturating at BLIND
  logic hold_done, prev, reloaded, early_chg, slew_turn, fine, fine_end;
  logic [ND-1:0] c_start;      // the code when the acquisition gain started
  logic [ND-1:0] hist[BACK];   // hist[k]: the code k + 1 edges ago
  logic [FCW-1:0] f_cnt;       // edges in the fine stage
  logic [SW-1:0] f_sum;         // the codes summed so far in the fine stage's average
  logic [SW:0] f_tot;            // with this edge's code and half a unit: rounds the mean

  initial begin
    if (BACK < 1 || BLIND < 1 || HOLD + BLIND < BACK)
      $error("ilcm_handover: needs BACK >= 1, BLIND >= 1 and HOLD + BLIND >= BACK");
    if (FINE < 1 || FINE >= GW || FINE_SETTLE < 0 || FINE_GEAR < 0 || FINE_GEAR > FINE_SETTLE
        || FINE_AVG < 0 || FINE_AVG > 8)
      $error("ilcm_handover: needs 1 <= FINE < GW, 0 <= FINE_GEAR <= FINE_SETTLE and 0 <= FINE_AVG <= 8");
  end

  logic hold_cut;              // the hold ended early, on a sign change
  assign hold_done = hold_cut || hold_cnt >= HW'(HOLD);
  // early_chg: the first sign change after fewer than BLIND one-sided decisions (the start's
  // pull-in ending): with RELOAD the code goes back to c_start, undoing the moves the pull-in made
  assign early_chg = RELOAD && run && hold_done && !fine && !trk && !reloaded && (n_dec != '0)
                     && (n_dec < NW'(BLIND)) && (bb_sync != prev);
  assign slew_turn = run && hold_done && !fine && !trk && (n_dec >= NW'(BLIND)) && (bb_sync != prev);
  assign fine_end = run && fine && (f_cnt == FCW'(FINE_SETTLE + NAVG - 1));
  assign f_tot = {1'b0, f_sum} + (SW + 1)'(dac) + (SW + 1)'(NAVG / 2);
  assign load = slew_turn || early_chg || fine_end;
  assign load_code = early_chg ? c_start : fine_end ? ND'(f_tot >> FINE_AVG) : hist[BACK-1];
  assign turn = fine_end;
  // the fine stage's gain: gain_acq >> (FINE - 1) for its first FINE_GEAR edges (the reach), then
  // gain_acq >> FINE; never below gain_trk (a small GAIN_ACQ register would stall it)
  logic [GW-1:0] gain_fine, gain_sh;
  assign gain_sh = (f_cnt < FCW'(FINE_GEAR)) ? (gain_acq >> (FINE - 1)) : (gain_acq >> FINE);
  assign gain_fine = (gain_sh > gain_trk) ? gain_sh : gain_trk;
  assign gain = trk ? gain_trk : fine ? gain_fine : hold_done ? gain_acq : '0;

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      hold_cnt <= '0;
      n_dec    <= '0;
      prev     <= 1'b0;
      trk      <= 1'b0;
      reloaded <= 1'b0;
      c_start  <= '0;
      hold_cut <= 1'b0;
      fine     <= 1'b0;
      f_cnt    <= '0;
      f_sum    <= '0;
    end else if (!run) begin
      hold_cnt <= '0;
      n_dec    <= '0;
      prev     <= 1'b0;
      trk      <= 1'b0;
      reloaded <= 1'b0;
      hold_cut <= 1'b0;
      fine     <= 1'b0;
      f_cnt    <= '0;
      f_sum    <= '0;
    end else if (!hold_done) begin
      hold_cnt <= hold_cnt + 1'b1;
      c_start  <= dac;
      prev     <= bb_sync;
      // the pull-in's end: a sign change once the synchroniser holds real decisions
      if (hold_cnt >= HW'(HOLD_MIN) && bb_sync != prev) hold_cut <= 1'b1;
    end else if (fine) begin
      // the fine stage: decisions move the code through the integrator only; the codes from edge
      // FINE_SETTLE on are summed
      if (!trk) begin
        f_cnt <= f_cnt + 1'b1;
        if (f_cnt >= FCW'(FINE_SETTLE)) f_sum <= f_sum + SW'(dac);
        if (fine_end) trk <= 1'b1;
      end
    end else begin
      prev <= bb_sync;
      if (n_dec == '0) c_start <= dac;
      if (early_chg) reloaded <= 1'b1;
      // a sign change after fewer than BLIND one-sided decisions is the pull-in's end, not a turn:
      // the count starts again from it
      if (n_dec != '0 && bb_sync != prev) n_dec <= NW'(1);
      else if (n_dec < NW'(BLIND)) n_dec <= n_dec + 1'b1;
      if (slew_turn) fine <= 1'b1;
    end
  end

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      for (int k = 0; k < BACK; k++) hist[k] <= '0;
    end else begin
      hist[0] <= dac;
      for (int k = 1; k < BACK; k++) hist[k] <= hist[k-1];
    end
  end
endmodule
