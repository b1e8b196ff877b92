# own test input of tests/test_datasheet.py: the corners and the rows that the plots read, one sample a corner
[[corner]]
name = "tt"
cap = "nom"

[[corner]]
name = "ss_cold"
cap = "high"

[[corner]]
name = "ff_hot"
cap = "low"

[[spec]]
name = "offset"
max = 3
samples = 1

[[spec]]
name = "phase_margin"
min = 60
