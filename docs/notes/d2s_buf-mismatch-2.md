# d2s_buf: four times the fins before stage 3 against the quadrature rows (a candidate, not in the macro)

Why: the quadrature bench at tt misses both rows on the output buffers' mismatch (quadrature
bench note, "Figures at tt" and "Which devices set the error": 6.27 ps against 3 ps, 3.11 %
against 3 %; the buffers alone reproduce the whole run, their first stages alone give about the
whole rms, stage 2 and the latch add offsets of the same order on some outputs). A DC-coupled
first stage was worse (the note on the DC-coupled first-stage candidate). Everything here is from
the schematic (leaves of ip/ with their estimated wire loads, wmult 1), at tt (7nm_TT, 0.7 V,
25 C, fref 250 MHz), run under nice -n 5 on a machine with every core busy.

The candidate is docs/notes/d2s_buf-4x-candidate.sp, a copy of ip/d2s_buf.sp as it stood in commit
90e23e7 (on a side line of the history; the macro's ip/d2s_buf.sp was kept as before when that line
was merged): the same topology, device count and device order as before (commit 9fbb718), with stages
1 and 2 and the latch at four times the fins. It is not in the macro: the loop's presets and the
held rows depend on the buffer.

## The estimate
Offsets: sigma 15 mV x sqrt(2 / nfin) on each device's threshold (the specification's mismatch).

- Stage 1 (an AC-coupled inverter self-biased by Rf). A trip-point offset dVm of one side's
  inverter, with roughly equal gm in its NMOS and PMOS at the trip point, is about
  0.5 x (dVtn - dVtp): sigma 0.5 x sqrt(15^2 + 12.2^2) = 9.7 mV at 2n/3p. Rf holds the average
  of the clipped output at the input bias Vb, so Vb - vdd/2 = vdd x (duty - 1/2), and the coupled
  sine of amplitude A crosses the trip point where duty - 1/2 = asin((Vm - Vb)/A)/pi. Solved for
  small offsets: Vm - Vb = dVm x pi A / (pi A + vdd), so each edge of that side moves by
  dt = pi dVm / (w (pi A + vdd)), the rising and falling edges in opposite directions, and the
  side's duty by dVm / (pi A + vdd). With A about 0.085 V (the ring's 0.12 V a side, about 70 %
  coupled), w = 2 pi x 4 GHz: pi A + vdd = 0.97 V, dt / dVm = 129 ps/V, 1.0 % of duty per 10 mV.
  The self-bias already divides the offset's timing effect by (pi A + vdd) / (pi A) = 3.6 against
  an inverter biased from a replica; a steeper input slope (larger A) helps only through pi A,
  next to vdd: doubling A would gain 1.3 times, and A cannot double (the coupling is already about
  70 % of the ring's swing). The offset does not cancel between the two edges: it moves them in
  opposite directions, a duty error in full, and each rising edge by half of that duty error
  times the period.
- The latch makes c and d switch together, about at the mean of the two sides' times: one edge
  of out moves by about 1/sqrt(2) of one side's dt. Stage 1 alone, 2n/3p: 1.25 ps a side, 0.88 ps
  an edge of out, duty sigma 0.71 %.
- Stage 2 (3-fin inverters slicing stage 1's output a): dVm2 sigma 0.5 x sqrt(2) x 12.2 = 8.7 mV
  over a's slope at the crossing, about 10 V/ns when stage 1 is not fully clipped (an estimate:
  A x w x a gain of about 4), about 0.9 ps a side; the latch's (1 fin at l=42n) acts through the
  regenerative crossing and is smaller (0.08 % of duty in the earlier scratch run).
  Stage 3 moves both edges of out alike (delay, not duty) by about 0.2 ps.
- Altogether about 1.1 ps an edge, so about 1.5 ps of sigma on a spacing (two rising edges of two
  buffers) and 0.75 % of duty; the block-level run gives 1.07 ps and 0.75 % (the note on the
  DC-coupled candidate; 1.09 ps and 0.68 % over the 16 instances below), the quadrature bench's
  sensitivity form 2.05 ps and 1.01 % (below: rms over the 64 spacings, sigma of the 64 duties
  about the nominal seed's). The ring's figures are about 1.4 times the block's; the cause was not
  looked for (the ring's own waveform at band 26 is not the block stand-in's pulse-driven pair,
  most likely the difference).
- The specification's rows take the worst of 32 seeds x 4 outputs: a spacing sigma near 1 ps and
  a duty sigma near 0.5 % leave that worst about 3 times its sigma. Every offset sigma falls as
  sqrt(2 / nfin): four times the fins on every device before stage 3 halves every term above
  (stage 1 and stage 2 make up nearly all of it), about 1.1 ps and 0.5 % in the ring if the ring's
  figures scale as the block's.

## The candidate's sizes and their reasons
| device | before | candidate | reason |
|---|---|---|---|
| N1an, N1bn / N1ap, N1bp (stage 1) | 2 / 3 fins | 8 / 12 fins | the largest term: offset sigma halved; the 2:3 ratio kept, which puts the trip point at 0.50-0.52 vdd (the note on the trip point) |
| Cca, Ccb | 2 fF | 8 fF | four times the input gate, so the same fraction of the ring's swing reaches stage 1 (A unchanged) |
| Rfa, Rfb | 1 Mohm | 250 kohm | four times the capacitance at the input node: the same high-pass corner (about 0.3 GHz, estimate) and bias settling (about 2 ns) |
| N2a*, N2b* (stage 2) | 3 fins | 12 fins | the second term halved; still three times the latch's drive |
| NL* (latch, l=42n) | 1 fin | 4 fins | kept at a third of stage 2, so the decision and the static state are as before |
| N3* (stage 3) | 4n / 5p | unchanged | a tenth of stage 1's share, both edges alike; drives the kit INVx4 as before |

Kept alike: the topology, the device count and the order of the devices. The sensitivity run
draws one normal value a device in deck order and scales it by the device's sigma, so the
candidate's seeds carry the same normalised offsets as the buffers before on every device, each
scaled by sqrt(2 / nfin): the comparison below is paired, seed by seed.

## Block-level run (one buffer at a time, its own stand-in)
`nice -n 5 python3 benches/d2s_mismatch.py ip/d2s_buf.sp tt --n 16 --seed 1 --tag TAG` (16
buffers, each on its own ring-stage stand-in at 4 GHz, seed 1: the same normalised offsets on both
cells), benches/d2s_mismatch.py as in commit 9fbb718, run on the tree of commit 9fbb718 (the buffer
before) and on the working tree that became commit 90e23e7 (the candidate):

| figure | before (9fbb718) | candidate (90e23e7) | ratio |
|---|---|---|---|
| duty mean, sigma, largest error | 50.60 %, 0.68 %, 1.59 % | 50.54 %, 0.36 %, 1.09 % | 0.53 (sigma) |
| rising delay mean, sigma | 30.67 ps, 1.09 ps | 26.63 ps, 0.53 ps | 0.48 |
| falling delay mean, sigma | 32.16 ps, 1.04 ps | 27.99 ps, 0.55 ps | 0.52 |
| input capacitance a side, 3.2 / 4.0 / 4.8 GHz (small-signal, ac at the bias point) | 0.70 / 0.61 / 0.55 fF | 2.95 / 2.56 / 2.32 fF | 4.2 |
| static current, inputs at vdd - 0.15 V | 73.6 uA | 254.6 uA | 3.5 |
| cpu_minutes (one core) | 4.41 | 4.85 | |

The spread is about half of the one before, as the estimate gives for four times the fins; the
buffer is also about 4 ps faster (most likely stage 2 driving stage 3 at a lower fan-out; not
verified).

## In the ring: the quadrature bench's sensitivity form, the buffers' devices alone
`QUAD_JOBS=1 QUAD_GROUPS=buffers QUAD_SENS_SEEDS=16 nice -n 5 python3 benches/quadrature.py
sensitivity tt`, run in a copy of each tree (`git archive` of commit 9fbb718 and of commit 90e23e7;
benches/quadrature.py the same in both, as in commit 9fbb718), run folder
build/ring/tt_25_quadrature_sens of each copy. Seeds 1 to 16 and the nominal seed 0, the offsets on
the 64 devices of the four buffers alone (the ring, the taps' dummies and the other blocks without),
each seed at its own code, one settling and one measured reference cycle, 4.2 ps maximum step.
Every lock run of both locked (16 clk_i edges in the measured cycle); no seed failed.

- Before (commit 9fbb718): calibration at band 26, code 471: 4.02093 GHz (1.5 to 3 ns), 4.00934 GHz
  over the window; codes 445 to 449 (nominal 448), 14 of 17 seeds settled after the second free
  pass, 3 after the third. Seeds 1 to 4 gave the same figures as the sensitivity run of the
  quadrature bench note to the last printed digit. cpu_minutes = 41.4 on one core (47.1 minutes of
  wall time, about 6 of them with the process stopped while the block-level run and the unit tests
  used the same core).
- Candidate (commit 90e23e7): calibration at band 26, code 471: 4.00562 GHz (1.5 to 3 ns),
  3.99720 GHz over the window (kappa 0.99790, Kdac 0.3860 MHz/LSB, band ratio 1.0206); every seed
  within 0.15 % of 16 fref at the preset code 471 in the first free pass. cpu_minutes = 26.4 on
  one core (26.5 minutes of wall time), less than before only because no seed needed a second free
  pass.

| figure (16 seeds, buffers alone) | before | candidate |
|---|---|---|
| spacing_err_ps, worst seed | 5.59 (seed 15) | 2.67 (seed 3) |
| spacing_err_ps mean, sigma, rms | 2.78, 1.39, 3.09 | 1.35, 0.63, 1.48 |
| seeds above 3 ps | 5 of 16 | 0 of 16 |
| rms of the 64 single spacings' errors | 2.05 ps | 0.97 ps |
| duty_err_pct, worst seed | 3.20 % (seed 8) | 1.70 % (seed 8) |
| duty_err_pct mean, sigma, rms | 1.54, 0.71, 1.69 | 0.83, 0.37, 0.90 |
| sigma of the 64 duties about the nominal seed's | 1.01 % | 0.50 % |
| nominal seed: spacing_err, duties | 0.13 ps; 50.39 to 50.45 % | 0.05 ps; 50.28 to 50.31 % |

By seed (the four spacings' errors in ps, clk_i -> clk_q -> clk_ib -> clk_qb -> clk_i; then the
duties of clk_i, clk_q, clk_ib, clk_qb in %):

| seed | before | candidate |
|---|---|---|
| 1 | +0.95 +2.96 -1.44 -2.47; 52.25 52.11 49.53 50.66 | +0.47 +1.44 -0.57 -1.34; 51.25 51.11 49.93 50.34 |
| 2 | -1.85 -1.39 +1.64 +1.59; 49.37 50.35 50.60 50.60 | -0.95 -0.75 +0.72 +0.98; 49.71 50.27 50.37 50.46 |
| 3 | -2.47 +5.46 -2.82 -0.16; 50.91 51.79 49.25 50.13 | -1.31 +2.67 -1.13 -0.23; 50.49 51.03 49.74 50.10 |
| 4 | -2.37 +2.55 -1.21 +1.03; 49.02 49.61 51.38 49.45 | -1.26 +1.02 -0.16 +0.40; 49.58 50.04 50.68 49.70 |
| 5 | +0.62 -0.86 +0.45 -0.21; 50.08 49.32 49.99 50.06 | +0.21 -0.32 +0.20 -0.09; 50.11 49.78 50.08 50.15 |
| 6 | -0.92 -0.12 +1.04 +0.00; 51.06 50.50 51.91 50.49 | -0.53 -0.42 +0.84 +0.11; 50.52 50.39 51.08 50.33 |
| 7 | +0.81 -0.80 +1.97 -1.98; 50.90 50.11 50.42 49.22 | +0.43 -0.45 +0.89 -0.87; 50.48 50.10 50.37 49.77 |
| 8 | -1.22 +2.51 +0.56 -1.86; 50.44 53.20 49.95 49.39 | -0.68 +1.50 +0.20 -1.02; 50.35 51.70 49.98 49.82 |
| 9 | +3.67 -2.70 +1.49 -2.45; 51.07 48.20 48.59 49.88 | +1.91 -1.27 +0.69 -1.33; 50.57 49.20 49.47 49.91 |
| 10 | +1.41 -2.18 +1.20 -0.44; 50.46 49.19 51.68 51.35 | +0.58 -1.06 +0.68 -0.20; 50.33 49.70 51.04 50.69 |
| 11 | -0.63 +0.31 +2.66 -2.34; 50.29 51.33 50.93 49.72 | -0.38 +0.07 +1.11 -0.79; 50.23 50.72 50.56 50.11 |
| 12 | +1.82 +1.56 -1.14 -2.25; 51.34 50.16 50.20 50.41 | +0.79 +0.74 -0.35 -1.18; 50.74 50.25 50.22 50.22 |
| 13 | -2.74 -1.91 +0.55 +4.09; 48.04 49.35 51.09 52.12 | -1.07 -0.81 +0.09 +1.79; 49.19 49.71 50.61 51.06 |
| 14 | +0.73 -1.36 +0.81 -0.18; 49.78 49.62 50.23 50.33 | +0.40 -0.58 +0.22 -0.04; 49.96 49.90 50.10 50.38 |
| 15 | +1.69 -5.59 +3.32 +0.58; 49.99 49.35 51.98 49.98 | +0.82 -2.45 +1.53 +0.10; 50.07 49.70 51.01 50.06 |
| 16 | +1.29 +0.11 -3.42 +2.01; 50.01 49.89 49.15 51.26 | +0.69 +0.09 -1.61 +0.83; 50.10 49.91 49.66 50.62 |

Every error keeps its sign and falls to about half (0.47 times the spacing rms, 0.49 times the
duty sigma), as four times the fins gives when every term scales alike. The rms single-spacing
error is 0.97 ps and the duty sigma 0.50 %, the sizes aimed at. Over 32 seeds these
would put the rows' worst at about 3 ps and under 2 %: the spacing row would sit on its limit with
the buffers alone, before the ring cells' share (under 1 ps, the quadrature bench note).

## What the candidate costs
- Load on each tap: small-signal (ac at the bias point) +1.95 fF a side at 4.0 GHz (0.61 to 2.56 fF;
  +2.25 fF at 3.2 GHz, +1.77 fF at 4.8 GHz). Each side of every ring stage carries two buffer
  inputs (real or dummy), so +3.9 fF a side on every stage, the same on all four (the dummies are
  the same subcircuit): no skew between the stages. By the band step (1.0209 a band of 3.8 fF a
  side at band 26) that would slow the ring by about 2 %. Measured, the nominal ring at band 26,
  code 471 in the quadrature bench's deck ran 0.38 % slower (4.00562 against 4.02093 GHz from 1.5
  to 3 ns; 0.30 % over the lock window), the band step of about 0.7 fF a side: the large-signal
  load is far below the small-signal figure (the Miller gain that multiplies stage 1's gate-drain
  capacitance in the ac figure holds only near each crossing). Not run: the ring bench's range at
  the six corner ends with the candidate; at the top end (ss 105 C, band 0, 31 % margin settled)
  the same load is a larger fraction of the fixed capacitance, about -0.6 % by the band steps'
  ratio (an estimate).
- Current: 254.6 uA against 73.6 uA a buffer static (block-level run above), 3.5 times. The macro
  holds eight of these input networks (four buffers, four dummies): about +1.45 mA static at tt,
  and the standby current (signoff/pending, standby-current: 99 % of it in these input networks,
  which have no enable) would grow by about the same factor (an estimate, not run); in operation the power bench's 177 uW of the
  buffers and dummies at tt would become about 620 uW (an estimate by the same factor, not run),
  about 4.0 mW for the macro against the 10 mW of the power row.
- The loop's preset: the nominal ring reads 4.00562 GHz at the preset code, so the nominal seed's
  code moved from 448 to 471; the loop bench and the held rows were not rerun with the candidate.

## The full bench with the candidate, first 8 seeds (not the rows' figure)
`QUAD_JOBS=2 QUAD_SEEDS=8 nice -n 5 python3 benches/quadrature.py tt` in the copy of commit
90e23e7 (benches/quadrature.py as in commit 9fbb718), build/ring/tt_25_quadrature of that copy:
every one of the 434 IP transistors under mismatch, seeds 1 to 8 and the nominal seed, each at its
own band and code. 15.0 minutes of wall time with two ngspice processes; cpu_minutes = 26.0 on one
core (2.89 a seed, the nominal counted; calibration 2.55, lock runs 9.32).
- Seed 6 failed: its code search ended after the 4 free passes at band 24, code 734, 4016.6 MHz
  (times kappa 0.2 % above 16 fref, outside the 0.15 % tolerance), so it had no lock run and the
  bench exited 1 (failed_seeds = 1, counted). Cause not looked into: most likely the code search
  (the seed's frequency is the ring's and its DAC's; the candidate moves the ring by 0.4 %), not
  fixed here.
- The other seven and the nominal locked (16 clk_i edges in the measured cycle). By seed,
  spacing_err and duty_err (the buffer before, from the 32-seed run of the quadrature bench note,
  where known): seed 1 1.89 ps, 1.27 % (3.30 ps, 2.26 %); seed 2 1.27 ps, 0.54 % (2.16 ps,
  0.72 %); seed 3 2.23 ps, 0.90 % (4.93 ps, 1.60 %); seed 4 0.69 ps, 0.67 % (1.94 ps, 1.38 %);
  seed 5 0.65 ps, 0.46 %; seed 7 0.80 ps, 0.55 %; seed 8 1.51 ps, 1.52 % (2.62 ps, 2.95 %).
  Printed over the seven: spacing_err_ps = 2.23 (seed 3), mean 1.29, sigma 0.62 ps; duty_err_pct =
  1.52 (seed 8), mean 0.85, sigma 0.41 %; nominal 0.05 ps and 0.31 %; worst single cycles 6.41 ps
  (seed 5: the pulse's disturbance of the cycle it lands in) and 2.62 %.
- Over the five seeds known in both, the whole circuit's figures fall to 0.36 to 0.59 times on the
  spacing (0.51 on their mean) and 0.49 to 0.75 times on the duty (0.55 on their mean), close to
  the half seen with the buffers alone; the ring cells' share (under 1 ps) is not changed by the
  candidate.

## Failures met
- The 8-seed full bench: seed 6 found no code within the tolerance in 4 free passes (above); a
  failed seed, counted. In the sensitivity form every lock run locked and no operating point
  failed. The block-level and sensitivity runs of the buffer before were run from a `git archive`
  copy of its commit inside the run's own build folder, because benches/quadrature.py writes to a
  fixed run folder for the sensitivity form and the candidate changes ip/d2s_buf.sp in place.

## Not done
- The full quadrature bench (32 seeds, every device under mismatch) with the candidate: about
  110 core-minutes; only its first 8 seeds were run (above), one of which failed in the code
  search. So neither row is measured with the candidate over the specification's 32 seeds.
- ss and ff, the ring bench's range, the loop bench, the power and standby benches with the
  candidate: not run. The product's figures (signoff/pending) are the buffer before's.
