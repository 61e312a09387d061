# d2s_buf: a DC-coupled first stage tried against the duty and edge spread (candidate, not in the macro)

Why: the quadrature bench's sensitivity run at tt (docs/notes/quadrature-bench.md, "Which devices
set the error") puts both quadrature rows on the output buffers' mismatch. The committed buffer's
first stage is a pair of AC-coupled, resistor-self-biased inverters, whose threshold offset goes
into the duty in full (docs/notes/d2s_buf-mismatch.md). The candidate
(docs/notes/d2s_buf-dc-candidate.sp, the same subcircuits and ports as ip/d2s_buf.sp) decides on
the differential input itself: two NMOS pairs of 16 fins a device with PMOS mirror loads, one with
its inputs swapped, into the committed stage 2, latch and stage 3. Its offset is an input offset,
which moves the two crossings of a cycle in opposite directions, so the duty error is about
Vos / (pi x Ad) (an estimate: about 0.6 % sigma at 15 mV x sqrt(2/nfin) and Ad about 0.3 V).
ip/d2s_buf.sp is not changed (the loop's held rows depend on it).

## The block-level mismatch run
`python3 benches/d2s_mismatch.py CELL_FILE tt --n N --seed 1`: N buffers, each driven by its own
ring-stage stand-in at 4 GHz (the stand-in of the d2s_buf block deck, case n40: swing about 0.3 V,
not regulated) and loaded by a kit INVx4 into 5 fF; delvtrand with sigma 15 mV x sqrt(2/nfin) on
every transistor of the buffers (none on the stand-ins, the kit cells and the sources), one
numpy default_rng(1) draw a device; figures over 8 to 10 ns (eight cycles). Schematic, tt, one
ngspice process, run under nice -n 5 on a busy machine.

Committed buffer (ip/d2s_buf.sp), 32 instances, `python3 benches/d2s_mismatch.py ip/d2s_buf.sp tt
--n 32 --seed 1 --tag committed`: duty mean 50.52 %, sigma 0.75 %, largest |duty - 50 %| 1.74 %;
rising delay 30.66 ps mean, 1.07 ps sigma; falling delay 31.97 ps mean, 1.22 ps sigma; static
current 73.6 uA (both inputs at vdd - 0.15 V). That run wrote its waveforms without a header (the
script's first version lacked wr_singlescale and wr_vecnames) and failed reading them; the figures
above are its waveforms read by the same measurement (buffer_figures) from the pairs of columns,
and its input capacitance lines were empty (an echo of an indexed vector; fixed since, not rerun).
About 11 minutes of one core (from the process's run time: the run failed before its cost line). These agree with the scratch Monte Carlo of
docs/notes/d2s_buf-mismatch.md (0.85 % and 1.09 ps over 16 instances at 4.8 GHz).

Candidate (docs/notes/d2s_buf-dc-candidate.sp), 16 instances, `python3 benches/d2s_mismatch.py
docs/notes/d2s_buf-dc-candidate.sp tt --n 16 --seed 1 --tag dc_candidate` (cpu_minutes = 5.0):
duty mean 48.68 %, sigma 1.90 %, largest |duty - 50 %| 4.02 %; rising delay 41.93 ps mean,
2.71 ps sigma; falling delay 38.64 ps mean, 2.53 ps sigma; input capacitance 1.70 fF a side at
3.2 to 4.8 GHz (the committed buffer: 0.65 to 0.80 fF, docs/notes/d2s_buf-input-cap.md); static
current 232 uA.

Outcome: not taken. As sized, the candidate is worse on every figure: 2.5 times the duty spread
and the edge spread of the committed buffer, 1.3 points of systematic duty error, more than twice
the input capacitance and three times the current. Cause not verified: the most likely one is the
stage's slow output (16-fin drains and mirror loads on a and b, about 10 ps more delay), which
lets stage 2's own trip-point offsets (3-fin inverters) and the 4-fin mirror loads' offsets move the
edges more than the pairs' smaller input offset gains; the mirror amps' two edges are also unequal
(the 48.7 % mean). Not tried: the mirror loads and tails resized for a faster output, fewer pair
fins with the input capacitance held near 0.7 fF, a differential stage 2. The sensitivity run
shows that the later stages carry offsets of the same order as the first on some outputs, so a
first stage alone, however good, leaves part of the error: a duty-correction loop or a trim after
the buffers is the other way left open.
