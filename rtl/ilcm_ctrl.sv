// ilcm_ctrl: the logic of the ILCM (synthesisable). Ports as the specification's table of the logic
// (blocks.md), with the interface widths of ilcm_pkg: band NB = 6, dac ND = 10, trim NT = 5; the
// register port has AW = 5 address bits (32 words) and DW = 16 data bits, on clk_ref (docs/registers.md).
//
// Parts, one file each:
//   ilcm_edge_count  div8 counted in its own domain, Gray-coded, synchronised into clk_ref
//   ilcm_track       the integral tracking loop (the detector's bb synchronised there by two flops)
//   ilcm_lock_det    lock-detector windows (balanced / slewing)
//   ilcm_seq         start-up sequencer: bias settle, band search, DAC search by counting,
//                    acquisition, tracking, lock flag, relock, detector-offset calibration, fail state;
//                    its ilcm_handover ends acquisition at the decisions' first turn and loads the balance
//   ilcm_monitor     self-test: div8 over 1024 reference cycles against 2048, duty flags (dcd_hi,
//                    dcd_lo synchronised there by two flops), st_fail
//   ilcm_regs        the register block
// Clock domains: clk_ref (all but the counter) and div8 (ilcm_edge_count's counter). Every input that
// is not timed against clk_ref is synchronised before use: div8 through the Gray count, bb in
// ilcm_track, dcd_hi and dcd_lo in ilcm_monitor. rst_n asserts at once and is released
// synchronously to clk_ref here (two flops) and to div8 in ilcm_edge_count.
// Every output is a flop or a multiplexer of flops with a reset, so all are known in reset.
//
// den (divider enable) holds the macro's three transistor div2 in reset while low, so that div8
// does not toggle while the ring's bias settles (the macro's operating point is solved with the
// dividers in reset). It is low in reset and whenever en is low; the sequencer raises it in BIAS
// when its timer reaches BIAS_WAIT / 2 (rounded down): floor(BIAS_WAIT / 2) + 1 reference edges
// after the edge where en rose, 21 with the reset value 40, and 24 edges before the band search's
// first sample (ilcm_seq has the count). With OVR.en set, den follows the forced en value.
`timescale 1ns / 1ps

module ilcm_ctrl
  import ilcm_pkg::*;
(
    input  logic          clk_ref,    // the reference, 200 to 300 MHz
    input  logic          rst_n,      // asynchronous reset, active low
    input  logic          div8,       // ring / 8 from the analog macro (asynchronous)
    input  logic          bb,         // detector decision, 1 = ring early (asynchronous)
    input  logic [3:0]    dcd_hi,     // duty above 55 % per output (asynchronous)
    input  logic [3:0]    dcd_lo,     // duty below 45 % per output (asynchronous)
    output logic          en,         // ring, bias and buffers on
    output logic          den,        // divider enable: the macro's div2 stages out of reset
    output logic          inj_en,     // injection on
    output logic [NB-1:0] band,       // band code (up = frequency down)
    output logic [ND-1:0] dac,        // tail DAC code (up = frequency up)
    output logic [NT-1:0] trim,       // clk_bb timing trim (up = clk_bb later)
    output logic          lock,       // lock flag
    output logic          lol,        // loss of lock (high from the loss until the next lock flag)
    output logic          cal_fail,   // a calibration could not succeed
    output logic          st_fail,    // the self-test monitor failed (held until cleared)
    input  logic [AW-1:0] reg_addr,
    input  logic [DW-1:0] reg_wdata,
    input  logic          reg_we,
    output logic [DW-1:0] reg_rdata
);
  // ---- reset: asserted at once, released on the second clk_ref edge
  logic [1:0] rst_q;
  logic rst_ns;
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) rst_q <= 2'b00;
    else rst_q <= {rst_q[0], 1'b1};
  end
  assign rst_ns = rst_q[1];

  // ---- div8 count (Gray crossing into clk_ref)
  logic [CW-1:0] count, count_h;
  logic div16;
  ilcm_edge_count #(.CW(CW)) u_count (
      .div8     (div8),
      .clk_ref  (clk_ref),
      .rst_n    (rst_n),
      .rst_ref_n(rst_ns),
      .count    (count),
      .count_h  (count_h),
      .div16    (div16)
  );

  // ---- registers
  logic [DW-1:0] ctrl, ovr, status, mon_err, lock_time;
  logic restart, clr_lol, clr_st;
  logic [NB-1:0] band_set, band_seq;
  logic [ND-1:0] dac_set, dac_trk, preset, cal_code;
  logic [NT-1:0] trim_set, trim_seq;
  logic [GW-1:0] gain_acq, gain_trk, gain;
  logic          hv_load;
  logic [ND-1:0] hv_code;
  logic [9:0] bias_wait;
  logic [7:0] srch_win, mon_tol, mon_duty;
  logic [3:0] settle, fail_tol, state;
  logic [1:0] fine_bits;
  logic [14:0] cal_win;
  logic [CW-1:0] mon_count;
  logic mon_valid;

  ilcm_regs u_regs (
      .clk_ref  (clk_ref),
      .rst_n    (rst_ns),
      .reg_addr (reg_addr),
      .reg_wdata(reg_wdata),
      .reg_we   (reg_we),
      .reg_rdata(reg_rdata),
      .ctrl     (ctrl),
      .restart  (restart),
      .ovr      (ovr),
      .band_set (band_set),
      .dac_set  (dac_set),
      .trim_set (trim_set),
      .gain_acq (gain_acq),
      .gain_trk (gain_trk),
      .bias_wait(bias_wait),
      .srch_win (srch_win),
      .settle   (settle),
      .fine_bits(fine_bits),
      .fail_tol (fail_tol),
      .cal_win  (cal_win),
      .mon_tol  (mon_tol),
      .clr_lol  (clr_lol),
      .clr_st   (clr_st),
      .status   (status),
      .band     (band),
      .dac      (dac),
      .trim     (trim),
      .mon_count(mon_count),
      .mon_err  (mon_err),
      .mon_duty (mon_duty),
      .cal_code (cal_code),
      .lock_time(lock_time)
  );

  // ---- tracking loop
  logic trk_en, sat_lo, sat_hi, bb_sync;
  ilcm_track #(
      .ND(ND),
      .F(F),
      .GW(GW),
      .RST_CODE(int'(R_DAC)),
      .RST_SYNC(1'b0)
  ) u_track (
      .clk_ref(clk_ref),
      .rst_n  (rst_ns),
      .en     (trk_en),
      .bb     (bb),
      .gain   (gain),
      .preset (preset),
      .load   (hv_load),
      .load_code(hv_code),
      .dac    (dac_trk),
      .sat_lo (sat_lo),
      .sat_hi (sat_hi),
      .bb_sync(bb_sync)
  );

  // ---- lock detector
  logic lk_run, lk_done, lk_bal, lk_slew;
  ilcm_lock_det u_lock (
      .clk_ref (clk_ref),
      .rst_n   (rst_ns),
      .run     (lk_run),
      .bb_sync (bb_sync),
      .sat_lo  (sat_lo),
      .sat_hi  (sat_hi),
      .count_h (count_h),
      .win_done(lk_done),
      .balanced(lk_bal),
      .slewing (lk_slew)
  );

  // ---- sequencer
  logic en_seq, den_seq, inj_seq, lol_seen, cal_done;
  logic [2:0] cause;
  ilcm_seq u_seq (
      .clk_ref    (clk_ref),
      .rst_n      (rst_ns),
      .start      (ctrl[C_START]),
      .cal_en     (ctrl[C_CAL_EN]),
      .relock_en  (ctrl[C_RELOCK]),
      .preset_mode(ctrl[C_PRESET]),
      .restart    (restart),
      .band_set   (band_set),
      .dac_set    (dac_set),
      .trim_set   (trim_set),
      .gain_acq   (gain_acq),
      .gain_trk   (gain_trk),
      .bias_wait  (bias_wait),
      .srch_win   (srch_win),
      .settle     (settle),
      .fine_bits  (fine_bits),
      .fail_tol   (fail_tol),
      .cal_win    (cal_win),
      .clr_lol    (clr_lol),
      .count      (count),
      .dac_trk    (dac_trk),
      .sat_lo     (sat_lo),
      .sat_hi     (sat_hi),
      .lk_done    (lk_done),
      .lk_bal     (lk_bal),
      .lk_slew    (lk_slew),
      .bb_sync    (bb_sync),
      .en         (en_seq),
      .den        (den_seq),
      .inj_en     (inj_seq),
      .band       (band_seq),
      .trim       (trim_seq),
      .preset     (preset),
      .trk_en     (trk_en),
      .gain       (gain),
      .load       (hv_load),
      .load_code  (hv_code),
      .lk_run     (lk_run),
      .lock       (lock),
      .lol        (lol),
      .lol_seen   (lol_seen),
      .cal_fail   (cal_fail),
      .cal_done   (cal_done),
      .state_o    (state),
      .cause      (cause),
      .cal_code   (cal_code),
      .lock_time  (lock_time)
  );

  // ---- self-test monitor
  ilcm_monitor u_mon (
      .clk_ref  (clk_ref),
      .rst_n    (rst_ns),
      .count    (count),
      .dcd_hi   (dcd_hi),
      .dcd_lo   (dcd_lo),
      .judge    (lock || ctrl[C_MON_ALL]),
      .tol      (mon_tol),
      .clear    (clr_st),
      .mon_count(mon_count),
      .mon_err  (mon_err),
      .mon_valid(mon_valid),
      .duty     (mon_duty),
      .st_fail  (st_fail)
  );

  // ---- outputs to the macro, with the register overrides
  assign en = ovr[O_EN] ? ovr[O_EN_V] : en_seq;
  assign den = ovr[O_EN] ? ovr[O_EN_V] : den_seq;  // follows a forced en
  assign inj_en = ovr[O_INJ] ? ovr[O_INJ_V] : inj_seq;
  assign band = ovr[O_BAND] ? band_set : band_seq;
  assign dac = ovr[O_DAC] ? dac_set : dac_trk;
  assign trim = ovr[O_TRIM] ? trim_set : trim_seq;

  // STATUS: [3:0] state, [4] lock, [5] lol, [6] cal_fail, [7] st_fail, [8] cal_done,
  // [9] lol_seen, [10] mon_valid, [13:11] fail cause, [14] div16 (sampled, for a look), [15] 0
  logic div16_s;
  ilcm_sync #(.W(1)) u_sync_div16 (
      .clk  (clk_ref),
      .rst_n(rst_ns),
      .d    (div16),
      .q    (div16_s)
  );
  assign status = {1'b0, div16_s, cause, mon_valid, lol_seen, cal_done, st_fail, cal_fail, lol,
                   lock, state};
endmodule
