# d2s_buf: the first stage's threshold mismatch sets the duty spread

Seen (scratch Monte Carlo, tt, 4.8 GHz, 16 instances, delvtrand of sigma 15 mV * sqrt(2/nfin) on
the buffer's devices only, stand-in ring stage without mismatch):
- first stage at 1 fin per device, Cc 1.5 fF: duty sigma 1.30 %, rising-edge delay sigma 1.9 ps;
  with mismatch on stage 1 alone 1.00 % / 1.5 ps, stage 2 and latch 0.54 % / 0.7 ps,
  stage 3 0.10 % / 0.2 ps.
- first stage 2 fins, Cc 2 fF: 0.92 % / 1.26 ps (stage 1 alone 0.74 %, stage 2 0.26 %, latch
  0.08 %). First stage 3 fins, Cc 3 fF: 0.77 % / 1.0 ps, but 0.9-1.07 fF input capacitance.
- the design as committed (2n/3p first stage, Cc 2 fF): 0.85 % / 1.09 ps, mean 51.0 %.

Cause: the self-bias holds the average of the clipped first-stage output at the stage's input
bias, so each side's duty follows its own trip point (about (vdd/2 - Vm)/(pi*A + vdd), A the
coupled amplitude): a threshold offset of the stage moves the duty instead of cancelling. Most of
the rising-edge delay spread is this duty error (half of it appears on each edge).

Fix taken: a 2-fin first stage (the largest within the input capacitance aim). Not fixed: the
committed buffer's spread is about 0.85 % sigma; with 128 samples (32 seeds, 4 outputs) its worst
case alone could reach about 2.5 %, and the rising-edge delay spread about 1.1 ps is large
against the 3 ps quadrature row. Options left open: a larger first stage at the cost of
input capacitance (3 fins: about 0.77 % and 1.0 fF), or a duty-correction loop.
