# pulse_gen: switched capacitors with no DC path stopped the operating point

Seen (scratch deck of the ring-tracking pulse_gen alone, tt, band 27): "Timestep too small; trouble
with node ref" at the operating point, and no transient at all. With every band and trim bit on
(band 63, trim 31) the same deck solved.
Cause: the band copies and the trim cells were capacitors to vss behind pass switches; a cell
whose switch is off leaves its inner node with no DC path (only the off channel and the
junction), and the solver does not settle such a node.
Fix: every inner node carries a resistor (ideal, times rscale): 10 Mohm to vdd on the band
copies' capacitors (an off cell rests at vdd, where its transmission gate stays off and no
junction is forward-biased; the resistor passes under 50 nA with the cell on), 1 Mohm to vss on
the trim cells' bottom plates (time constant about 0.5 ns with the capacitor: each reference edge
finds the cell in the same state, so the first edge of a run and the steady state agree).

Also seen: tail_dac and replica_bias alone (with the bench's ibias mirror, no ring) did not solve
their operating point either ("trouble with node pg"), while the same bias with the ring does. The
block decks that run pulse_gen without the ring (the replay and delay parts of the injection deck)
hold pulse_gen's vbn and vbp with bench sources at the values the same deck measured on the
running ring.
