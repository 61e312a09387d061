# The ring's start creep: the band bank's inner nodes, not the bias

## Failure
Every loop run on the redesign (docs/notes/loop-ss-ff-attempts.md, "The new injection") saw the
held DAC code creep up for hundreds of ns (tt_a3/a4: 546 -> 568 over cycles 10 to 30; ss_a2: 472 ->
481 over cycles 20 to 123), which kept the logic's settled flag down (ss_a2: cycle 112) and set the
loops' length at 164 cycles, past CI's time. It had been read as the bias settling.

## Cause
band_bank holds each bit's inner nodes (a_k, c_k) at vss through 1 Mohm; with Ck that is a time
constant of 3.8 ns (bit 0) to 122 ns (bit 5). The benches started the ring with `.ic v(p0)=0.70
v(n0)=0.40` (loop bench) or 0.69 / 0.45 / 0.45 / 0.69 on stages 0 and 2 (block benches): the
operating point is then solved with every stage at the rails of its swing, so each Ck starts
charged about 0.1 to 0.2 V away from its oscillating state, and the inner nodes relax through the
1 Mohm over about 300 ns, the off switches' junctions and the on switches' gate drive with them.
The bias itself (vbn, vbp) is steady to 0.1 mV from 20 ns.

Measured (scratch decks: ring_osc alone with its banks, DAC and replica bias, band 26, DAC code
536, ideal DC pins, the loop deck's leaves of the redesign; schematic, tt 25 C, one ngspice
process each, 2.7 core-minutes for 300 ns):

| start | f at 10 ns | 20 ns | 50 ns | 100 ns | 295 ns | from 20 ns |
|---|---|---|---|---|---|---|
| `.ic` p0 0.70, n0 0.40 (the loop bench's) | 4.1027 | 4.0864 | 4.0703 | 4.0609 | 4.0557 GHz | -0.75 % |
| the same with Ra, Rc at 20 kohm | 4.2038 | 4.2028 | 4.2025 | 4.2025 | 4.2025 GHz | 0 |
| `.ic` p0 0.603, n0 0.597 | 4.0537 | 4.0538 | 4.0547 | 4.0554 | - | +0.04 % (to 148 ns) |
| `.ic` all eight stage outputs at 0.598, stage 0 +-3 mV | 4.0570 | 4.0557 | 4.0557 | 4.0558 | - | 0.00 % |

0.598 V is stage 0's oscillating common mode at tt 25 C (the balanced operating point: 0.611 V);
at ss 105 C 0.549 V (0.556), at ff -20 C 0.6415 V (0.659), from the same deck at those corners
(the started ring drifts under 0.03 % from 6 to 80 ns with the kick about them).

## Fix
- In the redesign's tree (docs/notes/injection-redesign.patch; the macro's benches are unchanged),
  the loop bench's preset takes the ring's start (key ring_ic): all eight stage outputs at the
  corner's oscillating common mode, stage 0 split by +-3 mV. The ring oscillates in full within
  about 6 ns and is at its steady state, as after the sequencer's search, when the first
  reference edge comes at 20 ns. The remaining drift of the whole macro's free run (its other loads)
  is -0.06 % from 4-8 ns to 16-20 ns at tt (run tt_k1's pre-run; docs/notes/loop-ss-ff-attempts.md, "From a steady ring"),
  with a time constant of about 3 ns, over before the first edge (docs/notes/loop-deck-drift.md).
- Not taken: band_bank's resistors at 20 kohm. They end the creep but load the ring (+3.6 % at
  the same codes, so every tuning figure moves); the product's own start (en rising from a ring
  whose outputs sit at vdd) still has the creep once, over about 300 ns, long before the search's
  counts end (cold start 2.7 to 3.4 us on the model).
- Under injection the bank does not creep again: ring_osc alone from the steady start, injected
  from 20.1 ns by a 46 ps pulse once every 16 of its periods (an ideal pulse source on the switch's
  gate: a scratch diagnostic), holds its crossing before the pulse at 85.51 ps at cycle 20, 85.67
  at 35 and 85.70 ps from 55 to 75 (stage 0's common mode 0.5978 V throughout).
- No drift remains in the whole loop deck from this start (docs/notes/loop-deck-drift.md): free,
  the whole macro holds its frequency to +0.003 % from 20 to 200 ns; injected at a fixed code its
  locked phase to 0.1 ps over 100 ns. The code's climb in run tt_k3 (566 -> 573 over cycles 26 to
  75) is the tracking gain's slew from an acquisition that ended below the detector's balance.
- Band bank resistors, measured for the record (same deck, the steady start): 100 kohm +0.79 %,
  200 kohm +0.36 % in frequency against 1 Mohm, both without creep from 15 ns.
- Closed on the macro's benches (docs/notes/ring-steady-start.md): every bench that starts the ring
  from `.ic` (loop, power, and benches/blockmeas.py's decks for the quadrature, wire2x and model
  benches) now starts every stage output and band-bank node at its oscillating state, read once
  from long runs (benches/ring_start.py, benches/ring_start.json).
