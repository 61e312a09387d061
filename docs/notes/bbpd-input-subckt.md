# bbpd: the dummy as the detector's own input network (a candidate, not in the macro)

## What was seen
bbpd_dummy (ip/bbpd.sp) is a hand copy of bbpd's input devices (Ntail, N1, N2, Nc1, Nc2, Rc and the
wires of cc and s), checked device for device by tests/test_dummies.py, while the rule of the
specification's blocks and ports page asks for the leaf's own input network, kept as a subcircuit in the
leaf's file and used by the leaf itself, as d2s_in and div2_in are.

## What was tried
The candidate (docs/notes/bbpd-input-subckt.patch, the output of `git diff` against commit
1b600ea; `git apply docs/notes/bbpd-input-subckt.patch` puts it in a tree):
- ip/bbpd.sp: a subcircuit bbpd_in (ports clk inp inn p n vss) holding Ntail, N1, N2, Nc1, Nc2,
  Rc and the wire loads of cc and s; bbpd instantiates it first (`xin clk inp inn p n vss
  bbpd_in`), so the devices keep their order; bbpd_dummy is `xin vss inp inn vdd vdd vss bbpd_in`
  (clock on vss, the pair's drains on vdd, as the copy had them). bbpd's ports are unchanged.
- Junction fields: the rule counts a subcircuit on its own, so bbpd_in alone would give N1's drain
  (on p) a whole diffusion instead of half (the latch's N3 shares it in the flat cell), Ntail's
  source on vss a whole one, and the rest of bbpd other shares on p, n and vss. benches/junctions.py
  gets a marker, `* junctions: counted in bbpd`, inside bbpd_in: its terminals are then counted
  with bbpd's on the nets its ports join, so every field of bbpd stays that of the flat cell
  (the netlist conventions, section Junction areas, in the candidate). d2s_in and div2_in carry no
  marker and keep their fields (`python3 benches/junctions.py --check` passes on the candidate's
  ip/).
- benches/dummies.py compares bbpd_dummy with bbpd_in as it does the other two dummies;
  tests/test_junctions.py gains three tests of the marker; ip/ilcm_analog.sp changes a comment.
  `python3 -m pytest -q tests` passes with the candidate (536 tests).

## Proof (a): the flattened netlists
`python3 benches/ip_flat_compare.py 9fbb718` on the candidate tree: DIFFER, as it must (a new
subcircuit is instantiated once at the top, which renumbers the instances, and the bbpd devices
gain a level `.xin`). Its method on the macro alone (a scratch script in build/, not committed:
ip_flat_compare's deck() and flat_lines() on ilcm_analog at wmult 1 and 2, HEAD 9fbb718's ip/
against the tree's, `.xin` dropped after the bbpd instances' names, a few seconds of one core):
- the same 3,574 elements, the same nodes on every device of bbpd, the same values;
- 8 lines in another place: Cw_cc and Cw_s of the two detectors at wmult 1 and 2 come before
  N3 instead of after N22 (they are bbpd_in's);
- 12 device lines differ: in each dummy (stages 1 and 3, wmult 1 and 2) Ntail's source field
  asej 9.792e-15 -> 8.393e-15, psej 1.013e-06 -> 8.686e-07, and Nc1's and Nc2's asej
  9.792e-15 -> 7.344e-15, psej 1.013e-06 -> 7.6e-07. The dummy now carries bbpd's own fields;
  the copy had the shares of its own flat cell, in which those three sources sit on vss together.
  No one subcircuit can hold both sets, so a dummy that is the leaf's input network carries the
  leaf's.
So (a) does not hold: the dummies' junction fields move.

## Proof (b): the injected ring, sample by sample
Deck: benches/wire2x.py's lock_deck() at tt 25 C (band 25, code 328, wmult 2, trim 16, the leaves
of one ip/ folder joined as benches/power.py does), with the reference's first edge at 2 ns
(t_free_ns = 2, so pulse_gen, the switch and the detectors act three times in the run), .tran
cut to 10 ns, `.save all`; scratch generator in build/, not committed; the bench code of commit
1b600ea. 2,412 samples of 1,812 vectors each, fixed step 4.2 ps, nice 5.

| run | compared with the reference (ip/ of commit 9fbb718) | cost, one core |
|---|---|---|
| reference | - | 1.47 core-minutes |
| candidate | time identical; 1,737 of 1,812 vectors differ from the first step: ring nodes p0, n0, p1, p3 by at most 5.3 nV, clk_i 0.10 uV, pulse 1.3 nV, clk_bb 0.8 nV, q0 0.27 mV, q2 0.56 mV, bb 0.69 mV, the largest 1.57 mV inside bb's load inverter | 1.33 |
| A: the candidate's bbpd and bbpd_in, the old hand-copied dummy | bit-identical: 0 of 1,812 vectors differ | 1.16 |
| B: the reference with only the dummies' three source fields set to the candidate's | the same differences as the candidate, to the last digit | 0.85 |

So the split of bbpd itself changes nothing (A; its flattened netlist has the same lines, only
the two wire loads moved), and the whole difference comes from the dummies' junction fields (B).
The candidate changes numbers: by at most 5.3 nV on the ring's nodes and 0.69 mV on bb over these
10 ns, far below any figure's resolution but not zero; the held rows were not rerun with it.

## Outcome
Not in the macro: the candidate is not proven to change no number, so ip/ keeps the hand-copied
dummy (equal to bbpd's devices in sizes, checked by tests/test_dummies.py), against the rule of the
specification's blocks and ports page. Taking the candidate means accepting the dummies' junction change above and
rerunning the held rows; the patch beside this note holds it whole.

## Pending entries before 2026-12-21, moved here from signoff/pending
The list's entries were cut to 60 words; their earlier full text, with its runs:

- `bbpd-dummy-copy`: open: bbpd_dummy is a hand copy of bbpd's input devices, not the leaf's own input-network subcircuit that the specification's blocks and ports page asks for; the candidate that makes it so (docs/notes/bbpd-input-subckt.patch) splits bbpd exactly but gives the dummies bbpd's junction fields (three sources on vss), which moves the injected ring's waveforms (at most 5.3 nV on the ring's nodes and 0.69 mV on bb over 10 ns, tt 25 C, wmult 2): not in the macro unless that change is accepted and the held rows rerun (the note "bbpd: the dummy as the detector's own input network")
