# div2: a footer in the replica's current path moved its trip point off the first inverters'

Seen (benches/blocks/div2.sp, tt, schematic, first reset version): with the input static (the
stand-in stopped, its outputs at vdd) and en high, both clocks of every divider rested high
(ck 0.685 V, ckb 0.692 V) instead of ck low and ckb high; the chain divided at every grid point
all the same.

Cause: the first reset version opened the replica's current path with a 4-fin NMOS footer
(gate en) under its NMOS. Its drop raised the replica's trip point, so node t, and with it each
input node, sat above the first inverters' own trip point; their gain (about 5 to 7) turned that
into first-stage outputs far enough below mid-rail to overturn the skew of the second stage on both
sides.

Fix: no device in the replica's current path. Its diode connection (drains td to gates t) runs
through a 1-fin pass gate on en, which carries no DC current, and a PMOS pull-up on en holds t at
vdd in reset (the replica's PMOS is then off, its NMOS holds td at vss). Same deck, tt: ck rests
at 0.109 V and ckb at 0.577 V; ff -20 C: 0.091 and 0.606 V. These rest levels are further from the
rails than the 54 and 69 mV of the cell before the reset, since the ck side's pull-up is now two
2-fin PMOS in series (the NOR) against the 1-fin PMOS before; the rest state is still defined and
the chain divides at every grid point.
