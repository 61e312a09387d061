# div2 bench: kit cells would not load as the kit writes them

Seen: BUFx2_ASAP7_75t_L and INVx1_ASAP7_75t_L, copied out of the kit's netlist, failed to load:
"incorrect model type" on their M devices, then "unknown parameter (w)" once renamed.

Cause: this ngspice takes the OSDI BSIM-CMG devices only with names starting with N, and the model
has no W (nfin sets the width).

Fix: the corner runs used a scratch runner that renamed the copied devices M -> N and dropped W= in
the run folder's kitcells.sp (the kit's milliohm resistors kept). benches/run_block.sh and
benches/kitcells.py now do the same (M -> NM, no W=, resistors clamped at 1 ohm); the deck was
run once through benches/run_block.sh at tt to check it loads there.
