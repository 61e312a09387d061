# pulse_gen bench: the kit's standard cells do not load as they are

Seen: a deck that instantiates INVx2_ASAP7_75t_L from the kit's asap7sc7p5t_28_L.sp stops with
"incorrect model type" on the cell's M0 line; after renaming the devices to N..., with
"unknown parameter (w)".

Cause: the cells use M devices, which ngspice binds to its built-in MOS models, not to the OSDI
bsimcmg_va models of nmos_lvt/pmos_lvt; and BSIM-CMG takes nfin, not W.

Fix: for scratch comparisons, the cell and its PM_ subcircuits are copied into the run folder with
M renamed to N and W= removed (never into the repository). The committed block deck drives ref from
a transistor stand-in of the same size (one device of nfin 6 each side, the cell's two fingers of
nfin 3, without the cell's extracted parasitics).
