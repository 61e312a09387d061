# d2s_buf bench: thresholds from a parameter

Seen: every `meas ... when v(out)=$&vhalf` failed ("Cannot evaluate") in the first run of the
bench, while the measures on fixed values worked.

Cause: `let vhalf = vdd/2` in the .control block: vdd is a .param, not a vector there, so vhalf
was never made and each later measure read an empty value.

Fix: the deck measures the supply (`meas tran vddv avg v(vdd)`) and derives vdd/2, 20 % and 80 %
from that vector. Each figure is echoed from its own measure, so a failed one prints no value.
