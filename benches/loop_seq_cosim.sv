// ilcm_loop_seq_top: the product's whole logic (rtl/ilcm_ctrl.sv) as one module for co-simulation in
// ngspice (d_cosim, Icarus), for the closed-loop bench with the shipped sequencer
// (benches/loop_seq.py). A test top, not product logic: around ilcm_ctrl it holds only what a user
// of the register port does before a start from presets, as a short register script, and the run's
// done flag.
//
// The register script (one write a reference cycle, after the same two-flop release as ilcm_ctrl's
// reset; the register map is docs/registers.md). CTRL.start resets to 1, so the sequencer leaves OFF
// on the first edge after reset and waits in BIAS; the script writes while it waits, the bias wait
// first, and CTRL (preset, cal_en off) before the wait ends, when the sequencer reads it:
//   0. BIAS_WAIT = BIAS_WAIT_P, 1. SRCH_WIN = SRCH_WIN_P
//   2. BAND_SET = BAND_SET_P, 3. DAC_SET = DAC_SET_P, 4. TRIM_SET = TRIM_SET_P
//   5. CTRL = CTRL_P           the bench's value: start, relock, preset; cal_en off
// Then the port writes nothing more (reg_addr at STATUS). BIAS_WAIT_P must leave the write of CTRL
// inside the wait (at least 8: checked by benches/loop_seq.py).
//
// done: the lock pin has been high for DONE_CYCLES reference edges in a row; it stays high, and the
// deck stops on it. Nothing else here acts on the run.
//
// Bit map (the deck lists ports MSB first; vlnggen and the Icarus bridge want one vector each way):
//   in_v[0] clk_ref   in_v[1] rst_n   in_v[2] bb   in_v[3] div8
//   in_v[7:4] dcd_lo[3:0]   in_v[11:8] dcd_hi[3:0]
//   out_v[9:0] dac   out_v[15:10] band   out_v[20:16] trim
//   out_v[21] en   out_v[22] den   out_v[23] inj_en   out_v[24] lock   out_v[25] lol   out_v[26] done
// (27 bits: ngspice 45's Icarus bridge mishandles an output vector wider than 32, benches/selftest_cosim.sv)
//
// TRACE = 1 prints, at every reference edge from the first after the script,
//   "seq: cycle N t_ns T state S lock L inj I dac D"
// the sequencer's state, the lock flag, inj_en and the DAC code over the reference cycle that ends
// at that edge (read before the edge's updates, by hierarchical name: trace only). The bench takes
// the states from it; its figures come from the pins.
`timescale 1ns / 1ps

module ilcm_loop_seq_top
  import ilcm_pkg::*;
#(
    parameter int BIAS_WAIT_P = int'(R_BIAS_WAIT),
    parameter int SRCH_WIN_P = int'(R_SRCH_WIN),
    parameter int BAND_SET_P = int'(R_BAND),
    parameter int DAC_SET_P = int'(R_DAC),
    parameter int TRIM_SET_P = int'(R_TRIM),
    parameter int CTRL_P = int'(R_CTRL),
    parameter int DONE_CYCLES = 36,
    parameter bit TRACE = 1'b0
) (
    input  logic [11:0] in_v,
    output logic [26:0] out_v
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

  logic [1:0] rst_q;
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) rst_q <= 2'b00;
    else rst_q <= {rst_q[0], 1'b1};
  end
  logic [2:0] step;
  logic cfg_done;
  always_ff @(posedge clk_ref or negedge rst_q[1]) begin
    if (!rst_q[1]) step <= '0;
    else if (step != 3'd6) step <= step + 1'b1;
  end
  assign cfg_done = (step == 3'd6);
  always_comb begin
    reg_we = 1'b1;
    reg_addr = A_STATUS;
    reg_wdata = '0;
    case (step)
      3'd0: begin reg_addr = A_BIAS_WAIT; reg_wdata = DW'(BIAS_WAIT_P); end
      3'd1: begin reg_addr = A_SRCH_WIN; reg_wdata = DW'(SRCH_WIN_P); end
      3'd2: begin reg_addr = A_BAND_SET; reg_wdata = DW'(BAND_SET_P); end
      3'd3: begin reg_addr = A_DAC_SET; reg_wdata = DW'(DAC_SET_P); end
      3'd4: begin reg_addr = A_TRIM_SET; reg_wdata = DW'(TRIM_SET_P); end
      3'd5: begin reg_addr = A_CTRL; reg_wdata = DW'(CTRL_P); end
      default: reg_we = 1'b0;
    endcase
  end

  // done: the lock pin high for DONE_CYCLES edges in a row (a fall restarts the count)
  localparam int DCW = $clog2(DONE_CYCLES + 1);
  logic [DCW-1:0] n_lock;
  logic done;
  always_ff @(posedge clk_ref or negedge rst_q[1]) begin
    if (!rst_q[1]) begin
      n_lock <= '0;
      done <= 1'b0;
    end else if (!done) begin
      n_lock <= lock ? n_lock + 1'b1 : '0;
      if (lock && n_lock == DCW'(DONE_CYCLES - 1)) done <= 1'b1;
    end
  end

  assign out_v = {done, lol, lock, inj_en, den, en, trim, band, dac};

  generate
    if (TRACE) begin : g_trace
      int n_cyc;
      initial n_cyc = 0;
      always @(posedge clk_ref) begin
        if (cfg_done) begin
          $display("seq: cycle %0d t_ns %.4f state %0d lock %0d inj %0d dac %0d", n_cyc, $realtime,
                   u_ctrl.state, lock, inj_en, dac);
          n_cyc = n_cyc + 1;
        end
        $fflush();
      end
    end
  endgenerate
endmodule
