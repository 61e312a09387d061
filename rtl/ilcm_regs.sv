// ilcm_regs: the register block of ilcm_ctrl, on clk_ref. A write takes effect at the clk_ref edge
// where reg_we is high; a read returns, one clk_ref edge after reg_addr is presented, the word at
// that address (reg_rdata is a flop, 0 in reset). Addresses, fields and reset values are ilcm_pkg's
// and docs/registers.md's. Unused bits read 0; writes to read-only words and unused bits are
// ignored, except the write-1-to-clear bits of STATUS (lol_seen, st_fail) and CTRL.restart, which
// reads 0 and gives one cycle of restart.
`timescale 1ns / 1ps

module ilcm_regs
  import ilcm_pkg::*;
(
    input  logic          clk_ref,
    input  logic          rst_n,
    input  logic [AW-1:0] reg_addr,
    input  logic [DW-1:0] reg_wdata,
    input  logic          reg_we,
    output logic [DW-1:0] reg_rdata,
    // configuration
    output logic [DW-1:0] ctrl,
    output logic          restart,     // one cycle
    output logic [DW-1:0] ovr,
    output logic [NB-1:0] band_set,
    output logic [ND-1:0] dac_set,
    output logic [NT-1:0] trim_set,
    output logic [GW-1:0] gain_acq,
    output logic [GW-1:0] gain_trk,
    output logic [9:0]    bias_wait,
    output logic [7:0]    srch_win,
    output logic [3:0]    settle,
    output logic [1:0]    fine_bits,
    output logic [3:0]    fail_tol,
    output logic [14:0]   cal_win,
    output logic [7:0]    mon_tol,
    output logic          clr_lol,     // one cycle: clear lol_seen
    output logic          clr_st,      // one cycle: clear st_fail and the duty flags
    // status
    input  logic [DW-1:0] status,
    input  logic [NB-1:0] band,
    input  logic [ND-1:0] dac,
    input  logic [NT-1:0] trim,
    input  logic [CW-1:0] mon_count,
    input  logic [DW-1:0] mon_err,
    input  logic [7:0]    mon_duty,
    input  logic [ND-1:0] cal_code,
    input  logic [DW-1:0] lock_time
);
  localparam logic [DW-1:0] R_SRCH_CFG = {4'd0, R_FAIL_TOL, 2'd0, R_FINE_BITS, R_SETTLE};

  logic [DW-1:0] srch_cfg;
  assign settle = srch_cfg[3:0];
  assign fine_bits = srch_cfg[5:4];
  assign fail_tol = srch_cfg[11:8];

  logic wr_ctrl, wr_status;
  assign wr_ctrl = reg_we && reg_addr == A_CTRL;
  assign wr_status = reg_we && reg_addr == A_STATUS;

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      ctrl      <= R_CTRL;
      restart   <= 1'b0;
      ovr       <= R_OVR;
      band_set  <= R_BAND;
      dac_set   <= R_DAC;
      trim_set  <= R_TRIM;
      gain_acq  <= R_GAIN_ACQ;
      gain_trk  <= R_GAIN_TRK;
      bias_wait <= R_BIAS_WAIT;
      srch_win  <= R_SRCH_WIN;
      srch_cfg  <= R_SRCH_CFG;
      cal_win   <= R_CAL_WIN;
      mon_tol   <= R_MON_TOL;
      clr_lol   <= 1'b0;
      clr_st    <= 1'b0;
    end else begin
      restart <= wr_ctrl && reg_wdata[C_RESTART];
      clr_lol <= wr_status && reg_wdata[9];
      clr_st  <= wr_status && reg_wdata[7];
      if (reg_we) begin
        case (reg_addr)
          A_CTRL:      ctrl <= {11'd0, reg_wdata[4:0]};
          A_OVR:       ovr <= {9'd0, reg_wdata[6:0]};
          A_BAND_SET:  band_set <= reg_wdata[NB-1:0];
          A_DAC_SET:   dac_set <= reg_wdata[ND-1:0];
          A_TRIM_SET:  trim_set <= reg_wdata[NT-1:0];
          A_GAIN_ACQ:  gain_acq <= reg_wdata[GW-1:0];
          A_GAIN_TRK:  gain_trk <= reg_wdata[GW-1:0];
          A_BIAS_WAIT: bias_wait <= reg_wdata[9:0];
          A_SRCH_WIN:  srch_win <= reg_wdata[7:0];
          A_SRCH_CFG:  srch_cfg <= {4'd0, reg_wdata[11:8], 2'd0, reg_wdata[5:0]};
          A_CAL_WIN:   cal_win <= reg_wdata[14:0];
          A_MON_TOL:   mon_tol <= reg_wdata[7:0];
          default: ;
        endcase
      end
    end
  end

  logic [DW-1:0] rd;
  always_comb begin
    case (reg_addr)
      A_CTRL:      rd = ctrl;
      A_OVR:       rd = ovr;
      A_BAND_SET:  rd = DW'(band_set);
      A_DAC_SET:   rd = DW'(dac_set);
      A_TRIM_SET:  rd = DW'(trim_set);
      A_GAIN_ACQ:  rd = DW'(gain_acq);
      A_GAIN_TRK:  rd = DW'(gain_trk);
      A_BIAS_WAIT: rd = DW'(bias_wait);
      A_SRCH_WIN:  rd = DW'(srch_win);
      A_SRCH_CFG:  rd = srch_cfg;
      A_CAL_WIN:   rd = DW'(cal_win);
      A_MON_TOL:   rd = DW'(mon_tol);
      A_STATUS:    rd = status;
      A_BAND:      rd = DW'(band);
      A_DAC:       rd = DW'(dac);
      A_TRIM:      rd = DW'(trim);
      A_MON_COUNT: rd = DW'(mon_count);
      A_MON_ERR:   rd = mon_err;
      A_MON_DUTY:  rd = DW'(mon_duty);
      A_CAL_CODE:  rd = DW'(cal_code);
      A_LOCK_TIME: rd = lock_time;
      A_ID:        rd = ID_VALUE;
      default:     rd = '0;
    endcase
  end

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) reg_rdata <= '0;
    else reg_rdata <= rd;
  end
endmodule
