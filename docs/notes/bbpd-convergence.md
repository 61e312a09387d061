# bbpd: operating point failures in the deck

Seen (deck bbpd): at ff (-20 C) and tt -20 C the operating point with clk low failed ("timestep
too small", reported at the kit inverter driving clk), so the ac input capacitance came out as
1e-7 fF, and a falling-ramp run of part B had no operating point. The log showed "singular
matrix" on the internal nodes (#t, #di) of the compensation devices Nc1/Nc2, whose drain and
source were both on clk. Adding `.option itl1=1000 gminsteps=20` made tt fail as well (part B);
`.option rshunt=1e12` made it worse.
Cause: bistable latches with no initial guess, and MOS capacitors with drain and source on one
net, which the solver found hard during gmin stepping.
Fix: in the cell, the two compensation devices' drains sit on their own net cc, tied to clk by a
1 ohm resistor (so no device has drain = source); in the deck, .nodeset guesses for the latch
nodes (reset state, or decided state when clk is held high). With both, the ff, tt and ss
operating points and ac runs converge with no error. The default convergence options are kept.
Open: a deck around the whole macro may need the same latch guesses if its operating point fails.
