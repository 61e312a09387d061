# bbpd: sizing for the timing offset

(The injection redesign of docs/notes/injection-redesign.md: a candidate, not in the macro. Where this note
says ip/, rtl/ or "the product", it means the tree that the patch docs/notes/injection-redesign.patch gives.)

## Question
The detector on stage 3 had a timing offset of 2.93 ps sigma under threshold mismatch (16 seeds,
tt; the note "bbpd: a detector on a stage that no switch shorts") with the 16-fin pair and 8-fin
latch: no margin against 3 ps. Which devices set it, and what size gives about 2 ps or less for the
least ring load?

## How
docs/notes/bbpd-offset-sizing.py (scratch generator, kept here, not a bench): the recording of
benches/blocks/bbpd_stage.sp at tt (run on a tree of the redesign's working branch, not kept in the history: the present pulse_gen,
the 16/8-fin cell), stage 3's two outputs about its crossing before the pulse, into one bbpd,
inputs crossed; an ideal clock edge (18 ps, 50 % at 4 ps before the recorded crossing); a
bisection of the recording's shift over +-15 ps (11 halvings, 0.015 ps) for the flip. Per device,
its threshold moved by +10 mV alone (delvtrand, benches/ring.py's mismatch copy); its share is the
flip's move times its sigma (15 mV x sqrt(2/nfin)) over 10 mV; the linear sigma sums the shares in
squares. Candidates: the fins changed in ip/bbpd.sp's text, junction fields rewritten by
benches/junctions.py. Schematic, tt 25 C; 1.5 core-minutes a candidate.
`python3 docs/notes/bbpd-offset-sizing.py build/rec_v0 build/sizing/D --sens 10 --fins N1=24,Nc=24,Ntail=24,N3=48,N5=16`

## Figures (flip's move for +10 mV, ps; linear sigma, ps)
| fins pair / latch NMOS / latch PMOS | N1, N2 | N3, N4 | N5, N6 | Ntail | linear sigma |
|---|---|---|---|---|---|
| 16 / 8 / 8 (former) | +2.37, -2.52 | +1.98, -2.04 | -0.34, +0.32 | -0.29 | 2.84 |
| 32 / 32 / 16 | +2.40, -2.55 | +2.02, -2.08 | -0.32, +0.32 | -0.29 | 1.73 |
| 24 / 32 / 16 | +2.40, -2.53 | +1.98, -2.02 | -0.35, +0.37 | -0.29 | 1.87 |
| 24 / 48 / 16 (first taken, on that branch) | +2.39, -2.55 | +1.96, -1.99 | -0.34, +0.35 | -0.29 | 1.76 |
Every other device (precharge, buffers, SR latch) moved the flip by 0.015 ps or less (the
bisection's step). The compensation devices Nc1, Nc2 follow the pair (equal size, for the input
capacitance), the tail too. The former cell's linear 2.84 ps agrees with its 16-seed replay
(2.93 ps).

## The bench's 16 fixed seeds
The 24/48/16 cell in the bench's replay (`python3 benches/bbpd_stage.py tt --stage 3 --seeds 16
--allow-shift`, bench code of that branch, the present pulse_gen, the design's recording moved
32.5 ps onto stage 0's crossing; 12.0 core-minutes for the replays, and the block deck's run of the
same code, r0 and r1, about 11 minutes of one core's wall time, its CPU time not recorded) gave 2.13 ps sigma (mean +0.07, -5.27 .. +4.88 ps), above the 1.76 ps of the
population. The sum of the shares over those seeds' own draws (their delvtrand values in the
replay deck, times the shares above) gives 2.17 ps per seed, correlating at -0.99 with the replay
(the sign: that recording locked to the other crossing): the replay is linear, and these 16 seeds
draw large on the pair (seeds 6 and 13: 2.8 and 3.2 ps from N1/N2 alone). The same sum on those
draws for other sizes (scratch, shares of the 24/48/16 cell):
| fins pair / latch NMOS / latch PMOS | 16 seeds, ps | population, ps | input a side (pair's share) |
|---|---|---|---|
| 24 / 48 / 16 | 2.17 | 1.76 | 24 fins |
| 24 / 64 / 16 | 2.14 | 1.71 | 24 |
| **28 / 64 / 16 (taken)** | **2.00** | **1.61** | 28 |
| 32 / 48 / 16 | 1.91 | 1.59 | 32 |
| 32 / 64 / 16 | 1.88 | 1.53 | 32 |
A larger latch barely helps on these seeds; the pair does, at the ring's cost. The taken cell in
the bench's replay through the ramp pulse_gen's real clock path gave 1.91 ps (the note "bbpd: a
detector on a stage that no switch shorts", run R) (24 fins: input
2.066 fF a side, ring -0.47 %; 28: 2.41 fF, -0.70 %; 32 about 2.75 fF and -0.93 %; tt).

## Reading
The pair enters 1:1 (10 mV over 4.15 mV/ps is 2.41 ps) and the latch NMOS, in series with the
pair, nearly as fully (0.8): with the former 8-fin latch it was the larger share (2.1 ps against
the pair's 1.8). The shares do not change with the sizes, so the sigma goes as one over the root
of the fins. Latch fins cost no ring load, only decision time; the pair's fins load all four
stages. Hence 28 fins on the pair (input +1.03 fF a side, ring -0.70 % at tt) and 64 on the latch
NMOS. The decision comes later (deck bbpd's ramp: 9.9 ps after clk against 6.8 ps; the 24/48 cell's
replay null moved from +2.98 to +6.98 ps on stage 3 with the present clock moved 32.47 ps earlier):
pulse_gen's clk_bb place and the trim's mid code take it.

## Design failure met on the way
The bbpd block deck (benches/blocks/bbpd.sp) failed with the new cell: its decisions at
+-0.01 mV lie inside the cell's hysteresis (+-15 uV at tt, at least +-0.2 mV at ss), so q kept
its preset value, the clk-to-q measure found no edge and ngspice's error failed the run. Fix: the
deck times clk-to-q only where q took the input's sign and prints decided_as_input (0 there); the
hysteresis is 0.04 ps or less on the ring's slope.

A second one: with the 64-fin latch the precharge devices (N7..N10, 1 fin) no longer reset p, n,
xp and xn within the deck's 0.5 ns of clock low, and q's preset value moved the threshold by
+-147 uV at tt (+-15 uV with the 48-fin latch, at least +-0.2 mV at ss). Fix: 4-fin precharge
devices, +-2.1 uV at tt (deck bbpd); their mismatch share stays under the bisection's step.
