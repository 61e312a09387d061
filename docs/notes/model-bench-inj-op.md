# Model bench: the injection run's operating point with the one-ramp pulse_gen

The runs here were made on the redesign's working branch, a tree not kept in the history; the bench as mended is in
docs/notes/injection-redesign.patch (apply it with `git apply` to its base commit 7d613a2).

(The injection redesign's tree: docs/notes/injection-redesign.md. Schematic.)

## Seen
`signoff sim signoff/ilcm.toml model --corner tt` on the redesign's tree (commit d2677b9 with the patch applied, a tree not kept in the history): the
tuning, en-step, ISF, noise and trim runs passed; the first injection run (inj.sp) stopped at its
first time point: gmin stepping (dynamic and true) and source stepping failed, "Transient op
failed, timestep too small ... trouble with node pib" (ngspice exit 0; the bench read the log and
failed). 8.15 core-minutes until then.

## Cause
The injected decks (the trim run and the injection runs, both Decks.inj_deck) start the ring from
`.ic` with stages 0 and 2 at the rails of their swing (RING_IC, 0.69 / 0.45 V); the transient's
operating point is solved with those nodes held. With the one-ramp pulse_gen that point is
marginal, and it depends on the trim code: the trim run starts at code 56 and solved, the
injection run holds the mid code 64 and did not. Copies of inj.sp cut to 30 ps (scratch, tt, one
core each, about 20 s a run):

| deck | operating point |
|---|---|
| as run (RING_IC, code 64) | fails |
| trim code 56 | solves (source stepping) |
| `op` before `tran` | the `op` solves by source stepping; the transient's own then fails as before |
| nodesets on both detectors' latches (sp, sn 0, qb vdd), with or without `op` | fails |
| `.option gminsteps=0`; `itl1=1000 gminsteps=50 srcsteps=50` | fails |
| `.ic` of +-3 mV about stage 0's common mode, or no `.ic` (with `op`) | solves |
| `.option rshunt=1e12` | solves (source stepping) |

The injection block bench's recipe (op before tran, a PWL reference, nodesets on the latches)
does not reach it: the model bench's reference is already one PWL source, and the transient's own
operating point under the `.ic` is what fails, whatever the `op` before it found.

## Fix (the bench, not the design)
The injected decks take `.option rshunt=1e12` (1 Tohm from every node to ground: 0.7 pA at vdd,
against the 20 uA bias and the 5 kohm on the switch's inner nodes). The free-running decks solve
without it and are unchanged. On the tt trim deck of the failed run (trim code 56, which solved
both ways) rshunt moved the pulse's and clk_bb's edges by under 0.05 fs and the ring's edges by at
most 3.4 fs over the run. The `.ic` start stays: the injection runs are aimed from the ISF run,
which starts the same way (the same start, the same drift of the bias).
