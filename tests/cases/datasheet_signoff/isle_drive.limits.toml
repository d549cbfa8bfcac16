# A small configuration for tests/test_datasheet.py: two corners, a row with
# three input points a corner, a row at one corner, a sigma row, a mismatch
# row and a pending row.
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.32
temp = 85

[[spec]]
name = "ugf"
figure = "loop.ugf_mhz"
min = 35
unit = "MHz"
about = "loop unity-gain frequency"

[[spec]]
name = "idd_off"
figure = "supply.idd_off_ua"
max = 1
unit = "uA"
corners = ["ff_hot"]
stretch = true
about = "disabled supply current"

[[spec]]
name = "offset_sigma"
figure = "offset.offset_mv"
samples = 3
statistic = "sigma"
stretch = true
unit = "mV"
about = "input offset, sigma over 3 samples"

[[spec]]
name = "model_settling"
figure = "model.settle_err_pct"
max = 15
unit = "%"
about = "the model's settling time against the transistors"
