// ilcm_monitor: the self-test monitor. It counts div8 over MON_WIN = 1024 reference cycles, back to
// back (2048 edges when the ring runs at 16 x fref), and keeps the last window's count and its error
// against 2048. The duty detector's flags dcd_hi (above 55 %) and dcd_lo (below 45 %) of the four
// outputs come from comparators clocked by the reference through the analog macro, with a delay
// that is not timed against clk_ref: each is synchronised here by two flops (ilcm_sync).
// st_fail is set, and held until written clear or reset, when the monitor is judging (judge high:
// locked, or CTRL.mon_all) and either a finished window's count is more than tol off 2048 or a
// duty flag is high two cycles in a row (the second synchronised sample guards against a flag
// caught in its transition); a window's count is judged only when judge was high all through it.
// duty holds every duty flag seen while judging (sticky, same clear).
// The count and its error are in the clk_ref domain (ilcm_edge_count's Gray crossing).
`timescale 1ns / 1ps

module ilcm_monitor
  import ilcm_pkg::*;
(
    input  logic          clk_ref,
    input  logic          rst_n,
    input  logic [CW-1:0] count,     // div8 edges, clk_ref domain
    input  logic [3:0]    dcd_hi,    // asynchronous to clk_ref
    input  logic [3:0]    dcd_lo,    // asynchronous to clk_ref
    input  logic          judge,     // the monitor's verdicts count now
    input  logic [7:0]    tol,       // counts off 2048 allowed
    input  logic          clear,     // one cycle: clear st_fail and the sticky duty flags
    output logic [CW-1:0] mon_count, // div8 edges in the last finished window
    output logic [DW-1:0] mon_err,   // mon_count - 2048, two's complement
    output logic          mon_valid, // at least one window has finished
    output logic [7:0]    duty,      // sticky {dcd_hi, dcd_lo} seen while judging
    output logic          st_fail
);
  localparam logic [CW-1:0] TARGET = CW'(2 * MON_WIN);
  localparam logic [14:0] WIN_LEN = 15'(MON_WIN);

  // duty flags: two-flop synchroniser, then one more flop to ask for two equal samples
  logic [7:0] dcd_s, dcd_q;
  ilcm_sync #(.W(8)) u_sync_dcd (
      .clk  (clk_ref),
      .rst_n(rst_n),
      .d    ({dcd_hi, dcd_lo}),
      .q    (dcd_s)
  );

  logic win_start, win_busy, win_done;
  logic [CW-1:0] win_res;
  assign win_start = !win_busy && !win_done;
  ilcm_win_count #(.CW(CW), .LW(15)) u_win (
      .clk_ref(clk_ref),
      .rst_n  (rst_n),
      .count  (count),
      .start  (win_start),
      .len    (WIN_LEN),
      .busy   (win_busy),
      .done   (win_done),
      .result (win_res)
  );

  logic [CW-1:0] err_c;
  logic [CW-1:0] abs_err;
  assign err_c = win_res - TARGET;
  assign abs_err = err_c[CW-1] ? (TARGET - win_res) : err_c;

  logic win_judged;  // judge was high through the window now counting
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      win_judged <= 1'b0;
      dcd_q     <= '0;
      mon_count <= '0;
      mon_err   <= '0;
      mon_valid <= 1'b0;
      duty      <= '0;
      st_fail   <= 1'b0;
    end else begin
      dcd_q <= dcd_s;
      win_judged <= win_start ? judge : (win_judged & judge);
      if (win_done) begin
        mon_count <= win_res;
        mon_err   <= DW'($signed(err_c));
        mon_valid <= 1'b1;
      end
      if (clear) begin
        duty    <= '0;
        st_fail <= 1'b0;
      end else if (judge) begin
        duty <= duty | (dcd_s & dcd_q);
        if ((dcd_s & dcd_q) != 8'd0) st_fail <= 1'b1;
        if (win_done && win_judged && abs_err > {{(CW - 8) {1'b0}}, tol}) st_fail <= 1'b1;
      end
    end
  end
endmodule
