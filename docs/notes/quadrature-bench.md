# Quadrature bench: spacing and duty under mismatch, its cost, and the design failures met

The bench (benches/quadrature.py) gives the specification's rows quadrature_spacing
(quadrature.spacing_err_ps, at most 3 ps) and duty_cycle (quadrature.duty_err_pct, at most 3 %),
each the worst of 32 fixed mismatch seeds before any trim. Since commit 43cd9a2 it is [[bench]]
"quadrature" of signoff/ilcm.toml, judged at tt, ss and ff in every sign-off run. Everything here is
schematic (the leaves of ip/ with their estimated wire loads, wmult 1), on this shared machine.

## Free runs to 16 fref within 0.05 %, a settled lock, a whole period measured (2026-12-22)
What changed (benches/quadrature.py; its module docstring has the whole flow):
- Per corner, once: the .nodeset, the calibration (now the nominal DAC curve at the preset band,
  codes 0 to 1023 every 128 and the preset's, and the band ratio; no kappa) and one nominal lock
  run (seed 0, aimed at stage 0's upward crossing) whose settled delay from the ref pin's edge to
  clk_i is every seed's aim.
- Per seed, one pipe process: free runs of 4 ns from the steady start at the run's own band (the
  .ic now sits on parameters each run sets for its band; before, a seed moved to another band kept
  the preset band's bank start), read from 2.5 ns, until one lies within 0.05 % of 16 fref, at most
  four; each step on the scale of the nominal DAC curve (the ratio to it with one run of a band, the
  secant through two runs of the band at least 16 LSB apart); the lock run is the last free run's
  continuation (halted, the reference source altered, resumed), its first pin edge placed the
  nominal's settled delay before clk_i's next predicted edge; halts after each reference edge from
  the second; settled at the first edge (2 to 6) whose cycle moved the delay by at most 1 % of a
  period; then the reference period from there measured with all 16 of its output cycles (to the
  first clk_i edge at or after its closing edge: the cycle the pulse acts in is one of them).
- A failed seed has one reason: no band, pulling in, slipping, run failed (counted as
  failed_no_band, failed_pulling_in, failed_slipping, failed_run). With any failed seed the locked
  seeds' figures print as spacing_err_locked_ps and duty_err_locked_pct, never under the rows'
  names. mc_devices is checked against the transistors with delvtrand in ngspice's flattened
  listing of the deck (434 = 434 at tt).

Runs (tt 25 C, schematic, standalone, three ngspice processes side by side under nice 5 on a
machine at a load of about 3 of 8; CPU time of one core):
- `QUAD_JOBS=3 QUAD_SENS_SEEDS=2 python3 benches/quadrature.py freecheck tt` (12 ns free runs at
  the preset, 1.5 core-minutes): the ring's period in 0.5 ns windows falls for the first 3 ns under
  mismatch (seed 2: 261.7 ps at 0.5 to 1 ns, 259.07 from 3 ns, then +0.03 % to 12 ns); the free
  frequency read from 1 to 2.5 ns lay 0.058, 0.067 and 0.248 % below the one from 6 to 12 ns (seeds
  0, 1, 2), so the bench reads from 2.5 to 4 ns (within about 0.02 % of it).
- `QUAD_JOBS=3 QUAD_SEEDS=6 python3 benches/quadrature.py tt`, the code steps from one gain (0.38
  MHz/LSB from the preset +-64 LSB, scaled by the seed's frequency): seeds 1, 2, 4, 5 locked, 3 and
  6 no band (their last runs at -0.056 and +0.066 %); seed 4's second free run failed its operating
  point (band 26, code 586) and the next code up ran. The steps across 300 to 450 LSB and bands
  missed by 0.2 to 0.9 %: the curve's codes replaced the one gain (seeds 1 to 6 again: 4 locked, 3
  and 6 no band, seed 4 in 2 free runs instead of 3).
- The 32 seeds, `QUAD_JOBS=3 python3 benches/quadrature.py tt` (bench code of commit 98b4b3f, 12.5
  minutes of wall time), exit 1: nominal locked (settled after 2 cycles at 126.90 ps; 0.16 ps,
  0.46 %); 20 of 32 locked (1, 2, 4, 5, 7, 10, 11, 14, 15, 17, 18, 19, 20, 22, 23, 25, 26, 28, 29,
  32), each settled at the minimum of 2 cycles (first cycle at most 3.0 ps, 1.2 % of a period;
  second at most 2.3 ps, 0.92 %), phase at most 0.77 % p-p, free frequency within -0.030 to
  +0.049 % of 16 fref, bands 21 to 33 in 2 (6 seeds), 3 (8) or 4 (7) free runs; 12 failed, all no
  band (3, 6, 8, 9, 12, 13, 16, 21, 24, 27, 30, 31), none pulling in, slipping or failed runs (two
  free runs failed their operating point, seeds 12 and 27, and the next code up ran).
  Over the 20 locked seeds (printed as spacing_err_locked_ps and duty_err_locked_pct, not the
  rows'): spacing worst 6.33 ps (seed 25: the four spacings' errors -3.70, +4.64, -6.33, +5.39 ps),
  mean 3.33, sigma 1.54, 12 of 20 above 3 ps, worst single cycle 8.33 ps; duty worst 3.08 % (seed
  25, clk_qb 53.08 %), mean 1.56, sigma 0.65, one above 3 %. Seed 25 read 6.27 ps and 3.11 % in the
  earlier flow's all-locked run (tree of commit 22e72c7) with 15 of the period's 16 cycles. Both rows
  stay missed at tt, on the buffers' mismatch as before, and 12 seeds give no figure.
  Rerun on commit cdba1e4 (the step rule of the next items in; the same command, 11.3 minutes of
  wall time, 30.7 core-minutes): every printed figure the same as this run's.
- Why no band: the tail DAC under mismatch has steps at its major transitions far wider than the
  0.05 % window. `QUAD_JOBS=3 QUAD_SCAN=8:26:250-258,21:26:764-772 python3 benches/quadrature.py
  codescan tt` (3.5 core-minutes): seed 8 at band 26 reads -0.072 % at code 255 and +0.142 % at
  256; seed 21 -0.092 % at 767 and +0.227 % at 768. No code of that band comes within 0.05 % for
  them; eight of the twelve ended beside such a step (codes near 256, 672, 768, 864, 896), the
  other four spent their runs on band changes (seeds 6, 24, 27, 30: 3.9 to 15 % off at the preset).
  Local gains read by the secants ran from 0.29 to 0.61 MHz/LSB against the curve's 0.39.
- The halts (`QUAD_JOBS=3 QUAD_OPCHECK_SEEDS= QUAD_HALTCHECK_SEEDS=1 python3 benches/quadrature.py
  opcheck tt`, the flow of commit 98b4b3f, 4.3 core-minutes): seed 1's run (its free runs and lock
  run halted) against one uninterrupted run from the same start to the same end with the same
  first edge: spacing
  3.301 against 3.236 ps, duty 2.177 against 2.156 %, phase 0.24 against 0.18 % p-p, delays within
  0.12 ps.
- More free runs than the four (a design run's cap, QUAD_MAX_FREE_RUNS=8, on the twelve seeds that
  found no band; `QUAD_JOBS=3 QUAD_MAX_FREE_RUNS=8 QUAD_SEED_LIST=3,6,8,9,12,13,16,21,24,27,30,31
  python3 benches/quadrature.py tt`, bench code of commit 98b4b3f with the design switches of
  commit cdba1e4, 19.0 core-minutes): 7 lock in 5 to 7 free runs (6, 9, 12, 16, 24, 27, 30: spacing 1.56 to 5.81 ps, duty 0.95 to 2.89 %); 3, 8, 13
  and 21 still find no band in 8 and 31 repeats a code: each hunts about a DAC step of its band.
  With the band switch at a step (dac_step: two runs of the band at most 16 LSB apart bracketing
  the target with 1.8 times the curve's gain; commit cdba1e4), the same cap, seeds 3, 8, 13, 21, 31
  (`QUAD_SEED_LIST=3,8,13,21,31`): 8, 13, 21 lock at band 25 and 31 at band 27, in 6 or 7 free runs
  (spacing 2.49, 4.19, 3.49, 2.64 ps; duty 2.88, 2.03, 2.10, 1.12 %); 3 still finds none (band 23,
  +0.166 % at its eighth). So with eight free runs 31 of the 32 seeds would lock (from these two
  runs, not one); their worst stays seed 25's (6.33 ps, 3.08 %). A locked seed of 5 to 7 free runs
  costs 77 to 112 CPU s, a failed one of eight about 80: about 43 core-minutes for the corner at tt
  by that count, an estimate. With the cap at four the step rule changes nothing in the 32-seed
  run: no seed had two runs of a band within 16 LSB at 1.8 times the curve's gain before its fourth.

Cost (tt, the 32-seed run of commit 98b4b3f, three processes side by side; its rerun on commit
cdba1e4 30.7): 33.5 core-minutes in all: nodeset 0.02,
calibration 1.89, nominal lock run 1.02 (op 0.03, free 0.31, lock 0.67); the seeds' operating
points 2.20, free runs 17.96, lock runs 10.36. A locked seed 48 to 86 CPU s (mean 66), a failed one
about 43 (four free runs). cpu_minutes_est_32 = 33.4, within the aim of 45 a corner. Where it goes:
a free run about 11 CPU s (4 ns and its operating point), 2 to 4 a seed; the lock run about 30 CPU s
(2 settling and 1 measured reference cycle, about 12.9 ns). Not run: ss and ff. At ff the
reference cycle is 5 ns and the step 3.0 ps against 4.2 (tt), so a seed's free runs there cost
about 1.4 times tt's and its lock run about 1.75 times, the corner about 50 core-minutes by that
scaling (an estimate, not a run; over the aim of 45, under the ceiling of 90); ss (3.33 ns cycles,
a 4.14 ps step) about tt's.

Left: the rows stay missed at tt on the buffers' mismatch (12 of the 20 locked seeds above 3 ps),
and 12 seeds give no figure with four free runs. The seeds beside a DAC step need the band switch
and six or seven free runs; the cap of four is the flow's specification, so raising it is a
decision, not a fix of the bench (about 43 core-minutes at tt with eight, by the runs above). The
steps themselves are the tail DAC's under mismatch (0.21 to 0.32 % at codes 256 and 768 on two
seeds, wider than the injection's pull of about 0.13 %), a design matter for the DAC.

In the CI-style run of commit 117d6df (the sign-off's runs, one core each, 32 seeds): tt as above
(20 locked, 12 no band; 6.33 ps, 3.08 %; 37.8 core-minutes); ss 105 C 13 locked (worst 5.48 ps and
5.04 %), 19 failed: 8 no band, 9 pulling in (not settled within N_SETTLE_MAX), 2 runs failed; 39.8
core-minutes; ff -20 C 19 locked (worst 7.29 ps and 2.65 %), 13 failed: 11 no band (several find no
band reaching 3.2 GHz: ring-bias-mismatch), 2 runs failed; 52.6 core-minutes; mc_devices 434
checked at each. The nominal seed locked at every corner.

## Making the seeds lock: an attempt not taken (design branch quad2, 2026-12-21)
Not in this tree: the bench below (three commits of the design branch quad2, not kept in the history;
their diff beside this note as quadrature-bank-ic.patch, commit fad1ca8)
locked more seeds at tt but costs about 75 core-minutes at ff for 32 seeds, over the bench's 45, and
locked none of seeds 1 to 3 at ff; the sign-off keeps the flow of commit 43cd9a2.
What settles slowly after the operating point is the band bank, not the bias. A nominal 40 ns free
run at the preset (tt; a design probe on the bench's own deck and pipe, not committed): vbp, vbn and
every replica_bias and tail_dac node within 0.3 mV of their end value after 2 ns, while the bank's
switch nodes (a_j, c_j behind 1 Mohm to vss, C_j 3.8 to 122 fF) start at -95 to +247 mV (the ring
moves from its DC point to its oscillating common mode through C_j, most on stages 0 and 2 that the
.ic holds apart) and decay with 1 Mohm x C_j: bit 5 still 150 mV at 36 ns; the free frequency falls
4.0165 GHz (4 to 5 ns) to 3.9932 GHz (38 to 40 ns), -0.6 %.
Fix (settle_bank): each switch node held by a parameterised .ic in the operating point, its value
read from short nominal runs (1 ns, mean over 0.25 to 1 ns, two passes) at the preset band and its
complement, so every bit has an on and an off value; every run takes the values of its own band.
Then the nominal free frequency stays 3.984 to 3.990 GHz from 1 to 12 ns and the switch nodes
within 10 mV (0.33 core-minutes a corner, 4 short runs).

Seeds 1 to 8 at tt, `QUAD_SEEDS=8 QUAD_JOBS=4 python3 benches/quadrature.py tt` with design
switches (QUAD_TAG, QUAD_BANK, QUAD_SECOND, QUAD_N_SETTLE), four seeds side by side on a loaded
machine (CPU time about 1.3 times a lone run's):

| version | locked (of nominal + 8) | failed, reason | core-minutes (9 seeds) |
|---|---|---|---|
| commit 43cd9a2 (its 32-seed run) | nominal, 3, 7 | 1 op, 2 4 5 6 phase, 8 count | about 9 (1.0 a seed) |
| bank .ic | nominal, 1, 2, 7 | 3 4 5 6 phase, 8 count 15 | 12.4 (cal 1.5, bank 0.3, op 0.6, free 2.5, lock 7.4) |
| bank + second free run (secant) | nominal, 1, 7 | 2 3 4 5 6 8 phase (2.5 to 6.5 %) | 13.4 (free 3.8, lock 6.9) |
| bank + 2 settling cycles | nominal, 1, 2, 4, 7 | 3 count 17, 5 6 8 phase | 11.9 (free 1.8, lock 7.9) |

- The secant is right on frequency: the second free run at the predicted code was within 0.1 % of
  16 fref on seeds 0, 4, 5, 7, but 1 % off on seed 3 (band 24) and 2 % on seed 8 (code 86, the DAC's
  end: secant 0.60 MHz/LSB against 0.37 nominal). The phase still moves on seeds that sit on
  frequency: seed 5 at 0.08 % from 16 fref runs away from its aim faster each cycle (delays 117.7,
  111.5, 96.7 ps with the secant; 117.6, 109.9, 93.3, 68.4 with 2 settling cycles): its aim (the
  pulse on stage 0's upward crossing) is not its stable point under its offsets. Seed 6 pulls in
  slowly towards about 170 ps (122.4, 140.9, 153.4, 161.6). So a frequency fix alone does not make
  one settling cycle a settled lock; the aim at each seed's own lock point (idea (a)) needs that
  point, which the nominal's does not give (seed 5 and 6 go opposite ways).
- The combined version, 32 seeds: `QUAD_TAG=_final QUAD_JOBS=4 python3 benches/quadrature.py tt`,
  bench code of quad2's first commit (bank .ic, second free run with its secant, 2 settling cycles and 1
  measured, free runs 2 ns read from 1 ns), four seeds side by side: nominal locked (phase 1.09 %,
  0.078 ps, 0.405 %); 15 of 32 locked (1, 2, 4, 7, 10, 13, 14, 17, 18, 19, 20, 24, 26, 28, 29), against
  6 at commit 43cd9a2. Failed 17: 12 on phase (7 of them at 2.04 to 3.25 %: 8, 9, 12, 16, 21, 23,
  31; 3, 6, 27 at 4 to 5 %; 5 at 14.5 %, 30 at 18.7 %), 1 on count (11: 17 edges, band 26 code 112, the
  DAC's low end), and 4 (15, 22, 25, 32, rings near 3.5 GHz) on the bench itself: 3 clk_i edges in the
  1 ns read window of a 2 ns free run, 4 needed. Over the 15 locked seeds: spacing worst 4.03 ps
  (seed 13), mean 2.83, sigma 0.96; duty worst 2.22 % (seed 1), mean 1.44, sigma 0.54: not a worst of
  32, both rows still missed. Cost 40.6 core-minutes (nodeset 0.05, bank 0.33, cal 1.50, op 2.40,
  free 8.25, lock 28.0), in CPU time of four runs side by side on a loaded machine (the 8-seed runs
  above put that at about 1.3 times a lone run's); not run on one core alone.
- Fix after that run (quad2's second commit): free runs 2.25 ns, read from 1 ns (1.25 ns holds 4 edges down to
  3.2 GHz). Rechecked on the four seeds that failed so, only (`QUAD_SEED_LIST=15,22,25` and `=32`, with the
  nominal): 22 and 32 lock (4.85 ps, 1.91 %; 4.67 ps, 1.88 %), 15 and 25 fail on phase (3.27 %, 5.44 %);
  nominal locked, 0.084 ps, 0.409 %. The other 28 seeds were not rerun with 2.25 ns runs (their codes
  may move by a few LSB), so 17 of 32 is an estimate of this commit, not one run; ss and ff not run.
- ss and ff, seeds 1 to 3 only (`QUAD_TAG=_new3 QUAD_SEEDS=3 QUAD_JOBS=2 python3 benches/quadrature.py
  C`, this commit, both side by side): ss nominal locked (0.37 %, 0.243 ps, 2.007 %; not locked at
  43cd9a2), 1 and 3 locked, 2 fails (4.59 %); 4.95 core-minutes, about 33 for 32 seeds. ff: none locks
  (nominal 2.11 %, 1 2.82 %, 2 13.5 %, 3 9.8 %); bank pass 1 still 75 mV (50 at ss, 46 at tt); 10.7
  core-minutes, 2.2 a seed: about 75 for 32 seeds, over the 45 and near the configuration's 120
  minutes on a busy machine. So this flow is not fit for ff's sign-off as it stands.
- Next: the phase fails are mostly pulls still in progress (7 within 1.3 % of the bound after 2
  settling cycles); a third settling cycle costs about 14 core-minutes at tt (lock 28.0 for 2 + 1
  cycles and 1.2 ns), over the 45; a seed's own lock point as the aim needs that point first. Seeds
  whose codes sit at the DAC's ends (8, 11, 23, 30) need a better DAC model than one secant.

## The sign-off flow (bench code of commit 43cd9a2)
Nominal: a .nodeset from the nominal operating point, then one calibration process (the preset
band and code to the end of the lock window with one reference edge after it: kappa and the pulse
delay; the code +-64: Kdac; the next band: the band ratio). Each of seeds 0 to 32, one ngspice
process in pipe mode, one at a time: a 3 ns free run at the preset band and code; one code
prediction (Kdac scaled by the seed's frequency, the band ratio, kappa); the lock run at that code
from .ic, halted at 1.2 ns, its first reference edge aimed from its own upward stage-0 crossings
(the pulse's centre on the next one), the source altered and the run resumed for one settling and
one measured reference cycle. Locked: 16 rising clk_i edges in the measured cycle AND the delay from
the measured cycle's opening and closing reference edges to the next clk_i edge moving by at most
2 % of the output period (the specification's lock criterion on the one measured cycle). Operating
points with `.option gminsteps=0`. A failed or unlocked seed is counted and printed, and the bench
exits 1.

Checks of the flow (`python3 benches/quadrature.py opcheck tt`, the bench code of commit 43cd9a2 before
its commit, then with no settling cycle; 4.0 core-minutes):
- Operating point without gmin stepping against ngspice's default, both from the .nodeset, preset
  band and code: seeds 0, 1 and 2 give the same voltage on every node as the ascii raw file writes
  it, in 1.37 / 3.10 / 1.77 s of CPU against 1.36 / 14.08 / 7.66 s.
- The halted, altered and resumed lock run against an uninterrupted one with the same first
  reference edge (its tref0 set before the run): seed 0 spacing 1.774 against 1.764 ps, duty 0.875
  against 0.870 %; seed 1 2.881 against 2.815 ps, 2.217 against 2.213 %; delays within 0.39 ps.
  The difference is where the time steps fall. The halt prints "condition met" and then
  "doAnalyses: Too many iterations without convergence" on some halts; the bench accepts that line
  only in the halting command that also printed "condition met".
- A halt right after the operating point (to read its cost) was tried first and dropped: on seed 2
  the resumed run stopped on "Timestep too small" at pib 0.5 ns in. The operating point's cost is
  now ngspice's own total analysis time less its transient time (`rusage`).

## 32-seed runs of the sign-off flow (2026-12-21)
`python3 benches/quadrature.py CORNER`, standalone, bench code of commit 43cd9a2, one core each,
tt, ss and ff side by side on a machine at a load of 5 to 7 of 8. CPU time in core-minutes on one core.

| corner | nominal seed | locked seeds | spacing worst (seed), mean, sigma | duty worst (seed), mean, sigma | failed seeds | cost: nodeset + cal, op, free, lock = total |
|---|---|---|---|---|---|---|
| tt 25 C | locked, 0.12 ps, 0.44 %, phase 1.88 % | 6 of 32 (3, 7, 10, 26, 31, 32) | 4.99 ps (3), 3.26, 1.37 | 1.88 % (32), 1.42, 0.35 | 26: 20 on phase, 5 on count (15 or 17 edges), 1 operating point | 1.49, 1.45, 6.99, 22.76 (+0.08 failed parts) = 32.8 (0.995 a seed) |
| ss 105 C | not locked: phase 8.73 % (0.33 ps, 2.13 %) | 1 of 32 (8) | 2.48 ps (8) | 5.33 % (8) | 31: 29 on phase, 1 on count, 1 ring stopped | 1.17, 1.01, 6.80, 18.42 = 27.5 (0.83 a seed) |
| ff -20 C | not locked: phase 2.55 % (0.14 ps, 0.50 %) | 3 of 32 (4, 16, 32) | 5.07 ps (32), 3.37, 2.09 | 1.81 % (4), 1.72, 0.14 | 29: 17 on phase, 8 on count, 2 free-run operating points (11, 20), 1 time step (19), 2 no band down to 3.2 GHz (28, 30) | 2.36, 1.57, 8.43, 31.09 (+0.25 failed parts) = 43.8 (1.33 a seed) |

Every run exited 1, as it must. The figures over so few locked seeds are not a worst of 32: both rows
stay missed at every corner (a failed seed counts as a miss). The locked seeds agree with the
earlier flow's figures where both ran: seed 3 at tt 4.99 ps and 1.69 % against 4.93 ps and 1.60 %
(run of commit 22e72c7), seed 2 (not locked here) 2.15 ps and 0.73 % against 2.16 and 0.72 %, the
nominal 0.12 ps and 0.44 % against 0.13 and 0.45.

The sign-off reads the bench: `signoff sim signoff/ilcm.toml quadrature --corner tt` from the
worktree's root (the bench code of commit 43cd9a2 with part of commit 9400a73's change, the
aim's free frequency recorded and the prediction check, which leave the flow as it was) printed every seed's figures as the standalone tt run did (the
same value on every seedNN line), in 30.8 core-minutes (nodeset and cal 1.31, op 1.30, free 6.40,
lock 21.65), and exited 1 on its failed seeds; the sign-off then gave both rows "not measured: 1 of
1 runs gave no value" at tt with the first failed seed's reason. That is the intent: with a failed
seed there is no worst of 32 seeds, so no row figure.

## Why most seeds fail, and what would fix it
- One code prediction misses the injection's pull. At tt, 16 of the 20 seeds that failed on phase
  drift steadily, 10 to 60 ps a reference cycle in both cycles of the run (seeds 5, 6, 9, 11, 12,
  14, 15, 17, 18, 20, 22, 23, 24, 25, 29, 16): slips; 5 more count 15 or 17 edges (seeds 8, 21, 27,
  28, 30, codes near the DAC's ends or bands away from the preset). The earlier flow needed up to
  four free runs a seed to bring every seed within 0.15 % of 16 fref, and then all 32 locked. The
  prediction's error is not read well from the lock run's first ns (`python3 benches/quadrature.py
  prediction tt`: the free frequency from 0.25 to 1.2 ns against the nominal's, -2.5 to +2.8 %,
  with locked and slipping seeds mixed below 1 %: the bias still settles then).
- The aim is not the lock point, and one settling cycle is not a settled lock. Seeds 0 to 4 at tt
  run on to 6 measured cycles (`QUAD_SEEDS=4 QUAD_N_MEAS=6 python3 benches/quadrature.py tt`, a
  design run with the same codes, 10.2 core-minutes): delays at the reference edges (ps)
  seed 0: 122.2, 115.2, 119.9, 127.6, 135.2, 141.2, 145.9, 150.4; seed 2: 122.2, 124.1, 129.6,
  135.8, 141.5, 146.3, 150.1, 153.7; seed 3: 119.1, 98.5, 94.6, 96.7, 103.0, 111.8, 120.9, 128.4;
  seed 4: 119.2, 119.9, 129.4, 140.1, 149.3, 156.8, 163.4, 170.4 (seed 1's operating point fails).
  None settles within 7 cycles; all move late 4 to 9 ps a cycle at the end, the nominal too (it
  passed the one-cycle test, 1.88 %, on the turn of its pull-in; seed 3 likewise). The likely
  cause: the ring's free frequency still falls as the bias settles (tens of ns after an operating
  point: the tool facts, section "Found in this project's own runs"), so the lock's own phase moves during a run of 10 ns from .ic; a settled
  phase needs a settled bias (a long free start, or the settled state as the start). At ss the first cycle moves every seed 26 to 119 ps and the
  second still 5 to 67 ps (the ss injection that the loop and wire2x benches find weak and
  lopsided). So the one-cycle phase test fails seeds that are still pulling in as well as seeds that
  slip, and cannot tell them apart; a slip slower than 5 ps a cycle (tt) passes it.
- Seed 1 at tt: its lock run's operating point at band 26, code 594 fails ("source stepping failed",
  "Transient op failed, timestep too small"), with gmin stepping as well (checked apart, one op
  each way): a failed seed by the bench's rule (no retry); code 595 converged in the earlier flow.
- ff: seeds 11 and 20's free runs fail their operating point, and seeds 28 and 30 find no band
  down to 3.2 GHz (the ring too fast at band 63 under their offsets), as in the earlier flow's ff
  run (ring-bias-mismatch on the pending list). Seed 19's lock run stopped on "Timestep too small"
  at pib 1.2003 ns, right after its resume (3.0 ps cap). A copy of that lock run without the halt (its
  band 57, code 499 and aimed first edge 1.28299 ns set before the run, one batch process, 1.27
  core-minutes with its .nodeset) ran to its end: 16 edges, phase 4.37 % (not locked), 2.93 ps,
  1.70 %. Cause: the halt and resume (as the halt right after the operating point above), on 1 of
  33 ff seeds. Fix, not made: rerun a lock run that fails after its resume without the halt, its
  first edge set from the start (one lock run more for such a seed).
- Cost: tt 32.8 and ss 27.5 core-minutes meet the aim of 35; ff 43.8 is under 45 but over the aim
  (its 5 ns reference cycles at a 3.0 ps step: 31.1 of it the lock runs). `minutes = 120` in the
  configuration: 2.7 times ff's CPU time, for a machine with every core busy (1.5 to 2 times slower).
- Seed 30 at ss: the ring stops at its predicted band and code under its offsets (stage 0's
  swing decays from 80 mV to 1 mV over 8 ns, every output stuck high): a failed seed.
- Next steps, each measured on one corner before it is taken: aim the first pulse at the corner's
  settled lock phase (a nominal lock run long enough to settle, once a run) instead of the stage's
  zero crossing; a second free run at the predicted code and its own secant (about 0.2 core-minutes
  a seed at tt, 7 a corner); then enough settling for the one measured cycle. Each costs core-minutes
  that the 45-a-corner budget has only at tt and ss.

## The earlier flow (multi-pass code search; superseded by the sign-off flow above)

## What it runs
The injected ring of the wire2x bench's lock runs (benches/step_model.py inj_deck on
benches/blockmeas.py Decks) with all four output buffers real: clk_i, clk_ib from stage 0 and
clk_q, clk_qb from stage 2, each into a kit INVx4_ASAP7_75t_L; pulse_gen behind the macro's kit
AND2; the real detectors on stages 0 and 2 into the kit XOR; the leaves' own input networks on every
other tap. Every IP transistor (434 in the deck) gets delvtrand with sigma 15 mV x sqrt(2 / nfin)
(ring.mismatch_deck; the kit cells and the bench's ibias mirror get none); seed s draws its offsets
with numpy default_rng(s), seeds 1 to 32, and seed 0 (no offsets) runs beside them.

Each seed gets its own band and DAC code: under mismatch the ring's free frequency at the preset
code (band 26, code 471) spread from 3.47 to 4.80 GHz over the 32 seeds (-13 % to +20 % of 4 GHz),
far beyond the injection's pull. A nominal calibration gives Kdac (0.3875 MHz/LSB), the band ratio
(1.0209) and kappa = 0.9961, the ratio of the free frequency over the measured window to what a
3 ns run reads from 1.5 to 3 ns (the bias still settles: 4.0209 GHz early, 4.0053 GHz over the
window). Then free runs of 3 ns, pass after pass, move each seed's code (and band where the DAC
runs out) until its frequency times kappa lies within 0.15 % of 16 fref. The lock run starts as
the seed's last free run did, its first reference edge aimed so that the pulse's centre (100.3 ps
after the source edge) falls on a predicted crossing of stage 0, then one reference cycle to settle
and one measured (16 output cycles). Locked: 16 rising clk_i edges in the measured reference cycle.
A seed that finds no code, whose run fails or that does not lock counts as failed and the bench
exits non-zero.

Figures: spacing_err_ps = max over the four spacings (clk_i -> clk_q -> clk_ib -> clk_qb -> clk_i)
of |its mean over the measured cycles - T/4|, T the measured mean output period; duty_err_pct = the
largest |mean duty - 50 %| of the four outputs, at vdd/2. The bench also prints the largest
single-cycle errors (spacing_err_cycle_ps_max, duty_err_cycle_pct_max), which hold the pulse's own
disturbance of the cycle it lands in.

## Failures met on the way, and their fixes
- The operating point of the mismatch copies did not converge on some seeds (seed 1 at code 595:
  Newton, gmin stepping and source stepping failed, "Transient op failed, timestep too small";
  singular matrix at pulse_gen's pu_g). Cause: the deck's operating point converges only by
  source stepping even for the nominal circuit, and a seed's offsets can push that over. Fix: the
  loop bench's options (rshunt=1e10 itl4=40) and a .nodeset of all 996 circuit nodes from the
  nominal circuit's initial transient solution; a free run whose operating point still fails is
  retried one code up in the next pass (seed 25 at band 22, code 884 failed once that way in the
  run before the retry; in the 32-seed run of commit 17288e6 two free runs failed so, the nominal
  seed at code 447 and seed 3 at band 24, code 849, and both ran one code up).
- The first code search took a code once a pass asked for at most 4 LSB more. In the first
  32-seed run (bench code of commit 88e7109, stopped during its fourth pass), 19 of 33 seeds were
  still moving after three passes: the frequency is not linear in the code over a few LSB
  (most likely the DAC's binary-weighted bits, which carry offsets too; seed 26: codes 581 and 586 read 3998.08 and 3998.34 MHz, a local gain of 0.05 against
  0.39 MHz/LSB), so a secant over a few LSB misleads and the code hunts. Fix (commit 17288e6): a
  seed's code is taken once its frequency times kappa lies within 0.15 % of 16 fref (6 ps of drift
  a reference cycle at tt), and its own secant only from two codes at least 32 LSB apart. Residual
  errors after the second pass in that run lay within about +-8 MHz (0.2 %) for nearly every seed.
- In the 32-seed run of commit 17288e6, seed 9 held 15 clk_i edges in its measured reference
  cycle, and seed 4 15 in its settling cycle, though the ring had not slipped: the aim took the first
  crossing of stage 0 either way, which in each of the ten lock runs read then was the downward one, and there
  clk_i rises 2 to 7 ps before the reference pin's edge (the pulse 100 ps after the source edge, the
  pin 19 ps after it, the buffer about 40 ps after the crossing, half an output period off), so a
  few ps of phase movement move an edge across the cycle's boundary. Cause: the bench's aim, not
  a slip of the ring (seed 9's periods lie within 248.8 to 254.8 ps). Fix (commit 796ff49): the aim
  takes stage 0's upward crossing only, where clk_i rises about half an output period from the
  reference edge. In the rerun at tt (below, the tree of commit 22e72c7) every one of the 33 lock
  runs held 16 clk_i edges in its measured cycle, the six seeds that had failed among them.
- With one settling cycle the lock runs are still pulling in: seed 5's clk_i moved 25 to 30 ps a
  reference cycle against the reference, seed 1's 0.7 ps in its measured cycle (5.9 ps in the one before). The measured cycle's
  mean spacings and duties carry that movement; two settling cycles (the one-seed run) gave seed 1
  3.23 ps and 2.23 %, one gave 3.19 ps and 2.26 %.

## Cost (measured first on one seed)
`QUAD_SEEDS=1 QUAD_JOBS=2 python3 benches/quadrature.py tt` (the bench code of commit 88e7109,
before its commit; two ngspice processes side by side): 9.18 core-minutes for the nominal seed and
seed 1: 0.24 for the .nodeset operating point, 2.27 for the calibration (one 15.4 ns run and three
3 ns runs), 0.75 + 1.07 + 0.67 for three free passes, 4.23 for the two lock runs (15.3 ns each:
about 8.3 core-seconds a simulated ns at a 4.2 ps step). So about 3.4 core-minutes a seed with two
settling cycles, about 2.8 with one: 32 seeds cost some 90 to 110 core-minutes a corner, six to
seven times the 15 core-minutes that the sign-off run could take. The bench is therefore not in
signoff/ilcm.toml; `make quadrature CORNER=..` runs it.

What would be needed for 15 core-minutes: under 0.45 core-minutes a seed, about 3 ns of this deck.
The levers measured or weighed: one ngspice process for all seeds (taken: alterparam and reset);
one settling cycle instead of two (taken: 3 ns + 2 reference cycles a lock run); the ring started
from the nominal operating point (.nodeset; the bias nodes vbp and vbn moved less than 1 mV over
12 ns of a nominal free run, so their .ic would gain little: the early frequency drift, 4.044 GHz at
1 ns to 4.024 GHz at 10 ns, comes from elsewhere; its source was not found). Not
reached: each seed needs its own code (two to four 3 ns free runs) and at least one whole reference
cycle measured (4 ns at tt). A larger step than 4.2 ps was not tried (4.97 ps stopped at the first
pulse in the loop bench at tt).

## Figures at tt (32 seeds)
One-seed run (above; bench code of commit 88e7109 before its commit, two settling cycles, one
measured reference cycle): the nominal seed locked at band 26, code 457: spacing_err 0.10 ps (the
four spacings -0.10 to +0.04 ps), duty 50.39 to 50.42 % on all four outputs (duty_err 0.42 %);
seed 1 locked at band 26, code 595: spacing_err 3.23 ps (the four spacings' errors +0.81, +3.23,
-1.96, -2.07 ps: clk_q late against clk_ib), duty_err 2.23 % (clk_i 52.23, clk_q 52.08, clk_ib 49.51,
clk_qb 50.77 %); worst single cycles 3.58 ps and 2.61 %. One seed in 32 above 3 ps is enough for
the spacing row to be missed at tt.

The 32-seed run, `QUAD_JOBS=2 python3 benches/quadrature.py tt` with the bench code of commit
17288e6 (build/ring/tt_25_quadrature), finished (62.7 minutes of wall time, two processes side by side). Its code passes: every one of the 33 seeds had a code within 0.15 % of 16 fref after at most four passes (6
after the second pass, 28 after the third, all 33 after the fourth), in bands 21 to 34 (the preset
band 26 for 17 of the 32 seeds and the nominal); then the lock runs. Printed: spacing_err_ps = 6.36 (seed 25), mean 3.29, sigma 1.51 ps, 14 of the 26 locked seeds above 3 ps; duty_err_pct = 3.18 (seed 25), mean 1.64, sigma 0.66 %; worst single cycles 7.22 ps and 4.38 %; nominal 0.10 ps and 0.43 %; failed_seeds = 6 (seeds 8 ([15]), 9 ([15]), 13 ([15]), 16 ([15]), 20 ([15]), 22 ([15]): the lock count at the reference edge above), so the bench exited 1; cpu_minutes = 116.8 (3.54 a seed, the nominal counted), the lock runs 54.1 of it. Both rows are missed at tt.

The rerun with the fixed aim: `QUAD_JOBS=2 nice -n 5 make quadrature CORNER=tt` (which runs
`python3 benches/quadrature.py tt`) on the tree of commit 22e72c7 (benches/quadrature.py as in
commit 796ff49), build/ring/tt_25_quadrature, schematic, 68.5 minutes of wall time with two ngspice
processes side by side on a machine with every core busy. The calibration as before (4.02093 GHz
at band 26, code 471, kappa 0.99712, Kdac 0.3875 MHz/LSB, band ratio 1.0209, pulse centre 100.3 ps
after the source edge). Codes: every seed's within 0.15 % of 16 fref after at most four passes
(6 of 33 after the second, 28 after the third, all after the fourth), in bands 21 to 34 (band 26
for 17 of the 32 seeds and the nominal, which took code 448). Lock runs: all 33 locked (16 clk_i
edges in the measured cycle), failed_seeds = 0. Printed:
- spacing_err_ps = 6.27 (seed 25: the four spacings' errors -3.59, +4.78, -6.27, +5.07 ps), mean
  3.31, sigma 1.41 ps; 19 of the 32 seeds above 3 ps; worst single cycle 6.60 ps;
- duty_err_pct = 3.11 (seed 25: clk_qb 53.11 %), mean 1.67, sigma 0.66 %; one seed above 3 %
  (seed 25; seeds 30 and 8 at 2.98 and 2.95 %); worst single cycle 4.32 %;
- nominal seed: 0.13 ps and 0.45 % (duties 50.39 to 50.45 %);
- the six seeds that had failed on the count: seed 8 2.62 ps and 2.95 %, 9 3.11 ps and 1.95 %,
  13 3.97 ps and 2.04 %, 16 3.54 ps and 1.20 %, 20 2.69 ps and 1.01 %, 22 4.80 ps and 1.92 %;
- cpu_minutes = 113.4 on one core (3.44 a seed, the nominal counted): calibration 2.55, free passes
  18.58 + 20.30 + 16.19 + 2.34, lock runs 53.12 core-minutes.
Both rows are missed at tt: 6.27 ps against 3 ps (margin -109 %) and 3.11 % against 3 % (-4 %).
The worst seed is the same as in the run of commit 17288e6 (seed 25, 6.36 ps and 3.18 % there), and
the means and spreads are close to that run's over its 26 locked seeds: the aim changed the count,
not the error. ss and
ff were not run (each about an hour on two cores): the sensitivity run came first.

## Which devices set the error
The sensitivity run, in its cheapest form that answers which block sets the error: seeds 1 to 4
(the seeds' own offsets, the other devices' at zero), first the four buffers alone and the four
ring cells alone, then the buffers' first stages alone. The bias (tail_dac and replica_bias) was
not run: it biases the four ring stages alike, so it moves the ring's frequency, which each seed's
own code takes up, and cannot skew one stage against another.

`QUAD_JOBS=2 QUAD_GROUPS=buffers,ring_cells QUAD_SENS_SEEDS=4 nice -n 5 python3 benches/quadrature.py
sensitivity tt` (tree of commit 22e72c7, build/ring/tt_25_quadrature_sens, schematic; 19.4 minutes
of wall time, cpu_minutes = 29.6 on one core, the nominal calibration included). Every lock run
locked (16 clk_i edges in the measured cycle). By seed (the four spacings' errors in ps,
clk_i -> clk_q -> clk_ib -> clk_qb -> clk_i, then the duties of clk_i, clk_q, clk_ib, clk_qb in %):

| seed | all devices (the 32-seed run) | the four buffers alone | the ring cells alone |
|---|---|---|---|
| 1 | +0.77 +3.30 -1.84 -2.22; 52.26 52.13 49.54 50.73 | +0.95 +2.96 -1.44 -2.47; 52.25 52.11 49.53 50.66 | -0.24 +0.45 -0.38 +0.17; 50.37 50.39 50.35 50.40 |
| 2 | -2.16 -0.73 +1.14 +1.75; 49.52 50.54 50.65 50.72 | -1.85 -1.39 +1.64 +1.59; 49.37 50.35 50.60 50.60 | -0.38 +0.78 -0.49 +0.09; 50.35 50.40 50.28 50.30 |
| 3 | -1.63 +4.93 -2.47 -0.82; 50.80 51.60 49.12 49.97 | -2.47 +5.46 -2.82 -0.16; 50.91 51.79 49.25 50.13 | +0.60 -0.14 +0.31 -0.76; 50.48 50.47 50.30 50.33 |
| 4 | -1.91 +1.94 -0.62 +0.59; 48.96 49.52 51.38 49.47 | -2.37 +2.55 -1.21 +1.03; 49.02 49.61 51.38 49.45 | +0.37 -0.38 +0.63 -0.61; 50.56 50.57 50.61 50.56 |

Printed: buffers spacing_err 2.96, 1.85, 5.46, 2.55 ps (rms 3.48), duty_err 2.25, 0.63, 1.79, 1.38 %
(rms 1.63); ring cells 0.50, 0.78, 0.76, 0.63 ps (rms 0.67), 0.40, 0.40, 0.48, 0.61 % (rms 0.48,
most of it the nominal 0.4 %). The buffers' mismatch alone gives each output's duty within 0.2 %
of the whole run's and each spacing within 0.9 ps of it, with the signs of every spacing error;
the ring cells' alone give at most 0.8 ps and duties within 0.2 % of the nominal ones. The
output buffers (d2s_buf) set both rows; the ring cells add a spread of under 1 ps.

The buffers' first stages alone (the two self-biased inverters of each buffer, 16 devices):
`QUAD_JOBS=1 QUAD_GROUPS=buffer_stage1 QUAD_SENS_SEEDS=4 nice -n 5 python3 benches/quadrature.py
sensitivity tt` (same tree; 17.4 minutes of wall time, cpu_minutes = 17.1 on one core, its own
nominal calibration included). All locked. Seeds 1 to 4: spacing_err 2.48, 3.15, 4.85, 3.41 ps
(rms 3.58), duty_err 2.30, 0.91, 1.93, 0.69 % (rms 1.61); by output (as in the table): seed 1
+2.07 +2.04 -1.63 -2.48; 52.30 51.31 49.35 50.67; seed 2 -2.46 -0.15 -0.54 +3.15; 49.16 50.39 50.32
50.91; seed 3 -1.32 +4.85 -3.36 -0.18; 51.67 51.93 49.51 50.79; seed 4 -2.09 +3.41 -3.06 +1.74;
49.32 49.42 50.69 49.85. The first stages alone give the same size of error as the whole buffers
(rms 3.58 against 3.48 ps, 1.61 against 1.63 %), but not each output's value: seed 4's clk_i duty
is 49.32 % against 49.02 % and its clk_ib 50.69 against 51.38 %, seed 2's clk_qb spacing +3.15
against +1.59 ps, so the later stages (stage 2 and the latch) add offsets of the same order on
some outputs, partly cancelling the first stage's. The first stage is the largest single part; a
fix of it alone would leave the later stages' share (docs/notes/d2s_buf-dc-candidate.md has a
first candidate, not taken).

Cost of the sensitivity runs: 29.6 + 17.1 = 46.7 core-minutes for three groups of four seeds.

## ff: the calibration's free runs stopped on "Timestep too small" at 4.2 ps (2026-12-20)
Seen (QUAD_JOBS=3 python3 benches/quadrature.py ff, standalone, schematic, bench code of commit
5fe1437, ff -20 C, band 57, code 530): both calibration runs of the nominal circuit stopped before any
reference edge, at 0.82 ns ("trouble with node ibias") and 1.69 ns ("pib", the bench mirror's
gate), exit code 0; the bench failed on the log's words, as it must. Copies of the 3 ns run in a
scratch folder: at 4.2 ps it stopped again with and without the loop bench's rshunt and itl4, and
with and without the .nodeset; at a 3.5 ps cap it ran to its end. Cause: not isolated; the same
stop met the loop bench and the wire2x bench at ff at 4.2 ps (docs/notes/loop-timestep.md,
docs/notes/wire2x-ff-step.md). Fix: at the ff process this bench takes the loop bench's ff
setting, as wire2x does (PROCESS_STEP: 3.5 ps cap, breakpoints 60 and 84 ps after each reference
source edge); tt and ss decks are unchanged.

## ss: 32 seeds (2026-12-20)
Run: `QUAD_JOBS=3 python3 benches/quadrature.py ss` (standalone, schematic, bench code and leaves of
commit 5fe1437; the ff step change after it leaves the ss decks unchanged), ss 105 C, fref 300 MHz
(16 fref 4.8 GHz), on this machine with every core busy: 89.6 core-minutes on one core (2.72 a
seed; calibration 2.2, four free passes 50.6, lock runs 36.4). The bench exited non-zero, as it must:
- Failed seeds: 2 of 32. Seed 27 found no code within 0.15 % of 16 fref in its four free runs
  (its last: band 9, code 770, 4.905 GHz); seed 30's lock run had no rising edge on clk_ib (that
  buffer's output stuck under its offsets).
- Nominal (seed 0): locked, spacing 0.23 ps, duty 2.03 % (all four outputs at 51.9 to 52.0 %: a
  systematic duty error at ss 105 C with no mismatch, against 0.45 % at tt).
- The 30 locked seeds: spacing_err_ps worst 22.09 (seed 11), mean 3.91, sigma 3.68, 17 above 3 ps;
  duty_err_pct worst 21.22 (seed 11: clk_q at 71.2 %, clk_qb at 39.5 %), mean 3.98, sigma 3.36,
  21 above 3 %. Seed 25, the worst at tt, reads 6.36 ps and 5.51 % here.
Reading: at ss 105 C the buffers run at 4.8 GHz with the slowest devices; the self-biased first
stage's offset becomes a far larger duty and edge error than at tt (sigma 3.4 % against 0.66 %),
and at the tail an output stops switching. Both rows miss at ss; the buffers' redesign is what
both need (the same cause as at tt, larger).

## ff at a 3.5 ps cap: three lock runs under mismatch stopped on the time step (2026-12-20)
The first 32-seed run at ff (QUAD_JOBS=3 python3 benches/quadrature.py ff, bench code of commit
802cf15: the loop's ff setting, 3.5 ps and its breakpoints; 89.8 core-minutes, 2.72 a seed) ran its
calibration and the nominal seed (locked, spacing 0.09 ps, duty 0.47 %), but 10 of 32 seeds failed:
the lock runs of seeds 1, 3 and 13 stopped on "Timestep too small" at the bench mirror's pib (3.3,
8.6 and 7.3 ns in; the runs between them in the same ngspice process ran to their end, so a stop
does not spoil the next run); seeds 11 and 20 had every free run's operating point fail; seeds 14,
17, 28 and 30 found no band that reaches 3.2 GHz (each seed's ring too fast at band 63, the slowest,
under its offsets: the bottom's margin against the ring's frequency spread under mismatch,
ring-bias-mismatch); seed 8 found no code within 0.15 % in four free runs. The 22 locked seeds:
spacing worst 7.24 ps (seed 23), mean 3.70, sigma 1.86, 13 above 3 ps; duty worst 2.69 % (seed 29),
mean 1.58, sigma 0.47, none above 3 %.
Copies of seed 1's lock run (its own alterparams, in a scratch folder): at 3.5 ps it stopped at
3.31 ns as in the run; at 3.0 ps and with gear integration at 3.5 ps it ran to its end; 1 pF from
pib to vdd at 3.5 ps moved the stop to 6.8 ns. Fix: the bench caps the step at ff at 3.0 ps
(the breakpoints kept); the figures above are superseded by the rerun below.

## ff at a 3.0 ps cap: 32 seeds (2026-12-20)
Run: `QUAD_JOBS=4 python3 benches/quadrature.py ff` (standalone, schematic, bench code and leaves of
commit cefa180), ff -20 C, fref 200 MHz (16 fref 3.2 GHz): 102.2 core-minutes on one core (3.10 a
seed; calibration 3.7, four free passes 53.9, lock runs 44.5). Every lock run ran to its end (seeds
1, 3 and 13, stopped at 3.5 ps, locked). The bench exited non-zero, as it must:
- Failed seeds: 8 of 32. Seeds 11 and 20: the operating point of every free run failed ("Transient
  op failed, timestep too small"; the nominal node set and one code up did not help); seeds 14, 17,
  28 and 30: no band reaches 3.2 GHz (each seed's ring runs faster than 3.2 GHz at band 63, the
  slowest, at its lowest codes: under threshold mismatch the bottom of the range at ff -20 C is lost
  for 4 of 32 seeds, the ring-bias-mismatch row's 3 sigma against the range's margin, met here as
  a failure); seeds 12 and 21: no code within 0.15 % of 16 fref in four free runs (12 with one
  failed operating point on the way).
- Nominal (seed 0): locked, spacing 0.09 ps, duty 0.47 %.
- The 24 locked seeds: spacing_err_ps worst 7.23 (seed 23), mean 3.82, sigma 1.77, 16 above 3 ps;
  duty_err_pct worst 2.66 (seed 29), mean 1.63, sigma 0.46, none above 3 %.
So at ff the duty row would be met by every seed that locked, but 8 seeds failed, and the row
counts a failed seed as a miss; the spacing row misses on the buffers as at tt.

## Pending entries before 2026-12-21, moved here from signoff/pending
The list's entries were cut to 60 words; their earlier full text, with its runs:

- `ilcm:spec:quadrature_spacing`: missed at every corner: tt worst 6.27 ps (seed 25; mean 3.31, sigma 1.41 ps; 19 of 32 seeds above 3 ps; nominal 0.13 ps) over 32 seeds, all locked, 0 failed (QUAD_JOBS=2 make quadrature CORNER=tt, standalone, schematic, tree of commit 22e72c7, bench code of commit 796ff49); ss 105 C worst 22.09 ps (seed 11; mean 3.91, sigma 3.68 ps; 17 of the 30 locked seeds above 3 ps; nominal 0.23 ps), 2 of 32 seeds failed (27 found no code, 30's clk_ib did not switch) (QUAD_JOBS=3 python3 benches/quadrature.py ss, tree of commit 5fe1437, 89.6 core-minutes); ff -20 C worst 7.23 ps (seed 23; mean 3.82, sigma 1.77 ps; 16 of the 24 locked seeds above 3 ps; nominal 0.09 ps), 8 of 32 seeds failed (two on their operating point, four with no band down to 3.2 GHz, two with no code within 0.15 %) (QUAD_JOBS=4 python3 benches/quadrature.py ff, tree of commit cefa180, a 3.0 ps cap, 102.2 core-minutes); docs/notes/quadrature-bench.md. The output buffers' mismatch sets it (the sensitivity run at tt, seeds 1 to 4: the buffers alone reproduce each output's duty within 0.2 % and each spacing within 0.9 ps, the ring cells alone give at most 0.8 ps); attempts: a DC-coupled first stage, worse (docs/notes/d2s_buf-dc-candidate.md); stages 1 and 2 and the latch at four times the fins (docs/notes/d2s_buf-4x-candidate.sp, not in the macro): the sensitivity form with the buffers alone at tt, seeds 1 to 16, worst 2.67 against 5.59 ps, rms single spacing 0.97 against 2.05 ps, at 3.5 times the input networks' current and +1.95 fF a tap side small-signal; the full bench with it at tt, seeds 1 to 8 only: worst 2.23 ps over 7 locked seeds, seed 6 failed in the code search (docs/notes/d2s_buf-mismatch-2.md); not in the sign-off run: 90 to 113 core-minutes a corner

- `ilcm:spec:duty_cycle`: missed at every corner: tt worst 3.11 % (seed 25; mean 1.67, sigma 0.66 %; one seed above 3 %; nominal 0.45 %), all 32 seeds locked; ss 105 C worst 21.22 % (seed 11: clk_q at 71.2 %; mean 3.98, sigma 3.36 %; 21 of 30 locked seeds above 3 %; nominal 2.03 %, a systematic error at ss), 2 seeds failed; ff -20 C worst 2.66 % (seed 29; mean 1.63, sigma 0.46 %; none of the 24 locked seeds above 3 %; nominal 0.47 %), but 8 of 32 seeds failed, each a miss (the runs of quadrature_spacing; docs/notes/quadrature-bench.md); the buffers' mismatch sets it, as there; the candidate of four times the fins there (not in the macro) halved it at tt: buffers alone, seeds 1 to 16, worst 1.70 against 3.20 %, duty sigma 0.50 against 1.01 %; the full bench, seeds 1 to 8 only: worst 1.52 % over 7 locked seeds (docs/notes/d2s_buf-mismatch-2.md); ss and ff not run with it; not in the sign-off run
