// ilcm_selftest_top: the product's whole logic (rtl/ilcm_ctrl.sv: sequencer, search, tracking, lock
// detector, registers, monitor) as one module for co-simulation in ngspice (d_cosim, Icarus), for
// the self-test bench where the band search cannot find its target (benches/selftest.py). It is a
// test top, not product logic: around ilcm_ctrl it holds only what a user of the register port does
// before a self-test, written as a short register script.
//
// The register script (one write a reference cycle, after the logic's reset synchroniser has
// released; the register map is docs/registers.md):
//   1. CTRL = 0            stop the sequence (CTRL.start resets to 1, so the sequencer leaves OFF on
//                          the first edge after reset; this write takes it back to OFF one edge later:
//                          en is high for one reference cycle, as for any user who stops it first)
//   2. BIAS_WAIT = BIAS_WAIT_P, 3. SRCH_WIN = SRCH_WIN_P,
//   4. SRCH_CFG = {FAIL_TOL_P, FINE_BITS_P, SETTLE_P}
//   5. CTRL = R_CTRL       start (with the reset value's cal_en and relock): a cold start
// Then reg_addr stays at STATUS, so reg_rdata carries STATUS one edge later, every cycle: the trace
// gives the bench the state, the flags and the fail cause as read through the register port, as a
// user would read them.
//
// ngspice's co-simulation bridges want one input and one output vector (vlnggen reorders ports);
// the bit map below is the deck's contract (a deck lists the ports MSB first):
//   in_v[0] clk_ref   the IP's ref pin through a kit buffer
//   in_v[1] rst_n     asynchronous reset, active low
//   in_v[2] bb        detector decision
//   in_v[3] div8      ring / 8 from the transistor dividers
//   in_v[7:4]  dcd_lo[3:0],  in_v[11:8] dcd_hi[3:0]   the duty flags
//   out_v[9:0]   dac       out_v[15:10] band     out_v[20:16] trim
//   out_v[21] en  out_v[22] den  out_v[23] inj_en
//   out_v[24] lock  out_v[25] lol  out_v[26] cal_fail  out_v[27] st_fail
//   out_v[28] cfg_done    the register script has written CTRL.start
// (ngspice 45's Icarus bridge mishandles a vector wider than 32 bits: a 33-bit output hung the run,
// a 45-bit one mapped wrong bits, checked in scratch decks; so STATUS, 16 bits, reaches the bench
// through the trace below, read here through the register port, not through the output vector.)
//
// TRACE = 1 prints, for the bench (not a figure by itself: the bench measures the pins from the
// waveforms):
//   "selftest: cycle N t_ns T status 0xSSSS band B dac D"    every reference edge from the second
//                                                             after the script (STATUS as read then)
//   "selftest: window start t_ns T"                           the search's window takes its first sample
//   "selftest: window done t_ns T count C band B dac D"      a window's result (the sequencer's count)
// The window lines read the sequencer's window counter by hierarchical name (trace only).
`timescale 1ns / 1ps

module ilcm_selftest_top
  import ilcm_pkg::*;
#(
    parameter int BIAS_WAIT_P = int'(R_BIAS_WAIT),
    parameter int SRCH_WIN_P = int'(R_SRCH_WIN),
    parameter int SETTLE_P = int'(R_SETTLE),
    parameter int FINE_BITS_P = int'(R_FINE_BITS),
    parameter int FAIL_TOL_P = int'(R_FAIL_TOL),
    parameter bit TRACE = 1'b0
) (
    input  logic [11:0] in_v,
    output logic [28:0] out_v
);
  logic clk_ref, rst_n, bb, div8;
  logic [3:0] dcd_hi, dcd_lo;
  assign clk_ref = in_v[0];
  assign rst_n   = in_v[1];
  assign bb      = in_v[2];
  assign div8    = in_v[3];
  assign dcd_lo  = in_v[7:4];
  assign dcd_hi  = in_v[11:8];

  logic en, den, inj_en, lock, lol, cal_fail, st_fail;
  logic [NB-1:0] band;
  logic [ND-1:0] dac;
  logic [NT-1:0] trim;
  logic [AW-1:0] reg_addr;
  logic [DW-1:0] reg_wdata, reg_rdata;
  logic reg_we;

  ilcm_ctrl u_ctrl (.*);  // every port by its own name

  // ---- the register script, on clk_ref, after the same two-flop release as ilcm_ctrl's
  logic [1:0] rst_q;
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) rst_q <= 2'b00;
    else rst_q <= {rst_q[0], 1'b1};
  end
  logic [2:0] step;
  logic cfg_done;
  always_ff @(posedge clk_ref or negedge rst_q[1]) begin
    if (!rst_q[1]) step <= '0;
    else if (step != 3'd5) step <= step + 1'b1;
  end
  assign cfg_done = (step == 3'd5);
  always_comb begin
    reg_we = 1'b1;
    reg_addr = A_STATUS;
    reg_wdata = '0;
    case (step)
      3'd0: begin reg_addr = A_CTRL; reg_wdata = '0; end
      3'd1: begin reg_addr = A_BIAS_WAIT; reg_wdata = DW'(BIAS_WAIT_P); end
      3'd2: begin reg_addr = A_SRCH_WIN; reg_wdata = DW'(SRCH_WIN_P); end
      3'd3: begin
        reg_addr = A_SRCH_CFG;
        reg_wdata = DW'((FAIL_TOL_P << 8) | (FINE_BITS_P << 4) | SETTLE_P);
      end
      3'd4: begin reg_addr = A_CTRL; reg_wdata = R_CTRL; end
      default: reg_we = 1'b0;
    endcase
  end

  assign out_v = {cfg_done, st_fail, cal_fail, lol, lock, inj_en, den, en, trim, band, dac};

  generate
    if (TRACE) begin : g_trace
      // the first edge after the script returns the word at the last write's address, so the
      // STATUS lines start one edge later (cfg_q)
      int n_cyc;
      bit cfg_q;
      initial begin
        n_cyc = 0;
        cfg_q = 1'b0;
      end
      always @(posedge clk_ref) begin
        if (cfg_q) begin
          $display("selftest: cycle %0d t_ns %.4f status 0x%04h band %0d dac %0d", n_cyc, $realtime,
                   reg_rdata, band, dac);
          n_cyc = n_cyc + 1;
        end
        if (u_ctrl.u_seq.w_start && u_ctrl.u_seq.st != 4'd9)
          $display("selftest: window start t_ns %.4f", $realtime);
        if (u_ctrl.u_seq.w_done && u_ctrl.u_seq.st != 4'd9)
          $display("selftest: window done t_ns %.4f count %0d band %0d dac %0d", $realtime,
                   u_ctrl.u_seq.w_res, band, dac);
        cfg_q = cfg_done;
        $fflush();
      end
    end
  endgenerate
endmodule
