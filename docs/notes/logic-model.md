# The macro's real-number model: what it is, and what bit on the way

model/ilcm_analog_model.sv (top, reads the parameter file of +params=FILE, its format in the
header), with one model a block: ilcm_pulse_model (pulse_gen), ilcm_ring_model (ring, band bank,
tail DAC, the injection's pull), ilcm_bbpd_model (detector: offset, trim, seeded noise),
ilcm_div_model (three div2), ilcm_dcd_model (four duty detectors). Each header writes its equations,
its assertions, and where it is optimistic. model/ilcm_closed_loop.sv closes the RTL around it for
model/tb_model.sv (run_cold_start.sh, run_step.sh) and the logic benches.

Checks: `bash model/test_params.sh` (14 checks: the test file loads; a missing key, an unknown key,
a garbled value, a third field, a bare key, a key given twice, beta out of range, nb against the
port, a band whose codes do not raise the frequency, bands out of order and a missing file each stop
the model with its message); run from tests/rtl/run.sh.
Both simulators: the cold start with model_params_typ.txt prints the same four lines in Icarus 13
and Verilator 5.046 (3.1580 us, band 24, code 513, 787 cycles), and `run_step.sh` with a 20 ps step
from band 24, code 520, trim 16 prints the same 69 lines in both.

## Tool facts found here (each met as a failure, each worked around in the model)
- Verilator 5.046 computes `$realtime * 1.0e-9` from the whole nanoseconds: 1.125 ns gave 1e-9
  (a 3-line scratch test), so the ring model's phase never advanced inside a nanosecond and the
  ring did not toggle. Fix: copy $realtime into a real variable first, then scale.
- Icarus 13: a value passed into a task and used by a thread that the task forks (join_none) was
  overwritten by the task's next call (both threads saw the second value; Verilator kept them
  apart). The ring model forks nothing: one process sleeps until the phase reaches the next edge
  and checks again on waking, since a pulse or a code change may have moved the phase meanwhile.
- Icarus 13: no method call on a method's result (`key.substr(3, p).atoi()`: syntax error);
  a function cannot have output arguments (the number parser is a task); a string array filled by
  an assignment pattern at its declaration read back wrong (the reader saw a key name where the
  pattern had ""): the key names are assigned one by one; `c ? "lo" : "mid"` as a %s argument is
  padded to the longer string ("f_b17_ hi_hz"): the name is built with if/else first.
- Verilator 5.046: a typedef inside a task stops the build with an internal error (V3EmitCFunc,
  "Unknown node type reached emitter: TYPEDEF"): typedefs at module level. `%+.2f` is refused.
- Verilator 5.046's $sscanf returns -1, not 1, for "%f%s" on "2.5e8" (nothing left for %s): the
  reader parses "%f" alone, then checks separately that nothing follows the number.

## Where the model is optimistic (also in each header)
The pull of a pulse is linear in the error over the whole cycle; the DAC and band bank settle at
once; the ring has no jitter of its own (the detector's noise stands for it); the detector has no
metastable window or hysteresis; the duty detector's RC average is settled at once. The model
agrees with the transistors only as far as the specification's model_agreement row shows, on the
response to a reference phase step.
