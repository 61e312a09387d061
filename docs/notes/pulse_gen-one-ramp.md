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
FIGURES_TABLE

## What was run and what was not
RUNS_TEXT
