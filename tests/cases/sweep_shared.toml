# title of a crossings configuration
kind = "models"

# Leaf blocks
[library]
cells = ["follower"]

# Slow and cold
[[corner]]
name = "ss_1v62_m40c"
process = "ss"
