# the smallest configuration that writes a Liberty file with one timing table
kit = "asap7"
library = "helda_wheel_test"
cells = ["DHLx1"]

[[corner]]
name = "tt"
process = "TT"
vdd = 0.70
temp = 25

[characterise]
seed = 7
unseen_per_table = 0
refine = false
solver = false
arcs = ["Q D combinational rise"]
# 129 runs were measured: 12 leakage, 56 pin power, 12 capacitance and 49 delay
max_runs = 140
