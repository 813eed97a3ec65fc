# Hand-made table rows for the results tables' tests

[omit]
rows = ["settled_run_valid"]
reason = "bench guard"

[[group]]
rows = ["phase_noise"]
parameter = "Phase noise at 1 MHz"
condition = "worst code"

[[group]]
rows = ["startup", "startup_mismatch"]
parameter = "Start-up"
condition = "EN to 90% swing"

[[group]]
rows = ["wake_frequency"]
parameter = "Frequency after READY"
condition = "against settled"

[[group]]
rows = ["powerdown_current"]
parameter = "Power-down current"
condition = "REFCLK running"

[[group]]
rows = ["buffer_current"]
parameter = "Buffer tail current"
condition = "buffer alone"

[[group]]
rows = ["core_tail_filter"]
parameter = "Tail filter, core alone"
condition = "code 1"

[[group]]
rows = ["seq_bench"]
parameter = "Sequencer bench failures"
condition = "RTL"
