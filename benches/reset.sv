// reset bench: the whole logic (rtl/ilcm_ctrl.sv) in Icarus, 4-state, with every input known. Every
// output bit (en, den, inj_en, band, dac, trim, lock, lol, cal_fail, st_fail, reg_rdata: 44 bits) is
// sampled for X or Z
//   (a) 1 ns after rst_n falls, before any clock edge (the reset is asynchronous),
//   (b) after 8 reference edges in reset,
//   (c) on each of the 32 reference cycles after the release, with div8 running at 2 x fref
//       (the ring's divided clock as on target) and the register port reading every address.
// A bit that is unknown at any sample counts once. Prints `unknown_outputs = N` and, for each
// unknown bit, a comment line naming it.
`timescale 1ns / 1ps

module reset_bench;
  import ilcm_pkg::*;

  logic clk_ref = 1'b0, rst_n = 1'b1, div8 = 1'b0, bb = 1'b0;
  logic [3:0] dcd_hi = '0, dcd_lo = '0;
  logic [AW-1:0] reg_addr = '0;
  logic [DW-1:0] reg_wdata = '0;
  logic reg_we = 1'b0;
  logic en, den, inj_en, lock, lol, cal_fail, st_fail;
  logic [NB-1:0] band;
  logic [ND-1:0] dac;
  logic [NT-1:0] trim;
  logic [DW-1:0] reg_rdata;

  ilcm_ctrl dut (.*);

  localparam int NO = 4 + NB + ND + NT + 3 + DW;
  logic [NO-1:0] outs;
  assign outs = {en, den, inj_en, band, dac, trim, lock, lol, cal_fail, st_fail, reg_rdata};
  logic [NO-1:0] bad = '0;

  task automatic sample();
    logic [NO-1:0] v;
    v = outs;
    for (int i = 0; i < NO; i++) if ($isunknown(v[i])) bad[i] = 1'b1;
  endtask

  function automatic string bit_name(input int i);
    // outs, LSB first: reg_rdata[15:0], st_fail, cal_fail, lol, lock, trim, dac, band, inj_en, den, en
    if (i < DW) return $sformatf("reg_rdata[%0d]", i);
    i -= DW;
    if (i == 0) return "st_fail";
    if (i == 1) return "cal_fail";
    if (i == 2) return "lol";
    if (i == 3) return "lock";
    i -= 4;
    if (i < NT) return $sformatf("trim[%0d]", i);
    i -= NT;
    if (i < ND) return $sformatf("dac[%0d]", i);
    i -= ND;
    if (i < NB) return $sformatf("band[%0d]", i);
    i -= NB;
    return (i == 0) ? "inj_en" : (i == 1) ? "den" : "en";
  endfunction

  bit clk_on = 1'b0, div_on = 1'b0;
  always #2.0 if (clk_on) clk_ref = ~clk_ref;   // 250 MHz
  always #1.0 if (div_on) div8 = ~div8;         // 500 MHz, 2 x fref

  initial begin
    int n;
    #0.5;
    rst_n = 1'b0;
    #1;
    sample();
    clk_on = 1'b1;
    repeat (8) @(posedge clk_ref);
    #1;
    sample();
    @(negedge clk_ref);
    rst_n = 1'b1;
    div_on = 1'b1;
    for (int k = 0; k < 32; k++) begin
      reg_addr = AW'(k);
      @(posedge clk_ref);
      #1;
      sample();
    end
    n = 0;
    for (int i = 0; i < NO; i++)
      if (bad[i]) begin
        n++;
        $display("# unknown: %s", bit_name(i));
      end
    $display("unknown_outputs = %0d", n);
    $finish;
  end
endmodule
