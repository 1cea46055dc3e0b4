# tie.toml  --  target halfway between codes 3 and 4
# Codes 3 and 4 free-run at exactly 970 and 960 counts around 965. Code 4 is
# counted first, as the search's first trial, and a tie keeps the code
# counted first, so 4 is held on every run.

centre = 965
counts = [1000.0, 990.0, 980.0, 970.0, 960.0, 950.0, 940.0, 930.0]

[[run]]
name        = "first phase"
input_count = 965
input       = 965.0
injection   = 1
range       = 24.0
code        = 4
locked      = 1
checked     = 1

[[run]]
name        = "second phase"
input_count = 965
input       = 965.0
injection   = 1
range       = 24.0
phase       = 0.5
code        = 4
locked      = 1
checked     = 1
