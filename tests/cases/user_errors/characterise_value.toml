kit = "asap7"
library = "helda_user"
cells = ["DFFHQNx1"]
characterise = 4

[[corner]]
name = "tt"
process = "TT"
vdd = 0.70
temp = 25
