# Flow timing script: a clock period read in the wrong unit

Seen: the first trial of flow/sta.tcl (on the flow's floorplan database, no parasitics) wrote
`period_clk_ref = 3333000013318011.000` beside a sensible `setup_slack = 707.383`.

Cause: OpenSTA's internal times are in seconds (`sta::worst_slack_cmd` returns seconds), but
`get_property [get_clocks clk_ref] period` returns the period already formatted in the user
unit (ps, from the asap7 Liberty). The script divided both by the unit (1e-12 s).

Fix: every time the script writes comes from a call that returns seconds (the clock object's own
`period` method, `worst_slack_cmd`, `total_negative_slack_cmd`), divided once by
`sta::unit_scale time`, and the report states that unit (`time_unit_s`). benches/flow.py converts
with the stated unit and requires the periods that the timer loaded to equal those in the flow's
final SDC, so a period or slack read in another unit fails the bench instead of passing as a
figure 1000 times off (tests/test_flow_bench.py: the same run written in ps and in ns gives the
same figures; a ps report against an ns SDC fails).
