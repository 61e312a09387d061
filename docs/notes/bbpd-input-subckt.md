# bbpd: the dummy as the detector's own input network

## What was seen
bbpd_dummy (ip/bbpd.sp) was a hand copy of bbpd's input devices (Ntail, N1, N2, Nc1, Nc2, Rc and the
wires of cc and s), checked device for device by tests/test_dummies.py, while the rule of the
specification's blocks and ports page asks for the leaf's own input network, kept as a subcircuit in the
leaf's file and used by the leaf itself, as d2s_in and div2_in are.

## What is in ip/ now
The candidate that this note first described (a `git diff` against commit 1b600ea, kept beside the
note) is in the tree, brought onto it by hand; the patch file is removed, its content being here:
- ip/bbpd.sp: a subcircuit bbpd_in (ports clk inp inn p n vss) holding Ntail, N1, N2, Nc1, Nc2,
  Rc and the wire loads of cc and s; bbpd instantiates it first (`xin clk inp inn p n vss
  bbpd_in`), so the devices keep their order; bbpd_dummy is `xin vss inp inn vdd vdd vss bbpd_in`
  (clock on vss, the pair's drains on vdd, as the copy had them). bbpd's ports and every device's
  size are unchanged.
- Junction fields: the rule counts a subcircuit on its own, so bbpd_in alone would give N1's drain
  (on p) a whole diffusion instead of half (the latch's N3 shares it in the flat cell), Ntail's
  source on vss a whole one, and the rest of bbpd other shares on p, n and vss. benches/junctions.py
  reads a marker, `* junctions: counted in bbpd`, inside bbpd_in: its terminals are then counted
  with bbpd's on the nets its ports join, so every field of bbpd stays that of the flat cell
  (the netlist conventions, section Junction areas). The reader is benches/netlist.py's, as for
  every bench. d2s_in and div2_in carry no marker and keep their fields;
  `python3 benches/junctions.py --check` passes on ip/.
- benches/dummies.py compares bbpd_dummy with bbpd_in as it does the other two dummies.
  tests/test_junctions.py holds the marker's known answers (a split leaf keeps the flat cell's
  fields, a dummy of it carries the leaf's in any order of the file, an unmarked network is counted
  on its own; a marker without its user, two markers, a circle and a short instance fail; bbpd_in's
  fields equal those of bbpd drawn flat: Ntail's source on vss 4/7 of a diffusion, its drain on s
  2/3, N1's drain on p 1/2). tests/test_dummies.py checks that bbpd and bbpd_dummy both use
  bbpd_in and that a copy beside it fails.

## Proof: the flattened macro, before and after
benches/ip_flat_compare.py's method (its deck() and flat_lines(): the corner tt header, the kit
cells, ngspice `listing e` with no analysis, a few seconds of one core) on ilcm_analog alone at
wmult 1 and 2, the ip/ of commit ea1741c against the tree's, bbpd's `.xin` level dropped from the
names (a scratch script in build/, not committed). ip_flat_compare itself, on every subcircuit, says
DIFFER, as it must: the new subcircuit is instantiated at the deck's top, which renumbers the
instances.
- The same 3,582 listing lines (3,570 elements: 1,430 transistors, 1,470 capacitors, 670
  resistors), the same nodes on every device of bbpd, the same values.
- 8 lines in another place: Cw_cc and Cw_s of the two detectors (xbb0, xbb2) at wmult 1 and 2
  come before N3 instead of after N22 (they are bbpd_in's).
- 12 device lines differ, only in junction fields: in each dummy (xbb1, xbb3 at wmult 1 and 2)
  Ntail's source asej 9.792e-15 -> 8.393e-15, psej 1.013e-06 -> 8.686e-07, and Nc1's and Nc2's
  source asej 9.792e-15 -> 7.344e-15, psej 1.013e-06 -> 7.6e-07. The dummy now carries bbpd's own
  fields; the copy had the shares of its own flat cell, in which those three sources sit on vss
  together. This is the finding of the proof at commit 9fbb718, unchanged on this tree.

## Earlier proof: the injected ring, sample by sample (commit 1b600ea's benches, not rerun)
Deck: benches/wire2x.py's lock_deck() at tt 25 C (band 25, code 328, wmult 2, trim 16, the leaves
of one ip/ folder joined as benches/power.py does), with the reference's first edge at 2 ns
(t_free_ns = 2, so pulse_gen, the switch and the detectors act three times in the run), .tran
cut to 10 ns, `.save all`; scratch generator in build/, not committed. 2,412 samples of 1,812
vectors each, fixed step 4.2 ps, nice 5.

| run | compared with the reference (ip/ of commit 9fbb718) | cost, one core |
|---|---|---|
| reference | - | 1.47 core-minutes |
| candidate | time identical; 1,737 of 1,812 vectors differ from the first step: ring nodes p0, n0, p1, p3 by at most 5.3 nV, clk_i 0.10 uV, pulse 1.3 nV, clk_bb 0.8 nV, q0 0.27 mV, q2 0.56 mV, bb 0.69 mV, the largest 1.57 mV inside bb's load inverter | 1.33 |
| A: the candidate's bbpd and bbpd_in, the old hand-copied dummy | bit-identical: 0 of 1,812 vectors differ | 1.16 |
| B: the reference with only the dummies' three source fields set to the candidate's | the same differences as the candidate, to the last digit | 0.85 |

So the split of bbpd itself changes nothing (A), and the whole difference comes from the dummies'
junction fields (B): at most 5.3 nV on the ring's nodes and 0.69 mV on bb over these 10 ns, far
below any figure's resolution but not zero.

## Outcome
In the macro: bbpd_dummy is bbpd's own input network, as the blocks and ports page asks. The price is
the dummies' junction change above (three source fields in each of the two dummies). No transient
or operating point was run on this tree with it, so the held rows stand on the hand-copied dummy
until they are rerun.

## Pending entries before 2026-12-21, moved here from signoff/pending
The list's entries were cut to 60 words; their earlier full text, with its runs:

- `bbpd-dummy-copy`: open: bbpd_dummy is a hand copy of bbpd's input devices, not the leaf's own input-network subcircuit that the specification's blocks and ports page asks for; the candidate that makes it so (docs/notes/bbpd-input-subckt.patch) splits bbpd exactly but gives the dummies bbpd's junction fields (three sources on vss), which moves the injected ring's waveforms (at most 5.3 nV on the ring's nodes and 0.69 mV on bb over 10 ns, tt 25 C, wmult 2): not in the macro unless that change is accepted and the held rows rerun (the note "bbpd: the dummy as the detector's own input network")
