# div2 with its reset: every corner at -20 and 105 C, and the macro's operating point in reset

Runs (schematic, transistors; block deck benches/blocks/div2.sp, the chain of three div2 on the
transistor ring-stage stand-in; each point an operating point solved with en low and en released
at 0.2 ns through a kit buffer; no uic, no nodeset):

| corner, temp | op in reset | 3-5 GHz points | grid 1-8 GHz divided | ratios, cycles 8-60 after the release | transitions with en low (9 ns, input running) | chain current, en low, input running / static | rest ck / ckb (en high, input static), transitions 1-8 ns | rest current | power at 4 GHz | input cap a side at 4 GHz |
|---|---|---|---|---|---|---|---|---|---|---|
| tt 25 | solves | 5 of 5 | 1-8 GHz | 2.000 / 3.998 / 8.000 | 0 / 0 / 0 | 7.2 / 6.7 nA | 0.047 / 0.635 V, 0 | 89.7 uA | 29.0 uW | 0.283 fF |
| tt -20 | solves | 5 of 5 | 1-8 GHz | 1.999 / 4.000 / 8.000 | 0 / 0 / 0 | -1.5 / 0.6 nA | 0.043 / 0.642 V, 0 | 79.0 uA | 26.4 uW | 0.279 fF |
| tt 105 | solves | 5 of 5 | 1-8 GHz | 1.999 / 3.998 / 8.000 | 0 / 0 / 0 | 176 / 154 nA | 0.055 / 0.624 V, 0 | 109.2 uA | 34.6 uW | 0.287 fF |
| ss -20 | solves | 5 of 5 | 1-8 GHz | 1.998 / 3.997 / 8.000 | 0 / 0 / 0 | -7.9 / 0.4 nA | 0.065 / 0.620 V, 0 | 44.7 uA | 19.5 uW | 0.286 fF |
| ss 105 | solves | 5 of 5 | 1-6 GHz (8 GHz: no) | 1.997 / 3.998 / 8.000 | 0 / 0 / 0 | 113 / 108 nA | 0.053 / 0.595 V, 0 | 69.0 uA | 25.4 uW | 0.291 fF |
| ff -20 | solves | 5 of 5 | 1-8 GHz | 2.000 / 4.000 / 8.000 | 0 / 0 / 0 | 1.6 / 1.0 nA | 0.046 / 0.673 V, 0 | 131.1 uA | 37.2 uW | 0.279 fF |
| ff 105 | solves | 5 of 5 | 2-8 GHz (1 GHz: no) | 2.000 / 4.000 / 8.000 | 0 / 0 / 0 | 256 / 212 nA | 0.059 / 0.655 V, 0 | 165.7 uA | 48.7 uW | 0.284 fF |

Ratios are each stage's mean period in input periods (div2, div4, div8). The chain current with en
low is leakage (the negative values are the stand-in's coupled current averaged over a window that
is not a whole number of its cycles). The 1 GHz miss at ff 105 C is the one of
docs/notes/div2-low-frequency.md (outside the specification's range); 8 GHz at ss 105 C is outside
it too. The rest current (en high, input static) is the first stages at their trip point, as
before the reset. Cost: 7 to 10 core-minutes a corner (429 to 618 s of one core).

The macro's operating point in reset (benches/blocks/macro_op.sp, schematic, the whole ilcm_analog
with en low and inj_en low, band 32, DAC 512, trim 16). Two sets of runs: A, on a copy of ip/ taken
while pulse_gen still had its old ports (its instance line put back to them), and B, on ip/ as it
stands with pulse_gen on the trim ports (bash benches/run_block.sh macro_op CORNER --temp T):

| corner, temp | A: op with en low, supply current | B: op with en low, supply current | dividers in reset (outp / outn) | divider transitions in 5 ns after the release |
|---|---|---|---|---|
| tt 25 | solves, 539 uA | solves, 539 uA | 0 / 0.70 V | 0 |
| tt -20 | solves, 469 uA | fails | 0 / 0.70 V (A) | 0 (A) |
| tt 105 | solves, 669 uA | solves, 670 uA | 0 / 0.70 V | 0 |
| ss -20 | fails | fails | - | - |
| ss 105 | solves, 417 uA | solves, 417 uA | 0 / 0.665 V | 0 |
| ff -20 | solves, 802 uA | fails | 0 / 0.735 V (A) | 0 (A) |
| ff 105 | solves, 1036 uA | solves, 1036 uA | 0 / 0.735 V | 0 |

Every failure is the same: dynamic and true gmin stepping and source stepping fail, then the
transient op ("trouble with node pib", the bench mirror that feeds ibias; with a resistor in its
place, trouble at ibias). Found by taking blocks out of a scratch copy of the macro (op only):
- ss -20 C, set A: without the output buffers, without the detectors, without pulse_gen, without
  the duty detectors or without the dividers it still fails; without ring_osc (its outputs tied to
  vdd through 1 kohm) it solves (257 uA).
- tt -20 C, set B: without ring_osc it solves (469 uA); putting back the set-A copy of one of
  pulse_gen, bbpd, inj_switch or band_bank alone, of bbpd and inj_switch together, or of bbpd,
  inj_switch and band_bank together (with the new pulse_gen) does not make it solve; set A itself
  solves again.
So the cold failures need ring_osc, and came back with the changes of the injection and detector
blocks between the two sets (pulse_gen's trim, bbpd's input network from 2 to 16 fins, inj_switch
to coupling capacitors), which no single swap undoes; they are not in the dividers, which sit at
their rails in reset.
With en low the tail DAC opens the ibias path, so ibias is held only by leakage. Open.

The supply current with en low is far from zero: the four d2s_buf and four d2s_dummy have no enable
and rest at their trip point (about 57 uA each at tt, docs/notes/d2s_buf-static-state.md): the
specification's "en low: no static current" is not met by the buffers. Open (the buffer's first
stage is being redesigned).

After the release the ring had not started within 5 ns at any corner (its bias rises over about
30 ns at tt, a scratch 30 ns run of the same deck, and a balanced noiseless ring grows only from
numerical asymmetry); the dividers held still through it, with no spurious edge.
