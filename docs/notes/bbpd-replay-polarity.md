# bbpd_stage replay: bb inverted on a ring locked to the other crossing

(The injection redesign of docs/notes/injection-redesign.md: a candidate, not in the macro. Where this note
says ip/, rtl/ or "the product", it means the tree that the patch docs/notes/injection-redesign.patch gives.)

## What was seen
`python3 benches/bbpd_stage.py tt --stage 3 --seeds 16 --allow-shift` (bench code of the
redesign's working branch with the resized detector, not kept in the history) failed its sign check: "stage 3: bb is 0 for the ring
early and 1 late, not 1 and 0" (11.5 core-minutes, the block deck's run and one replay). The
same code on the recording made before the resize (2 seeds) had given bb = 1 early, 0 late.

## Cause
The two recordings locked to different crossings: in the earlier one stage 0 rises in the pulse
(as in the tables of the note "bbpd: a detector on a stage that no switch shorts"), in the new one
it falls there, and every stage's differential is the other way round (the same crossing times,
the signs inverted: d3 from -135 to +17 mV through -26.2 ps). The switch shorts both crossings
alike, so either lock is the ring's, and the macro's XOR is there for it. The bench, though, chose
the test detector's input order from the direction of its stage's own crossing, so in the
inverted lock it wired stage 3 straight while the partner on stage 1, wired straight as in the
macro, read 1: bb = 1 XOR 1 = 0 for a ring early. The macro's wiring is fixed (xbb3 on n3, p3).

## Fix
The bench wires the detectors as the macro does whatever the lock: inputs crossed where the read
crossing goes the other way to stage 0's crossing in the pulse (stage 3 always), the partner
straight, and prints stage0_rises_in_pulse. Its unit tests run an inverted recording too.
With that, both locks give bb = 1 for a ring early: the XOR works as the macro's comment says.
