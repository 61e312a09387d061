# Known answers that let slips through, and `make slips`

## pytest.approx's default absolute tolerance
Seen (reading the unit tests, and a run of them with pytest.approx wrapped to report where its
absolute tolerance is wider than its relative one): pytest.approx keeps abs = 1e-12 when only rel
is given, so on the checks of 39 lines (noise budget 14, blockmeas 8, junction areas 6, loop bench
4, ring 4, wire2x 2, measure 1) any value within 1e-12 of the known answer passed: a variance of
5e-26 s^2, a jitter of 1.8e-13 s, a junction area of 9.2e-16 m^2, wire2x's step of 4.2e-12 s.
Fix: every pytest.approx in tests/ has abs=0 beside its rel (rel=1e-6 written out where it was the
default), or works in scaled units (ps, fF, ps^2); the noise budget's sum of curves is compared at
rtol 1e-12, atol 0 (numpy's default atol of 1e-8 held nothing there). With abs=0 every known
answer still held (python3 -m pytest -q tests on this branch): no product figure was wrong there.

## Slips the tests did not catch
Seen (each slip below planted in a copy of the tree at commit db721ee, one at a time, and that
tree's whole unit suite run, or its tests/rtl/run.sh for the two logic slips): all 17 passed.
- noise budget: the DAC's variance 1/6 for 1/12; the integrated jitter without its factor 2; the
  reference's jitter integrated to fref instead of fref/2; the ring's noise through the
  reference's transfer; the band 1-10 MHz for 1-100 MHz;
- step_model: Kdac over half the code span; the offset written x1e9 for x1e12; the beta fit's
  window stepping the wrong way;
- blockmeas: the tuning's Kdac x2; the detector offset's sign; the ISF's half kick not halved;
- ring: the frequency count's hysteresis dropped; the band order check accepting equal bands;
- measure: the lock criterion's settle margin off by one;
- wire2x: the step cap in ns for ps;
- logic: the monitor's duty flag from one synchronised sample; the synchroniser cut to one flop
  (each with the flop it no longer uses deleted, so that the lint stays clean).
Fix: known answers that catch each (the noise budget at fm = fref/2, where z = -1 and every
transfer is real, and the band's ends; Kdac from a stub through the one function both benches
use; the offset +5 ps - (+2 ps) = +3 ps and its unit in both parameter files; the half kicks'
charges; the beta window on both step signs; a ripple that recrosses zero; two equal bands; the
settle margin one cycle each side; the step cap at tt and ff; a synchroniser bench whose q does not
follow d at the first clock edge; a monitor bench whose one-cycle dcd_hi glitch leaves duty low).
The Kdac, offset, half-kick, window and parameter-file steps became functions (blockmeas
kdac_between, detector_offset, half_kicks; step_model fit_window, step_params) with the same
arithmetic as before.

## make slips
tests/rtl/slips.py plants each of 23 slips (these 17 and the 6 logic slips it held before) in its
own copy (build/slips/NAME) and runs the check named with it; each check also runs once on an
unslipped copy and must pass there. Run of commit 365c244's tree (`taskset -c 5 env RTL_JOBS=1
make slips`, one core): 23 caught, 0 missed, 4.9 CPU minutes of the checks, 5.7 minutes with
make's setup; about 4 of them are the logic bench's two Verilator builds (with and without its
slip, 238 s); a pytest slip takes 1 to 10 s, a logic slip caught by Icarus 2 to 5 s.

## Slips in the benches changed recently (tests/slips/)
Seen (reading the tests of pulse_share, bbpd_stage, datasheet, power, selftest, measure, loop,
wire_load_check, cpu_cost and the noise budget): no test called pulse_share.condition or aims,
power.power_mode, or the main of bbpd_stage, selftest (selftest_ok) and wire_load_check, and the
datasheet published the standby place and the power runs' clk_i edge counts, phase and window
unchecked. Tests now reach each: condition and main with ngspice replaced by a fake that writes
known waveforms (pulse_share, power, selftest, wire_load_check's flattening) or logs (bbpd_stage);
power's figures and selftest's verdict as functions of their own (power_figures, selftest_ok, the
same arithmetic); the aims, the ratio, the phase and the count checks at their edges; worsts in both
orders; the datasheet's new checks (benches/datasheet.py; docs/notes/datasheet-check.md). A real bug
found: measure.read_wrdata read a file of one row (docs/notes/wrdata-one-row.md). 41 new slips, each
a patch in tests/slips/ (its first line says that it is a deliberate test bug and what it does;
'Test:' names the test that catches it), planted by tests/rtl/slips.py in copies like the 23 above.
First run of the first 39 (this branch before the last tests): 36 caught, 3 missed: the loop log's
non-convergence after the done flag's stop but not on the next line, the loop deck's step twice
T_out/50.3 (at 250 MHz the 4.2 ps cap hid it), the lock window's phase limit < for <=; 3 caught by
another test than the one named (the worst of equal margins was caught only by a test of the
committed datasheet, since left to make test). Fix: tests for each (a stop reason two lines on, the
step at 300 MHz, 4.142 ps, a phase of exactly 12.5 % in times exact in binary, equal margins in both
orders), the Test: lines corrected, and two slips more (one time point accepted; the self-test's
short form reading p0 - p0).

## make slips, with the new slips
Run of commit 36b286b's tree (`RTL_JOBS=1 taskset -c 6 make slips`, one core, under
/usr/bin/time): 64 caught, 0 missed; 5.35 CPU minutes of the checks, 5.48 minutes (user + system)
with make's setup, 5 min 37 s wall. The 41 patch slips took 89 s of the 333 s that the slips
printed, each caught by its named test in 1 to 11 s. (An earlier run of the same slips less one,
not pinned to a core: 63 caught, 0 missed, 5.66 CPU minutes of the checks, 4 min 21 s wall.)
