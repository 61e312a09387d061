# The detector's null at ss lies off the 7-bit trim (cause and a candidate)

On the redesign's tree (commit d2677b9 with docs/notes/injection-redesign.patch applied, a tree not
kept in the history). The scripts trim-span-ss-aperture.py and
trim-span-ss-ablate.py beside this note are scratch diagnostics on that tree, not benches.

Failure (benches/inj_block.py on the redesign, schematic): the detector's null code on tr6..tr0 is
-42.3 at ss 105 C (e_off +10.3 ps at code 0) and about -31 at ss -20 C, while it lies at codes 27
to 83 at tt and ff. The pulse_gen netlist's claim that Ctf centres the mid code on the nulls at tt,
ss and ff does not hold at ss.

## Where the null sits, term by term
Figures from the saved runs of the note "The injection block bench (benches/inj_block.py)", section
"The redesign at every corner" (that tree; locked recording at code 64, replays). At
the null, clk_bb's rise minus the pulse centre must equal A + B - C:
A, the injected stage's crossing minus the pulse centre (where the injection's null sits in the
pulse); B, stage 3's crossing minus the injected stage's (the ring's phase, about -T0/8);
C, how long after clk_bb's rise (vdd/2) stage 3 must cross for the detector to decide neither way:
C = (stage 3's crossing - clk_bb's rise in the recording) + e_off(64). W is the pulse's width, the
ramp's own time unit (clk_bb's place and the trim step both scale with it).

| condition | T0 ps | W ps | A ps | B ps (/T0) | C ps in the replay | C ps, one detector alone | needed clk - centre ps (/W) | at code 64 ps |
|---|---|---|---|---|---|---|---|---|
| ss 105 C | 210.9 | 32.4 | -1.2 | -24.0 (-0.114) | 16.1 | 10.2 (ideal 18 ps edge: 8.6) | -41.2 (-1.27) | -16.4 |
| ss -20 C | 188.5 | 34.3 | -0.6 | -21.2 (-0.113) | 18.4 | 10.2 | -40.2 (-1.17) | -18.0 |
| tt 105 C | 258.9 | 45.3 | +4.2 | -32.7 (-0.126) | 6.8 | 6.8 | -35.3 (-0.78) | -23.3 |
| tt -20 C | 247.7 | 46.9 | +7.7 | -31.9 (-0.129) | 7.1 | 6.9 | -31.3 (-0.67) | -24.5 |
| ff 105 C | 311.4 | 59.7 | +13.7 | -42.2 (-0.136) | 3.9 | 4.4 | -32.4 (-0.54) | -31.0 |
| ff -20 C | 329.8 | 62.9 | +26.5 | -45.6 (-0.138) | 4.5 | 4.7 | -23.5 (-0.37) | -32.9 |

"One detector alone": one bbpd, its inputs the recorded stage 3 (crossed, as xbb3), its clock the
condition's recorded clk_bb waveform as an ideal source (or an ideal 18 ps edge), bisected over the
shift as the bench does (`python3 docs/notes/trim-span-ss-aperture.py COND rec FOLDER`, FOLDER the
bench's --out folder with the saved runs; 0.5 and 1 ps steps agree at ss 105 C).

Read:
- The ring's phase B follows T0 (-0.113 to -0.138 T0), and pulse_gen's clk_bb place follows W
  (-0.505 to -0.523 W at code 64 at every condition). What does not follow: the detector's C (a
  device delay, 16 to 18 ps at ss against 4 to 7 ps at tt and ff) and the injection's A (the null
  sits 26 ps after the pulse centre at ff -20 C, about at it at ss). At ss the null needs clk_bb
  1.17 to 1.27 W before the pulse centre, at ff -20 C 0.37 W: a spread of 0.9 W, against a trim of
  0.98 W (code 0 to 127) around -0.52 W. C and A each carry about half of it.
- At ss, C in the replay exceeds the lone detector's by 6 to 8 ps (tt and ff: within 0.6 ps). The
  clock net: clk_bb's 10-90 % rise is 32.8 ps at ss 105 C (26.7 at ss -20 C, 21.7 at tt -20 C, 18.3
  at ff -20 C) with both detectors' clocks on it. Replaying ss 105 C at code 64 with the second
  detector (xbb1) taken out (`python3 docs/notes/trim-span-ss-ablate.py ss105/ss_105c no_bb1 64
  FOLDER`): clk_bb rises 6.8 ps earlier against the pulse (19.0 ps 10-90 %), e_off falls from +24.84
  to +16.96 ps, and C becomes 9.1 ps, near the lone detector's. Why the soft, doubly loaded clock
  net adds 6 ps where the same waveform from an ideal source does not is not found here (the same
  ablation at ss -20 C failed: the transient's operating point, with and without the deck's op).

## Why the tap levels and the ladder cannot do it alone
- 7 bits, any centre: the needed clk_bb places plus 3 sigma of a 3 ps offset (9 ps, in W: 0.28 at
  ss 105 C, 0.14 at ff -20 C) span -1.55 W to -0.23 W, 1.32 W: 83 ps at ff -20 C, 0.65 ps a code
  over 127 codes, against the aim of 0.5. Centring alone (Ctf) puts every null inside with 1 to
  3 ps to spare, not 9.
- An eighth bit (range): the early end, -1.55 W, needs tap 1's level V_1 near 0.52 vdd (V_1 moves
  0.00181 vdd a code, 0.0077 W a code: 0.235 vdd a W; code 0 is 0.66 vdd at -0.95 to -1.02 W). The
  comparators' trip point is 0.51 to 0.535 vdd (.dc of the 12 / 24-fin inverter: ss 105 C 0.356 V
  of 0.665, ss -20 C 0.342, tt 25 C 0.363 of 0.7, ff -20 C 0.376 of 0.735, ff 105 C 0.391): tap 1
  would trip at the ramp's start. The ramp begins too late for clk_bb to lead that far.
- A delay on clk_bb that follows the detector's aperture has the wrong sign: it would make clk_bb
  latest where it must be earliest (ss). The same delay on the pulse, with clk_bb left alone, has
  the right one.

## Candidate: a CMOS delay on the pulse, and 0.756 fF moved from Csb to Ctf
docs/notes/pulse_gen-sstrim-candidate.sp (ip/pulse_gen.sp with these changes; junction fields by
benches/junctions.py --write, which also moved other lines in the fourth digit):
- four inverters (2/3, 2/3, 3/4, 6/8 fins n/p) from pu_g to the drivers' gate: the pulse's both
  edges come a device delay D later, clk_bb does not move. A CMOS delay is longest at ss, as C is;
  in W it is 0.83 W at ss 105 C and 0.21 W at ff -20 C, so it closes most of the spread.
- Csb 2.97 -> 2.214 fF, Ctf 0.825 -> 1.581 fF: +12 codes, with the total on zc unchanged so that
  the step (ps a code) stays. Adding to Ctf alone moves the level by (1 - V_1 / vdd), about a
  quarter, of a code per 0.063 fF: +0.756 fF on Ctf alone moved clk_bb 0.63 ps at ss 105 C, the
  same moved from Csb 2.92 ps (12 codes x 0.243 ps).

D measured with the bench's own pulse_gen deck (the saved "delay" decks of each condition, code 64,
the candidate against the same deck's saved run): pulse centre later by D, width wider by dW.

| condition | D ps | dW ps (share %) | predicted e_off ps at 0 / 127 | predicted null code | predicted margin to 0 / 127, sigma |
|---|---|---|---|---|---|
| ss 105 C | 26.99 | +5.4 (17.7) | -13.8 / +16.5 | 58.0 | 4.60 / 5.49 |
| ss -20 C | 23.68 | +4.1 (20.1) | -13.6 / +16.1 | 58.2 | 4.55 / 5.38 (top from two codes) |
| tt 105 C | 19.40 | +2.9 (18.6) | -24.4 / +18.1 | 73.0 | 8.13 / 6.02 |
| tt -20 C | 17.34 | +2.5 (19.9) | -28.3 / +16.1 | 81.0 | 9.43 / 5.36 |
| ff 105 C | 14.90 | +2.4 (19.9) | -37.0 / +20.9 | 81.1 | 12.33 / 6.98 |
| ff -20 C | 13.39 | +2.2 (19.8) | -47.6 / +14.1 | 98.0 | 15.85 / 4.68 |

Prediction: e_off(code) = e_off of the bench's row - D + 12 x (the row's slope); the ring locks to
the pulse, so it moves D with it. Not in the prediction: the wider pulse's effect on the injection's
null (A) and on beta. The step is unchanged (0.24 ps a code at ss, 0.4985 at ff -20 C: on the 0.5
aim, not under it with margin). The chain stretches the pulse (its falling edge is slower than its
rising one): ss -20 C goes to 20.1 % of T0, over the 20 % aim; a balanced chain (or V_2 a little
higher) is the next step.

## The bench on the candidate
Tree: branch sstrim at the commit of this note with ip/pulse_gen.sp replaced by the candidate (a
copy of ip/, benches/ and signoff/ in a scratch folder), `python3 benches/inj_block.py --corners ss
--temps 105` and `--corners ff --temps -20`, schematic, locked runs on the candidate (not reused).

| condition | T0 ps | width ps (share %) | beta early / late | clk_bb - centre ps | e_off ps at 0 / 64 / 127 | ps a code (mid residual ps) | null code | margin to 0 / 127, sigma | verdict | cost |
|---|---|---|---|---|---|---|---|---|---|---|
| ss 105 C | 210.9 | 37.95 (18.00) | 0.369 / 0.586 | -40.42 | -13.93 / +0.90 / +16.71 | 0.241 (0.41) | 58.6 (line) | 4.64 / 5.57 | FAIL: the null is not confirmed (codes 57 and 60 decide alike at zero shift) | 16.0 + 14.3 = 30.4 |

Read: at ss 105 C the candidate does what the arithmetic said (predicted e_off -13.8 / +16.5 ps
at the ends, null 58.0, margins 4.60 / 5.49 sigma); the null is on the trim with more than 3 sigma to
each end, against -42.3 before. The bench still fails the condition: the line through three codes
puts the null at 58.6, but e_off is +0.90 ps at code 64 and code 60 decides below the null, so the
null lies between codes 60 and 64 (about 60.3 by the local slope); the line's 0.41 ps residual is 1.7
codes, more than the confirmation's one code each side allows. The confirmation rule (floor - 1 and
ceil + 1 of the line's null) fails wherever e_off bends by more than about a code; the bench, not
the candidate, is where that is to be mended (for example a bisection over codes at zero shift
between the line's neighbours). Beta and the share stay inside their aims; the share rose from
15.4 to 18.0 %.
ff -20 C on the candidate: the locked runs finished (share 19.85 %, beta 0.206 / 0.243 against
0.212 / 0.254 before, clk_bb - centre -40.35 ps, 22.8 core-minutes); the replays were stopped
unfinished at the time limit: no null code there.

## Not run
The bench on the candidate at tt (both ends), ss -20 C, ff 105 C and (replays) ff -20 C; tt 25 C; the doubled wire
load; mismatch (sigma taken as 3 ps); the loop. The cause of the extra 6 to 8 ps at ss on the shared
clock net is not found; a stronger clk_bb driver (with the pulse's copy and its load twin) is the
untried lever there.
