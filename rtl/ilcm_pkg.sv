// ilcm_pkg: widths, register addresses and reset values of the ILCM logic, read by ilcm_ctrl (the
// product's controller) and ilcm_loop_core (the co-simulation top), so that both start from the
// same defaults. The register map with these values is docs/registers.md; the two must agree
// (tests/rtl checks the reset values read back through the register port).
//
// Guarded so that a file list that names the package and a file that includes it both work.
`ifndef ILCM_PKG_SV
`define ILCM_PKG_SV
`timescale 1ns / 1ps

package ilcm_pkg;
  // ---- interface widths (fixed for every block of the macro)
  localparam int NB = 6;   // band code: code up = frequency down
  localparam int ND = 10;  // tail DAC code: code up = frequency up
  localparam int NT = 5;   // clk_bb timing trim: code up = clk_bb later; mid code 16 = nominal
  localparam int F = 10;   // fractional bits of the tracking integrator (steps of 2^-F LSB)
  localparam int GW = 12;  // width of a loop gain (up to 4095 / 1024, about 4 LSB a cycle)
  localparam int CW = 16;  // width of the div8 edge counter (Gray across to clk_ref)
  localparam int AW = 5;   // register address width (32 words)
  localparam int DW = 16;  // register data width

  // ---- register addresses (docs/registers.md)
  localparam logic [AW-1:0] A_CTRL      = 5'h00;
  localparam logic [AW-1:0] A_OVR       = 5'h01;
  localparam logic [AW-1:0] A_BAND_SET  = 5'h02;
  localparam logic [AW-1:0] A_DAC_SET   = 5'h03;
  localparam logic [AW-1:0] A_TRIM_SET  = 5'h04;
  localparam logic [AW-1:0] A_GAIN_ACQ  = 5'h05;
  localparam logic [AW-1:0] A_GAIN_TRK  = 5'h06;
  localparam logic [AW-1:0] A_BIAS_WAIT = 5'h07;
  localparam logic [AW-1:0] A_SRCH_WIN  = 5'h08;
  localparam logic [AW-1:0] A_SRCH_CFG  = 5'h09;
  localparam logic [AW-1:0] A_CAL_WIN   = 5'h0A;
  localparam logic [AW-1:0] A_MON_TOL   = 5'h0B;
  localparam logic [AW-1:0] A_STATUS    = 5'h10;
  localparam logic [AW-1:0] A_BAND      = 5'h11;
  localparam logic [AW-1:0] A_DAC       = 5'h12;
  localparam logic [AW-1:0] A_TRIM      = 5'h13;
  localparam logic [AW-1:0] A_MON_COUNT = 5'h14;
  localparam logic [AW-1:0] A_MON_ERR   = 5'h15;
  localparam logic [AW-1:0] A_MON_DUTY  = 5'h16;
  localparam logic [AW-1:0] A_CAL_CODE  = 5'h17;
  localparam logic [AW-1:0] A_LOCK_TIME = 5'h18;
  localparam logic [AW-1:0] A_ID        = 5'h1F;

  // ---- CTRL bits
  localparam int C_START = 0;     // 1: run the start-up sequence (from reset: cold start at once)
  localparam int C_CAL_EN = 1;    // 1: calibrate the detector offset (trim) after the lock flag
  localparam int C_RELOCK = 2;    // 1: relock by itself after a loss of lock
  localparam int C_PRESET = 3;    // 1: skip the band and DAC search, start from BAND_SET, DAC_SET
  localparam int C_MON_ALL = 4;   // 1: the monitor judges st_fail also when not locked
  localparam int C_RESTART = 5;   // write 1: restart the sequence from the ring off (reads 0)

  // ---- OVR bits (an override replaces the sequencer's value at the output)
  localparam int O_BAND = 0;      // band = BAND_SET
  localparam int O_DAC = 1;       // dac = DAC_SET
  localparam int O_TRIM = 2;      // trim = TRIM_SET
  localparam int O_INJ = 3;       // inj_en = OVR[O_INJ_V]
  localparam int O_INJ_V = 4;
  localparam int O_EN = 5;        // en = OVR[O_EN_V]
  localparam int O_EN_V = 6;

  // ---- reset values (the product's defaults)
  localparam logic [DW-1:0] R_CTRL = 16'h0007;       // start, cal_en, relock
  localparam logic [DW-1:0] R_OVR = 16'h0000;
  localparam logic [NB-1:0] R_BAND = 6'd32;          // mid band
  localparam logic [ND-1:0] R_DAC = 10'd512;         // mid code
  localparam logic [NT-1:0] R_TRIM = 5'd16;          // nominal clk_bb timing
  localparam logic [GW-1:0] R_GAIN_ACQ = 12'd3072;   // 3 LSB a reference cycle (acquisition)
  localparam logic [GW-1:0] R_GAIN_TRK = 12'd64;     // 64/1024 LSB a reference cycle (tracking)
  localparam logic [9:0] R_BIAS_WAIT = 10'd40;       // reference cycles from en to the first count
  localparam logic [7:0] R_SRCH_WIN = 8'd32;         // reference cycles a search window (FREQ's first)
  localparam logic [3:0] R_SETTLE = 4'd2;            // reference cycles after a code change
  localparam logic [1:0] R_FINE_BITS = 2'd0;         // DAC bits of the fine search (0: none; FREQ finds the code)
  localparam logic [3:0] R_FAIL_TOL = 4'd3;          // counts off target at a search's end = fail
  localparam logic [14:0] R_CAL_WIN = 15'd4096;      // reference cycles a calibration count
  localparam logic [7:0] R_MON_TOL = 8'd3;           // monitor: counts off 2048 before st_fail
  localparam logic [DW-1:0] ID_VALUE = 16'h1C16;

  // ---- fixed settings of the lock detector and the calibration (not registers)
  localparam int LK_WIN = 32;      // reference cycles a lock-detector window
  localparam int LK_BAL_LO = 8;    // a balanced window: LK_BAL_LO <= early decisions <= LK_BAL_HI
  localparam int LK_BAL_HI = 24;
  localparam int LK_SLEW = 2;      // a slewing window: early decisions <= LK_SLEW or >= WIN - LK_SLEW
  localparam int LK_GOOD = 3;      // balanced windows in a row, at the tracking gain, for the lock flag
                                   // (96 cycles: ilcm_lock_det's slip test sees 8 to 12 output periods;
                                   // 4 made the cold start's model run at ff 5.3 us)
  localparam int ACQ_HOLD = 12;    // acquisition's first cycles with the code held, at most (ilcm_handover):
                                   // the start's pull-in, which reads the start's phase, not the frequency
                                   // error (about 10 cycles on transistors at tt, docs/notes/loop-start-phase.md)
  localparam int ACQ_HOLD_MIN = 3; // the hold's first cycles, in which a sign change does not end it
                                   // (the synchroniser's reset value and the first decisions)
  localparam int ACQ_BLIND = 5;    // decisions after the hold before a sign change counts as the turn
  localparam int ACQ_BACK = 4;     // the turn loads the code of ACQ_BACK edges before
  localparam int ACQ_FINE = 3;     // after the turn, GAIN_ACQ >> 3 (3/8 LSB a cycle): its limit cycle
                                   // about +/-1 LSB on transistors at tt (docs/notes/loop-handover-lag.md)
  localparam int ACQ_FINE_SETTLE = 32; // cycles before the average, the first ACQ_FINE_GEAR at twice
  localparam int ACQ_FINE_GEAR = 16;   // the gain: 16 x 3/4 + 16 x 3/8 = 18 LSB of reach (the turn's
                                   // code lay 3 LSB off at tt, 14 at ff and 22 at ss on transistors)
  localparam int ACQ_FINE_AVG = 5; // 2^5 = 32 codes averaged for the hand-over (whole limit cycles
                                   // of 8 to 16 cycles)
  localparam int FREQ_SH_MAX = 2;  // FREQ's longest window: SRCH_WIN << 2 (128 cycles: 1/256 of f)
  localparam int FREQ_GALLOP = 8;  // FREQ from presets: the first step from the preset, LSB (doubling)
  localparam int FREQ_END = 32;    // FREQ: a bracket closed on both sides and this narrow ends it (codes)
  localparam int FREQ_SHIFT = 12;  // FREQ: acquisition starts this many codes below the code it found
  localparam int ACQ_MAX = 16;     // windows allowed for acquisition before the search is redone
  localparam int CAL_SETTLE = 256; // reference cycles for the loop to settle after a trim step
  localparam int CAL_FAST = 128;   // of them, the first at GAIN_ACQ (the slew to the new trial's
                                   // null), then the gain halves every CAL_GEAR_STEP down to GAIN_TRK
  localparam int CAL_GEAR_STEP = 4;
  localparam int CAL_AVG_LOG2 = 8; // 2^8 cycles averaged for the tracked code
  localparam int MON_WIN = 1024;   // monitor window, reference cycles (2048 div8 edges on target)
endpackage

`endif
