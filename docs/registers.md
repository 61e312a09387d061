# ilcm_ctrl register map

The register port of the logic (rtl/ilcm_ctrl.sv) runs on clk_ref: `reg_addr` 5 bits (32 words),
`reg_wdata` and `reg_rdata` 16 bits, `reg_we` active high. A write takes effect at the clk_ref edge
where `reg_we` is high. A read returns the addressed word one clk_ref edge after `reg_addr` is
presented (`reg_rdata` is a flop, 0 in reset). Unused bits and unused addresses read 0; writes to
them and to read-only words are ignored, except the write-1-to-clear bits of STATUS.

The reset values are the product's defaults. They are also in rtl/ilcm_pkg.sv (`R_*`), which
ilcm_ctrl and the co-simulation top ilcm_loop_core both read. The logic bench's `registers` case
(benches/logic.sv) reads each one back through the port and checks it against the package.

## Read-write words

| addr | name | bits | reset | meaning |
|---|---|---|---|---|
| 0x00 | CTRL | [0] start | 1 | 1: run the start-up sequence (from reset: a cold start at once); 0: ring off, sequencer idle |
| | | [1] cal_en | 1 | 1: calibrate the detector's timing offset (the trim) after the lock flag |
| | | [2] relock | 1 | 1: relock by itself after a loss of lock (acquisition from the present code, then the search) |
| | | [3] preset | 0 | 1: skip the band and DAC search; start from BAND_SET and DAC_SET |
| | | [4] mon_all | 0 | 1: the monitor judges st_fail also when not locked (self-test with the ring held by overrides) |
| | | [5] restart | reads 0 | write 1: restart the sequence from the ring off (leaves FAIL) |
| 0x01 | OVR | [0] band | 0 | band output = BAND_SET |
| | | [1] dac | 0 | dac output = DAC_SET (the integrator keeps running behind it) |
| | | [2] trim | 0 | trim output = TRIM_SET |
| | | [3] inj, [4] inj_val | 0, 0 | inj_en output = inj_val |
| | | [5] en, [6] en_val | 0, 0 | en output = en_val, and den output = en_val (the dividers follow a forced en) |
| 0x02 | BAND_SET | [5:0] | 32 | band override, and the preset band of CTRL.preset |
| 0x03 | DAC_SET | [9:0] | 512 | DAC override, and the code the frequency search starts from with CTRL.preset |
| 0x04 | TRIM_SET | [4:0] | 16 | trim override, and the trim the sequence starts from (to the lock flag; the calibration's trials start at the mid code whatever it is) |
| 0x05 | GAIN_ACQ | [11:0] | 3072 | acquisition gain, in 2^-10 LSB a reference cycle (3 LSB a cycle) |
| 0x06 | GAIN_TRK | [11:0] | 64 | tracking gain, in 2^-10 LSB a reference cycle (0.0625 LSB a cycle) |
| 0x07 | BIAS_WAIT | [9:0] | 40 | reference cycles from en rising to the first count (bias and ring settling); den rises half way (see Outputs to the macro) |
| 0x08 | SRCH_WIN | [7:0] | 32 | reference cycles a search window (div8 counts 2 x SRCH_WIN on target); the frequency search's windows run from SRCH_WIN to 4 x SRCH_WIN |
| 0x09 | SRCH_CFG | [3:0] settle | 2 | reference cycles after each code change before a window |
| | | [5:4] fine_bits | 0 | DAC bits of the fine search, from the MSB, before the frequency search (0: none) |
| | | [11:8] fail_tol | 3 | counts off target at the end of a one-sided fine search that mean out of reach (cal_fail) |
| 0x0A | CAL_WIN | [14:0] | 4096 | reference cycles a calibration count (injection off, code held) |
| 0x0B | MON_TOL | [7:0] | 3 | monitor: counts off 2048 beyond which st_fail is set (3 counts = 0.15 %) |

## Read-only words

| addr | name | bits | reset | meaning |
|---|---|---|---|---|
| 0x10 | STATUS | [3:0] state | 0 | sequencer state: 0 OFF, 1 BIAS, 2 BAND, 3 FINE, 11 FREQ, 4 ACQ, 5 TRK, 6 LOCKED, 7 CAL_SET, 8 CAL_AVG, 9 CAL_CNT, 10 FAIL |
| | | [4] lock, [5] lol, [6] cal_fail | 0 | the output flags |
| | | [7] st_fail | 0 | monitor failed; write 1 to clear (with MON_DUTY) |
| | | [8] cal_done | 0 | the detector-offset calibration has finished since the start |
| | | [9] lol_seen | 0 | a loss of lock happened; write 1 to clear |
| | | [10] mon_valid | 0 | a monitor window has finished |
| | | [13:11] cause | 0 | why cal_fail: 1 the search ended one-sided and off target (16 fref out of reach), 2 acquisition failed after a search (or from presets), 3 the trim reached an end of its range (the calibration read every trial one way: the detector's null beyond that end; the trim stays there, the lock is kept) |
| | | [14] div16 | 0 | div8 / 2 as last sampled (synchronised), to see that the ring runs |
| 0x11 | BAND | [5:0] | 32 | band code at the output |
| 0x12 | DAC | [9:0] | 512 | DAC code at the output |
| 0x13 | TRIM | [4:0] | 16 | trim code at the output |
| 0x14 | MON_COUNT | [15:0] | 0 | div8 edges in the last finished 1024-cycle monitor window |
| 0x15 | MON_ERR | [15:0] | 0 | MON_COUNT - 2048, two's complement |
| 0x16 | MON_DUTY | [7:4] hi, [3:0] lo | 0 | duty flags seen while judging (dcd_hi, dcd_lo of clk_i, clk_q, clk_ib, clk_qb), sticky, cleared with st_fail |
| 0x17 | CAL_CODE | [9:0] | 512 | tracked code (averaged over 256 cycles) at the last calibration count |
| 0x18 | LOCK_TIME | [15:0] | 0 | reference cycles from the start of the sequence to the lock flag (saturates) |
| 0x1F | ID | [15:0] | 0x1C16 | constant |

## Outputs to the macro

| output | reset | meaning |
|---|---|---|
| en | 0 | ring, bias and buffers on; the sequencer raises it on leaving OFF (OVR.en forces it) |
| den | 0 | divider enable: low holds the macro's three transistor div2 in reset (div8 still). Low whenever en is low; in BIAS it rises on the reference edge where the bias timer reaches BIAS_WAIT / 2 (rounded down), floor(BIAS_WAIT / 2) + 1 edges after the edge where en rose (21 with the reset value 40), and stays high while en is high. With SETTLE = 2 the band search's first window takes its first sample 45 edges after en, so the dividers are out of reset 24 reference cycles before it (room for the two div8 edges that release the edge counter's reset synchroniser and the two clk_ref flops of the Gray crossing); the logic bench's cold_start case checks the 21 edges and that the count moves before that sample. With OVR.en set, den = OVR.en_val |
| inj_en | 0 | injection on (OVR.inj forces it) |
| band, dac, trim | 32, 512, 16 | the codes (OVR.band, OVR.dac, OVR.trim select BAND_SET, DAC_SET, TRIM_SET) |
| lock, lol, cal_fail, st_fail | 0 | the flags, as in STATUS |

## Fixed settings (rtl/ilcm_pkg.sv, not registers)

Lock detector window 32 reference cycles; a balanced window has 8 to 24 early decisions, 64 +/- 1
div8 edges and no integrator clamp; a slewing window has at most 2 or at least 30 early decisions,
a div8 count off by more than one, or a clamp. Lock flag after LK_GOOD = 3 balanced windows in a
row at the tracking gain; loss of lock on one slewing window. Acquisition and its hand-over
(rtl/ilcm_handover.sv, the rule of the transistor loop bench's logic too): the code held ACQ_HOLD =
12 cycles at most (a sign change of the synchronised decision from the hold's cycle ACQ_HOLD_MIN =
3 on ends it sooner), then GAIN_ACQ; the first sign change after fewer than ACQ_BLIND = 5 one-sided
decisions (the start's pull-in ending) reloads the code the acquisition started from, once; the
first one after at least 5 is the turn: the integrator takes the code of ACQ_BACK = 4 cycles
before; then the fine stage, 16 cycles at GAIN_ACQ >> 2 and 48 at GAIN_ACQ >> 3, the mean of its
last 32 codes loaded (the hand-over), and the sequencer goes to tracking at GAIN_TRK. Acquisition
gets ACQ_MAX x LK_WIN = 16 x 32 = 512 reference cycles, and an integrator clamp in any of them ends
it (FAIL after a search or from presets, the band search after a relock). The lock detector runs
from the hand-over on; in tracking a slewing window goes back to acquisition, except the first
after a hand-over, which only clears the count of balanced windows. The calibration
is a successive approximation of the trim, MSB first from the mid code (16, then res | 8 .. res | 1;
the better of the last two codes; a trial at 0 when every trial read slow): at most 6 counts,
6 x 4615 + 257 = 27947 reference cycles from its start to cal_done with the reset values (111.8 us at
250 MHz). Each trial settles 257 cycles (the first 128 at GAIN_ACQ, then the gain halved every 4
cycles down to GAIN_TRK; no lock-detector window of these is judged), averages 256 and counts over
CAL_WIN. Monitor window 1024 reference cycles.

## How the gains' reset values were chosen

GAIN_TRK = 64 (80 at first). With 80, the model bench measured 1.21 MHz at tt and 1.99 MHz at ff
(schematic block measurements, python3 benches/model.py tt and ff, the leaves of commit dda02a3):
ff sat 0.3 % under the specification's 2 MHz. The loop's unity-gain frequency is proportional to
the gain (f_c = G fref / 2 pi with G proportional to Ki), so 64 puts it at about 0.97 and
1.60 MHz, nearer the window's geometric middle (1 MHz) at both. The first choice, 80, put it near
the middle of the window with the test parameters (tests/cases/model_params_typ.txt:
Kdac about 0.18 MHz/LSB near 4 GHz, beta 0.5, 1 ps rms at the detector): by the first-order loop
relations, G = Ki Kdac Kbb T_ref / (f beta) = 0.022 a cycle and f_c = G fref / 2 pi = 0.89 MHz,
with a phase margin of about 83 deg for 4 cycles of latency; the time-domain model gives 0.80 to
1.06 MHz at 200 to 300 MHz of reference (model/run_fstep.sh, docs/notes/logic-gain.md). These are model figures from the first-order
relations at the test parameters, not from the transistors; the specification's rows
tracking_bandwidth and phase_margin judge the reset value with the parameters that the block
benches measure at each corner. GAIN_ACQ = 3072 (3 LSB a cycle; 2048 before) slews the 0.8 % left
by the search in about 55 cycles, and was chosen with the hand-over on the loop model: from starts
4 to 6 LSB and 0.25 to 0.35 of a period off, the transistor loop bench's settled flag by cycle 20
(docs/notes/loop-handover.md).
