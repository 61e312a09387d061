# ring_osc: the tails' bias vbn brought out as a port

## What changed
The specification's blocks and ports page lets a leaf whose timing must follow the ring take the
ring's tail bias vbn, ring_osc then bringing vbn out as a port. ring_osc (ip/ring_osc.sp) now has
the port vbn before vdd (p0 n0 .. p3 n3 pulse ibias en b5..b0 d9..d0 vbn vdd vss), where the
injection redesign (the note "The injection redesign: built as a candidate, not in the macro")
puts it. Nothing takes it yet: ilcm_analog connects it to a net vbn of its own, with no load and no
wire load (the net is tail_dac's output, loaded inside the leaves), and so does every deck that
instantiates ring_osc: benches/selftest_core.sp, the block decks injection, bbpd_stage,
bias_switch_op, ring_osc and ring_osc_tune, the ring bench's deck and the pulse-share bench's (which
no longer writes a bench copy of ring_osc with the port). The benches that build the ring from its
port list (benches/blockmeas.py and every bench on its decks: step_model, quadrature, wire2x,
band_check, ring_start, model) and the ones that take the macro's own ring line (inj_block) or the
macro whole (loop, power, selftest, the macro_op block deck) follow by themselves. The block decks
that read the ring's inner node v(xr.vbn) or v(xip.xring.vbn) read v(vbn) or v(xip.vbn).
tests/test_ring_osc_ports.py checks the ports and every instance; tests/faults/ring_stage_wmult.patch
has its hunk moved by the three comment lines added above it (the wire-load check still catches it).

## Proof: the flattened decks, before and after
Method: each deck built by the bench code of the tree before the change and of the tree after it
(corner tt; a scratch script in build/, not committed), its control block replaced by ngspice's
`listing e` with no analysis (the co-simulated logic's one d_cosim line dropped from the loop and
self-test decks, whose object is not built for this), the listing's line numbers, blank and comment
lines dropped, then compared line by line. About 3 seconds of one core for the 32 decks of a tree.

Decks: ilcm_analog at wmult 1 and 2 (benches/ip_flat_compare.py's deck, and its whole deck of every
ip/ subcircuit once); the ring bench's sweep at wmult 1 and 2; blockmeas's free and injected decks,
step_model's injected deck, wire2x's lock and free decks and quadrature's deck, each at wmult 1 and 2;
the loop deck at the tt preset; the power bench's power, presolve and standby decks; the self-test
bench's full and short decks; inj_block's free-run deck; pulse_share's free-run deck; the block decks
ring_osc, ring_osc_tune, bias_switch_op, macro_op, injection (parts 1 to 3) and bbpd_stage (parts 1
to 3).

Result: every deck holds the same number of lines, and after one renaming every line is identical:
the ring's tail-bias node, inside the ring instance before (xr.vbn; xip.xring.vbn in the macro), is
the deck's net vbn after (xip.vbn in the macro). The renamed lines are the 23 elements on that node
in each ring: the four ring_cell tails, 16 of tail_dac (its diode, enable pair, pull-down, sense
device, ten DAC switches, Cbn and Cw_vbn) and two of replica_bias; 23 lines in each bench deck, 46 in
the macro at wmult 1 and 2, 69 in ip_flat_compare's whole deck (ring_osc alone, where the node is the
port's net n18_vbn, and the macro twice). The decks without a ring (injection and bbpd_stage parts 2
and 3) and pulse_share's (whose bench copy already had the port) are identical without renaming. No
element, value or other node moved, so no figure can move; no simulation was run.
