# DHLx1 alone at tt, interrupted by the tests before it finishes
kit = "asap7"
library = "helda_interrupt_test"
cells = ["DHLx1"]

[[corner]]
name = "tt"
process = "TT"
vdd = 0.70
temp = 25

[characterise]
seed = 7
unseen_per_table = 3
max_runs = 9900
solver = false
