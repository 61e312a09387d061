// Self-checking bench of ilcm_monitor's duty flags (duty = sticky {dcd_hi, dcd_lo} seen while
// judging; st_fail when a flag is high in two synchronised samples in a row). Known answers:
//   - reset: duty and st_fail low;
//   - dcd_hi[0] high for one reference cycle (one sample): duty and st_fail stay low (a flag from
//     one sample would set duty[4]);
//   - dcd_hi[1] high and low on alternate cycles (never two samples in a row): duty and st_fail
//     stay low;
//   - dcd_hi[2] high for two cycles: duty = 8'h40 and st_fail high; they stay after the flag falls;
//   - clear (one cycle): duty and st_fail low;
//   - dcd_lo[1] high for four cycles while judge is low: duty and st_fail stay low;
//   - dcd_lo[3] held high while judging: duty = 8'h08 and st_fail high.
// The monitor's count window (1024 reference cycles) does not finish within the bench, so only the
// duty flags set st_fail here. Flags change a quarter cycle after a rising edge; outputs are read
// a quarter cycle after an edge.
// It prints 'N passed, M failed' and ends with $fatal when any check failed.
// Run: bash tests/rtl/run.sh   (Icarus and Verilator)
`timescale 1ns / 1ps

module tb_ilcm_monitor;
  import ilcm_pkg::*;
  localparam real TREF = 4.0;  // ns, 250 MHz

  `include "tb_checks.svh"

  logic clk_ref = 1'b0;
  logic rst_n, judge, clear;
  logic [3:0] dcd_hi, dcd_lo;
  logic [CW-1:0] count, mon_count;
  logic [DW-1:0] mon_err;
  logic mon_valid, st_fail;
  logic [7:0] duty;
  bit clk_run = 1'b0;

  ilcm_monitor dut (
      .clk_ref  (clk_ref),
      .rst_n    (rst_n),
      .count    (count),
      .dcd_hi   (dcd_hi),
      .dcd_lo   (dcd_lo),
      .judge    (judge),
      .tol      (8'd255),
      .clear    (clear),
      .mon_count(mon_count),
      .mon_err  (mon_err),
      .mon_valid(mon_valid),
      .duty     (duty),
      .st_fail  (st_fail)
  );

  always begin
    #(TREF / 2);
    if (clk_run) clk_ref = ~clk_ref;
  end

  // n rising edges, then a quarter cycle
  task automatic cycles(input int n);
    repeat (n) @(posedge clk_ref);
    #(TREF / 4);
  endtask

  initial begin
    rst_n = 1'b0;
    judge = 1'b1;
    clear = 1'b0;
    dcd_hi = 4'h0;
    dcd_lo = 4'h0;
    count = '0;
    #1;
    check(duty === 8'h00 && st_fail === 1'b0, "reset: duty and st_fail low");
    clk_run = 1'b1;
    cycles(2);
    @(negedge clk_ref);
    rst_n = 1'b1;
    cycles(4);
    check(duty === 8'h00 && st_fail === 1'b0, "out of reset, no flag: duty and st_fail low");

    // one sample of dcd_hi[0]
    dcd_hi = 4'b0001;
    cycles(1);
    dcd_hi = 4'b0000;
    cycles(6);
    check(duty === 8'h00, "dcd_hi[0] high one cycle: duty stays low");
    check(st_fail === 1'b0, "dcd_hi[0] high one cycle: st_fail stays low");

    // dcd_hi[1] on alternate cycles
    for (int i = 0; i < 6; i++) begin
      dcd_hi = (i % 2 == 0) ? 4'b0010 : 4'b0000;
      cycles(1);
    end
    dcd_hi = 4'b0000;
    cycles(6);
    check(duty === 8'h00 && st_fail === 1'b0, "dcd_hi[1] on alternate cycles: duty and st_fail stay low");

    // two samples of dcd_hi[2]
    dcd_hi = 4'b0100;
    cycles(2);
    dcd_hi = 4'b0000;
    cycles(6);
    check(duty === 8'h40, "dcd_hi[2] high two cycles: duty = 8'h40");
    check(st_fail === 1'b1, "dcd_hi[2] high two cycles: st_fail high");

    // clear
    clear = 1'b1;
    cycles(1);
    clear = 1'b0;
    cycles(1);
    check(duty === 8'h00 && st_fail === 1'b0, "clear: duty and st_fail low");

    // not judging
    judge = 1'b0;
    dcd_lo = 4'b0010;
    cycles(4);
    dcd_lo = 4'b0000;
    cycles(6);
    check(duty === 8'h00 && st_fail === 1'b0, "dcd_lo[1] high while judge is low: duty and st_fail stay low");

    // held while judging
    judge = 1'b1;
    dcd_lo = 4'b1000;
    cycles(6);
    check(duty === 8'h08 && st_fail === 1'b1, "dcd_lo[3] held high: duty = 8'h08, st_fail high");
    check(mon_valid === 1'b0, "no count window finished within the bench");

    finish_checks("tb_ilcm_monitor");
  end

  initial begin
    #100000;
    time_out("tb_ilcm_monitor");
  end
endmodule
