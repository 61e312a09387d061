# wire2x: a level or leaf that does not pass wmult down, and the check that catches it

The slip: the doubled-wire-load view is the same netlists with wmult = 2 passed down through every
level (Netlist and bench conventions, section Leaf blocks, Wire load). One instance line without
`wmult={wmult}` (in ip/ring_osc.sp, ip/ilcm_analog.sp or a leaf that instances its own input
network), or one wire-load line written
{cwire*cscale} without wmult, leaves that part at its default wmult = 1: the wire2x bench then
simulates it at 1x and still prints a doubled-wire-load figure. Nothing fails.

Why the wire2x figures do not show it: planted as ring_osc's fourth stage (xc3) without wmult (the
fault's patch, tests/faults/ring_stage_wmult.patch), the ring bench at wmult 2, tt 25 C, band 0
only (`RING_WMULT=2 RING_BANDS=0 RING_TAG=... python3 benches/ring.py tt 25`, standalone,
schematic, bench code and leaves of commit 43983fd, the patched tree a copy with the patch
applied) read:

| run | code 0 | code 512 | code 1023 | cpu_minutes |
|---|---|---|---|---|
| wmult 1, clean | 7.58486 GHz | 7.90427 | 8.26418 | 2.63 |
| wmult 2, clean | 7.46282 GHz (-1.61 %) | 7.77709 (-1.61 %) | 8.13098 (-1.61 %) | 2.67 |
| wmult 2, patched | 7.46565 GHz (+0.038 % from clean) | 7.78004 (+0.038 %) | 8.13411 (+0.038 %) | 2.77 |

The slip undoes 2.3 % of the doubling's shift on the fastest band, 0.038 % of the frequency: far
inside the bench's own reading error (the 1 ns reading, up to 3 %, pending row ring-reading-settle)
and any window on the range rows, so a frequency check would not catch a slip of one stage.

The check (benches/wire_load_check.py, the fault's command): the wire2x bench's two decks (the
ring sweep's and the injected ring's lock deck), built by the bench's own functions at wmult 1 and
2 from the leaves of ip/ and the ss header (cscale 1.2), flattened by ngspice (`listing e`, no
analysis). Every IP wire load (Cw_* under an instance of a leaf or ring_osc, and ilcm_analog's own
ref_g and bb loads) must be cwire*cscale at 1x and exactly twice that at 2x, every other capacitor
(the leaves' own, the kit cells' parasitics, the bench's stimulus loads) unchanged, both decks the
same capacitors, every IP instance holding wire loads. Tests: tests/test_wire_load_check.py.

Runs (`python3 benches/wire_load_check.py` in a copy of commit 82c594a, then in the same copy with
the patch applied):
- clean: ring deck 192 wire loads and 90 other capacitors, lock deck 277 and 441; 0 not doubled,
  0 off cwire*cscale, 0 moved; exit 0; `cpu_minutes = 0.0365` (about 2 s of one core, 2 s wall).
- with the patch: `wire load not doubled at wmult 2: 3 of 192 in the ring deck
  (c.xr.xc3.cw_outn, c.xr.xc3.cw_outp, c.xr.xc3.cw_tail)`, the same 3 of 277 in the lock deck;
  exit 1; `cpu_minutes = 0.0295`.
- scratch slips on a copy of the tree before that commit, not kept as faults: band_bank's Cw_a5 without wmult, bbpd's Cw_q
  without cscale and div2's input network instanced without wmult: 48 not doubled in each deck
  and 2 off cwire*cscale in the lock deck (bbpd's q at 0.15 fF against 0.18 at ss); exit 1.

Not covered: a wire load missing from a net altogether (it is absent at both loads), and the bench
loads on the stimulus nets (ref, refb, the kit inverters' outputs), which are the bench's and stay
at 1x by the bench's choice.
