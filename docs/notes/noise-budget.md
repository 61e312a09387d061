# Noise budget: method, the thermal-noise comparison, and what it leaves out

model/noise_budget.py, run by the model bench (benches/model.py) at each corner. Every figure here
is an estimate from simulated sensitivities and device noise, not a noisy simulation (ngspice's
devices are silent in transient).

## Method
- Ring: the timing ISF of p0 from charge kicks in one transient (24 kicks of 1 fC at phases of a
  golden-ratio sequence, 6 periods apart; 4 kicks of 0.5 fC, each one slot after a full kick at
  the same phase, for linearity); outn's ISF is p0's half
  a period away. Each ring_cell device at 16 bias points of stage 0's cycle in .noise
  (.option sparse): its drain's short-circuit noise current through a noiseless 1 ohm, fitted as
  S_w + K_f / f. A device's current enters the nodes at its drain and source; a current into the
  pair's common source leaves through the two pair devices in the ratio of their gm (from the
  same operating points). Four stages alike.
  White: sigma_T^2 = sum integral h^2 S_w / 2 dtau a period, L = f^3 sigma_T^2 / fm^2.
  Flicker: L = f^2 G / (2 fm^3), G = sum ((1/T) integral h sqrt(K_f) dtau)^2.
- Reference: ref_pn_dbc flat, times N^2, through the injection's low-pass and the loop.
- Detector: linearised at the spread sigma_t of the timing error it sees in the closed loop, Kbb =
  sqrt(2/pi) / sigma_t; the +/-1 decision's residual past that linear part (variance 1 - 2/pi a
  cycle) is its noise. sigma_t^2 = (16 sigma_T^2 + g^2 / 12) / (beta (2 - beta)) + 2 sigma_ref^2 /
  (2 - beta) (+ the detector's own noise when known): the ring's white jitter over a reference
  cycle and the DAC's dither (g = Kdac / (fref f) seconds a LSB) each held by the injection, which
  keeps (1 - beta)^2 of the error's variance a cycle; sigma_ref^2 the reference's jitter (its
  floor from jitter_f1 to fref/2), seen at the detector as r + theta's response to it. The
  tracking loop's own share of the error is left out (its bandwidth is far below fref).
- DAC: its quantisation, uniform over one LSB, white a reference cycle, times Kdac.
- Transfers: the discrete-time loop of the module's header (z = exp(j 2 pi fm / fref)), the
  tracking loop's latency 3 cycles, its gain the tracking gain's reset value of the logic.
- Convention: L(fm) single-sideband in rad^2/Hz; sigma_t = sqrt(2 integral L) / (2 pi f) from
  jitter_f1 to jitter_f2.

## Thermal-noise comparison (Weigandt 1998, section 5.2.2, equations (128) and (129))
The bench prints weigandt_l_1mhz_dbc = 10 log10((f/1 MHz)^2 F1 kT / (Iss (VGS - VT))), with
F1 = av xi^2 / 2, xi = 2 (his range 2 to 3), and from the same .noise operating points: Iss the
tail device's mean current, VGS - VT = Iss / gm of one pair device at balance (2 Id / gm), av =
gm / (gds of the pair device + the load) at balance. Equation (128) is read as the single-sideband
L, as the ring cell's own sizing note reads it.

First full comparison (scratch run of the bench's decks, tt, the ring of 05:20, band 26 code
322, 3.47 GHz): ISF x .noise gave L(1 MHz) = -82.4 dBc/Hz free-running (white and flicker; the
load PMOS carried about half the white part and nearly all the flicker), Weigandt's
equation -82.7 dBc/Hz with Iss = 1.02 mA, VGS - VT = 0.117 V, av = 4.8 (F1 = 9.6). The two agree
within 0.3 dB there; the ISF estimate also holds the load's and the tail's noise, which (128)
folds into F1 through xi. The bench's figures at each corner are in the table below.

## What is left out (optimistic)
- The bias path's noise (tail_dac mirror and DAC unit, the replica amplifier) reaches the ring as
  slow modulation of vbn and vbp: not in the budget.
- The detector's own input noise and its metastable window: not in sigma_t (a smaller sigma_t
  raises Kbb, the bandwidth and the detector's share).
- The injection's pull is linear with one beta; the DAC settles within the cycle; its
  quantisation is taken white (the bang-bang loop's limit cycle is not modelled).
- Supply noise, mismatch.

## Figures (model bench, schematic decks, estimates)
See the table in docs/notes/model-bench.md (figures by corner, with the runs behind them).

## The detector linearised at the closed loop's error
Seen (reading model/noise_budget.py): the bang-bang detector was linearised at the free ring's
spread over one reference cycle, sigma_t^2 = 16 sigma_T^2 + sigma_ref^2, and its quantisation
taken with variance 1 a cycle. The detector sees the closed loop's error: the injection keeps
(1 - beta)^2 of it a cycle, so each cycle's white increment piles up to 1 / (beta (2 - beta)) of
itself, and the DAC's dither (g^2 / 12 a cycle) adds the same way. A +/-1 decision's variance is
1, its linear part's (Kbb sigma_t)^2 = 2/pi, so what is left over has variance 1 - 2/pi.
Fix: sigma_t^2 = (16 sigma_T^2 + g^2 / 12) / (beta (2 - beta)) + 2 sigma_ref^2 / (2 - beta) +
sigma_extra^2 (detector_sigma2), the detector's noise (1 - 2/pi) / Kbb^2. A design change of the
model's figures (a larger sigma_t lowers Kbb, the tracking bandwidth and the detector's share of
the jitter; the model's parameter file takes the new sigma_t).
Both figures, from the same inputs (model/noise_budget.py budget() alone, no simulation: the tt
and ff figures of the model bench's runs of 06:34, in the model bench's notes under "Figures by
corner", which the old equations reproduce to the table's last digit; tt: Kdac 0.381 MHz/LSB,
beta_late 0.458 (the detector's null sits late of the injection's), sigma_T 422 fs, fref 250 MHz;
ff: Kdac 0.327 MHz/LSB, beta_early 0.318 (the null sits early), sigma_T 385 fs, fref 200 MHz;
G = 2 f sigma_T^2 x the flicker corner (0.127 and 0.101 MHz), -150 dBc/Hz, 1 to 100 MHz, latency
3); estimates:

| figure | tt before | tt after | ff before | ff after |
|---|---|---|---|---|
| sigma_t (ps) | 1.72 | 2.05 | 1.58 | 2.15 |
| tracking bandwidth (MHz) / phase margin (deg), Ki = 64/1024 (the logic's reset value now) | 0.960 / 83.5 | 0.807 / 84.6 | 1.601 / 73.8 | 1.181 / 78.0 |
| the same at Ki = 80/1024 (those runs') | 1.200 / 81.9 | 1.008 / 83.2 | 1.992 / 69.8 | 1.472 / 75.1 |
| jitter 1-100 MHz (ps), Ki = 64/1024: total (ring, ref, bb, dac) | 1.94 (1.92, 0.17, 0.17, 0.13) | 1.93 (1.91, 0.17, 0.11, 0.13) | 2.19 (2.16, 0.16, 0.28, 0.21) | 2.14 (2.12, 0.15, 0.18, 0.21) |

"Before": the equations of commit db721ee; "after": those above (detector_sigma2). The bandwidth stays
inside the specification's window (0.5 to 2 MHz) at both; the model bench's own figures at each
corner move by the same rule when it next runs, and its parameter file's bb_sigma_ps (the
detector model's noise) grows with sigma_t.
