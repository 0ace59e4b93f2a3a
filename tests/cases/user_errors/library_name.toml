kit = "asap7"
library = "helda user"
cells = ["DFFHQNx1"]

[[corner]]
name = "tt"
process = "TT"
vdd = 0.70
temp = 25
