# One netlist reader for the benches

## What was wrong
Ten places in benches/ read SPICE netlists each with a reader of their own: the power bench
(subcircuit body, instance nodes), the ring bench (subcircuit ports, continuation lines, the
mismatch copy of a deck), ip_flat_compare, wire_load_check (top-level instances, subcircuit names,
the macro's own wire loads), the loop bench's port check, blockmeas (subcircuit ports and body),
the datasheet's port check, the dummies check, the kit-cell extraction and the junction annotator.
They differed in small ways: a continuation line after a comment joined the comment in some and
the element in others; some matched `.subckt` and names in any case and some only in lowercase;
some failed on a subcircuit defined twice or without its `.ends` and some silently took the last
one or stopped early; only one failed on an unbalanced brace.

## Fix
benches/netlist.py reads continuation lines, comments, control blocks, case, `.subckt`/`.ends`
bodies, ports, parameters and instance lines by one set of rules (its docstring), and fails, naming
the text and the line, on a continuation with nothing before it, an unbalanced brace or quote, a
nested or unterminated subcircuit, an `.ends` that names another, a name defined twice, and an
instance whose nodes, subcircuit and parameters are out of order. Every reader above now reads
through it; tests/test_netlist.py holds its known answers (tests/cases/netlist) and each failure.

## How the decks were checked to be unchanged
No ngspice run: a script (not committed) wrote, from the tree before the change and from the
tree after it, every deck that these benches generate with their own functions, and the two sets
were compared byte for byte (78 files, identical):
- the power bench's decks (`power.deck`): power mode at tt, ss, ff; standby at each corner at
  -20 and 105 C, with the instance maps;
- the ring bench's sweep decks (`ring.deck_text`, both calibration runs and 128 sweep runs) at
  tt, ss, ff at -20 and 105 C, wmult 1 and 2, from the leaves alone and through `with_dummies`;
  the tap ports it reads; its mismatch deck (`ring.mismatch_deck`, all devices and one) with the
  sigmas;
- the decks that go through `ring.mismatch_deck` elsewhere: d2s_mismatch's and the quadrature
  bench's at tt, ss, ff;
- blockmeas `Decks`' ports and bodies at tt, ss, ff, wire2x's lock deck and the gated pulse_gen;
- ip_flat_compare's deck and cell list; wire_load_check's four decks and what it reads from them;
  the loop bench's and the datasheet's port lists; the dummies check's parse of every ip/*.sp.
The kit-cell extraction was compared the same way on the benches' kit lists and 20 random sets of
three kit cells (fixed seed), the junction annotator on every ip/*.sp with and without its fields,
and the dummies check on tests/cases/dummies and `with_dummies` on four netlists.
ip_flat_compare and wire_load_check were also run whole before and after (ngspice reads only, a
few seconds): the same output, but for wire_load_check's cpu_minutes (0.03 before, 0.06 to 0.07
after, on a machine at a load of about 9 on 8 cores; the decks it runs are byte-identical).

## Cost
Reading the kit's cell netlist (7.4 MB) takes about 1.3 s of Python in each extraction, against
0.3 s before; no ngspice time changes.

## The sign-off netlist
The sign-off netlist ($SIGNOFF_NETLIST) is read by these rules too. It was read from two runs,
each stopped once its first deck was written (no figure; not bench runs):
`signoff sim signoff/ilcm.toml ring --corner tt -j 1 --out build/sim_ring` (the ring bench's eight
cells) and `signoff sim signoff/ilcm.toml loop --corner tt -j 1 --out build/sim_loop` (all ten).
From each run's cells.spice and header.spice the code before the change and after it give the
same decks: for the ring, the calibration deck, the tap ports and the blockmeas ports (and that
deck is the one the sign-off run wrote but for the run folder's path in its wrdata lines); for
the loop, the netlist with its dummies, blockmeas `Decks`' ports and bodies, wire2x's lock deck
and the loop deck at tt.
