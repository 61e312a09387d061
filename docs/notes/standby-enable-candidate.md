# The output buffers' supply switched by en: a candidate for "no static current" (not in the macro)

Why: with en low the macro draws 257 uA (ss -20 C) to 1036 uA (ff 105 C), 99 % of it in the eight
d2s_buf input networks, whose self-biased first stages sit at their trip point whether the ring runs
or not (the note "The static current with en low"). The specification's table of ports says of en
"low: no static current". This note describes a candidate that removes that current, built beside
the macro: ip/ is not changed, because the loop's held rows were run on these leaves and a change
needs the whole loop run again.

## The candidate (docs/notes/standby-enable-candidate.sp, subcircuit d2s_supply)
- One block at the macro's level, d2s_supply (ports en vdd vddb vss): a one-fin inverter makes enb
  from en; a 512-fin PMOS header (l = 21 nm) from vdd to vddb, gate enb; a 2-fin NMOS clamp from
  vddb to vss, gate enb.
- In ilcm_analog the vdd pin of the four d2s_buf, the four d2s_dummy and the four dcd moves to vddb,
  and the d2s_supply instance is added (12 instance lines changed, one added). d2s_buf's ports stay
  inp inn out vdd vss, as the specification's table of blocks and ports lists them, and no leaf
  netlist changes.
- With en low the header is off and the clamp holds vddb at vss, so every node of the networks, the
  output stages and the dcd discharges to vss. Measured in the macro's standby deck (mode levels:
  the six standby runs below again, with these levels printed): vddb 0.01 to 6.9 mV, the four clock
  outputs 0.68 to 4.6 mV, a buffer's ga, c and d and a dummy's gb under 5 mV, a dcd's RC average
  0.68 to 4.6 mV and its hi and lo under 6 mV. So the kit INVx4 beyond each clock output sees a rail
  at its input; the bench supply that feeds those loads and the other kit cells outside the macro
  (vddd) carries 20.07 to 20.89 uA, of which 20 uA is the ibias mirror's ideal reference. The dcd's
  input only meets Ravg (no gate); its clk input (the reference) only meets gates. No gate is left
  floating part-way: without the clamp vddb would settle where the header's leakage meets the
  networks' (not run).
- Why the dcd too: once the buffers are off, the dcd's reference dividers (1 Mohm across the supply,
  0.7 uA each by design) are the static current left (2.2 to 3.9 uA). On vddb they stop with en low,
  and with en high each dcd compares the average of a clock that swings 0..vddb with fractions of
  its own supply vddb, so the ratio holds; left on vdd, a 5 mV drop would read as about 0.4 points
  of duty (an estimate: 0.55 x 5 mV / 0.7 V). The dcd adds about 6 uA to the header's running
  current (4.32 uW at tt in the power bench).
- Why a header and not an NMOS footer (a third fewer fins for the same drop, and no inverter):
  d2s_buf's PMOS bulks sit on its vdd pin, so a header switches the buffers' n-well with their
  supply, which a layout can draw as a well of its own; a footer would put the NMOS bulks, the
  common substrate, on a switched rail.
- Header size: 512 fins aim at a drop of about 3 to 5 mV at the networks' running current (about 250
  uA at tt and ss in the power bench): measured (mode ron, below) 10.1 ohm (ff -20 C) to 21.3 ohm
  (ss 105 C), 5.2 to 10.9 kohm a fin. l = 21 nm, not 42 nm: a one-fin 42 nm device had 1.2 to 1.4
  times the resistance of a 21 nm one (an operating point of one device at each corner's header, a
  scratch deck, not committed).

### The other way: an enable inside d2s_in (not built)
The fix proposed in the note "The static current with en low" (section Fix) pulls each stage 1's
input to a rail with en low (an NMOS from ga to vss, a PMOS from gb to vdd), so every node rests at
a rail on the full supply: no supply drop, no header. It needs en (and its complement) as a port of
d2s_in, d2s_buf and d2s_dummy, which the specification's table of blocks and ports does not list for
d2s_buf (inp inn out vdd vss); it adds a device's junction and overlap to ga and gb, so the input
capacitance changes where the ring sees it, and it leaves the dcd dividers' current. The header
keeps the leaves as they are and adds one block, at the cost of a supply drop of a few mV and the
header's leakage.

## What was run
Every figure below (and the header's figures above): `python3 benches/standby_candidate.py standby
levels block ron wake power`, bench code of commit 15bb0a7 (the candidate netlist and the script at
that commit; the netlist's comments were edited after it, its lines not), schematic, standalone, all
under nice -n 5 on a machine where other runs used the other cores. The script copies benches/, ip/,
signoff/, rtl/ and model/ into build/standby_candidate/tree, writes there the macro with the
candidate (ip/ilcm_analog.sp of the copy: the lines named above, checked to move exactly 4 + 4 + 4
instances) and runs the project's own benches in that copy. The figures at ss come from the same
script with `--corner ss` at commit 89b1e79 (which adds that option, its decks unchanged), named
where they stand.

### Standby (en, den and inj_en low): the power bench's standby mode on the candidate
`benches/power.py standby tt ss ff` in the copy: the operating point of the whole macro with each
block's supply through its own 0 V source, the blocks' sum against the whole supply checked (within
0.1 % + 1 nA at all six), the loop bench's loads and ibias mirror, the reference held low, band, DAC
and trim at the logic's reset values. The networks' and the dcd's current is inside the d2s_supply
instance's.

| corner | temp | whole supply, candidate (uA) | d2s_supply (header leakage) | ring_osc | the rest | ibias pin | committed macro (uA) |
|---|---|---|---|---|---|---|---|
| tt | -20 C | 0.064 | 0.006 | 0.022 | 0.036 | 0.002 | 468.9 |
| tt | 105 C | 5.02 | 2.15 | 2.01 | 0.86 | 0.25 | 669.5 |
| ss | -20 C | 0.053 | 0.004 | 0.016 | 0.032 | 0.001 | 257.0 |
| ss | 105 C | 3.55 | 1.57 | 1.39 | 0.60 | 0.17 | 416.7 |
| ff | -20 C | 0.079 | 0.009 | 0.030 | 0.039 | 0.003 | 801.7 |
| ff | 105 C | 6.90 | 2.91 | 2.80 | 1.19 | 0.35 | 1036.2 |

standby_ua_max = 6.90 uA (ff 105 C), against 1036 uA committed (the committed column: the run of the
note "The static current with en low", bench code of commit 0c89f4f). What is left is leakage: at
-20 C under 0.08 uA; at 105 C the header's off current (1.6 to 2.9 uA), the ring's (1.4 to 2.8 uA)
and the pulse generator's, dividers' and detectors' (the rest). 0.90 core-minutes for the six.

### With en high: the d2s_buf block deck at tt, committed against the candidate
`bash benches/run_block.sh d2s_buf tt` in the copy, and the same deck with every buffer's own supply
source turned into a 0 V source from one d2s_supply (en high), so that each case's figures keep
their meaning (benches/standby_candidate.py candidate_block_deck). The header carries the deck's
nine buffers (six driven, three static at their trip point): 318 uA over 8 to 10 ns, more than the
macro's eight networks (about 250 uA), so the drop there bounds the macro's.

| case | duty (%) | rising delay (ps) | falling delay (ps) | rise 20-80 (ps) | fall (ps) | power (uW) |
|---|---|---|---|---|---|---|
| n32 (3.2 GHz) | 50.33 / 50.25 | 29.99 / 30.57 | 31.03 / 31.28 | 9.16 / 9.68 | 8.73 / 8.82 | 17.36 / 17.04 |
| n40 (4.0 GHz) | 50.54 / 50.56 | 30.56 / 30.80 | 31.89 / 32.28 | 9.15 / 9.43 | 8.72 / 8.99 | 21.13 / 20.78 |
| n48 (4.8 GHz) | 50.74 / 50.62 | 30.94 / 31.54 | 32.48 / 32.74 | 9.16 / 9.68 | 8.73 / 8.81 | 24.89 / 24.47 |
| s48 (small swing) | 51.03 / 50.90 | 33.96 / 34.64 | 36.11 / 36.44 | 9.26 / 9.74 | 8.77 / 8.90 | 27.92 / 27.40 |
| l32 (large swing) | 50.32 / 50.23 | 28.45 / 29.01 | 29.45 / 29.68 | 9.13 / 9.66 | 8.71 / 8.80 | 15.93 / 15.68 |
| c06 (600 MHz CMOS) | 50.17 / 50.17 | 16.14 / 16.31 | 19.05 / 19.12 | 9.08 / 9.35 | 8.57 / 8.66 | 2.94 / 2.92 |

(committed / candidate.) The delays grow by 0.08 to 0.68 ps, the rising edge more than the falling
one (stage 3's PMOS draws its charge through the header), so the duty moves by -0.13 to +0.03
points; the static current of a buffer at its trip point falls from 56.97 to 55.31 uA (its supply is
lower). The header's output over 8 to 10 ns: 4.47 mV below vdd on average, 17.6 mV at its lowest
(edges of several driven buffers at once; the deck's sources all start at 0, so their edges line up
every few periods), an average resistance of 14.1 ohm.

Input capacitance of one side (ac at the operating point, the deck's case cin): 0.699 / 0.651 fF at
3.2 GHz, 0.610 / 0.577 fF at 4.0 GHz, 0.554 / 0.529 fF at 4.8 GHz (committed / candidate): 0.02 to
0.05 fF less. The deck's operating point has all nine buffers at their trip point, so the header's
output sits 8.8 mV low there (0.6912 V at tt), and the header's resistance is in series with stage
1's supply; both lower stage 1's gain and so its Miller capacitance (the share of each was not run
apart). In the macro the ring's taps would see about this change: every tap is a d2s_in on vddb, the
four stages alike, so it does not skew the quadrature by itself.

Cost: about 5.5 core-minutes for the two block decks (the script's whole less its other parts).

The same at ss (105 C, 0.665 V; `python3 benches/standby_candidate.py block wake power --corner ss`,
bench code of commit 89b1e79, which adds the corner option to the script and leaves its decks as
they were): the delays grow by 0.18 to 0.85 ps (rising 0.32 to 0.85, falling 0.18 to 0.60), the
rise time by 0.45 to 0.91 ps, the duty moves by -0.14 to +0.04 points (n48 51.68 / 51.54 %, s48
51.75 / 51.60 %), the static current falls from 44.75 to 43.30 uA, the input capacitance by 0.015
to 0.027 fF (0.539 / 0.512 fF at 3.2 GHz, 0.453 / 0.438 fF at 4.8 GHz). The header carries 265 uA
there, 5.66 mV below vdd on average and 17.9 mV at its lowest, 21.3 ohm.

### The header alone (mode ron) and en rising (mode wake)
An operating point of d2s_supply alone at each corner at -20 and 105 C, vddb loaded by an ideal 250
uA (en high), and a second copy with en low and vddb open:

| corner | temp | drop at 250 uA (mV) | resistance (ohm) | en low: vddb (mV) | en low: the block's current (nA) |
|---|---|---|---|---|---|
| tt | -20 C | 3.22 | 12.9 | 0.015 | 6.3 |
| tt | 105 C | 4.02 | 16.1 | 6.4 | 2153 |
| ss | -20 C | 4.16 | 16.6 | 0.012 | 4.5 |
| ss | 105 C | 5.33 | 21.3 | 5.7 | 1565 |
| ff | -20 C | 2.53 | 10.1 | 0.017 | 8.9 |
| ff | 105 C | 3.07 | 12.3 | 7.1 | 2911 |

The buffers' supply drop at their running current in the macro: the power runs (below) give the
current through the header, 255.2 uA at tt and 247.6 uA at ss, so about 3.6 mV at tt (through the
block deck's 14.1 ohm at 25 C) and 5.3 mV at ss (21.3 ohm at 105 C): each the product of two
figures of these runs (the header's output was not saved in the power deck). At ff the power
bench's operating point does not solve, so no running current was measured there; its header is
the least resistive (10.1 ohm at -20 C).

En rising from standby at tt (1 ns, an 18 ps edge; d2s_supply with the macro's four d2s_buf, each
into a kit INVx4, and four d2s_dummy, inputs static at vdd - 0.15 V, the ring biased but not
swinging, so every stage 1 at its trip point): vddb comes within 2 mV of its end level 0.39 ns after
en, a buffer's ga within 5 mV of its own 1.80 ns after en; the header's peak current is 554 uA
against 437 uA at the end (vddb 693.85 mV there, 6.15 mV below vdd with all eight networks at their
trip point). At ss (the run of commit 89b1e79 above): 0.44 ns and 2.67 ns, 421 uA at the peak
against 339 uA at the end. The logic waits 40 reference cycles (133 ns or more) from en before it
counts. The dcd were not in this deck (their 25 ns RC averages settle inside the same wait: an
estimate).

### The macro running (mode power): the power bench at tt and ss on the candidate
`benches/power.py tt` in the copy: the injected ring at the loop's band 26, trim 13 and held code
514, 20 ns free, 6 reference cycles to pull in, every current averaged over the next 4 (44.02 to
60.02 ns), each with 16 clk_i edges (counts_ok = 1, required; phase 9.21 % of a period p-p, the
committed macro's run 8.65 %, printed, not required). The whole supply 3543.2 uW (committed 3546.4
uW, bench code of commit 0c89f4f); the d2s_supply instance 178.6 uW, 255.2 uA: the four buffers,
four dummies and four dcd together (committed 109.4 + 68.1 + 4.32 = 181.8 uW); every other block as
in the committed run to the digits of the note "Power by block" (ring_osc 3292.3, div2 30.06, its
dummies 34.35, pulse_gen 5.91, bbpd 1.62 uW). Through the header's 14.1 ohm of the block deck (tt)
that current drops about 3.6 mV (the product of two figures of this run's script; the header's
output was not saved in the power deck). The sum of the blocks against the whole supply: -1.4e-6 %.
9.32 core-minutes.

At ss (`--corner ss`, bench code of commit 89b1e79: band 9, trim 0, code 692; window 40.02 to
53.36 ns): counts_ok = 1 (16 clk_i edges in every window cycle), phase 0.52 % p-p (committed run
0.50 %); the whole supply 3398.1 uW (committed 3401.7 uW, bench code of commit 0cca01b); the
d2s_supply instance 164.6 uW, 247.6 uA (committed 102.9 + 61.1 + 4.21 = 168.2 uW); ring_osc 3165.7,
div2 28.17, its dummies 31.34, pulse_gen 6.03, bbpd 1.79 uW, as in the committed run. 9.0
core-minutes.

## Cost on one core
CPU minutes of the script's own processes (its ngspice runs and the benches it started, one at a
time, on a busy machine): `... standby levels block ron wake power` (tt) 16.07 in all: the power
run 9.32, the six standby operating points 0.90, the two block decks about 5.5, the levels, header
and en-rising decks the rest (under half a minute); without the power run (the default modes)
about 6.8. `... block wake power --corner ss` 14.92 in all: the power run 9.0, the block decks and
en rising the rest.

## What was not run
- The loop (make lock-tt and the held rows), the quadrature bench (32 mismatch seeds, 113
  core-minutes a corner) and the doubled-wire-load bench on the candidate: the candidate shares one
  supply among the four buffers, so each buffer's edges move the others' supply (17.6 mV at the
  lowest in the block deck). By symmetry each quadrature edge meets the same pattern (two edges
  every quarter period), so no systematic skew is expected from it (an argument, not a run); nothing
  was run under mismatch with it. The duty and quadrature rows must be run again on it.
- The power bench at ff on the candidate; the block deck and en rising at ff; en falling.
- A reference that runs while en is low (the standby deck holds it low): then the dcd's clock
  inverters and the pulse generator's gate switch, which is dynamic current, not static.
- The layout of the switched well (pre-layout kit: nothing is drawn).

## Where it would go
If taken: d2s_supply as a subcircuit of ip/d2s_buf.sp beside d2s_dummy (the buffer's own supply
switch), the 13 lines of ilcm_analog above, and the runs of the loop's held rows, the quadrature
bench and the power bench again (the loop alone is about two hours of one core). Until then the
macro keeps its standby current, and the list of what is open holds it (signoff/pending,
standby-current).
