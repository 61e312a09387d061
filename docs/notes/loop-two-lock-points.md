# Loop: two lock points half an output period apart, and the start a quarter period from lock

The specification's lock criterion asks for a run that starts at least a quarter output period from
lock. The injection shorts stage 0's two outputs together, so it acts alike on both zero crossings
of that stage: the injected ring alone has two stable lock points, half an output period apart
(clk_i rising at d and at d + T/2 after the reference edge), and an unstable point between them.
Measured against the nearer one, no start can lie more than a quarter period away.

What decides between them is the detector. It samples stage 0's differential output at clk_bb; at
one lock point (call it A) stage 0 rises through zero at that instant, at the other (B) it falls.
At A a late ring reads "late" and the tracking loop raises the code: negative feedback. At B the
same late ring reads "early": the loop moves the code the wrong way, the frequency error grows until
the injection can no longer hold the ring, the ring slips half a period to A, and the loop then
brings the code back. So the closed loop has one stable lock point a period, A, and a start anywhere
more than a quarter period from A starts in B's basin: it is first pulled to B and later slips.
This was seen in the tt run of the earlier bench (docs/notes/loop-spur-offset.md): the ring held
near the other lock point for the first 140 ns before it moved to the one it kept.

The product meets the same thing: the sequencer enables injection with the ring running at an
arbitrary phase, so about half its starts begin in B's basin. The bench therefore starts from the
worst place, B itself: a pre-run of the same deck (the ring running free for FREE_NS, no reference
edge yet) gives the free ring's phase, and the first reference edge is placed half an output period
from the corner's locked delay (lock_delay_ps in the preset, read from an earlier run at that
corner). The start's distance from the lock that the run ends in is measured from the run
(start_phase_ok), not assumed; an error in lock_delay_ps of up to a quarter period still leaves the
start at least a quarter period away.

Cost: the slip and the return take cycles at the acquisition gain (2 LSB a reference cycle) in
proportion to the injection's hold range in DAC codes; the acquisition's end needs the decisions to
dither about A's null (rtl/ilcm_acq_bal.sv).

## The run that locked (tt)
Seen (python3 benches/loop.py tt, standalone, schematic, commit b3d58df: band 26, code 471, trim 13,
lock_delay_ps 145, 120 cycles at most; docs/plots/lock_tt.png): the pre-run placed the first edge at
20.1904 ns; the ring started 0.476 of a period from the lock it ended in, was held at the other
lock point for about 40 ns while the decisions, read with the opposite sign there, walked the code
down from 471 to 459, slipped, and the acquisition gain then walked the code up at 2 LSB a cycle
to about 515, with the ring slipping three more times on the way while it lay outside the
injection's hold range; the decisions then dithered about the null, the gear took the gain down to
the tracking gain, and the loop settled by the criterion's tolerances from cycle 65 (260 ns). The
window (cycles 73 to 105): 16 clk_i edges every cycle, the phase 0.83 % of a period p-p, the code
513 to 515 (median 514), spur -42.8 dBc, 3.55 mW; the reference step settled in 5 cycles. locked = 1
with every sub-condition (start 43 LSB and 0.476 of a period from lock). 107.9 core-minutes.
The code the loop held, 514, lies 43 LSB above the code the ring's free run would give for 16 x
fref (about 445 at tt): the injection pulls the ring's frequency down by about 0.4 %, which the
tracking loop makes up; so a preset from the free run starts far from lock, which the bench's
start condition allows and the acquisition covers.
At ss (same commit, code 700, lock_delay_ps 207) the ring was pulled from the other lock point to
the detector's within three cycles (the injection there is lopsided), and the run missed only on its
start code (1.5 LSB from the held code) and on a phase moving 2.12 % of a period.
