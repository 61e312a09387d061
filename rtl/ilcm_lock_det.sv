// ilcm_lock_det: judges the tracking loop once a window of LK_WIN reference cycles, while run is high
// (windows restart when run goes high). Everything is in the clk_ref domain: bb_sync is the
// detector's decision after ilcm_track's two-flop synchroniser, count_h the count of div8's rising
// and falling edges (half-edges, one every four output periods, four a reference cycle on target)
// after the Gray crossings of ilcm_edge_count.
//
// A window is
//   balanced: the early decisions number LK_BAL_LO .. LK_BAL_HI of LK_WIN (a bang-bang loop in lock
//             dithers about its null; a loop still slewing gives one answer all the time), the
//             half-edges number 4 x LK_WIN +/- 1 (the ring is at 16 x fref, not beating against it),
//             and the integrator was never clamped;
//   slewing:  the early decisions number <= LK_SLEW or >= LK_WIN - LK_SLEW, or the half-edges are
//             off by more than one, or the integrator was clamped (sat_lo / sat_hi): the loop is not
//             holding the ring on frequency.
//   slipping: over the windows since run rose, the half-edges add up to 4 x LK_WIN a window +/-
//             SLIP or more (n_acc, the sum of each window's count less 4 x LK_WIN, held to +/-SLIP).
//             A slowly slipping ring walks its phase through every value, so its decisions look
//             balanced, and a slip of one output period moves the half-edge count by 1/4, inside a
//             window's +/-1; summed over windows it telescopes to the count since run rose against
//             its target, which a locked ring holds within +/-1 (where a sample falls on a div8
//             edge) and a slip of 8 to 12 output periods takes to SLIP = 2 (with the rising edges
//             alone, 16 to 24). A slipping window is slewing, never balanced. With LK_GOOD = 3
//             windows for the lock flag (96 reference cycles), a ring slipping an output period in
//             8 reference cycles or faster cannot raise it.
// A window that is neither leaves the verdict to the next one. The sequencer counts balanced windows
// for the lock flag and takes a slewing window as a loss of lock.
`timescale 1ns / 1ps

module ilcm_lock_det
  import ilcm_pkg::*;
(
    input  logic          clk_ref,
    input  logic          rst_n,
    input  logic          run,       // judge windows while high
    input  logic          bb_sync,   // 1 = ring early (synchronised)
    input  logic          sat_lo,    // integrator clamped at code 0
    input  logic          sat_hi,    // integrator clamped at the top code
    input  logic [CW-1:0] count_h,   // div8 half-edges (rising and falling), clk_ref domain
    output logic          win_done,  // one cycle at the end of each window
    output logic          balanced,  // the window that just ended was balanced
    output logic          slewing    // the window that just ended was slewing
);
  localparam int PW = $clog2(LK_WIN + 1);
  logic [PW-1:0] n_cyc, n_early;
  logic sat_seen, run_q;
  logic [CW-1:0] c0;
  logic [CW-1:0] n_div_nx;
  logic [PW-1:0] n_early_nx;
  assign n_div_nx = count_h - c0;
  assign n_early_nx = n_early + {{(PW - 1) {1'b0}}, bb_sync};

  localparam logic [CW-1:0] DIV_LO = CW'(4 * LK_WIN - 1);
  localparam logic [CW-1:0] DIV_HI = CW'(4 * LK_WIN + 1);
  localparam logic [PW-1:0] BAL_LO = PW'(LK_BAL_LO);
  localparam logic [PW-1:0] BAL_HI = PW'(LK_BAL_HI);
  localparam logic [PW-1:0] SLEW_LO = PW'(LK_SLEW);
  localparam logic [PW-1:0] SLEW_HI = PW'(LK_WIN - LK_SLEW);
  localparam logic [PW-1:0] LAST = PW'(LK_WIN - 1);

  // the count accumulated over the windows since run rose, against 4 x LK_WIN a window
  localparam int SLIP = 2;
  logic signed [2:0] n_acc;
  logic signed [CW-1:0] acc_nx;
  logic slip_nx;
  assign acc_nx = CW'(n_acc) + $signed(n_div_nx - CW'(4 * LK_WIN));
  assign slip_nx = acc_nx >= CW'(SLIP) || acc_nx <= -CW'(SLIP);

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      n_cyc    <= '0;
      n_early  <= '0;
      sat_seen <= 1'b0;
      run_q    <= 1'b0;
      c0       <= '0;
      n_acc    <= '0;
      win_done <= 1'b0;
      balanced <= 1'b0;
      slewing  <= 1'b0;
    end else begin
      run_q    <= run;
      win_done <= 1'b0;
      if (!run || !run_q) begin  // idle, or the first cycle of a run: start a window
        n_cyc    <= '0;
        n_early  <= '0;
        sat_seen <= 1'b0;
        c0       <= count_h;
        n_acc    <= '0;
      end else if (n_cyc == LAST) begin
        win_done <= 1'b1;
        balanced <= !(sat_seen || sat_lo || sat_hi || slip_nx) && n_early_nx >= BAL_LO
                    && n_early_nx <= BAL_HI && n_div_nx >= DIV_LO && n_div_nx <= DIV_HI;
        slewing  <= sat_seen || sat_lo || sat_hi || slip_nx || n_early_nx <= SLEW_LO
                    || n_early_nx >= SLEW_HI || n_div_nx < DIV_LO || n_div_nx > DIV_HI;
        // held to +/-SLIP: a window far off is slewing by its own count already
        n_acc    <= slip_nx ? ((acc_nx < 0) ? -3'(SLIP) : 3'(SLIP)) : acc_nx[2:0];
        n_cyc    <= '0;
        n_early  <= '0;
        sat_seen <= 1'b0;
        c0       <= count_h;
      end else begin
        n_cyc    <= n_cyc + 1'b1;
        n_early  <= n_early_nx;
        sat_seen <= sat_seen | sat_lo | sat_hi;
      end
    end
  end
endmodule
