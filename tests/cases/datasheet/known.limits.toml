# A small limits file for the datasheet generator's tests (benches/datasheet.py), in the form of
# signoff/ilcm.limits.toml: the three corners and one row of each shape that the generator handles.
kind = "models"
kit = "asap7"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25
params = { rscale = 1.0, cscale = 1.0, cwire = 0.15e-15, fref = 250e6 }

[[corner]]
name = "ss"
process = "ss"
vdd = 0.665
temp = 105
params = { rscale = 1.2, cscale = 1.2, cwire = 0.15e-15, fref = 300e6 }

[[corner]]
name = "ff"
process = "ff"
vdd = 0.735
temp = -20
params = { rscale = 0.8, cscale = 0.8, cwire = 0.15e-15, fref = 200e6 }

[[spec]]
name = "max_met"
figure = "ring.f_low_ghz"
max = 3.2
unit = "GHz"
about = "a max row at two temperatures, met"
at = { temp = [-20, 105] }

[[spec]]
name = "min_met"
figure = "ring.f_high_ghz"
min = 4.8
unit = "GHz"
about = "a min row at two temperatures, met"
at = { temp = [-20, 105] }

[[spec]]
name = "max_missed"
figure = "loop.spur_dbc"
max = -35
unit = "dBc"
about = "a max row, missed at one corner"

[[spec]]
name = "min_missed"
figure = "model.pm_deg"
min = 55
unit = "deg"
about = "a min row, missed at one corner (pending)"

[[spec]]
name = "window"
figure = "model.bw_mhz"
min = 0.5
max = 2.0
unit = "MHz"
about = "a row with both bounds"

[[spec]]
name = "not_built"
figure = "quadrature.spacing_err_ps"
max = 3
unit = "ps"
about = "a row with no figure (pending)"

[[spec]]
name = "tt_only"
figure = "logic.failures"
max = 0
about = "a row at one corner"
corners = ["tt"]
reason = "a logic bench on the model"

[[spec]]
name = "stretch_row"
figure = "model.jitter_ps"
max = 3
unit = "ps"
stretch = true
about = "a stretch row, missed at one corner"
