# The first closed loop: what the integration met

How the loop was put together: the tracking gain was chosen on the behavioural loop model
(model/tb_loop_model.sv around rtl/ilcm_track.sv; docs/notes/logic-gain.md), and the transistor
blocks then went into the loop deck together (benches/loop.py), not one stand-in at a time: the
block decks had each been run against transistor stand-ins of their neighbours, and the deck's
cost (about 10 to 15 s of one core for each ns simulated) left no time for one whole-deck run per
swap. What each step of the first whole deck showed:

- Kit cells refused by the models: the kit's M devices and W= do not bind to the OSDI BSIM-CMG
  models, and its sub-ohm extracted resistors stop the operating point. benches/kitcells.py copies
  the cells with N names, no W=, and resistors of at least 1 ohm.
- The logic's outputs read 0 at the operating point and for the first ~50 ps (until the
  co-simulation's first event), so the first deck solved its operating point with the ring off.
  The deck now holds the macro's control pins (and the bridges' outputs) at the preset codes while
  ngspice solves the operating point (.ic), so the run starts with the bias at the preset.
- An ideal current source into ibias drove the pin to kilovolts during that 50 ps glitch (the
  macro opens the ibias path with en low): ibias now comes from a bench PMOS mirror.
- Time step: see docs/notes/loop-timestep.md (2.9 ps, KLU).
- Injection: the first switch (NMOS, gate at vdd) removed 2 to 4 % of a timing error per pulse, so
  the ring ran free (a 36-cycle run at tt, band 16, code 128: 3.61 GHz, 14 or 15 clk_i edges a
  reference cycle, not locked). See docs/notes/injection-boost.md for the bootstrapped pulse.
- Dummies: a whole copy of each tap on the other stages would have added some 150 transistors to a
  deck that already costs about 10 s a ns; the dummies copy each tap's input network instead
  (ip/ilcm_analog.sp).
- Cost: 2.5 ns of the tt deck (about 740 transistors with the kit cells, 2.9 ps steps) took 43 s
  of one core on the shared machine: 885 time points, about 3.7 Newton iterations each, 74 % of the
  time in device evaluation; without the 15 kit buffers at the logic's outputs 36 s, without the
  four duty detectors 39 s (scratch runs).
- ff (-20 C): in CI's sign-off run the whole deck's operating point failed (gmin and source
  stepping, then "Transient op failed"), as the div2 and bbpd block decks had found at -20 C. The
  tt and ss decks solve. Not fixed yet: the next step is node guesses (.nodeset) for the dividers'
  trip-point replicas and the latches, or a start from uic with the bias nodes given.
