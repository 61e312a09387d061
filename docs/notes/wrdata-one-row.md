# A waveform file of one row of data was read

Seen (a test of benches/measure.py read_wrdata with a header, one row and a blank line): the file
was read, with one time point, and every bench that reads its waveforms through it (power, selftest,
loop, pulse_share) would have gone on to measure one sample. Cause: the check of at least three
lines counted the blank line, and a file whose rows repeat one time point was cut to one row after
the check. Fix: blank lines are dropped before the count (at least a header and two rows), and a
file left with fewer than two time points after repeated ones are merged fails. Files of a real
run hold thousands of rows: no figure of a run changes.
