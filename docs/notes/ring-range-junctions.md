# Ring: with junctions the range missed its top at ss 105 C; four sizing attempts

Seen (before this change, 5-bit bank, CU 5.8 fF, Cfix 66 fF per side, 64-fin loads): once every
device carried its junction areas, band 0's top at ss 105 C fell from 4.97 to 4.55 GHz, below the
specification's 4.8 GHz, and at ss 105 C the DAC spanned only 2.7 to 5.4 % while adjacent bands
stepped 4.7 to 5.6 %: the bands left gaps (overlap -16.5 % at worst).

Cause: the junctions add a few fF per side of fixed load that no band removes; the fixed capacitor
left no room for it at the slow corner; and the 5-bit bank's top step was larger than what the DAC
could span at ss, where more tail current raised the swing more than the frequency.

Attempts (bench ring, benches/ring.py, schematic, with the taps' input networks, wmult = 1; these
design runs used RING_BANDS=0,1,62,63; figures in GHz):

| run | change | ss 105 C top (band 0, code 1023) | ff -20 C bottom (band 63, code 0) | DAC span ss band 0 / band 63 |
|---|---|---|---|---|
| v2 | 6-bit bank, CU 3.3 fF, Cfix 54 fF, loads 96 fins, DAC unit 1/800 | 5.68 | 2.92 | 8.6 % / 8.4 % |
| v3 | loads back to 64 fins, CU 3.6 fF, DAC unit 1/1100 | 5.01 | 2.57 | 4.5 % / 1.7 % |
| v4 | loads 96 fins again, DAC unit 1/1200 | 5.57 | 2.74 | 6.3 % / 6.6 % |
| v5 | replica 1/2 scale, OTA 64 fins (for mismatch), DAC sense 4 fins, unit 1/4800 | 6.27 | 2.75 | 10.6 % / 12.9 % |

v3 is recorded in docs/notes/ring-dac-span-ss.md (the 64-fin loads leave triode at ss). The
design kept is v5 with the DAC unit cut to 1/5600 (Kdac at ss was 0.57 MHz per LSB near 4.8 GHz)
and CU raised to 3.8 fF (the taps' stand-ins had changed meanwhile and the ring ran ~2.5 % faster,
which took the bottom at ff -20 C towards the 2.9 GHz aim).

Result (bench ring, full sweeps, schematic, wmult = 1, the leaves as they stood at 06:27 UTC):

| corner, temperature | f_low | f_high | overlap | largest band step | smallest DAC span |
|---|---|---|---|---|---|
| ss 105 C | 1.56 | 6.42 | 70.5 % | 3.14 % | 9.26 % |
| ff -20 C | 2.82 | 10.81 | 67.3 % | 3.15 % | 9.32 % |

Monotonic in band and code at both. Partial runs of the same design (bands 0-3 or 60-63 only):
ss -20 C top 7.07 GHz, ff 105 C bottom 2.99 GHz; tt 25 C bands 20-30 hold 4 GHz at band 26, code 453.
With every wire load doubled (RING_WMULT=2): ss 105 C top 6.30 GHz (-1.8 %), ff -20 C bottom
2.81 GHz (-0.15 %). Not run with this design: full sweeps at tt -20 and 105 C, ss -20 C, ff 105 C.
