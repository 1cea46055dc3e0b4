# edge_last_code.toml  --  every code above the target, code 7 within one LSB
# Code 7 free-runs 12.3 counts above 965, just short of its 14.4-count step
# to code 6, so the target is in range and the lock check runs.

centre = 965
counts = [1078.1, 1063.7, 1049.3, 1034.9, 1020.5, 1006.1, 991.7, 977.3]

[[run]]
name        = "input at band centre"
input_count = 965
input       = 965.0
injection   = 1
range       = 13.2
code        = 7
locked      = 1
checked     = 1

[[run]]
name        = "input at 24.25 GHz"
input_count = 970
input       = 970.0
injection   = 1
range       = 13.2
phase       = 0.55
code        = 7
locked      = 1
checked     = 1
