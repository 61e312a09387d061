# pulse_gen: one ramp from the ring's tail current (the candidate, docs/notes/pulse_gen-one-ramp-candidate.sp)

(The injection redesign of docs/notes/injection-redesign.md: a candidate, not in the macro. Where this note
says ip/, rtl/ or "the product", it means the tree that the patch docs/notes/injection-redesign.patch gives.)

## What it is
One ramp node r, precharged to vdd, is discharged by a copy of the ring's tail current (an NMOS on
the ring's vbn, l=42n as the tails, 40 fins) into a copy of a stage's capacitance (a band copy on the
band bits, a copy of Cfix, and the taps' own load). Three taps c1, c2, c3 follow r through 20 fF
capacitors; before the ramp starts their levels are set by charge sharing with capacitors reset to
vss (c3 keeps vdd, c2 goes to 0.79 vdd, c1 to 0.64 .. 0.89 vdd by the trim); three identical
comparators trip as the taps reach their common trip point, in the order c1 (clk_bb), c2 (pulse
start), c3 (pulse end). The times are level differences (fractions of vdd, capacitor ratios) over the
ramp's slope (the ring's C/I), so the width and clk_bb's place about the pulse are shares of the
ring's period, and the comparators' trip point (a CMOS quantity) drops out. The ramp current is
steered (between r and vdd by a pair whose gates swing to a rail von = 0.78 vdd, make before break):
its source never stops, its drain stays near 0.2 V. The trim is a capacitor ratio on c1's level:
its step is a level over the ramp's slope, so it follows the ring too. With no ramp (vbn at vss) an
RC backstop sets clk_bb and ends any pulse; the reference's falling edge resets everything. The
topology and every size's reason are in the netlist's header; the failures met on the way in the
note "pulse_gen (one ramp): design failures met on the way".

Ports (the detector interfaces): ref, tr6..tr0 (code up = clk_bb later, 64 mid), vbn (gates only),
b5..b0, pulse, clk_bb, vdd, vss. ring_osc brings vbn out (before vdd); ilcm_analog passes vbn and
the band bits.

## Figures
No command writes this section: benches/pulse_share.py (the redesign's, which takes --corners,
--temps and --bands) prints these figures to its log. The figures below are the ones recorded in
the notes and in the redesign's tree; schematic, standalone.

| figure | tt | ss | ff | aim | recorded in |
|---|---|---|---|---|---|
| share of the period, % | 18.16 | 15.80 (105 C) | 19.10 (-20 C) | 15 to 20 | a |
| share over the corners, both temperature ends and tt bands 0 to 63, % | 15.8 to 19.3 | | | 15 to 20 | a |
| beta early / late | 0.369 / 0.455 | 0.362 / 0.588 | 0.206 / 0.245 | each >= 0.25 | a |
| trim, ps a code | 0.36 | 0.26 | 0.52 | <= 0.5 | a |
| trim, ps a code, the mean step over the 7-bit range | 0.36 | 0.26 | 0.50 (0.47 to 0.52) | | b |
| reference source's edge to the pulse's centre, ns | 0.433 | 0.551 | 0.362 | | b |
| pulse width, ns | 0.0467 | 0.0330 | 0.0627 | | b |
| clk_bb's rise before the pulse's centre at code 64, ns | 0.029 | 0.023 (to about 1 ps) | 0.039 (to about 1 ps) | | b |
| supply with ref stopped, uA | 132 to 164 over the corners | | | about 20 | a |

a: the note "The injection redesign: built as a candidate, not in the macro", section "Figures of
the blocks". b: the model's corner table in the redesign's tree (model/ilcm_corner_values.sv of the
patch), from benches/pulse_share.py at tt 25 C, ss 105 C and ff -20 C.
The same pulse_gen in the locked ring with the detectors: the note "The injection block bench
(benches/inj_block.py)", section "The redesign at every corner".

## What was run and what was not
Run: benches/pulse_share.py on the redesign's tree, at tt 25 C, ss 105 C and ff -20 C, at both
temperature ends and over the tt bands 0 to 63, with the pulse_gen of a commit of the redesign's
working branch (a tree not kept in the history; the netlist beside this note, commit 47eacae, and
the patch's ip/pulse_gen.sp hold the design). Not recorded in the notes: each run's command line,
its cost and its per-condition table.
The comparators' timing sigma (about 1.1 ps at tt, 1.4 ps at ff -20 C) is the netlist header's
estimate from the devices' threshold sigma. Open: the share's fall with temperature (the note
"pulse_gen (one ramp): design failures met on the way").
