# div2 bench: "timestep too small" after ~78 input periods

Seen: tran of the stand-in (pulse sources at 5 GHz) aborted at 15.6 ns with "Timestep too small ...
trouble with node vgn#branch" (timestep 2.5e-24 s), with or without the dividers in the deck, and
with the pulse delayed by 1.234 ps. A run that aborts this way can still be read as if it finished.

Cause: the maximum step (2 ps) was an exact fraction of the pulse period (200 ps); the same deck with
2.1 ps ran to the end. It is ngspice's breakpoint handling of the pulse source, not the circuit.

Fix: the deck sets the maximum step to period/53.7 (off any simple fraction of the period, still
more than 50 steps a cycle), capped at 1.97 ps.
