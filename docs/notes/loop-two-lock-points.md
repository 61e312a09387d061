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
