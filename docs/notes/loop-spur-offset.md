# Loop: at tt the tracking loop was still slewing in the lock window, and the spur is its sawtooth

Seen (python3 benches/loop.py tt, schematic, leaves of commit d8376a0, band 26, preset code 463,
trim 13, tracking gain 80, 160 reference cycles; docs/plots/lock_tt.png then): 16 clk_i edges in every
window cycle and the phase within 1.6 % of a period, but the DAC code climbed through the whole run
at about the tracking gain's rate (463 to 475, about 1 LSB in 10 cycles; 472 to 475 in the window,
code_dev 2 LSB, at the limit), and the logic's settled flag (4 changes of decision in 16 cycles)
never rose, so the run reached its cycle limit with no step. spur_dbc = -23.5 dBc, its lines
falling as 1/k (-23.5, -30.6, -35.0, -38.9 dBc for k = 1 to 4, both sides alike): a sawtooth. The
mean period of the pulled position was 241.4 ps and of the others 245.1 and then 250.6 to 251.0 ps:
each pulse pulled the ring about 9.6 ps back, the ring running about 0.4 % slow between pulses.
The phase trace shows the ring held for the first 140 ns near the other lock point (half a period
away, the other crossing of stage 0) before it moved to the one it kept.
Cause (not yet isolated): every decision in the window said "late", so the loop had not reached
the detector's null: the gear shift of ilcm_loop_core leaves acquisition at the first change of
decision, which came during the start's phase transient, so the code then climbed at the tracking
gain only (0.078 LSB a cycle). Where the null lies in the whole macro against the injection's is
not measured; the injection deck's replay had put it within 1 ps at trim 13
(docs/notes/bbpd-null-offset.md), and the free-running deck ran at 4.0069 GHz at code 463 while in
the loop the unpulled periods ran at 3.984 GHz (the pulse's even part and the coupling capacitors'
recovery slow the ring).
Next: leave acquisition on a balanced window of decisions (as ilcm_seq does with its lock
detector), measure the detector's null in the whole macro, and centre the trim on it.
