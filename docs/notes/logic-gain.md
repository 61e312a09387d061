# Loop gain of the tracking integrator: what the model says

The study below is the first one, with an 8-bit DAC (ND = 8, GW = 8) and model/tb_loop_model.sv
(still runnable: `bash model/run_loop_model.sh`). The product now has ND = 10 and GW = 12, two gains
(GAIN_ACQ = 2048 for acquisition, GAIN_TRK = 80 for tracking, docs/registers.md), and the macro's
model model/ilcm_analog_model.sv; the section "ND = 10" at the end gives the present choice.

Run: `bash model/run_loop_model.sh` (model/tb_loop_model.sv around rtl/ilcm_track.sv with F = 10,
GW = 8, under Verilator; the settle study rerun under Icarus gives the same lines). Figures below are
from build/model/loop_model.log of that run, at the model's defaults: fref = 250 MHz, f = 4 GHz,
Kdac = 1.5 MHz/LSB, settling code 128.3. These are model figures from the first-order loop relations,
not transistor results; Kdac, beta and sigma_t must be replaced by the block benches' figures at each
corner, and the run repeated (`+kdac=`, `+fref=`, `+code0=`).

Step size: Ki = gain / 2^F LSB a reference cycle; F = 10, so gain 128 = 1/8 LSB a cycle.
Latency in the model: decision at edge k, two synchroniser flops, accumulator at k+3, so the ring
sees the new code over cycle k+3 and the detector at k+4 (z^-4 in L(z)).

## (a) Acquisition in the transistor loop run (noiseless), 6 LSB from the settling code

Preset 6 LSB above and below, a quarter output period (62.5 ps) of phase error, 400 cycles; worst
over beta = 0.3, 0.4, 0.5, 0.6, 0.7, both offsets, DAC lag 0 and 1 cycle:

| gain (Ki LSB/cycle) | last cycle outside +/-2 LSB | code p-p, last 64 cycles | detector error p-p, last 32 (ps) |
|---|---|---|---|
| 96 (0.094) | 54 | 1 | 4.70 |
| 128 (0.125) | 42 | 1 | 4.70 |
| 160 (0.156) | 34 | 2 | 5.48 |
| 192 (0.188) | 30 | 2 | 7.25 |
| 255 (0.249) | 24 | 3 | 11.44 |

With 0.5 ps rms of detector noise the same gains give 42 / 34 cycles and 2 LSB p-p; no cycle slips
in any case. Settling is slew-limited (6 LSB / Ki plus the latency), so it hardly moves with beta.
Choice for the transistor run: gain 128 to 160 (settles in 34-42 cycles, dithers within 1-2 LSB
peak-to-peak, i.e. inside +/-2 LSB). Gain 160 puts the detector error's p-p at 5.5 ps at beta = 0.3,
above 2 % of the 250 ps output period that the lock row allows; gain 128 keeps it at 4.7 ps.

## (b) Tracking bandwidth linearised at the detector's jitter

L(z) = Ki Kbb Kdac T_ref / f * z^-4 / ((1 - z^-1)(1 - (1 - beta) z^-1)), Kbb = sqrt(2/pi) / sigma_t,
solved on the unit circle; the first-order relations (f_c ~ G fref / 2 pi, PM ~ 90 - 360 f_c D /
fref - atan(f_c / f_inj), D = 3) agree within 1 % where f_c < 2 MHz. Gains that give f_c in
0.5-2 MHz with PM >= 55 deg:

| sigma_t | beta 0.3 | 0.4 | 0.5 | 0.6 | 0.7 | one gain for all beta |
|---|---|---|---|---|---|---|
| 0.3 ps | 1..3 | 2..5 | 2..6 | 2..7 | 3..9 | 3 |
| 0.5 ps | 2..6 | 3..8 | 3..10 | 4..12 | 4..15 | 4..6 (5) |
| 1.0 ps | 4..13 | 5..17 | 6..21 | 7..25 | 8..30 | 8..13 (10) |

For example gain 5 at sigma_t = 0.5 ps: 1.86 MHz / 78 deg at beta 0.3 ... 0.89 MHz / 85 deg at 0.7
(the table's `lin` lines). PM is never the limit in the window (>= 72 deg at f_c <= 2 MHz).
No single gain covers sigma_t = 0.3 to 1 ps: G moves as 1 / (beta sigma_t), a spread of 7.8 against
the window's 4. So the register's gain must be set from the corner's estimated sigma_t, roughly
gain = 10 x sigma_t / 1 ps. With F = 8 even gain 1 gives 2.05 MHz at sigma_t = 0.3 ps and beta = 0.3:
that is why F = 10 (steps of 1/1024 LSB).

## What the time-domain model shows against (b)

The `step` lines (400 seeds, Gaussian noise at the detector, a free-running step of 0.25 LSB):
in lock the code toggles by one LSB every few cycles whatever the gain (code rms 0.48-0.52 LSB about
the settling code), and the error at the detector has 0.9-1.7 ps rms of the loop's own dither, more
than the 0.3-1 ps of noise. One LSB is 1.5 ps of drift a cycle, 3 ps of steady error at beta = 0.5:
the DAC step is larger than the jitter, so the loop is a limit cycle of the quantised DAC, and the
mean code's step response (3-6 MHz, or no 63 % point at all) does not follow the gain.
Including that dither in sigma_t (sqrt(sigma_t^2 + e_rms^2)) moves the linear f_c down by 2 to 6
times (e.g. gain 8, sigma_t 0.3 ps, beta 0.5: 2.47 MHz at the noise alone, 0.57 MHz with the dither).
So the linearised figure of (b) is optimistic unless the DAC's step, Kdac T_ref / (f beta), is
below sigma_t: that needs Kdac below about 0.3 MHz/LSB at 4 GHz, or a finer (dithered) DAC.
This is open: the gain for the specification's row has to be chosen with sigma_t including the
loop's dither, once Kdac is measured.

## Not covered
Transistor Kdac, beta and detector offset at each corner; the DAC's settling and its nonlinearity;
supply noise; a pulse that pulls non-linearly at large error. A gain change between acquisition
(128) and tracking (about 3-10) is a sequencer or register setting, not built here.

## ND = 10: the product's gains (rtl/ilcm_pkg.sv)
With ten DAC bits and a band's DAC range of about 5 % of f (tests/cases/model_params_typ.txt), Kdac
is about 0.18 to 0.21 MHz/LSB at 4 GHz, 7 to 8 times below the 1.5 MHz/LSB above. One LSB is then
Kdac T_ref / (f beta) = 0.36 to 0.42 ps of steady error at beta 0.5, below the 1 ps rms of detector
noise of the test parameters, so the quantised-DAC limit cycle of the section above no longer sets
the loop (it would again with the transistor sigma_t below about 0.4 ps). First-order relations at
the test parameters, GAIN_TRK = 80 (0.078 LSB a cycle): G = 0.022, f_c = 0.89 MHz, phase margin
about 83 deg (4 cycles of latency, f_inj = 27.6 MHz). A model figure from first-order relations,
not a transistor result; the model bench judges the reset value at each corner's parameters.
The time-domain model agrees: `bash model/run_fstep.sh PARAMS BAND DAC 16 DF 256` (from lock at
the preset codes, 256 steps of the ring's free-running frequency by +DF and back, the DAC code's
averaged response, its 63 % time tau and fref / (2 pi tau)), test parameters, 1 ps rms of noise:
| parameters | band, code | DF | tau (cycles) | f_c (model) |
|---|---|---|---|---|
| model_params_typ.txt (250 MHz) | 24, 520 | 0.1 MHz | 45 | 0.88 MHz |
| model_params_typ.txt | 24, 520 | 0.2 MHz | 43 | 0.93 MHz |
| model_params_typ.txt | 24, 520 | 0.4 MHz | 46 | 0.87 MHz |
| model_params_fref200.txt | 49, 540 | 0.16 MHz | 40 | 0.80 MHz |
| model_params_fref300.txt | 7, 420 | 0.24 MHz | 45 | 1.06 MHz |
(64 steps instead of 256 gave 1.14 MHz at typ, 0.2 MHz: the average is still noisy at 64.)
GAIN_ACQ = 2048 slews what the search leaves (under 1 % of f, about 200 LSB) in about 100 cycles;
the GEAR state halves it every GEAR_STEP cycles (ilcm_pkg; 8 at first, 4 since, so that a loop run on transistors settles sooner) down to GAIN_TRK (docs/notes/logic-sequencer.md).

## The tracking gain's reset value moved from 80 to 64
Seen (bench model, python3 benches/model.py tt and ff, schematic block measurements on the leaves
of commit dda02a3, the loop linearised at the estimated jitter): with GAIN_TRK = 80 the tracking
bandwidth was 1.21 MHz at tt and 1.99 MHz at ff, 0.3 % under the specification's 2 MHz at ff,
with phase margins of 82 and 70 deg.
Cause: ff's oscillator gain per LSB is lower (0.33 against 0.38 MHz/LSB at tt) but its detector
gain is higher (less jitter at -20 C) and its reference is 200 MHz; the product G fref sets f_c.
Fix: GAIN_TRK = 64 (rtl/ilcm_pkg.sv), which scales f_c by 0.8: about 0.97 MHz at tt and 1.60 MHz
at ff by the same linear relation (the sign-off run's model bench gives the figures). The gear
from GAIN_ACQ (2048) now ends on 64 after five halvings exactly.
