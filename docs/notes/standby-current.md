# The static current with en low: the output buffers' input networks, 0.26 to 1.04 mA

The specification's table of ports says of en: "low: no static current". Measured, that does not
hold: with en low the macro draws 0.26 to 1.04 mA, 99 % of it (99.0 to 99.5 %) in the eight d2s_buf input
networks (the four buffers and the four dummies), which have no enable.

## What was run
`python3 benches/power.py standby` (make standby), bench code of commit 0c89f4f, schematic,
standalone: an operating point of the whole macro (ilcm_analog) with en, den and inj_en low (kit
tie cells), the reference held low behind its two kit inverters, the band, DAC and trim at the
logic's reset values (32, 512, 16), the loop bench's loads on the outputs and its ibias mirror, at
each corner's vdd and parameters at -20 and 105 C. Each block instance's supply comes through a 0
V source of its own (the deck is generated from ip/ilcm_analog.sp and ip/ring_osc.sp,
benches/power.py split_supply), and the blocks' sum must equal the whole supply within 0.1 % +
1 nA: it did within 2.6e-5 % at all six. Cost: 1.08 core-minutes on one core for the six
operating points (a busy machine).

| corner | temp | whole supply (uA) | 4 d2s_buf | 4 d2s_dummy | 4 dcd | all the rest | ibias pin |
|---|---|---|---|---|---|---|---|
| tt | -20 C | 468.9 | 255.8 | 210.2 | 2.82 | 0.06 | 0.002 |
| tt | 105 C | 669.5 | 366.4 | 297.2 | 2.98 | 2.87 | 0.25 |
| ss | -20 C | 257.0 | 139.0 | 115.7 | 2.24 | 0.05 | 0.001 |
| ss | 105 C | 416.7 | 226.1 | 186.3 | 2.34 | 1.98 | 0.17 |
| ff | -20 C | 801.7 | 441.9 | 356.1 | 3.70 | 0.07 | 0.003 |
| ff | 105 C | 1036.2 | 572.8 | 455.5 | 3.92 | 3.99 | 0.35 |

standby_ua_max = 1036.24 (ff 105 C). "All the rest" is the ring (its cells, tail DAC and replica
bias, 0.02 to 2.8 uA), the pulse generator, detectors, dividers and kit gates: leakage, largest at
105 C. The ibias pin takes next to nothing with en low (the tail DAC blocks it). The earlier look
(about 0.47 mA at tt -20 C, 0.80 mA at ff -20 C) agrees; the hot ends, not looked at before, are
higher still.

## Which blocks and why
- d2s_buf and d2s_dummy (d2s_in, the input network: coupling capacitors, two inverters each
  self-biased through Rf = 1 Mohm, two inverters into a weak latch). The coupling capacitors block
  the ring's level, so each stage-1 inverter sits at its own trip point whatever the ring does, on
  or off: both its devices conduct (57 uA a buffer at tt 25 C, docs/notes/d2s_buf-static-state.md).
  A real buffer draws 20 to 26 % more than a dummy (64 against 53 uA at tt -20 C, 143 against
  114 uA at ff 105 C): most likely stage 3 and its twin on c, which the dummy lacks, conducting a
  little with c and d short of the rails (the weak latch leaves them within about 0.1 V); the
  levels of c and d were not printed in this run.
- dcd: the reference divider of each detector (450k + 100k + 450k, 1 Mohm across the supply:
  0.7 uA each by design, dcd.sp's header).

## Fix (proposed, not made)
The leaves are not changed here: the loop's presets and the held rows rest on them. Proposal:
- d2s_in (so d2s_buf and d2s_dummy alike, the dummy staying the buffer's input network by
  construction) takes an enable, as div2 does: en low pulls stage 1's input ga to vss (an NMOS from
  ga to vss, gate en_b) and gb to vdd (a PMOS from gb to vdd, gate en). Then a = vdd and b = 0,
  c = 0 and d = vdd, the state the latch already holds, and stage 3 rests at a rail: leakage only.
  With en high both switches are off; each adds its junction and gate-drain overlap to ga or gb
  (a one-fin device: a few tenths of a fF against the 2.8 fF of that node, an estimate), so the input capacitance
  that the quadrature and the duty rows see moves a little and must be measured again
  (docs/notes/d2s_buf-input-cap.md), as must the buffers' duty and the quadrature bench. en_b
  comes from one kit inverter at the macro's level. On en rising, ga and gb settle through Rf in
  about 2 ns (the buffer's own start-up), inside the sequencer's 40 reference cycles of bias wait.
- Saving: 99 % of the standby current (0.46 of 0.47 mA at tt -20 C, 1.03 of 1.04 mA at ff
  105 C), leaving the dcd dividers (2.2 to 3.9 uA; an enable on them would remove that too) and
  leakage (up to about 4 uA at ff 105 C).
- The loop's rows would need their runs again after it (the presets were found with these
  leaves).

A candidate that keeps the leaves as they are (the buffers', dummies' and dcd's supply switched
by en at the macro's level, measured on a copy of the macro: 0.053 to 6.9 uA, leakage only) is in
the note "The output buffers' supply switched by en: a candidate for 'no static current'".

Until then the datasheet gives the measured standby current, and the list of what is open holds
it (signoff/pending, standby-current).

## A solver note
The split deck's operating point at tt -20 C failed with KLU (gmin stepping, true gmin stepping
and source stepping all failed), while the same deck with the macro unsplit solved with KLU
(468.90 uA). With `.option sparse` the split deck solves, to the same 468.90 uA; the standby
mode uses the sparse solver (benches/power.py OP_OPTIONS), with the macro decks' 10 Gohm rshunt
(docs/notes/macro-op-cold.md).

## Pending entries before 2026-12-21, moved here from signoff/pending
The list's entries were cut to 60 words; their earlier full text, with its runs:

- `standby-current`: missed: with en, den and inj_en low the macro draws 257 uA (ss -20 C) to 1036 uA (ff 105 C; tt -20 C 469 uA, ff -20 C 802 uA), not the port table's "no static current": 99 % of it in the eight d2s_buf input networks (four buffers, four dummies: stage 1 self-biased at its trip point, no enable), the dcd dividers 2.2 to 3.9 uA, leakage up to 4 uA (python3 benches/power.py standby, make standby, schematic, standalone, bench code of commit 0c89f4f; docs/notes/standby-current.md); a candidate, not in the macro yet, switches the buffers', dummies' and dcd's supply with en (d2s_supply: a 512-fin PMOS header and a clamp to vss; d2s_buf's ports and the leaves unchanged): 0.053 uA (ss -20 C) to 6.9 uA (ff 105 C), leakage only, the d2s_buf block deck 0.1 to 0.7 ps slower at tt (0.2 to 0.9 ps at ss) with duty within 0.14 points, the buffers' supply about 3.6 mV low at their running current at tt and 5.3 mV at ss, the ring at 16 x fref in the power bench at tt and ss (python3 benches/standby_candidate.py, bench code of commit 15bb0a7, ss with --corner ss at commit 89b1e79, on a copy of the macro, schematic; docs/notes/standby-enable-candidate.md); not taken yet because it changes ilcm_analog, on which the loop's held rows, the quadrature bench and the power bench were run: they must be run again on it (the loop alone about two hours of one core)
