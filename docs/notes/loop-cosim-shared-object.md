# Loop bench: standalone runs of one corner side by side shared the logic's object

Seen: two ss runs started together (`LOOP_PRESET='{"dac": 712}' LOOP_RUN_SUFFIX=_hi` and
`LOOP_PRESET='{"dac": 700, "max_cycles": 180}' LOOP_RUN_SUFFIX=_long`, python3 benches/loop.py ss,
tree of commit d42149e) both printed dac_start = 700, and two ff runs (presets 538 and 549) both
printed dac_start = 549 and nearly the same figures; the co-simulation objects copied into their
run folders were byte-equal (the logic's PRESET_V 700 in both ss folders).
Cause: build_cosim named the object by the corner alone (build/cosim/loop_ss.vvp), so the later
run's build overwrote the earlier one's before the earlier run copied it into its folder. The
deck's other inputs (the step model's blocks, the printed dac_preset) took each run's own preset,
so only dac_start showed it. The sign-off run has one loop job a corner (and each fault a copy of
the tree), so it was not affected.
Fix: a standalone run's object takes its LOOP_RUN_SUFFIX too (loop_ss_hi.vvp); checked by
building a suffixed object with code 712 (its PRESET_V read 712). The runs' records in
docs/notes/loop-ss-ff-attempts.md give the code each run really started from.
