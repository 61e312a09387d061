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

## Then: "Timestep too small" at the first detector decision (1.086 ns)
Seen: with the step fixed, the tt deck stopped at 1.0856 ns (step 5e-24 s, cause unrecorded), just
after the first pulse and clk_bb edge. Scratch reruns of the first 1.5 ns (build/loop/tt deck):
gear: ran; trap with minbreak 1e-13: stopped; adc_bridge delays of 5 ps: stopped; trap with
trtol=1: stopped; trap with a 1.97 ps maximum step: ran; trap with xmu = 0.45: ran.
Cause: the undamped trapezoidal rule rings at the instant the injection switch and the detectors'
clock switch together, until Newton gives up.
Fix: trap with xmu = 0.45 (a slight damping of the trapezoidal rule towards backward Euler; the
default is 0.5) at the 3.97 ps step, which costs half as much as a 1.97 ps step.
