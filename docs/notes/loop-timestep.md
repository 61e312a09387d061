# Loop bench: "Timestep too small" at 15.6 ns

Seen: the first closed-loop deck at tt (max step 4 ps, reference period 4 ns) stopped at 15.628 ns
with "Timestep too small; time = 1.5628e-08, timestep = 5e-24: cause unrecorded", and ngspice still
ran the rest of the control block, so the deck's end marker was printed after an aborted analysis.

Cause: the maximum step was an exact fraction of the reference source's period (4 ns / 4 ps); the
divider's block deck met the same stop at the same time for the same reason (2 ps against 200 ps):
ngspice's breakpoint handling of the pulse source, not the circuit.

Fix: the maximum step is 3.97 ps (63 steps a 4 GHz cycle, no simple fraction of any reference
period); the bench now also fails a run whose log says "aborted" or "Timestep too small", whatever
else it printed.

## Then: "Timestep too small" at 0.35 to 1.4 ns, cause unrecorded or "trouble with node pib"
Seen: with the step fixed, the tt deck stopped at the first detector decision (1.086 ns) or before
it, the step cut to about 1e-12 of the maximum. Scratch reruns of the first 1.5 ns of the tt deck
(logic, bridges and kit buffers replaced by DC sources where noted), each one change:
- the bench's ideal 20 uA source into ibias: when the logic's first events glitch en low for about
  50 ps, the macro opens the ibias path and the ideal source drives the pin far above any supply.
  Fixed first: ibias now comes from a bench PMOS mirror whose compliance ends at vdd.
- then, with the mirror: gear stopped earlier; trap with xmu 0.3 stopped; trtol 1, minbreak 1e-13,
  rshunt 1e9, gmin 1e-10, pivrel 1e-2, a capacitor on the mirror's gate, a shorter mirror: all
  stopped at the same instant (the node named moved with the change, so it names no culprit);
  without the two real detectors it ran with SPARSE but stopped with KLU; at a 2.9 or 3.9 ps
  maximum step it ran with either solver; at 4.78 ps it stopped with either.
Cause: at a maximum step of 4.78 ps (T_out/52) the trapezoidal rule's Newton iterations do not
converge through the fastest edges of the run (the latches' regeneration, the kit buffers'
switching), and ngspice cuts the step to nothing instead of recovering.
Fix: a maximum step of 2.9 ps at every corner, plain trap: 3.9 ps ran the analog part alone but the
whole deck (logic and kit buffers in) stopped at 1.137 ns; 2.9 ps ran the whole deck's first 6 ns.
KLU, which refused nothing here, runs the same first 1.5 ns in about a third of SPARSE's time
(16 s against 45 to 70 s on the shared machine), so the deck asks for it.

## Then: what pinned the step at 2.9 ps, and 5.1 ps now
Seen: scratch reruns of the first 1.5 to 13 ns of the tt loop deck (the tree of commit a30f81c:
NB = 5, ND = 8, the boosted pulse_gen; the deck of the previous bench, 2.9 ps steps), one change
each, one core:
- maximum step 5.1 ps: 13 ns ran (2620 time points, 75 s, 5.8 s a simulated ns); 2.9 ps: 42 s for
  the first 5 ns (8.4 s a ns), so the same run costs 0.69 times as much at 5.1 ps.
- 6.1 ps stopped at 1.45 ns and 7.3 ps at 1.20 ns ("Timestep too small", cause unrecorded): the
  step stays at its maximum up to the stop and then collapses in one point, so it is a Newton
  failure at a state that no smaller step recovers, not a slow shrinking by the error estimate.
- at 7.3 ps it still stopped with gear (at 0.54 ns), trap with xmu 0.45 (0.92 ns), every kit
  resistor at least 20 ohm (0.78 ns), the co-simulation and bridges replaced by DC sources (0.97 ns,
  now "trouble with node pib"), the bench mirror at 16 fins or at l = 21 or 42 nm, fed by a
  resistor, with 2 pF on its gate, with 50 fF or 100 kohm on ibias, or with junction areas (all
  stopped between 0.14 and 1.21 ns, the named node moving); it ran 1.5 ns only with the mirror
  replaced by an ideal 20 uA source (which the bench may not use, see above).
- 5.1 ps with every junction area and perimeter of ip/ removed stopped at 9 ps ("trouble with node
  pib"), while the same deck with them ran 13 ns; without them 2.9 ps ran the first 1.5 ns.
Cause: what let the step grow from 2.9 ps to 5.1 ps is the junction capacitance that every device
of ip/ now carries (commit a30f81c): it slows the fastest internal nodes, so the trapezoidal rule's
Newton iterations converge at the larger step. Above about 6 ps some node's Newton iteration fails
wherever the bench feeds ibias from a real mirror; not isolated further.
Fix: the step is T_out/50.3 (the 50 steps a cycle that frequency needs: 4.97 ps at tt, 4.14 ps at
ss), capped at 5.1 ps (ff would allow 6.2 ps, which the tt deck did not converge at).

## A kit AO22 as the reference's step mux stopped the run at the first reference edge
Seen: the loop deck of the fixed interface (NB = 6, ND = 10, NT = 5), band 32, code 512, trim 16,
tt, with the reference step made by a kit AO22x1 between two pulse sources: "Timestep too small"
at 0.307 ns (the first reference edge at 0.300 ns) at a 4.97 ps step; at 2.9 ps it ran 8.3 ns.
The same deck with the mux replaced by a copy of the nominal source, or by a blend of the two
sources (a bench B source weighted by the logic's step flag), ran 8.3 ns at 4.97 ps (1746 time
points, 63 s of one core).
Cause: not isolated (the AO22's extracted network at its first switching, at the larger step).
Fix: the bench blends its two reference sources by the step flag (outside the IP: the blend is a
bench source like the pulse sources it combines); the kit inverters between it and the ref pin
stay, so the pin still sees a real edge and source impedance.

## With the unboosted pulse and the dividers' enable: 4.97 ps stopped at the first pulse
Seen (benches/loop.py on the leaves of commit dda02a3, schematic): tt at 4.97 ps stopped with
"Timestep too small" at 0.415 ns (the first pulse); scratch copies of that deck ran the first
1.5 ns at 4.4, 3.9 and 2.9 ps, and at 4.97 ps with or without rshunt. ff (-20 C) at 4.2 ps stopped
at 2.57 ns; scratch copies ran 11 ns (two reference cycles) at 3.5 and 3.0 ps.
Cause: not found; the failing instants are the first pulse and the dividers' first edges after
their release, the fastest edges of the run.
Fix: the maximum step is T_out/50.3 capped at 4.2 ps (tt: 4.2, ss: 4.14 ps), and 3.5 ps at ff (the
corner's preset sets it). Cost: a smaller step at ff, about 20 % more time points there.
Then (the sign-off run in a CI-style clone of commit eeceb4e): ff at 3.5 ps stopped at 185.3 ns,
about 37 reference cycles in, with "Timestep too small; trouble with node xip.xrefg.xc.n_m0_d"
(inside the kit AND2 that gates the reference by inj_en). Still open: the next tries are a 2.9 ps
step at ff (about 20 % more cost) or the kit cell's sub-ohm resistors (benches/kitcells.py raises
them to 1 ohm) at that gate.

## ff: the stops come about 90 ps after a reference edge, in the pulse
Seen (python3 benches/loop.py ff, standalone, schematic, leaves of commit 960e7c9, band 57, code
530, trim 31): at a 3.5 ps maximum step "Timestep too small" at 125.39 ns, at 3.3 ps at 180.39 ns,
and at 3.5 ps with itl4 = 40 (40 Newton iterations a time point before the step is cut, 10 before)
at 190.39 ns; the sign-off run of commit eeceb4e stopped at 185.3 ns. Each stop is 87 to 90 ps after
a reference source edge, in the pulse's rising edge (the waveforms written after the stop: the ref
pin rose about 18 ps after the source edge, the pulse about 45 ps later, the stop while the pulse
was at vdd, the ring's stage 0 being shorted and the detectors deciding), and each came after 23
to 37 reference cycles, when the loop had come near the detector's null: the detector's latch then
decides from an input near zero. rshunt 1e8 (1e10 in the deck) did not solve the operating point.
Cause: not isolated; what is known points at the metastable decision of a detector whose input
is near zero (perfectly balanced in a noiseless, mismatch-free run) or the switch closing on two
nodes at almost the same voltage.
Tried next (same deck, 3.5 ps): gear integration stopped the same way at 90.39 ns. Time-step
breakpoints at 60 and 84 ps after each reference edge (a bench source into a resistor, connected to
nothing else: the step restarts small just before the event) ran on with no stop for 127
core-minutes, well past every earlier stop (past cycle 100), until it was stopped by hand for CI's
time; the sign-off run's ff preset takes them (breaks_ps). Whether the loop locks at ff with them is
the sign-off run's to show.

## ff at 4.2 ps: the first stops come at clk_i's rising edges, from the kit cells' 1-ohm nodes
Seen (scratch copies of the ff loop deck of this tree, schematic, band 57, code 543, trim 31, no
time-step breakpoints, maximum step 4.2 ps, one core each; a pre-run form: the ring running free
with no reference edge, so pulse_gen, inj_switch and the detectors never act):
- the bench's own pre-run (`LOOP_PRESET='{"dac": 543, "lock_delay_ps": 287.0, "start_ui": 0.02,
  "max_step_ps": 4.2, "breaks_ps": null, "max_cycles": 14}' python3 benches/loop.py ff`): "Timestep
  too small" at 1.636 ns, "trouble with node pib";
- the same deck with the co-simulated logic and its bridges replaced by DC sources at the preset
  code: stopped at 1.942 ns ("ibias");
- the same with the bench mirror replaced by an ideal 20 uA source (a diagnostic only; the bench
  may not use one): stopped at 1.355 ns ("ibias");
- the same (mirror back) with the kit INVx4 on each clock output replaced by a 1.5 fF capacitor
  (a diagnostic only): ran its 2.5 ns (609 time points) with no stop;
- the same with the INVx4s back and every resistor of the kit cells' copy that benches/kitcells.py
  raised from below 1 ohm to 1 ohm removed, its two nodes merged (34 resistors; a scratch script
  on the run folder's kit_cells.sp): ran its 2.5 ns with no stop at 4.2 ps; at T_out/50.3 = 6.21 ps
  it stopped at 0.407 ns ("pib").
Each of the three stops came during a rising edge of clk_i (0.02 -> 0.22 -> 0.44 V in two 4.2 ps
steps: the d2s_buf's output into the kit INVx4 at ff, -20 C, the fastest edge of the run), with the
step at its maximum up to the failing point and then cut to 5e-24 s at once: a Newton failure, not
a truncation-error cut. The node ngspice names (pib, ibias) moves from run to run and is not where
the trouble starts.
What the runs show, and what they do not: the first stops at ff come on the fastest edge of the
run, clk_i's rise into the kit INVx4, with no reference edge yet, so the pulse path does not set
them. The kit cells' extracted drain networks hold resistors of 1 ohm (raised from 0.03 to 0.7
ohm) to capacitors of 0.003 to 0.02 fF (time constants of about 1e-17 s); removing the INVx4s, or
merging those resistors' nodes, let the deck without the logic run on. But a 10-cycle ff deck with
the logic and bridges in, reference edges from 2.3 ns, the merged kit cells and 4.2 ps stopped at
1.6363 ns ("cause unrecorded"), on the same clk_i edge as the unmerged deck with the logic
(1.6358 ns). So the merge is not the fix: each change moves the failing edge or lets one edge pass,
the mark of a Newton iteration that is marginal at a 4.2 ps step on every fast edge at ff; once it
fails, every smaller step from the last accepted point fails too (the step went from 4.2 ps to
5e-24 s with no point accepted between), so the state accepted just before is already one from
which the iteration cannot go on. The earlier stops in the pulse named a node inside the macro's
kit AND2 (xip.xrefg.xc.n_m0_d), a kit cell of the same kind.
Not isolated further here (gear and trap with xmu 0.45 stopped in the tt deck above). Next: the kit
cells' parasitic networks lumped per net (one R and C a net) in the loop's copy, run at 4.2 ps
through the 20 ns of the ff pre-run with the logic in, and then through the pulses.
The ff preset keeps 3.5 ps and its breakpoints.

## tt at T_out/50.3 = 4.97 ps on this tree: stopped at 156.3 ns, in the pulse
Seen (`LOOP_RUN_SUFFIX=_fb LOOP_BLOCKS_AFTER=1 LOOP_PRESET='{"max_step_ps": 5.0}' python3
benches/loop.py tt`, standalone, schematic, the tree of commit eb64d0a: the tt preset, the first
edge at 20.1904 ns, the settled flag after 6 cycles at the tracking gain; a 4.97 ps maximum step
instead of 4.2): "Timestep too small; time = 1.56305e-07, timestep = 6.2125e-24: cause unrecorded"
after 34 reference cycles, 114.6 ps after the reference source's 35th edge (the pulse: about 82 ps
after the ref pin and 46 ps wide at tt), with the ring at the other lock point and the code at
509, near where the run of commit 1e4962f left that point; 32714 time points, 36.2 minutes of wall
time (its CPU time is not printed: the bench stops on the failed transient before its cost line).
Its path had already parted from the 4.2 ps run's by cycle 3 (phase 166 against 161 ps in the
progress lines, the code 469 against 465 at cycle 13). Up to the stop it took 209 time points a
simulated ns against 246 at 4.2 ps in the run of commit 1e4962f (15 % fewer).
Cause: not isolated; the same place as the ff stops above (the pulse, the loop near a detector
decision from a small input).
Kept: 4.2 ps at tt. A larger step at tt would need what let ff run (time-step breakpoints in the
pulse), which gives back part of the points saved; not tried here.
