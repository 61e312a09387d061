# Flow: the fast Liberty's XOR, XNOR and half-adder arcs differ from the slow one's

Seen: every step of the stock flow that reads both corners (CORNERS = slow fast) prints 28
warnings STA-1111, for example `cell asap7sc7p5t_SIMPLE_RVT_FF_nldm_250407/XOR2x1_ASAP7_75t_R A -> Y
timing group combinational not found in cell asap7sc7p5t_SIMPLE_RVT_SS_nldm_211120/XOR2x1_ASAP7_75t_R`
(XOR2, XNOR2 in three sizes each, HAxp5).

Cause: the kit's fast SIMPLE file keeps its 211120 file name but holds a library named 250407
inside, whose timing groups for those cells differ from the slow file's. OpenSTA matches a cell's
arcs between the corners of one session, and warns where the fast corner's arc has no partner in
the slow library, the corner it read first.

Effect and what was done: the warning is about the flow's own two-corner sessions (placement, tree
and route repair, the final report); in them the fast corner's delays through those cells may not be
the fast Liberty's own. They matter here: the worst setup path at both corners is the div8 counter's
carry, a chain of HAxp5 half adders. flow/sta.tcl, which gives the bench's figures, reads one
corner's Liberty alone in each session (slow, then fast), so no arc is matched across corners there
and its logs carry no STA-1111. The flow's hold repair at the fast corner has 20 ps of margin
(HOLD_SLACK_MARGIN) over what it sees. Not changed: the kit's Liberty (under $FLOW_HOME, which the
project does not edit).
