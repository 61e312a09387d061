# Loop bench: the co-simulated logic silently missing in a clone under a path with capitals

Seen: in a CI-style run (a fresh clone under a mktemp folder whose name holds capitals), the ss loop deck
printed "<clone, lowercased>/build/cosim/loop_ss.vvp: Unable to open input file" and then only
warnings ("mismatched XSPICE/co-simulator input counts: 5/0"); the transient ran to its end with no
logic behind the bridges, the DAC pins fell to 0 after the operating point and the ring stopped.
The same deck in the main checkout (a path with no capitals) had run with its logic.
Cause: ngspice lowercases the netlist, the quoted sim_args path of the d_cosim model included, so an
absolute path with a capital letter names a file that does not exist; d_cosim does not stop the run.
Fix: the bench copies the co-simulation object into the run folder under a lowercase name and the
model names it relative to the run folder (ngspice's working folder); the bench now fails a run
whose log shows the object unopened or the co-simulator's port counts mismatched. Checked by a
two-cycle run of the tt deck in a copy under a folder named with capitals: the DAC pins held the
preset code 167.
