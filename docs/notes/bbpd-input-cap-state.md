# bbpd: input capacitance changed with the clock state (the dummy did not match)

Seen: ac at 1 GHz in deck bbpd (tt): 0.043 fF per side with clk low, 0.129 fF with clk high. In
the ring stand-in (part C) the stage loaded by the active cell ran ~2 mV (differential) away from
the stage loaded by the dummy at the next zero crossings: the active stage was slowed for the half
period that clk was high. In the macro that is a delay modulation at fref on the two tapped
stages only (dummies sit at clk low), i.e. a spur and a quadrature skew.
Cause: with clk low the tail is off and the input devices are off (source floating near vin-vt);
with clk high after a decision p, n and s are at 0 and the input devices are in triode with a
full channel.
Fix: one NMOS per input (Nc1/Nc2, gate on the input, source and drain on clk, as many fins as the
input device): its channel is on when clk is low and off when clk is high, the opposite of the
input pair. Now 0.172 fF (clk low) and 0.175 fF (clk high), and the clk-low cell is an exact dummy
(active minus dummy before the edge: < 1 uV). Cost: two devices and ~0.15 fF more on clk.
Tried and not kept: a PMOS equaliser between p and n (no change in the kick at the reset edge)
and dropping the p/n precharge devices (floating p/n in reset).
