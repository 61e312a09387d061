# dcd: first full run at tt, and what it showed

Run: the previous version of benches/blocks/dcd.sp (first segment 150 ns, not 250 ns), tt,
25 C, in a scratch folder with the same header and kit cells (14.7 min). Figures from its log:
- final levels (V) over the last 8 ns of each segment: 60 % (59.76 % at the pin): hi 0.70, lo 0;
  54, 50, 46 % (53.76, 49.76, 45.72): hi 0, lo 0; 44, 40 % (43.72, 39.72): hi 0, lo 0.70.
  56 % (55.76 % at the pin, from rest): hi still 0 at 150 ns; hi rose at 152.6 ns (settle_ns).
- hi comparator offset +4.3 mV (0.6 % of vdd); divider taps 0.5495 and 0.4496 vdd;
  power 0.90 uW (one detector, 4 GHz input at 50 %, clk 250 MHz; the input pin's resistive
  power comes from the driver and is not in this figure).

Problems seen and the fixes made in the deck (the fixed deck has not been run yet):
- The decisions printed as raw voltages: `let x = a > b` kept a, not a 0/1. Fix: if/else.
- off_lo_mv read 21.6 mV: the measure took the first crossing of lo, which was the SR latch
  leaving its power-up state at the first clock, not the threshold. Fix: cross=last.
- ripple_mv read 7.4 mV: the window (40 ns) held the tail of the settling from the 54 % segment.
  Fix: a 2 ns window at the segment's end.
- 56 % did not decide within 150 ns: the kit INVx2 takes 0.24 % off the duty, and the +4.3 mV
  offset takes 0.6 % off the margin, leaving 0.16 % of vdd to settle into (about 6 tau).
  Fix: first segment 250 ns. Open: the margin at 56 % (and 44 %) is thin. The offset's cause is
  not found yet; a larger Cavg/tau would not change it.
