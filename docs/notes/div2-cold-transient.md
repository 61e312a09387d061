# div2: transient stopped at ff, -20 C with 2-fin output inverters

Seen: at ff (-20 C) a tran uic of the stand-in with one div2 stopped at 88 ps ("Timestep too small
... trouble with node rp", timestep 5.8e-24 s); the full deck stopped at 5.1 ns. Options tried
without effect: method=gear, xmu=0.45, reltol=1e-4, a 1 mohm resistor instead of the ammeter.

Cause (found by removing devices one group at a time in scratch decks): the output inverters at
2 fins; with the outp inverter removed, or both output inverters at 1 fin, the run goes through.
Why the model stalls there was not found.

Fix: output inverters at 1 fin (their load is ~0.3 fF plus a wire). The tran uic then ran at ff.
The operating point at -20 C (tt and ff) still does not solve, so the block deck starts every point
from uic; that is open (div2-operating-point.md).
