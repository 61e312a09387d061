# div2 bench: kit cells would not load as the kit writes them

Seen: BUFx2_ASAP7_75t_L and INVx1_ASAP7_75t_L, copied by benches/kitcells.py, failed to load:
"incorrect model type" on their M devices, then "unknown parameter (w)" once renamed.

Cause: this ngspice takes the OSDI BSIM-CMG devices only with names starting with N, and the model
has no W (nfin sets the width).

Fix used in my runs: the scratch runner renames the copied devices M -> N and drops W= in the run
folder's kitcells.sp. benches/run_block.sh does not write kitcells.sp yet: benches/blocks/div2.sp
includes kitcells.sp, so the runner (or kitcells.py) needs that step before the deck can run there.
