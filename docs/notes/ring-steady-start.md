# The ring's steady start: every stage output and band-bank node at its oscillating state

## Failure
Every bench that starts the ring from an operating point set its stage outputs at the rails of their
swing (`.ic` p0 0.70, n0 0.40 in the loop and power benches; p0 0.69, n0 0.45, p2 0.45, n2 0.69 in
benches/blockmeas.py for the model, wire2x and quadrature benches). The operating point then
charges every band-bank capacitor Ck 0.1 to 0.2 V off its oscillating state, and the inner nodes
(a_k, c_k, behind 1 Mohm, tau up to 122 ns on bit 5) relax over hundreds of ns: the ring creeps
0.75 % slow over 300 ns (docs/notes/ring-start-creep.md). In the loop deck at code 514 the period
rose 246.44 -> 248.33 ps between 2 and 20 ns, and every macro preset was tuned through that creep.

## Fix: benches/ring_start.py and its table benches/ring_start.json
How the state is read (once, from long runs, committed as a generated table with its generator):
`python3 benches/ring_start.py generate --corner C [--temp T]` runs benches/blockmeas.py's
free-running ring with its taps' input networks (ideal band and DAC pins, the ibias mirror,
schematic, the corner's header at T) for 60 ns at bands 21 (0b010101) and 42 (0b101010), DAC 512,
so that every bank bit is on in one run and off in the other. Over the last 10 ns it reads the
stage outputs' common mode cm, the eight outputs' offsets from cm at stage 0's last rising
differential crossing, and for each bit, on and off, the least-squares line that ties its inner
nodes to their stage's outputs, a_k = m + g (outp - cm) and c_k = m + g (outn - cm), pooled over
the four banks. The entry of a condition (process, vdd, temperature) is the two runs' mean.
How a bench uses it: the deck's `.ic` gives all eight stage outputs (cm plus the snapshot's offsets)
and all 48 bank nodes (each bit's on or off line at the deck's band, evaluated at the start's stage
outputs), so each Ck starts with its oscillating charge and the ring starts at full swing at a known
phase. Band-general (any band code, from the two runs); the DAC code and band move cm by about 1 to
2 mV (tt 598.1 mV at band 21, 596.9 at band 42), which the entry averages. A condition missing from
the table fails the bench with the command that generates it.

Benches (each deck's own operating point, no pre-run added):
- loop (benches/loop.py ring_ic_lines, nodes xip.pK and xip.xring.xbkK.*), power (the same lines on
  its split macro), and every deck of benches/blockmeas.py that starts the ring from `.ic`
  (Decks._tail: free and injected decks, so the model bench's tuning, ISF and injection runs, the
  step model's, the wire2x bench's lock runs and the quadrature bench's seeds).
- quadrature: its deck keeps the start at the preset band; a seed whose predicted code moves the
  band starts its low bits' nodes from the preset band's lines (bits 0 to 3: tau 3.8 to 30 ns).
- wire2x: the table is read at wmult = 1; at twice the wire load the inner nodes' g moves a little.
- selftest: unchanged. It starts from cold (en low, no `.ic` on the ring: the product's own start),
  which is what it tests; its band search resolves 6.25 %, far above the creep.
- ring bench (benches/ring.py): not changed (not among this work's files); its sweep chains each
  point from the previous one's end state.

Added cost: no run is added to any bench; the operating point solves with 56 forced nodes instead of
2 or 4. The table costs about 6 core-minutes a run, two runs a condition, once (not in CI).

## Period after the start
Loop deck (tt 25 C, band 26, schematic; the loop bench's deck from benches/loop.py with the logic
removed and the DAC pins tied by kit tie cells: docs/notes/loop-deck-drift.py's generator, `build
SRC RUN whole 68 inject_ps=12000 code=N`, on this branch's tree; first table entry for tt). Mean
period of stage 0's rising differential crossings in 2 ns windows before the first reference edge:

| code | 0-2 ns | 2-4 | 4-6 | 6-8 | 8-10 | 10-12 ns | 2-4 to 10-12 | 4-6 to 10-12 |
|---|---|---|---|---|---|---|---|---|
| 505 | 250.844 | 250.362 | 250.309 | 250.305 | 250.305 | 250.303 ps | -0.024 % | -0.002 % |
| 512 | 250.669 | 250.192 | 250.139 | 250.133 | 250.133 | - | - | -0.002 % (to 8-10) |
| 525 | 250.350 | 249.880 | 249.832 | 249.828 | 249.826 | 249.824 ps | -0.022 % | -0.003 % |

The first 2 ns (the full-swing start's own transient: fast nodes the operating point leaves off
their running state) are 0.2 % long; from 2 ns the period is flat within 0.025 %, from 4 ns within
0.003 %. Against it, the old rail start at code 514: 246.44 -> 248.33 ps from 2 to 20 ns (+0.77 %).

The block decks (benches/blockmeas.py's free-running ring with its taps, the deck of the model,
wire2x and quadrature benches; DAC 512; 5 ns windows; the generator's own runs, which start from
the state the table then holds up to the inner nodes' measured means, under 0.5 mV off vss):

| condition | band | 0-5 ns | 5-10 | 20-25 | 35-40 ns | 5-10 to 35-40 |
|---|---|---|---|---|---|---|
| ff 0.735 V -20 C | 21 | 169.686 | 169.611 | 169.611 | 169.612 ps | +0.0006 % |
| ff 0.735 V -20 C | 42 | 252.812 | 252.721 | 252.721 | 252.721 ps | 0.0000 % |
| ss 0.665 V 105 C | 21 | 288.999 | 288.656 | 288.654 | 288.659 ps | +0.001 % |
| ss 0.665 V 105 C | 42 | 443.878 | 444.233 | 444.237 | 444.233 ps | 0.0000 % |

Commands: `python3 benches/ring_start.py generate --corner ff` and `... --corner ss --reset-m`
(this branch; 3.8 to 4.8 core-minutes a 40 ns run, 1.3 to 1.4 a 12 ns pre-pass). The same deck from
a guess (all outputs at 0.6 V, inner nodes at vss, 60 ns; the first tt and ss passes) crept -0.08 %
at ss (288.788 -> 288.552 ps from 10-15 to 55-60 ns, band 21) and +0.19 % at ff (169.22 -> 169.55
ps): a start a few tens of mV off the common mode is the old creep again, which is why the table
holds the measured state rather than a guess.
The tt entry is the first pass from the guess (60 ns; its bit 5 mean -1.2 to -2.0 mV, the guess's
2.5 mV off cm decaying); it is the entry that the tt loop-deck runs above used, flat as shown.

Loop deck at the other corners (the same kind of runs, this branch; free part before the first
reference edge, 2 ns windows):

| corner | code | 2-4 ns | 4-6 | 10-12 ns | 2-4 to 10-12 |
|---|---|---|---|---|---|
| ss 105 C | 680 | 209.160 | 209.159 | 209.171 ps | +0.005 % |
| ss 105 C | 716 | 208.421 | 208.428 | 208.444 ps | +0.011 % |
| ff -20 C | 530 | 313.485 | 313.479 | 313.480 ps | -0.002 % |
| ff -20 C | 555 | 312.690 | 312.680 | 312.683 ps | -0.002 % |

The wire2x bench (`python3 benches/wire2x.py tt 25`, this branch: every wire load doubled, the
table read at single wire load; 36.9 core-minutes): locked = 1 at the first code tried (355),
phase 0.23 % of a period p-p (1.82 % in the README's run from the rail start). Its free run at band
25, code 300, 3.98219 GHz over 1 to 3 ns and
3.97962 GHz from 30 ns, -0.065 %: the first ns's transient and the doubled loads' slightly different
inner-node state; not within 0.05 % over that span, and it is the one bench whose loads differ from
the table's deck.

## Added cost
None at run time: no run is added to any bench (the loop bench's pre-run, where a preset gives
lock_delay_ps, is the preset's choice, not the start's: 12 ns of the same deck, about 4 to 7
core-minutes on a busy machine). The operating point solves with 56 forced nodes instead of 2 or 4
(not timed apart). The table: 1.3 to 1.4 core-minutes a 12 ns pre-pass and 3.8 to 6.2 a 40 to 60 ns
run, two runs a condition (about 10 to 15 core-minutes a condition), once, not in CI.

## Not run
The model bench, the quadrature bench and the power bench on the new start (their figures will move
by the creep they no longer see: the model bench read its frequency over 2 to 4.5 ns after the rail
start, 0.2 to 1.5 % off the settled ring); the loop bench's closed loop from the new presets (run
since: docs/notes/loop-tt-cycles.md); the wire2x bench at ss and ff; the ring start table at temperatures other than each
corner's own (no bench starts the ring from `.ic` there: the range rows' sweeps are benches/ring.py's,
which keeps its own start).

## The snapshot's instant off stage 0's crossing: tried, not kept (2026-12-22)
Seen: with the table's snapshot taken at stage 0's rising crossing, every start has p0 = n0 exactly.
Two decks with real taps on stage 0 then failed their operating point at tt ("Timestep too small;
initial timepoint: trouble with node pib", after gmin and source stepping): the quadrature bench's
nominal run in the CI-style run of commit 20e4907 (so no seed ran at tt), and the wire2x bench's
aimed pre-run at band 25, code 354 (`python3 benches/wire2x.py tt`). Copies of those two decks,
changed one thing at a time: the operating point solved with p0 and n0 split by 2, 10 or 30 mV, with
a 4-node .ic, with no .ic, and with rshunt at 1e9 or 1e11 (1e10 failed in the quadrature deck and
solved in the wire2x one; 1e12 and none failed in the wire2x one); a .nodeset on the mirror's gate
at its solution did not help.
Tried: the snapshot 1/16 of a period after the crossing (every stage T/16 from its own crossing),
the table regenerated from the entries before (2.0 to 3.5 core-minutes a run; the periods in 5 ns
windows flat from the second window within 0.001 % at tt). With it the quadrature bench's nominal
operating point solved at tt (`python3 benches/quadrature.py opcheck tt`), the wire2x pre-run solved,
and the tt loop ran the same path to lock as before (run tt_t5, docs/notes/loop-tt-cycles.md). But in
the CI-style run of commit e3c8b93 the ff loop's pre-run failed its operating point (the ff deck
solved again with rshunt 1e9, docs/notes/loop-ff-op.md) and the model bench's ff injection run
stopped on "Timestep too small" at 25.3 ns (trouble with node pib), which fails four held rows at ff.
Not kept: the table and the snapshot are those of commit 3deb363 again, which every bench of the
sign-off had run with. Cause still open: the decks' operating point with a forced ring falls where
Newton reaches it or not by small changes (the instant, rshunt); the node named is the bench
mirror's gate. Next: a start that does not hang on it (the transient from uic with every node given
from an operating point of the unforced ring).
