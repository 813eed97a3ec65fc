# Hand-made configuration for the results tables' tests
include = "signoff/vco.limits.toml"

[[bench]]
name = "top"
deck = "benches/top.sp"

[[bench]]
name = "pd"
deck = "benches/top.sp"

[[bench]]
name = "model"
command = "python3 -m cuyra.model"
cell = ["ind_diff", "vco_core"]

[[bench]]
name = "buf"
deck = "benches/buf.sp"

[[bench]]
name = "seq_tb"
command = "scripts/seq_sim.sh"
no_corners = "logic simulation"

[[spec]]
name = "wake_frequency"
figure = "top.fready_err_pct"
min = -0.2
max = 0.2
unit = "%"
at = { band = [0, 1] }

[[spec]]
name = "buffer_current"
figure = "buf.ibuf_ma"
min = 1.5
max = 2
unit = "mA"

[[spec]]
name = "settled_run_valid"
figure = "top.fc_settled_v"
max = 0.1
unit = "V"
