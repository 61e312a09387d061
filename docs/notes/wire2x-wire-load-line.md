# wire2x bench: the first lock deck did not parse (a wire load written outside its braces)

Seen: the first standalone run at ss 105 C (`python3 benches/wire2x.py ss 105`) finished its sweep
(10.2 minutes of one core) and stopped at its first lock deck: ngspice "Error on line 1172 ...
cw_ref_g ref_g 0 1.8e-16 *2: unknown parameter (*)", exit 1. The run printed no figure: the bench
printed everything at its end, so the sweep's figures were lost with the failure.

Cause: the bench gives the two nets that the macro drives at its own level (ref_g, bb) the macro's
wire load {cwire*cscale*wmult}; the injection deck it builds on writes {cwire*cscale} for ref_g,
and the bench appended "*2" after the closing brace, where ngspice reads it as a parameter.

Fix: the line is rewritten whole, {cwire*cscale*2} (and Cw_bb likewise), and the bench prints the
sweep's figures as soon as they are measured, before the lock runs start. Checked on a short run of
the lock deck at ss 105 C (1 settling and 2 measured cycles, two codes: it ran, 1.5 core-minutes;
not a figure of the bench). A deck error still fails the run (exit 1).
