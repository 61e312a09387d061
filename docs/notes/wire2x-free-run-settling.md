# wire2x bench: the sweep's target code is far from the injected ring's free-running code at ss

Seen (python3 benches/wire2x.py ss 105, standalone, the bench's first lock run, schematic,
wmult 2): the sweep's target for 16 x 300 MHz was band 9, code 584. The lock run there (3 ns free,
then 6 + 32 reference cycles) did not lock: the reference cycles held 15 and 16 clk_i edges in
turn (15.67 on average: the ring ran at about 4.70 GHz, 2 % below 4.8 GHz), the delay to clk_i
moving across the whole output period. Its free stretch read 4.829 GHz (1 to 3 ns), but the periods
there grew from 201.6 to 209.9 ps. A free run of the same deck (reference held low, 60 ns, a
scratch script in the run folder, not a bench figure) read by 2 ns stretches:

| from (ns) | 1 | 3 | 9 | 19 | 29 | 39 | 49 | 59 |
|---|---|---|---|---|---|---|---|---|
| ss 105 C, band 9 code 584 (GHz) | 4.8293 | 4.7430 | 4.7057 | 4.6928 | 4.6871 | 4.6848 | 4.6819 | 4.6794 |
| ff -20 C, band 57 code 515 (GHz) | 3.2066 | 3.1913 | 3.1863 | 3.1840 | 3.1819 | 3.1817 | 3.1807 | 3.1794 |

Cause: the ring starts from an operating point solved for the ring at rest; the tail bias and the
replica loop settle to the oscillating state over some 30 ns (docs/notes/loop-preset.md, section
"The ring bench's target codes were 2 % off at ss", which found the same 2 % at 1x with the loop's
deck). The ring bench reads each run 1 ns after its start, so its frequencies, and the code it
puts at 16 x fref, read high: about 2.5 % at ss 105 C (about 240 LSB at 0.488 MHz/LSB) and 0.6 %
at ff -20 C (about 60 LSB at 0.326 MHz/LSB) at wmult 2. The search about the sweep's code (the
first version: the target code, then +-16 LSB about the code read from the lock run's own 3 ns
free stretch) would have moved the wrong way.

Fix (benches/wire2x.py): part 2 first runs the injected ring's deck free at the sweep's band and
code for 60 ns and reads clk_i from 30 ns to the end (f_free_ghz); the search is centred on the
code that this frequency and the sweep's Kdac put at 16 x fref (code_centre), then +-16 LSB; each
lock run runs free for 20 ns (the loop bench's FREE_NS) before its first reference edge, so the
injection starts on a nearly settled bias. The range rows keep the ring bench's 1 ns reading (the
same definitions as the ring bench): it reads high at both ends, pessimistic at the bottom and
optimistic at the top by up to about 2.5 % (the top at ss 105 C has 31 % margin).
