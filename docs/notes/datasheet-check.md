# The datasheet's check in make test, without the sign-off run

What it must check: every number that docs/datasheet.md publishes against the run it came from.
The run's figures (RUN/spec/values.csv, the power bench's power.json and standby.json, the flow
run) are left in build/ of the machine that ran the sign-off, which is git-ignored: a fresh clone,
where CI runs `make test`, has none of them, so `datasheet.py --check --run ...` cannot run there.

Chosen: `benches/datasheet.py --check` without --run, which is its `--check-doc` (make datasheet-
check, run by make test after the sign-off). It reads the published file, takes the figures it
publishes (the rows' figures at each corner and their netlist, the power runs' lines and table, the
standby table) and the committed limits, pending list, interface package, netlist, logic and plots,
writes the datasheet again from them with the generator's own code, and fails on any difference
beyond the last printed digit (a figure recomputed from six-digit figures may round its sixth digit
the other way) and on a file that does not read. It checks the margins, the worst places, met /
missed, the pending clauses, the shares and the blocks' sums, the standby run's place and largest
current (taken from its table, not its text), the power runs' clk_i edge counts (16 to 16), the
corner table, the ports, the modes' reset values, the plot list and the open list. It cannot check
the figures themselves against their runs, nor the logic's flow section (taken as published; the
layout plot's run name is checked against the plot): that is `--check --run` on the machine that
holds the run, which now also fails on a power run whose clk_i edge counts, phase, window, settle
cycles or codes disagree with its file and on a standby place that is not its largest run.
`--refresh-doc` writes the file again the same way, after the pending list changes.

Not chosen: a committed snapshot of the run's inputs (values.csv, the power files, the flow's
report) beside the datasheet. It would check the figures too, but the run that docs/datasheet.md
was made from is no longer anywhere here, so a snapshot could only be typed back from the
datasheet itself, which checks nothing more than --check-doc; the next datasheet made from a run
could commit its inputs so (a step for `make datasheet`, not made here).
Seen: docs/datasheet.md of commit fd3b783 passes --check-doc.

It is not in the unit tests (make unit runs before the sign-off): a datasheet left stale by a
change of the pending list fails make test after the sign-off has run, not before it.
