# pulse_gen bench: .param values inside .control

Seen: `tran 1p {3*tref}` in the .control block: "unknown parameter on .tran", the run aborted
(ngspice still exited 0); `meas ... from=$&t1` also failed ("cannot evaluate right hand side").
An `if $run eq heavy` over a foreach of words never matched, so no figure was set.

Cause: .control does not see .param values, and meas does not expand vector references in from/to.

Fix: `.csparam tref={1/fref}` hands the value to the control block as a vector; times for meas go
through `set w1 = $&vec` and `from=$w1`; the runs are numbered (`if irun = 1`). Figures are stored
in variables before `destroy all`, so a failed measurement leaves its figure unset (and the
runner reports the error) instead of keeping an old value.
