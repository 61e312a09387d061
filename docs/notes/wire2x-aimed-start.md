# wire2x: a lock run that the bench aims, from every node of the free run's state

## Why
The doubled-wire-load bench's lock part cost 20 to 32 minutes a corner and ended last in the CI-style
runs (its ff -20 C job started about 70 minutes in, docs/notes/ci-time.md). Most of it was free
running: a 60 ns free run to read the frequency (the bias settled over some 30 ns from the rail
start), then each lock run 100 ns free before its first reference edge, wherever that put the edge.
The ring now starts steady (benches/ring_start.py), flat from 4 ns in the loop deck, so the long free
stretches buy nothing; and a start left to chance moved the figures with the place where the first
edge found the ring (tt 1.82 % p-p from the rail start, 3.76 % from the free run's end state:
docs/notes/wire2x-lock-length.md).

## What the bench does now (start "aimed", benches/wire2x.py)
- The free run at the sweep's target code: the lock deck from the steady start, 12 ns (AIM_FREE_NS),
  one reference edge at its end and 0.4 ns after it. The free frequency from 4 ns (AIM_READ_NS) to
  that edge at the pin; the pulse's centre against the source edge (aim_delay_ps).
- A pre-run of the lock run's own deck at the code it tries, to 12 ns, before its first edge: the
  decks are the same up to that edge, so its stage-0 crossings are the lock run's.
- The first reference edge placed so that the pulse's centre falls on the first upward stage-0
  crossing 5 ps or more after the pre-run's end (aimed_edge, the quadrature bench's aim_reference on
  a straight-line fit of the crossings after 4 ns): the lock point where clk_i rises about half an
  output period from the reference pin's edge, so the count of 16 edges a cycle does not sit on the
  reference edge.
- The lock run from the start with that edge, then 6 settling and 32 measured reference cycles, the
  criterion unchanged (counts and phase).
First a design run (WIRE2X_START=aimed); the sign-off kept the start from rest (below) until the
start from every node (the last section) made its operating points hold.

## Run (schematic, every wire load doubled, the tree of commit 818b20b: a start table since undone)
`python3 benches/wire2x.py tt` (25 C, the short sweep of five bands, then the lock part), beside a
standalone loop run and nothing else: band 25, code 300 free at 3.98007 GHz (4 to 12 ns; 3.98731 GHz
over 1 to 3 ns, the buffers' first ns), code 354 tried: locked = 1, 16 edges in every cycle, phase
0.29 % of a period p-p, delay 148.2 ps (the first cycle 143.0 ps: the aim 5 ps from the lock), the
first edge at 12.126 ns. 13.9 core-minutes in all, the lock part 10.1 (the run of the rail start:
36.9 and about 30). The clk_i period in 1 ns windows of the free run: 247.8 ps in the first, 251.2 to
251.4 ps from 3 ns on.

Not run here: ss 105 C and ff -20 C (the sign-off's CI-style run gives them; ss did not lock from the
rail start either, pending).

## Cost
About 190 ns of simulated time at tt instead of about 310 (a 12.4 ns free run, a 12 ns pre-run, the
lock run's 12 ns and 38 reference cycles), ss about 165 instead of 290, ff about 230 instead of 350.

## Why the sign-off does not take it (yet)
On the start table that every other bench runs with (the snapshot at stage 0's crossing; the one
tried 1/16 of a period later was undone, docs/notes/ring-steady-start.md) the aimed decks' operating
points fail by chance at tt (`python3 benches/wire2x.py tt`, after gmin and source stepping, "trouble
with node pib"): without an rshunt the pre-run at code 354 failed; with the loop bench's rshunt 1e10
(AIM_OPTION) the free run at code 300, with its one reference edge, failed, where the same free run
without it had solved. The start from rest's decks (the reference held low in the free run, 100 ns
before the first edge) solved in every sign-off run. So the sign-off keeps them, and CI keeps their
cost (20 to 32 minutes a corner). Next: a start that does not hang on that operating point (the
transient from uic with every node given), then the aimed edge.
A sign-off run of this start at ss 105 C and ff -20 C (`signoff sim signoff/ilcm.toml wire2x --corner
ss`, and ff, on the tree of commit cd3f927) is in the section below when it ended.

## Every node from the free run: the sign-off's start (2026-12-22)
Cause of the chance failures above: the pre-run and lock decks at the new code started from the
table start, whose operating point gives the ring's 56 nodes and leaves Newton to find the other
several hundred (the bias mirror's pib among them) at a forced ring state. Fix (benches/wire2x.py
aimed_free_run, aimed_lock_run): the free run at the sweep's code keeps the table start (its
operating point is the start from rest's free run, reference low at t = 0, which solved in every
sign-off run) and prints every node's voltage 1 ps before its one reference edge (the snapshot
start's listing and `meas`, 814 nodes at tt); the pre-run and the lock run at the new code start
from those values on every node, so their operating points are all given. The rshunt option is
gone. The sign-off now takes this start; "rest" and "snapshot" stay as design runs.

Run (`python3 benches/wire2x.py tt`, this tree, schematic, every wire load doubled, alone on the
machine): band 25, code 300 free at 3.97975 GHz from 4 ns (the start from rest's run read 3.97962
GHz from 30 to 60 ns: within 0.004 %), pulse centre 110.9 ps after the source edge; code 354 tried:
locked = 1, 16 edges in every cycle, phase 0.235 % p-p (0.23 % from rest), delay 148.3 ps, first
edge at 12.18 ns; 8.8 core-minutes in all, the lock part 6.6 (the start from rest: 36.9 on a loaded
machine). ss 105 C and ff -20 C: in the next CI-style run (both pending, as from rest).
In the CI-style run of commit ea1741c (the sign-off's own runs of this start): tt locked = 1, 0.235 %
p-p, 8.6 core-minutes; ff -20 C locked = 1 (it never locked from rest), 0.115 % p-p, 10.6
core-minutes; ss 105 C locked = 0, 95.3 % p-p (slipping, as from rest), 7.8 core-minutes.
