# Netlist and bench conventions

What every file under ip/ and benches/ keeps to, so that the blocks fit together and the sign-off
command can read them.

## Leaf blocks (ip/NAME.sp)
- One `.subckt NAME <ports> params: wmult=1` a file, ports in the order of the specification's
  table of blocks and ports. A bus `b<NB-1:0>` is written MSB first as separate ports, `b4 b3 b2 b1 b0`.
- Interface widths: NB = 5 band bits, ND = 8 DAC bits. Codes are plain binary.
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

## Levels above (ip/ring_osc.sp, ip/ilcm_analog.sp)
Included by the decks, not listed as cells. They pass `wmult={wmult}` to every instance.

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
