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
A reference below the range (the check takes it: band 63, code 256; the top in Icarus is tested
that way around a behavioural ring), ss and ff, noise, mismatch.
