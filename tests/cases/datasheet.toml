# A small configuration for the datasheet cases: two corners, a condition, samples and the model
[[corner]]
name = "ss_cold"
process = "ss"
res = "wcs"

[[corner]]
name = "tt"
process = "tt"

[[spec]]
name = "gain"
about = "gain at 80 MHz"
figure = "ac.gain_db"
min = 0
max = 6
unit = "dB"

[[spec]]
name = "centre_hot"
about = "|centre - 80 MHz| at 80 C"
figure = "ac.fc_err_mhz"
max = 0.4
unit = "MHz"
corners = ["ss_cold"]
at = {temp = 80}

[[spec]]
name = "im3"
about = "IM3 at 25 mV per tone"
figure = "im3.im3_dbc"
max = -40
unit = "dBc"

[[spec]]
name = "im3_mismatch"
about = "IM3 over the samples"
figure = "im3.im3_dbc"
max = -40
unit = "dBc"
samples = 2

[[spec]]
name = "im3_100mv"
about = "IM3 at 50 mV per tone"
figure = "im3_big.im3_dbc"
max = -40
unit = "dBc"
stretch = true

[[spec]]
name = "noise"
about = "noise at 80 MHz"
figure = "noise.vn_nv"
max = 180
unit = "nV/rtHz"

[[spec]]
name = "trim_reach_lo"
about = "kQ at code 0"
figure = "trim.kq_code0"
max = 0.95

[[spec]]
name = "model_im3"
about = "model against transistors"
figure = "model.im3_err_db"
max = 3
unit = "dB"
corners = ["tt"]
