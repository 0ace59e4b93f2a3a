# one DHLx1 delay table, characterised with one worker and with three
kit = "asap7"
library = "helda_workers_test"
cells = ["DHLx1"]

[[corner]]
name = "tt"
process = "TT"
vdd = 0.70
temp = 25

[characterise]
seed = 7
unseen_per_table = 3
refine = true
solver = false
