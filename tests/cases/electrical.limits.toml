kind = "models"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 2.97
temp = 85
res = "wcs"

[[corner]]
name = "fast"
process = "ff"
vdd = 3.63
temp = -40
res = "bcs"

[[spec]]
name = "gain"
figure = "whole.tz_dbohm"
min = 66
unit = "dBOhm"
about = "transimpedance at 100 MHz"

[[spec]]
name = "offset"
figure = "whole.vos_mv"
min = -40
max = 40
unit = "mV"
samples = 50
statistic = "3sigma"
about = "output offset"

[[spec]]
name = "power"
figure = "whole.power_mw"
max = 200
unit = "mW"
corners = ["tt"]
reason = "the specification states power at typical only"
about = "supply power"

[[spec]]
name = "ripple_stretch"
figure = "whole.ripple_db"
max = 1.0
unit = "dB"
stretch = true
