# Netlist and bench conventions

What every file under ip/ and benches/ keeps to, so that the blocks fit together and the sign-off
command can read them.

## Leaf blocks (ip/NAME.sp)
- One `.subckt NAME <ports> params: wmult=1` a file, ports in the order of the specification's
  table of blocks and ports. A bus `b<NB-1:0>` is written MSB first as separate ports, `b4 b3 b2 b1 b0`.
- Interface widths: NB = 6 band bits (b5..b0, code up = frequency down), ND = 10 DAC bits (d9..d0,
  code up = frequency up), NT = 5 bits of the detector clock's timing trim (tr4..tr0 on pulse_gen,
  code up = clk_bb later, 16 nominal). Codes are plain binary; the widths are also in
  rtl/ilcm_pkg.sv.
- Resets: div2 takes an enable (ports inp inn outp outn en vdd vss; en low holds it in reset with
  every node at a rail); in ilcm_analog the dividers' enable is the pin den, driven by the logic,
  the one macro pin beyond the specification's table (a leaf that can rest in a dead state takes
  a reset from en or the logic).
- Devices: BSIM-CMG through OSDI, so every device name starts with `N`: `Nname d g s b nmos_lvt
  l=21n nfin=K` (bulk at vss) or `... pmos_lvt ...` (bulk at vdd). Every device gives its `l` and
  `nfin`. The least length is 21 nm; long devices (flicker, mirrors) use 42 nm or more.
- Resistors and capacitors are ideal (the kit has none), with their values times `{rscale}` and
  `{cscale}`: `R1 a b {10k*rscale}`, `C1 a vss {5f*cscale}`.
- Wire load: every net that a leaf drives (its internal nets and its output ports) carries
  `Cw_NET NET vss {cwire*cscale*wmult}`. Input and supply ports carry none (the block that drives
  them loads them), so a net between blocks is loaded once. `wmult` is 1 by default; the
  doubled-wire-load bench passes 2 down through every level.
- No ideal source, switch, delay or amplifier in a block (no B, E, F, G, H, S or W elements, no
  XSPICE models).
- `en` low (where a block has it): no static current.
- Every device line stays on one line, so that a mismatch bench can add `delvtrand=` to it.
- Every device line carries its junction areas and perimeters (`asej adej psej pdej`), written by
  `python3 benches/junctions.py --write` from the rule below and checked by tests/test_junctions.py.

## Junction areas
BSIM-CMG's source and drain junction areas and perimeters default to 0, and the kit's model cards
leave their junction section empty, so a device without them has no junction capacitance or diode.
The rule, derived from the kit's design-rule manual (fin pitch 27 nm, FIN.S.1; gate 20 nm at a
54 nm pitch, GATE.W.1 and GATE.S.1, so 34 nm of diffusion between two gates):
- one diffusion of a device of nfin fins: area nfin x 27 nm x 34 nm (9.18e-16 m2 a fin), perimeter
  nfin x (27 nm + 2 x 34 nm) (95 nm a fin: the three edges of each fin's footprint that are not
  the gate's; counted for every fin, which errs towards more capacitance before layout);
- a net that joins the source or drain of k devices of one type is drawn as ceil(k/2)
  diffusions, neighbours sharing one: each of those k terminals carries ceil(k/2)/k of its own
  area and perimeter, so a diffusion shared by two devices is counted once.
- a subcircuit is counted on its own, except one that carries the line `* junctions: counted in
  NAME`: it is drawn inside NAME (the leaf's input network, split off so that its dummy can use
  it), so its terminals are counted with NAME's on the nets its ports join, and its fields are
  those counted there, in every place it is used (bbpd_in, in bbpd).
With it a 100-fin nmos_lvt drain at 0.35 V carries 5.5 fF at tt (1.1 fF without junctions).
Bench devices (current mirrors of a bench, kit cells) are not IP and keep the kit's own netlists.

## Levels above (ip/ring_osc.sp, ip/ilcm_analog.sp)
Included by the decks, not listed as cells. They pass `wmult={wmult}` to every instance.
ring_osc's ports: p0 n0 p1 n1 p2 n2 p3 n3 pulse ibias en b5..b0 d9..d0 vbn vdd vss. vbn is the
tails' bias (tail_dac's output, taken by replica_bias and the ring_cell tails), brought out for a
block whose timing must follow the ring (the specification's blocks and ports page), which may
take it on gates only. In ilcm_analog it is the net vbn, which nothing else takes yet; every bench
deck that instantiates ring_osc puts it on a net of its own named vbn, with no load.

## Reading netlists (benches/netlist.py)
Every bench and script that reads a SPICE netlist (subcircuits, ports, instances, continuation
lines, comments) reads it through benches/netlist.py, whose rules are in its docstring; a text it
cannot read fails the bench. A bench does not write a reader of its own.

## Block decks (benches/blocks/NAME.sp)
Plain ngspice decks, run by `bash benches/run_block.sh NAME CORNER [--temp T]` in
build/blocks/NAME/CORNER/. A deck starts with `.include header.sp` (the corner's models and
parameters, written by benches/header.py) and includes its cells as `.include ip/NAME.sp`.
Inputs come from sources with real edges through kit inverters or the driving block; each output
drives its real next stage. One thread a run (`set num_threads=1` is in the run folder's
.spiceinit). Figures are printed as `name = value`.

## Corners (from the specification's limits)
| corner | models | vdd | temp | rscale, cscale | fref |
|---|---|---|---|---|---|
| tt | 7nm_TT | 0.700 | 25 | 1.0 | 250 MHz |
| ss | 7nm_SS | 0.665 | 105 | 1.2 | 300 MHz |
| ff | 7nm_FF | 0.735 | -20 | 0.8 | 200 MHz |
Rows on short benches also run each corner at -20 and 105 C.
