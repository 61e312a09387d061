# div2: operating point of three dividers would not solve

Seen: with the stand-in, three div2 and the kit buffer, ngspice's operating point failed ("Timestep
too small; trouble with node rp", NaN on every node) at tt as soon as the third div2 or the kit buffer
was added. Found with scratch op-only decks (first cell version, then the next).

Cause: AC coupling puts each side's first inverter at its trip point at DC, and the first version
repeated that trip point through a matched second inverter, so ck and ckb sat at mid-rail. The
C2MOS toggle flip-flop with both clocks at mid-rail is a three-stage ring at its unstable mid-rail
point, and its outputs (then with a weak cross-coupled pair) had several DC solutions. With the
second inverters skewed so that ck rests low, the slave's output q was left floating between two off
stacks (a leakage-defined mid-rail node), and three stages still failed at ff.

Fix so far (in ip/div2.sp): second inverters skewed (2-fin NMOS on the ck side, 2-fin PMOS on the ckb
side) so that at rest ck is low and ckb high; a clocked keeper on q (on while ck is low), so every
node is driven at DC; the output cross-coupled pair removed. Then scratch op runs (stand-in and three
div2, then 2-fin output inverters) solved at tt and ss with default options; at ff one case solved
with `.option itl1=1000 gminsteps=20` and another did not, and at tt, -20 C it failed too. A single
div2 on ideal inputs at ff solves only by source stepping (direct Newton and gmin stepping fail).

Final cell (1-fin outputs, Rb = 200 kohm), stand-in and three div2 without kit cells: the op
solves at tt and ss by source stepping (direct Newton and gmin stepping fail).

Open: the operating point at -20 C. The block deck therefore starts every point from uic (all
nodes at 0), which the cell must survive anyway; a deck that holds div2 (the closed loop) should
start from uic too, or give nodesets. Exact counts from uic start in a window that starts 8 input
cycles after t = 0 (tt, ss); a window from cycle 4 still holds one wrong div2 count.
Expected side effect (from the DC solution, ck low and ckb high; no transient without input was run):
with the ring stopped the divider should rest rather than self-oscillate.
