# Loop bench: "Timestep too small" at 15.6 ns

Seen: the first closed-loop deck at tt (max step 4 ps, reference period 4 ns) stopped at 15.628 ns
with "Timestep too small; time = 1.5628e-08, timestep = 5e-24: cause unrecorded", and ngspice still
ran the rest of the control block, so the deck's end marker was printed after an aborted analysis.

Cause: the maximum step was an exact fraction of the reference source's period (4 ns / 4 ps); the
divider's block deck met the same stop at the same time for the same reason (2 ps against 200 ps):
ngspice's breakpoint handling of the pulse source, not the circuit.

Fix: the maximum step is 3.97 ps (63 steps a 4 GHz cycle, no simple fraction of any reference
period); the bench now also fails a run whose log says "aborted" or "Timestep too small", whatever
else it printed.

## Then: "Timestep too small" at 0.35 to 1.4 ns, cause unrecorded or "trouble with node pib"
Seen: with the step fixed, the tt deck stopped at the first detector decision (1.086 ns) or before
it, the step cut to about 1e-12 of the maximum. Scratch reruns of the first 1.5 ns of the tt deck
(logic, bridges and kit buffers replaced by DC sources where noted), each one change:
- the bench's ideal 20 uA source into ibias: when the logic's first events glitch en low for about
  50 ps, the macro opens the ibias path and the ideal source drives the pin far above any supply.
  Fixed first: ibias now comes from a bench PMOS mirror whose compliance ends at vdd.
- then, with the mirror: gear stopped earlier; trap with xmu 0.3 stopped; trtol 1, minbreak 1e-13,
  rshunt 1e9, gmin 1e-10, pivrel 1e-2, a capacitor on the mirror's gate, a shorter mirror: all
  stopped at the same instant (the node named moved with the change, so it names no culprit);
  without the two real detectors it ran with SPARSE but stopped with KLU; at a 2.9 or 3.9 ps
  maximum step it ran with either solver; at 4.78 ps it stopped with either.
Cause: at a maximum step of 4.78 ps (T_out/52) the trapezoidal rule's Newton iterations do not
converge through the fastest edges of the run (the latches' regeneration, the kit buffers'
switching), and ngspice cuts the step to nothing instead of recovering.
Fix: a maximum step of 2.9 ps at every corner, plain trap: 3.9 ps ran the analog part alone but the
whole deck (logic and kit buffers in) stopped at 1.137 ns; 2.9 ps ran the whole deck's first 6 ns.
KLU, which refused nothing here, runs the same first 1.5 ns in about a third of SPARSE's time
(16 s against 45 to 70 s on the shared machine), so the deck asks for it.
