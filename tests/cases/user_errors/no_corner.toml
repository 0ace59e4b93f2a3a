kit = "asap7"
library = "helda_user"
cells = ["DFFHQNx1"]
corner = []
