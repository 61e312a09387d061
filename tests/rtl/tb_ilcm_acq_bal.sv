// Self-checking bench of ilcm_acq_bal (the end of acquisition: ACQ_TOGGLES = 3 sign changes among
// the last ACQ_HIST = 20 synchronised decisions taken since run rose). Known answers:
//   - reset: bal low and known before any clock edge, with run high and the decision toggling;
//     24 toggling decisions in reset (more than ACQ_HIST) give no bal; reset asserted mid-run
//     drops bal at once, without a clock;
//   - 20 decisions with 2 changes (00000 1111111111 00000): no bal after any of them;
//   - 20 decisions with 3 changes spread over them (000 11111111 00000000 1, changes after the
//     3rd, 11th and 19th): no bal on the 19th, bal on the 20th; it stays while the 3 changes are
//     among the last 20 (the 21st and 22nd) and falls on the 23rd, which pushes the first change
//     out (a history of 21 would move that edge to the 24th and raise no bal on the 20th; a
//     history of 12 holds only the last 2 changes on the 20th);
//   - the decision changing every cycle: no bal on the first 19 decisions after run rose, bal on
//     the 20th (a history of 12 would raise it on the 12th, one of 21 on the 21st);
//   - run low drops bal at once and clears the history: after run rises again, 19 toggling
//     decisions give no bal, the 20th does.
// With ACQ_TOGGLES 2 the 2-change pattern would raise bal on its 20th decision.
// A decision is set a quarter cycle after a rising edge and taken on the next; bal is read a
// quarter cycle after that edge. run changes on the falling edge.
// It prints 'N passed, M failed' and ends with $fatal when any check failed.
// Run: bash tests/rtl/run.sh   (Icarus and Verilator)
`timescale 1ns / 1ps

module tb_ilcm_acq_bal;
  import ilcm_pkg::*;
  localparam real TREF = 4.0;  // ns, 250 MHz

  `include "tb_checks.svh"

  logic clk_ref = 1'b0;
  logic rst_n, run, bb_sync, bal;
  bit clk_run = 1'b0;

  ilcm_acq_bal dut (
      .clk_ref(clk_ref),
      .rst_n  (rst_n),
      .run    (run),
      .bb_sync(bb_sync),
      .bal    (bal)
  );

  always begin
    #(TREF / 2);
    if (clk_run) clk_ref = ~clk_ref;
  end

  // one decision: set now, taken on the next rising edge; returns a quarter cycle after that edge,
  // where bal shows the history including this decision
  task automatic take(input logic d);
    bb_sync = d;
    @(posedge clk_ref);
    #(TREF / 4);
  endtask

  // feed the decisions of a pattern, first character first ('0' / '1'); bal after each is kept
  logic bal_after[64];
  task automatic feed(input string pat);
    for (int i = 0; i < pat.len(); i++) begin
      take(pat[i] == "1");
      bal_after[i] = bal;
    end
  endtask

  // run low for one clock edge (the history clears), then high again
  task automatic rerun();
    @(negedge clk_ref);
    run = 1'b0;
    @(posedge clk_ref);
    #(TREF / 4);
    check(bal === 1'b0, "run low: bal low");
    @(negedge clk_ref);
    run = 1'b1;
  endtask

  initial begin
    // the package values these answers were written for
    check(ACQ_HIST == 20 && ACQ_TOGGLES == 3,
          $sformatf("bench written for ACQ_HIST 20, ACQ_TOGGLES 3 (%0d, %0d)", ACQ_HIST, ACQ_TOGGLES));

    // ---- reset: known before any edge, and held through edges with run high and toggling input
    rst_n = 1'b0;
    run = 1'b1;
    bb_sync = 1'b0;
    #1;
    check(bal === 1'b0, $sformatf("reset: bal low before any clock edge (%b)", bal));
    clk_run = 1'b1;
    for (int i = 0; i < 24; i++) begin
      @(negedge clk_ref);
      bb_sync = ~bb_sync;
    end
    #(TREF / 4);
    check(bal === 1'b0, "reset: bal low through 24 toggling decisions with run high");
    check(dut.n_taken === '0 && dut.hist === '0, "reset: history and count cleared");
    @(negedge clk_ref);
    rst_n = 1'b1;
    run = 1'b0;

    // ---- 20 decisions with 2 changes: no bal
    rerun();
    feed("00000111111111100000");
    check(bal_after[19] === 1'b0, "20 decisions, 2 changes: no bal");
    begin : no_bal_2
      bit any;
      any = 0;
      for (int i = 0; i < 20; i++) any |= (bal_after[i] !== 1'b0);
      check(!any, "20 decisions, 2 changes: bal low after every one");
    end

    // ---- 20 decisions with 3 changes spread over them: bal on the 20th only
    rerun();
    feed("00011111111000000001");
    begin : no_bal_early
      bit any;
      any = 0;
      for (int i = 0; i < 19; i++) any |= (bal_after[i] !== 1'b0);
      check(!any, "3 changes pattern: no bal on decisions 1 to 19");
    end
    check(bal_after[19] === 1'b1, "20 decisions, 3 changes (after 3, 11, 19): bal");
    // the history is the last 20: the changes after decisions 3, 11, 19 stay in while decisions
    // 3..22 are the last 20; the 23rd decision leaves the pair 3-4 out: 2 changes, bal falls
    feed("11");
    check(bal_after[0] === 1'b1 && bal_after[1] === 1'b1,
          "21st and 22nd decisions equal to the 20th: the 3 changes still among the last 20");
    feed("1");
    check(bal_after[0] === 1'b0, "23rd decision: the first change leaves the last 20, bal falls");

    // ---- changing every cycle: no bal until 20 decisions since run rose
    rerun();
    feed("01010101010101010101");
    begin : early
      int first;
      first = -1;
      for (int i = 0; i < 20; i++) if (first < 0 && bal_after[i] === 1'b1) first = i;
      check(first == 19, $sformatf("toggling every cycle: bal first on decision 20 (%0d)", first + 1));
    end

    // ---- run low: bal low at once, history cleared
    @(negedge clk_ref);
    run = 1'b0;
    #0.1;
    check(bal === 1'b0, "run low: bal low at once (no clock edge)");
    @(posedge clk_ref);
    #(TREF / 4);
    check(dut.n_taken === '0 && dut.hist === '0, "run low: history and count cleared on the edge");
    @(negedge clk_ref);
    run = 1'b1;
    feed("1010101010101010101");
    begin : after_clear
      bit any;
      any = 0;
      for (int i = 0; i < 19; i++) any |= (bal_after[i] !== 1'b0);
      check(!any, "after run low: 19 toggling decisions give no bal");
    end
    feed("0");
    check(bal_after[0] === 1'b1, "after run low: bal on the 20th decision");

    // ---- reset asserted mid-run: bal low at once
    #0.3;
    rst_n = 1'b0;
    #0.1;
    check(bal === 1'b0, "reset mid-run: bal low at once (no clock edge)");
    check(dut.n_taken === '0 && dut.hist === '0, "reset mid-run: history and count cleared");

    finish_checks("tb_ilcm_acq_bal");
  end

  initial begin
    #100000;
    time_out("tb_ilcm_acq_bal");
  end
endmodule
