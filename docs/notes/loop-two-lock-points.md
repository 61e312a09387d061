# Loop: two lock points half an output period apart, and the start a quarter period from lock

The specification's lock criterion asks for a run that starts at least a quarter output period from
lock. The injection shorts stage 0's two outputs together, so it acts alike on both zero crossings
of that stage: the injected ring alone has two stable lock points, half an output period apart
(clk_i rising at d and at d + T/2 after the reference edge), and an unstable point between them.
Measured against the nearer one, no start can lie more than a quarter period away.

What decides between them is not the detector (corrected; this note said so before). bb is q0
XOR q2 (ip/ilcm_analog.sp: xbb0 on stage 0, xbb2 on stage 2, xbbx). At one lock point (A) stage 0
rises through zero at clk_bb and stage 2, a quarter period on, sits at one extreme; at the other (B)
stage 0 falls there and stage 2 sits at the other extreme. Going from A to B inverts q0's reading of
a late ring and inverts q2 too, so the XOR reads the same sense at both: a late ring reads "late" at
A and at B, and the tracking loop closes with negative feedback at either
(docs/notes/bbpd-replay-polarity.md, which found the same for the redesign's q3 XOR q1; the
open-loop runs of docs/notes/loop-deck-drift.md locked on either crossing and read bb as the ring
early or late alike). So the closed loop has two stable lock points a period, half a period apart,
and a run keeps the one whose basin it starts in: the injection's pull-in decides, within a few
reference cycles, before the tracking loop has moved the code much.

What this means for the bench: a start half an output period from one lock point (START_UI 0.5)
is the other lock point itself, a start at distance 0 from the lock the run reaches, so a run from
it measures start_phase_ui near 0 and fails start_phase_ok whatever else it does. The start must
lie 0.25 to 0.35 of a period from the lock point the run reaches, on the side of it where that lock
point's basin reaches farther (the injection pulls lopsidedly, so the unstable points between A and
B are not a quarter period from each). The preset places it so (benches/loop.py PRESETS, start_ui
and lock_delay_ps from fixed-code injected runs, PRESET_BASIS); the run measures the start's
distance from the lock it reaches (start_phase_ok), nothing is assumed.

The product meets the same thing: the sequencer enables injection with the ring running at an
arbitrary phase, and the ring locks at whichever of the two it is nearer in the injection's pull;
both are locks with the same detector sense.

Cost: the slip and the return take cycles at the acquisition gain (2 LSB a reference cycle) in
proportion to the injection's hold range in DAC codes; the acquisition's end needs the decisions to
dither about A's null (rtl/ilcm_acq_bal.sv).

## The run that locked (tt)
Seen (python3 benches/loop.py tt, standalone, schematic, commit b3d58df: band 26, code 471, trim 13,
lock_delay_ps 145, 120 cycles at most; docs/plots/lock_tt.png then): the pre-run placed the first edge at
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
start condition allows and the acquisition covers. (Read again with the steady start, docs/notes/ring-steady-start.md: the free ring runs at 16 fref at code 517.65 at tt in the loop deck, so most of those 43 LSB were the rail start's creep, not the injection's pull; and the walk down from 471 happened with the detector reading the same sense at both lock points, see above.)
At ss (same commit, code 700, lock_delay_ps 207) the ring was pulled from the other lock point to
the detector's within three cycles (the injection there is lopsided), and the run missed only on its
start code (1.5 LSB from the held code) and on a phase moving 2.12 % of a period.

## The two basins at tt, measured (steady start)
Runs: the loop deck with the logic removed and the DAC tied at 512 (docs/notes/loop-deck-drift.py's
generator, this branch, the ring's steady start, schematic, tt 25 C, band 26, trim 9), the first
reference edge placed from the free ring's edges so that the ring meets it a given share of a period
from lock point A (stage 0 falling in the pulse, locked delay 25.56 ps from the reference source
edge to the next clk_i rise at code 512; the other, B, stage 0 rising, about 153.8 ps). Phase from
A, output periods (positive: the ring late); what the first cycles did:

| start from A | cycle 0 delay | cycle 1 | went to | first move |
|---|---|---|---|---|
| +0.311 | 103.44 ps | 104.79 | B (135.08 ps at cycle 7) | +1.35 ps: beside the unstable point |
| +0.20 | 75.32 | 60.53 | A | -14.8 ps |
| -0.17 | 233.17 | 233.90 | A | +0.73 ps: beside the unstable point |
| -0.295 | 201.93 | 183.85 | B (154.22 ps at cycle 7) | -18.1 ps |

So A's basin reaches to about +0.30 on the late side and about -0.18 on the early side; B's, the
rest (its late side about +0.31 from B, its early side about 0.21). The larger side is the late side
of A: the tt preset starts 0.26 of a period late of A (benches/loop.py PRESETS), about 0.04 of a
period (10 ps) inside the boundary, and 0.28 from the lock the loop then holds (A's delay falls by
0.886 ps a code, and the loop moves the code from 512 to about 518).
