// Self-checking bench of ilcm_lock_det (the lock detector's windows of LK_WIN = 32 reference
// cycles: balanced, slewing). The half-edge count (div8's rising and falling edges) is driven as a
// ring at a steady phase drift would give it, sampled at each reference edge:
// count_h(k) = floor(2 (p0 + k (2 + r))) half-edges k reference edges after the edge where run rose
// (r: the extra div8 edges a cycle, r x 8 output periods slipped a cycle; div8 at 50 % duty); the
// decisions alternate every two cycles (16 early of 32: a balanced-looking window). Known answers:
//   - locked (r = 0), and locked with the samples on a div8 edge (the count 4k or 4k + 1 from one
//     edge to the next, in a fixed pattern): every window of 24 balanced, none slewing;
//   - a slip of 1/8 output period a cycle (r = +1/64 from p0 = 0.25, and -1/64 from p0 = 0.75):
//     each window's own count is 129 (127), inside its +/-1, but the count since run rose is
//     4 x 32 w + 1, 2 (-1, -2) after window w = 1, 2: window 1 balanced, window 2 slewing and not
//     balanced (without the sum every window would be balanced; with the rising edges alone it
//     took until window 4);
//   - a slip of 1/32 output period a cycle (r = 1/256 from p0 = 0.5: one period a window, a
//     quarter of a half-edge): the sum reaches 2 at window 8: windows 1 to 7 balanced, 8 slewing
//     (window 12 with the rising edges alone);
//   - run low clears the sum: the 1/64 slip stopped after window 1 by run low for one edge, then
//     run again: its window 1 balanced again, window 2 slewing;
//   - the checks of a window alone still act: one window's count 2 half-edges high (slewing), all
//     decisions early (slewing), sat_hi in one cycle (slewing).
// Inputs are set a quarter cycle after a rising edge and taken on the next; the verdicts are read a
// quarter cycle after the edge that ends a window (win_done high).
// It prints 'N passed, M failed' and ends with $fatal when any check failed.
// Run: bash tests/rtl/run.sh   (Icarus and Verilator)
`timescale 1ns / 1ps

module tb_ilcm_lock_det;
  import ilcm_pkg::*;
  localparam real TREF = 4.0;  // ns, 250 MHz
  localparam int NW = 24;      // windows a run at most

  `include "tb_checks.svh"

  logic clk_ref = 1'b0;
  logic rst_n = 1'b0, run = 1'b0, bb_sync = 1'b0, sat_lo = 1'b0, sat_hi = 1'b0;
  logic [CW-1:0] count = '0;
  logic win_done, balanced, slewing;

  ilcm_lock_det dut (
      .clk_ref (clk_ref),
      .rst_n   (rst_n),
      .run     (run),
      .bb_sync (bb_sync),
      .sat_lo  (sat_lo),
      .sat_hi  (sat_hi),
      .count_h (count),
      .win_done(win_done),
      .balanced(balanced),
      .slewing (slewing)
  );

  always #(TREF / 2) clk_ref = ~clk_ref;

  // verdicts of the windows of one run, in order
  bit bal_w[NW];
  bit slew_w[NW];
  int n_w;

  // jitter: 1 where the count is read one edge late (the sample on a div8 edge), a fixed pattern
  function automatic int jit(input int k);
    return ((k * 7) % 5 < 2) ? 1 : 0;
  endfunction

  // one run of nwin windows: run low for one edge, then high; the count from `base` at the edge
  // where run rises. kind 0: floor(2 (p0 + k (2 + r))); kind 1: 4k + jit(k). early_all: every
  // decision early; bad_k: 2 half-edges more from cycle bad_k on (-1: none); sat_k: sat_hi in that
  // cycle (-1: none).
  task automatic one_run(input int kind, input real p0, input real r, input int nwin, input bit early_all,
                         input int bad_k, input int sat_k);
    longint base;
    real p;
    int extra;
    base = longint'(count) + 1000;
    @(negedge clk_ref);
    run = 1'b0;
    @(posedge clk_ref);
    #(TREF / 4);
    run = 1'b1;
    n_w = 0;
    extra = 0;
    for (int k = 0; k <= nwin * LK_WIN; k++) begin
      // the inputs for edge k (k = 0: the edge where the window starts)
      if (k == bad_k) extra = 2;
      if (kind == 0) begin
        p = 2.0 * (p0 + real'(k) * (2.0 + r));
        count = CW'(base + longint'($floor(p)) + extra);
      end else count = CW'(base + 4 * k + jit(k) + extra);
      bb_sync = early_all ? 1'b1 : (((k / 2) % 2) == 1);
      sat_hi = (k == sat_k);
      @(posedge clk_ref);
      #(TREF / 4);
      if (k > 0 && win_done === 1'b1 && n_w < NW) begin
        bal_w[n_w] = balanced;
        slew_w[n_w] = slewing;
        n_w++;
      end
    end
    sat_hi = 1'b0;
  endtask

  // windows first .. last (1-based) balanced and not slewing
  task automatic expect_bal(input string what, input int first, input int last);
    bit ok;
    ok = 1'b1;
    for (int w = first; w <= last; w++) if (!(bal_w[w-1] === 1'b1 && slew_w[w-1] === 1'b0)) ok = 1'b0;
    check(ok, $sformatf("%s: windows %0d .. %0d balanced, not slewing", what, first, last));
  endtask

  task automatic expect_slew(input string what, input int w);
    check(bal_w[w-1] === 1'b0 && slew_w[w-1] === 1'b1,
          $sformatf("%s: window %0d slewing, not balanced (balanced %b slewing %b)", what, w, bal_w[w-1], slew_w[w-1]));
  endtask

  initial begin
    check(LK_WIN == 32 && LK_BAL_LO == 8 && LK_BAL_HI == 24 && LK_SLEW == 2,
          $sformatf("bench written for LK_WIN 32, balance 8 .. 24, slew 2 (%0d, %0d, %0d, %0d)",
                    LK_WIN, LK_BAL_LO, LK_BAL_HI, LK_SLEW));
    repeat (3) @(posedge clk_ref);
    #(TREF / 4);
    rst_n = 1'b1;

    one_run(0, 0.5, 0.0, NW, 1'b0, -1, -1);
    check(n_w == NW, $sformatf("locked: %0d windows ended (%0d)", NW, n_w));
    expect_bal("locked", 1, NW);

    one_run(1, 0.0, 0.0, NW, 1'b0, -1, -1);
    expect_bal("locked, samples on a div8 edge (counts 127 .. 129)", 1, NW);

    one_run(0, 0.25, 1.0 / 64.0, 2, 1'b0, -1, -1);
    check(n_w == 2, $sformatf("slip +1/8 period a cycle: 2 windows ended (%0d)", n_w));
    expect_bal("slip +1/8 period a cycle", 1, 1);
    expect_slew("slip +1/8 period a cycle", 2);

    one_run(0, 0.75, -1.0 / 64.0, 2, 1'b0, -1, -1);
    expect_bal("slip -1/8 period a cycle", 1, 1);
    expect_slew("slip -1/8 period a cycle", 2);

    one_run(0, 0.5, 1.0 / 256.0, 8, 1'b0, -1, -1);
    check(n_w == 8, $sformatf("slip 1/32 period a cycle: 8 windows ended (%0d)", n_w));
    expect_bal("slip 1/32 period a cycle", 1, 7);
    expect_slew("slip 1/32 period a cycle", 8);

    // run low after 1 window of the 1/64 slip (the sum at 1), then a new run of it
    one_run(0, 0.25, 1.0 / 64.0, 1, 1'b0, -1, -1);
    expect_bal("slip +1/8, the first run's window", 1, 1);
    one_run(0, 0.25, 1.0 / 64.0, 2, 1'b0, -1, -1);
    expect_bal("slip +1/8 after run low: the sum starts again", 1, 1);
    expect_slew("slip +1/8 after run low: the sum starts again", 2);

    // each window's own checks
    one_run(0, 0.5, 0.0, 3, 1'b0, 2 * LK_WIN + 5, -1);
    expect_bal("count 2 half-edges high in window 3", 1, 2);
    expect_slew("count 2 half-edges high in window 3", 3);
    one_run(0, 0.5, 0.0, 2, 1'b1, -1, -1);
    expect_slew("every decision early", 1);
    expect_slew("every decision early", 2);
    one_run(0, 0.5, 0.0, 2, 1'b0, -1, LK_WIN + 7);
    expect_bal("sat_hi in window 2", 1, 1);
    expect_slew("sat_hi in window 2", 2);

    finish_checks("tb_ilcm_lock_det");
  end

  initial begin
    #(TREF * 5000);
    time_out("tb_ilcm_lock_det");
  end
endmodule
