# Hand-made limits for the results tables' tests
kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.62
temp = 85

[[spec]]
name = "phase_noise"
figure = "model.pn_dbc"
max = -104
unit = "dBc/Hz"
at = { band = [0, 1] }

[[spec]]
name = "startup"
figure = "top.t90_ns"
max = 100
unit = "ns"
at = { band = [0, 1] }

[[spec]]
name = "startup_mismatch"
figure = "top.t90_ns"
max = 100
unit = "ns"
at = { band = [0, 1] }
samples = 2

[[spec]]
name = "powerdown_current"
figure = "pd.ipd_ua"
max = 2
unit = "uA"
corners = ["ss_hot"]

[[spec]]
name = "seq_bench"
figure = "seq_tb.failures"
max = 0
corners = ["tt"]
