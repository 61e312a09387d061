# Self-test on transistors: the band search that cannot find its target

The bench (benches/selftest.py, `make selftest`, CORNER=tt by default) runs the whole macro on
transistors (schematic: the ten leaves with their junction areas and estimated wire loads, the two
levels above them, the loop bench's ibias mirror and output loads) with the product's whole logic
(rtl/ilcm_ctrl.sv: sequencer, band and fine search, tracking, lock detector, registers, monitor)
co-simulated in ngspice's d_cosim through Icarus (benches/selftest_cosim.sv, built by
benches/build_selftest.sh). It starts from cold: the operating point with the logic in reset and
the ring off, no .ic on the ring, 1 fC charge kicks into stage 0 every ns standing for the noise
that starts a real ring (devices are silent in a transient). The reference is 1 GHz: 16 x fref =
16 GHz, above the ring's top at every end the ring bench ran (10.81 GHz at ff -20 C), so neither the
band search nor the fine search can reach it. A reference above the range was taken since it makes
the cycles short (1 ns each).

The registers are written through the register port before CTRL.start by the co-simulation top's
register script (CTRL = 0, BIAS_WAIT, SRCH_WIN, SRCH_CFG, CTRL = start), at their smallest sound
values for this reference (the bench's docstring gives each reason):
- SRCH_WIN = 8: a window of N cycles resolves 1/(2N) = 6.25 % of the target; the cause-1 verdict
  (the last count more than FAIL_TOL = 3 off) needs the ring more than (3 + 1)/16 = 25 % below it;
- SETTLE = 1 (one cycle between a code reaching the pins and the window's edges), FINE_BITS = 1
  (the fewest with a fine search, which is where the cause-1 verdict is taken), FAIL_TOL = 3 (the
  reset value, no time cost);
- BIAS_WAIT = 36 at tt (48 at ss, 32 at ff): the first window's edges come 39 cycles after en, about
  6 ns after the bias settling to 1 % that the model bench measured (31.7 ns at tt).
The bench requires each of these to have held in the run: every window's count within 1 of the div8
edges in the waveform, every decision the one the measured ring frequency gives and more than one
count from the threshold, the last count more than FAIL_TOL + 1 from the target, each window's
frequency the same in its two halves within 1/(2N), and 50 time steps in the fastest ring period.

Length by the sequencer's budget (rtl/ilcm_seq.sv): reset release 2, register script 5, OFF 1, BIAS
37, 7 trials (6 band, 1 fine) of 12 cycles: 129 reference cycles to FAIL; the transient runs 141
cycles (141.3 ns) at a 2.2 ps maximum step (50.3 steps a period up to 9.0 GHz).

## The run at tt
Run: `python3 benches/selftest.py tt` (what `make selftest` runs after its setup), standalone, on
the bench code of commit 64a1005 (schematic, tt 25 C, build/selftest/tt). Its transient ran to its
end (141.3 ns, 67,336 time points, no "Timestep too small"). That commit's analysis then stopped on
decoding the codes at every time point ("a bit sits between the rails": samples on a code's own
edges); the analysis of commit eb6697c, which reads the pins at 1/8, 3/8, 5/8 and 7/8 of each
reference cycle (the pins move 40 to 80 ps after an edge) and the lock pin at every point, re-read
that same run (`SELFTEST_ANALYSE_ONLY=1 python3 benches/selftest.py tt`; the deck is unchanged
between the two commits). Figures of that reading:

- state sequence (STATUS read through the register port every cycle): OFF - BIAS - BAND - FINE -
  FAIL; FAIL first read on the cycle of 130.3 ns, i.e. entered on the reference edge 129 cycles
  after the first, as the budget gave (129); held 11 cycles to the run's end.
- end state: state_final 10, cause_final 1, cal_fail 1 (STATUS and the pin), lock_seen 0 (STATUS.lock
  in no cycle, the lock pin low at every point), en 0 and inj_en 0 at the pins over the hold, band 0
  and code 768 at the pins over the hold (codes_held 1); end_ok 1.
- the search (count of the logic, div8 edges in the waveform over the same window, ring frequency
  from clk_i, the count that frequency gives; every trial's bit dropped, the fine trial's kept):

| window | band | code | count | edges in the waveform | ring (GHz) | count from f | drift in the window |
|---|---|---|---|---|---|---|---|
| 0 | 32 | 512 | 3 | 3 | 3.522 | 3.52 | 0.073 % |
| 1 | 16 | 512 | 5 | 5 | 5.068 | 5.07 | 0.309 % |
| 2 | 8 | 512 | 6 | 6 | 6.298 | 6.30 | 0.101 % |
| 3 | 4 | 512 | 7 | 7 | 7.074 | 7.07 | 0.056 % |
| 4 | 2 | 512 | 7 | 7 | 7.496 | 7.50 | 0.053 % |
| 5 | 1 | 512 | 8 | 8 | 7.715 | 7.71 | 0.045 % |
| 6 (fine) | 0 | 512 | 8 | 8 | 7.932 | 7.93 | 0.084 % |

  counts_ok 1, decisions_ok 1, drift_ok 1 (at most 0.31 % against 6.25 %: the bias had settled
  before the first window), fail_margin_ok 1 (the last count 8.07 below the target of 16, against
  FAIL_TOL + 1 = 4), the fastest ring 7.932 GHz = 0.496 of 16 fref, 57.3 steps in its period
  (steps_ok 1); selftest_ok 1.
- The en pulse of one reference cycle after reset (CTRL.start resets to 1; the script's CTRL = 0
  stops it a cycle later) is in the run, before the trace's first line; the ring does not start in it.
- Cost on one core: 44.21 core-minutes of ngspice (44.27 the whole bench; the machine's 8 cores
  all busy, load about 10), 18.8 core-seconds a simulated ns at the 2.2 ps step, 39 ms a time point;
  the re-reading 0.06 core-minutes.

## The short form (for CI)
`python3 benches/selftest.py short CORNER` (`make selftest-short [CORNER=tt]`; run folder
build/selftest/short_CORNER): the same logic, register script, end-state check and soundness
checks, on a smaller deck and a shorter run.

What the deck holds (benches/selftest_core.sp in place of the macro): ring_osc whole (four stages,
their band banks, tail_dac, replica_bias, the four inj_switch with the real one's gate tied to
vss), the three div2 that the search counts and the three dummy first dividers, and on every stage
the input network of each tap the macro has there (bbpd_dummy on all four stages, two d2s_dummy a
stage), so each stage carries the macro's load; at the logic's boundary the kit cells of the full
deck that touch these blocks (an INVx1 on each of the 19 pins the logic drives into them, a BUFx2
from div8 and from ref into the logic, the reference's two INVx2) and the ibias mirror. 287 IP
transistors and 58 kit ones, against 606 and 140 in the full deck (counted from the netlists).

What it leaves out, and why none of it acts on the band search: pulse_gen and its AND2 (inj_en is
low from reset to FAIL, so the AND2 holds pulse_gen's input low, the pulse stays at vss and clk_bb
low; the trim pins reach only pulse_gen and get no output cell); the two bbpd and the XOR (with
clk_bb low a bbpd rests precharged with its tail off, the state its dummy holds; bb is read only in
acquisition, tracking and calibration, so it is tied low at the logic's input); the output stages
of the four d2s_buf, the four dcd behind them and the output loads (they hang on the buffers'
outputs, not on the ring; the duty flags feed only the monitor, whose st_fail is not part of the
search and is not judged outside LOCKED: tied low). The ring's frequency is read from stage 0's
differential output (rising zero crossings of p0 - n0), since clk_i's buffer is not in the deck.

Its settings (the bench's docstring gives each reason): a 2 GHz reference (16 fref = 32 GHz, three
times the ring's top at any end; a cycle of 0.5 ns), SRCH_WIN = 4 (the cause-1 verdict needs the
ring more than 50 % below the target; the fastest trial is at most 34 % of it), SETTLE = 1,
FINE_BITS = 1, FAIL_TOL = 3, BIAS_WAIT = 66 / 89 / 59 at tt / ss / ff (the first window's edges
2.8 to 2.9 ns after the bias settling to 1 % that the model bench measured), the pins read at 3/8,
5/8 and 7/8 of each cycle, at most 2.45 ps a step at tt (2.8 at ss, 1.8 at ff). Budget: 131 cycles
to FAIL at tt (154 ss, 124 ff), then 10 more; 70.8 ns at tt.

### The run at tt
Run: `nice -n 5 python3 benches/selftest.py short tt`, standalone, bench code of commit c09638a
(schematic, tt 25 C, build/selftest/short_tt). The transient ran to its end (70.8 ns, 31,286 time
points, 3.0 Newton iterations a point, no "Timestep too small").
- state sequence OFF - BIAS - BAND - FINE - FAIL, FAIL first read in the cycle of 66.3 ns (the
  131st reference edge after the first, as the budget gave), held 9 cycles to the run's end;
- end state: state_final 10, cause_final 1, cal_fail 1 (STATUS and pin), lock_seen 0, en 0 and inj_en
  0 over the hold, band 0 and code 768 held (codes_held 1); end_ok 1;
- the search (every band bit dropped, the fine trial's kept):

| window | band | code | count | edges in the waveform | ring (GHz) | count from f | drift | full form's ring (GHz) |
|---|---|---|---|---|---|---|---|---|
| 0 | 32 | 512 | 1 | 1 | 3.503 | 0.88 | 0.54 % | 3.522 |
| 1 | 16 | 512 | 2 | 2 | 5.079 | 1.27 | 0.39 % | 5.068 |
| 2 | 8 | 512 | 2 | 2 | 6.320 | 1.58 | 0.12 % | 6.298 |
| 3 | 4 | 512 | 2 | 2 | 7.100 | 1.78 | 0.13 % | 7.074 |
| 4 | 2 | 512 | 2 | 2 | 7.538 | 1.88 | 0.27 % | 7.496 |
| 5 | 1 | 512 | 1 | 2 | 7.760 | 1.94 | 0.07 % | 7.715 |
| 6 (fine) | 0 | 512 | 2 | 2 | 7.968 | 1.99 | 0.02 % | 7.932 |

  counts_ok 1, decisions_ok 1, drift_ok 1 (at most 0.54 % against 12.5 %), fail_margin_ok 1 (the
  last count 6.01 below the target of 8, against FAIL_TOL + 1 = 4), the fastest ring 7.968 GHz =
  0.249 of 16 fref, 51.2 steps in its period (steps_ok 1); selftest_ok 1.
- Against the full form's run at tt (last column, from clk_i with the whole macro): the short
  form's ring lies 0.5 % lower at band 32 and up to 0.6 % higher at the fast bands (the two runs
  differ in the taps' output stages, the step, 2.45 against 2.2 ps, and the time since the code
  changed; which of these sets the difference was not traced).
- Cost on one core: 10.53 core-minutes (10.50 of ngspice; the machine's 8 cores all busy, load
  about 10), 8.9 core-seconds a simulated ns, 20 ms a time point, against 44.2 core-minutes for
  the full form at tt. The aim of at most 10 is missed by 5 % on this loaded machine.

- When the ring starts: stage 0's differential (p0 - n0) moved 7 mV peak to peak under the kicks
  until it grew from 20 to 150 mV between 32.7 and 33.3 ns, 29.4 ns after en rose (3.87 ns) and
  5.1 ns before the first window's edges (38.4 ns); den had risen at 20.9 ns. At ss it passed
  150 mV at 41.0 ns (8.9 ns before the first window), at ff at 28.7 ns (6.2 ns before). The first
  window's halves agreed within 0.54 % (tt), 0.21 % (ss), 0.20 % (ff). (Read from the runs'
  waveforms after the runs, not a figure the bench prints.)

### The run at ss
Run: `nice -n 5 python3 benches/selftest.py short ss`, standalone, bench code of commit c09638a
(schematic, ss 105 C, 0.665 V, build/selftest/short_ss). The transient ran to its end (82.3 ns,
32,156 time points). OFF - BIAS - BAND - FINE - FAIL, FAIL entered on the 154th reference edge as
the budget gave, held 9 cycles; state_final 10, cause_final 1, cal_fail 1 (STATUS and pin),
lock_seen 0, en and inj_en 0, band 0 and code 768 held; end_ok 1. Windows (band 32 to band 0 at
code 512, every band bit dropped, the fine trial's kept): rings of 2.695, 4.006, 4.996, 5.615,
5.942, 6.098 and 6.242 GHz, counts 1, 1, 1, 2, 2, 2, 2, each within one of the waveform's div8
edges (counts_ok 1, decisions_ok 1), drift at most 0.44 % (drift_ok 1), the last count 6.44 below the
target (fail_margin_ok 1), the fastest ring 0.195 of 16 fref, 57.2 steps in its period (steps_ok 1);
selftest_ok 1. Cost on one core: 8.96 core-minutes (8.93 of ngspice), load about 10. The slowest
window (band 32, 2.695 GHz) holds 5 or 6 ring edges in its 2 ns, against the bench's minimum of 5:
a ring more than 7 % slower there (under 2.5 GHz) could stop the bench on that check, which is a
failed run, not a pass.

### The run at ff
Run: `nice -n 5 python3 benches/selftest.py short ff`, standalone, bench code of commit c09638a
(schematic, ff -20 C, 0.735 V, build/selftest/short_ff). The transient ran to its end (67.3 ns,
39,711 time points). OFF - BIAS - BAND - FINE - FAIL, FAIL entered on the 124th reference edge as
the budget gave, held 9 cycles; state_final 10, cause_final 1, cal_fail 1 (STATUS and pin),
lock_seen 0, en and inj_en 0, band 0 and code 768 held; end_ok 1. Windows: rings of 4.688, 6.645,
8.176, 9.161, 9.707, 9.987 and 10.274 GHz, counts 1, 1, 2, 2, 2, 2, 2, each within one of the
waveform's div8 edges (counts_ok 1, decisions_ok 1), drift at most 0.39 % (drift_ok 1), the last
count 5.43 below the target (fail_margin_ok 1), the fastest ring 0.321 of 16 fref, 54.1 steps in
its period at 1.8 ps (steps_ok 1); selftest_ok 1. Cost on one core: 12.75 core-minutes (12.72 of
ngspice), load about 10: the smallest step of the three (1.8 ps) and the most time points.

### Cost and CI
| corner | transient | time points | step | core-minutes (one core, load about 10) |
|---|---|---|---|---|
| tt | 70.8 ns | 31,286 | 2.45 ps | 10.53 |
| ss | 82.3 ns | 32,156 | 2.8 ps | 8.96 |
| ff | 67.3 ns | 39,711 | 1.8 ps | 12.75 |
The full form at tt: 44.2. For CI, the tt run alone: `python3 benches/selftest.py short tt` (what
`make selftest-short` runs after its setup), one ngspice process, about 10.5 core-minutes and as
many minutes of wall time; its exit status is non-zero when the run fails or any condition is
unmet. It is not wired into CI here.

### Failures met while building the short form
- The first setting (BIAS_WAIT 73 at tt, 6.3 ns after the 1 % settling as in the full form, and the
  full form's 2.2 ps step) passed every condition at tt (selftest_ok 1, the same windows' decisions,
  fastest ring 7.978 GHz, 57.0 steps a period) but cost 11.23 core-minutes, over the aim. Fix: the
  first window 2.8 ns after the 1 % settling (1 % against the 12.5 % that a window's halves may
  differ by) and 2.45 ps at tt, which still holds 50 steps up to 8.16 GHz (the fastest trial ran
  at 7.98 GHz): 10.53 core-minutes.

## Failures met while building it
- A co-simulated vector wider than 32 bits: the first top had one 45-bit output vector (STATUS's
  16 bits with the pins and flags). The whole deck and a digital-only deck both stopped advancing
  after the initial transient solution (ngspice at full load, no time points for 10 minutes). In
  scratch decks with a counter module, a 32-bit output ran and was right, a 33-bit one hung the same
  way, and a 45-bit one ran but gave wrong bits. Cause: ngspice 45's Icarus bridge (ivlng) handles
  at most 32 bits a vector. Fix: the top's output vector holds 29 bits (the 24 pins the logic drives,
  four flags, and the script's end); STATUS reaches the bench through the top's trace, read there
  through the register port every cycle.
- The co-simulation top alone in Icarus (tests/rtl/tb_selftest_top.sv) left every flop unknown
  when its reset input started at 0 with no edge; the testbench gives the reset a real edge after
  time 0 (as the logic bench does). In ngspice the bridge's reset from time 0 was seen (the pins
  read the reset codes from the first cycle of the run).
- A behavioural ring 22 % above the target (the below-the-range test of the top in Icarus) went to
  acquisition, not FAIL: the last count was 3 or 4 off against FAIL_TOL = 3. That is the rule's
  design (the cause-1 verdict needs the ring more than (FAIL_TOL + 1)/(2N) off), so the test uses a
  ring far off, and the bench requires that margin from the measured frequency.

## Not run
The full form at ss and ff; a reference below the range in either form (the check takes it: band
63, code 256; the top in Icarus is tested that way around a behavioural ring). Below the range is
costly: the slowest trial (band 63, code 512) runs near the range's bottom, about 3 GHz, so with
SRCH_WIN = 4 and FAIL_TOL = 3 the cause-1 verdict needs 16 fref below 3 / 1.5 = 2 GHz, a reference
under 125 MHz: 56 cycles of 8 ns for the search and 5 for the bias, about 490 ns of running ring
and 140 ns with it off, against 70 ns in all above the range: roughly 80 to 100 core-minutes at tt
by the short form's rate (an estimate, not run). Noise and mismatch.

## Pending entries before 2026-12-21, moved here from signoff/pending
The list's entries were cut to 60 words; their earlier full text, with its runs:

- `selftest-band-search`: the short form met at tt, ss and ff (python3 benches/selftest.py short CORNER, make selftest-short, schematic, bench code of commit c09638a: the ring with its bands, tail DAC and bias, the dividers, the taps' input networks and the logic's boundary cells with the whole logic, a 2 GHz reference, 32 GHz above the ring's top, SRCH_WIN 4: FAIL cause 1 on the budgeted edge, no lock flag, en and inj_en low, band 0 and code 768 held, selftest_ok 1; 10.53, 8.96 and 12.75 core-minutes on one core on a busy machine, tt over its aim of 10 by 5 %); run in CI at tt beside the sign-off run (make signoff, which fails when it fails; not a row of the specification, so not in the sign-off's own run); ss and ff in CI not run (their cost); the full form (python3 benches/selftest.py tt, 44.2 core-minutes) met at tt only; a reference below the range not run in either form (roughly 80 to 100 core-minutes at tt in the short form, estimated); docs/notes/selftest-band-search.md
