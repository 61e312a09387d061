# dcd bench: seven detectors side by side did not finish

Seen: the first dcd decks ran seven detectors side by side, each fed its own 4 GHz clock through a
kit INVx2 (300 ns from rest, then 150 ns with the averages preset). Both hit their 25 minute
time-out at tt on the shared machine, and the log held no figures.

Cause: one detector alone takes about 4.5 s per 10 ns (scratch: 2,970 time points in 10 ns, at
the 4 ps step and the sources' breakpoints). Seven sources whose falling edges fall at different
times interleave their breakpoints, and each time point solves every instance, so the cost grew
with the square of the number of instances, not linearly.

Fix: benches/blocks/dcd.sp now feeds one detector a single PWL clock whose duty steps through
56 (from rest), 60, 54, 50, 46, 44, 40 % (150 ns, then 80 ns each). The two offset ramps have no
GHz input and run beside it.
