# Ring: threshold mismatch of the bias path spread the frequency by ~14 % sigma

Seen (benches/ring.py mismatch, tt 25 C, band 20, DAC code 512, 16 fixed seeds, every device of
the ring and of its taps' input networks with delvtrand drawn at sigma 15 mV * sqrt(2 / nfin),
schematic; 1/8 replica with a 4-fin OTA pair and 8-fin mirror, DAC sense 1 fin, 96-fin loads):

| offsets on | sigma of f | span of f (16 seeds) |
|---|---|---|
| every device (283) | 13.8 % | 2.96 to 5.40 GHz (56 % of the mean) |
| tail_dac N0 alone | 6.9 % | 3.92 to 4.87 GHz (22 %) |
| replica_bias alone (15 devices) | 16.6 % | 2.85 to 5.80 GHz (67 %) |

(The replica alone draws a larger figure than all devices together: with 16 seeds the sigma itself
is uncertain by about 18 %, and the draws of the two runs differ device by device.)

Cause: the ring's frequency follows the replica's current over its target swing,
f ~ I_rep / (C V_target), because the replica loop gives the ring's loads the resistance that drops
V_target at I_rep. So an offset at the replica's OTA input (counted twice at r through the halving
divider; 4-fin pair: 10.6 mV sigma per device), in its tail (36 fins) or in its load (12 fins)
moves the whole ring, as does N0, the diode that sets every current of the ring (6 fins, 8.7 mV).

Fix taken: the replica became a 1/2 copy of a stage (tail 144 fins, load 48, input 64: ~0.5 mA,
a quarter of a milliwatt more), the OTA pair and mirror 64 fins each, the DAC's sense device 4
fins (its mismatch scales the DAC's whole span). Result (same bench, band 20, code 512, 16 seeds,
tt 25 C, the design with the 1/5600 DAC unit and CU 3.6 fF; taps as they stood at 06:14 UTC):
sigma 5.4 % of the frequency, span 4.33 to 5.29 GHz (20.7 % of the mean 4.64 GHz; nominal 4.69 GHz).

Still open: what is left is about what N0 alone gave (6.9 % sigma before), so N0 now sets the
figure, and it is about twice the largest band step (~3 %). The band search absorbs it (the bands
move together, their overlap stays), but it eats range margin: 3 sigma is ~16 %. More fins on N0
do not help at its length: at a fixed current and length, a device in strong inversion has a
current sigma that does not fall with more fins (sigma_VT falls as 1/sqrt(nfin), but so does the
overdrive that divides it), and the pin's 20 uA is fixed. The way left is length: with the
mismatch given per fin count, a long-channel mirror chain (N0 and the replica's tail at one long
length, several times 42 nm, more fins at the same density) lowers gm/Id at a fixed current; it
was not run here (the tails' ratio to a long N0 would then move with the corner).

## Pending entries before 2026-12-21, moved here from signoff/pending
The list's entries were cut to 60 words; their earlier full text, with its runs:

- `ring-bias-mismatch`: open: the ring's frequency under threshold mismatch is 5.4 % sigma (16 seeds, tt, band 20, python3 benches/ring.py mismatch), about twice a band step; the band search absorbs it, but 3 sigma (16 %) exceeds the range margin at the bottom (ff 105 C: 2.98 GHz against 3.2 GHz, 7 %); tail_dac's N0 sets most of it; met as failures in the quadrature bench at ff -20 C: 4 of 32 mismatch seeds (14, 17, 28, 30) found no band that reaches 3.2 GHz, each ring faster than that at band 63 and its lowest codes (QUAD_JOBS=4 python3 benches/quadrature.py ff, tree of commit cefa180; docs/notes/quadrature-bench.md)
