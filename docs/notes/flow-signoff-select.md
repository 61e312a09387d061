# Flow bench: selecting one bench in the sign-off command

Seen: `signoff run signoff/ilcm.toml --only flow` stops with `SIGNOFF ERROR: --only takes project,
lock, models, logic, liberty, arcs, reference, spec, rebuilt, goals, faults`; `--only spec:flow_route`
is refused the same way. For this configuration (kind models) `--only` takes groups only, and
`--only spec` would run every row's bench at every corner (the whole of the benches, about 90
minutes on every core).

Fix: `signoff sim signoff/ilcm.toml flow --corner tt -j 1 --out build/signoff-flow` runs the one
bench through the command (the flow rows sit at tt, the bench has no_corners), prints what it
prints, and writes spec/table.md and spec/values.csv with the verdict of each row it judged. The
whole sign-off run judges the same rows with the same bench.
