# Hand-made core configuration for the results tables' tests
kind = "analog"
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

[[bench]]
name = "core_tail"
deck = "benches/core_tail.sp"

[[spec]]
name = "core_tail_filter"
figure = "core_tail.tail_ratio"
min = 0.9
max = 1.1
at = { band = [0, 1] }
