// tb_selftest_top: the self-test bench's co-simulation top (benches/selftest_cosim.sv) in Icarus
// alone, around a behavioural ring whose div8 runs at F_DIV8_GHZ / (1 + 0.01 band) (faster at lower
// band codes, as the macro's): with a reference of 1 GHz and a fastest div8 of 0.6 GHz (ring 4.8 GHz,
// 16 fref = 16 GHz) the search cannot reach its target. The reference's half period is T_HALF_NS
// (0.5: 1 GHz, the full bench's; 0.25: 2 GHz, the short form's). Built with the self-test's register
// values (-P), it prints the top's trace lines and, at its end, `tb_selftest: state S cause C cal_fail F
// lock_seen L en E inj_en I band B dac D cycles N` (tests/test_selftest.py reads them).
`timescale 1ns / 1ps
module tb_selftest_top;
  parameter real F_DIV8_GHZ = 0.6;
  parameter real T_HALF_NS = 0.5;
  parameter int MAX_CYCLES = 400;
  parameter int BW = 36, SW = 8, ST = 1, FB = 1, FT = 3;
  logic [11:0] in_v;
  logic [28:0] out_v;
  logic [15:0] status;
  assign status = dut.reg_rdata;
  logic clk = 0, rst_n, div8 = 0;  // rst_n unknown until the reset below (a real edge)
  assign in_v = {8'd0, div8, 1'b0, rst_n, clk};
  ilcm_selftest_top #(.BIAS_WAIT_P(BW), .SRCH_WIN_P(SW), .SETTLE_P(ST), .FINE_BITS_P(FB),
                      .FAIL_TOL_P(FT), .TRACE(1'b1)) dut (.in_v(in_v), .out_v(out_v));
  always #(T_HALF_NS) clk = ~clk;
  // div8 runs only while en and den are high (the ring and dividers on)
  always begin
    #(0.5 / (F_DIV8_GHZ / (1.0 + 0.01 * out_v[15:10])));
    if (out_v[21] && out_v[22]) div8 = ~div8;
  end
  bit lock_seen = 0;
  int n = 0;
  initial begin
    #0.2 rst_n = 0;
    #0.5 rst_n = 1;
    repeat (MAX_CYCLES) begin
      @(posedge clk);
      n++;
      if (out_v[24]) lock_seen = 1;
      if (out_v[28] && status[3:0] == 4'd10 && out_v[26]) break;
    end
    repeat (4) @(posedge clk);
    $display("tb_selftest: state %0d cause %0d cal_fail %0d lock_seen %0d en %0d inj_en %0d band %0d dac %0d cycles %0d",
             status[3:0], status[13:11], out_v[26], lock_seen, out_v[21], out_v[23], out_v[15:10], out_v[9:0], n);
    $finish;
  end
endmodule
