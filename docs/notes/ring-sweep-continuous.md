# Ring and wire2x sweeps: the reading 1 ns after an operating point is not settled, and a continuous sweep tried

## What was seen
The ring bench reads each band and code in a run of its own, 1 ns after that run's operating point
(benches/ring.py, the bench as committed). From its own operating point the ring settles over some
20 ns: band 0 at ss 105 C read +3.0 % above its settled frequency at 1 ns, +0.57 % at 5 ns, +0.2 % at
10 ns, +0.06 % at 20 ns (the injection switches' AC-coupled inner nodes, 5 kohm x 200 fF times
rscale x cscale, 1.44 ns at ss, and the band bank's switched-capacitor nodes). Against a sweep whose
every point was read once its period changed by less than 0.01 % from one cycle to the next
(schematic, wmult 1, standalone, on 8 busy cores), the bench as committed reads:

| end | per-band difference, all 131 points (min / mean / max) | f_low (GHz) | f_high (GHz) | overlap |
|---|---|---|---|---|
| ss 105 C | the fast bands 1.6 to 2.4 % high, bands 62 and 63 within -0.17 .. +0.21 % | 1.55808 (settled about 1.560) | 6.41826 (settled about 6.28) | 69.84 % (about 69.0) |
| ff -20 C | 0.3 to 0.9 % high on every band | 2.81623 (about 2.804) | 10.7950 (about 10.752) | 67.75 % (about 68.1) |
| ff 105 C | the slow bands at code 0 1.1 to 1.6 % low, the rest within -0.36 .. +0.4 % | 2.98207 (about 3.022) | 10.6116 (about 10.615) | 69.44 % (about 70.9) |

(The settled figures are those of the continuous sweep below, within -0.10 .. +0.14 % of the fully
settled check at ss 105 C.) Every row keeps its margin with the settled readings, but the worst one
shrinks: range_low at ff 105 C from 6.8 % to about 5.6 % (3.02 against 3.2 GHz), and range_high at
ss 105 C from 33.7 % to about 31 %. The reading's error is the bench's, not the circuit's; it stays
open (signoff/pending, ring-reading-settle) until the committed bench reads settled points.

## A continuous sweep, tried and not taken
A version of benches/ring.py ran the sweep as one transient an end: one operating point, 20 ns of
settling, the mid code on bands 63, 32, 0, every band at code 0 in rising order, then every band at
code 1023 in falling order (20 ns after each code step), each point read over 2 whole cycles after 3
whole cycles from its band step, 12 after a step that toggles bit 3 or above, at 50 steps a cycle
(the cap raised to 13 ps, above the slowest band's period over 50).
- A first form with the bands in Gray-code order and 2 cycles of settling failed: band_monotonic 0,
  the period still moving by up to 1.8 % a cycle after a step of bit 5 (the larger the bit, the
  larger the drift); each point read only once its period had settled to 0.01 % a cycle was right
  but cost 24.4 core-minutes at ss 105 C, more than the bench it was to replace (19.6 in the same
  hour). Read back from that run's waveform, the fixed rule (3 cycles, 12 after a carry) put every
  point within -0.013 .. +0.16 % of its settled reading.
- Cost against the bench as committed, in the same hours of load: ss 105 C 13.6 against 19.6, ff
  -20 C 16.5 against 24.1, ff 105 C 14.0 against 18.9 core-minutes (0.69 to 0.74).
- Not taken: it drove ngspice through its shared library from Python (the band and DAC bits as
  external sources set from the bench's schedule at each time point), where the project's benches
  are plain ngspice decks. The same schedule fits a plain deck: the band and DAC bits as PWL levels
  on a schedule by count of cycles from the calibration runs' period estimates (with margin), or a
  small cycle-counting sequencer co-simulated through d_cosim as the loop bench's logic is.
- The saving would not meet the aim of about 5 core-minutes an end: the readings themselves cost
  about 50,000 time points an end at 3.3 to 4 Newton iterations each.

## wire2x: what the same work showed
- The lock part's free run and lock run as one transient (the ring free 60 ns at the short sweep's
  code, then the DAC at the code centre and the first reference edge at 100 ns) read the tt 25 C
  lock at 2.078 % p-p (locked = 0) where the two runs from their own operating points read 1.82 %
  (locked = 1): the slow nodes carry their history, and the tt lock at 2x wire load has only 0.18 %
  of a period to spare. The bench keeps its two runs.
- At ss 105 C the settled sweep's target (band 8, code 574) put the free run's code centre at 589,
  15 LSB from the sweep's code, where the run-a-point sweep's target (band 9, code 584) lay 239 LSB
  from its centre (823); the lock run at 589 held 16 clk_i edges every cycle with the phase 8.91 %
  p-p (46.87 % with the committed bench): still not locked.

## Pending entries before 2026-12-21, moved here from signoff/pending
The list's entries were cut to 60 words; their earlier full text, with its runs:

- `ring-reading-settle`: open: the ring bench (and wire2x's sweep) reads each band and code 1 ns after the run's own operating point, where the ring has not settled: against settled readings the fast bands at ss 105 C read 1.6 to 2.4 % high (f_high 6.42 against about 6.28 GHz), every band at ff -20 C 0.3 to 0.9 % high, the slow bands at ff 105 C 1.1 to 1.6 % low (f_low 2.98 against about 3.02 GHz: range_low's margin 6.8 % read, about 5.6 % settled); every row keeps its margin; a continuous sweep with settled readings was tried and not taken, since it drove ngspice through its shared library rather than a plain deck (docs/notes/ring-sweep-continuous.md)

Later taken in plain decks (PWL pins, each deck going on from the previous one's end state):
docs/notes/ring-sweep-settled.md.
