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
