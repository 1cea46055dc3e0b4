# between_higher_code.toml  --  target between codes 4 and 5, nearer 5
# Code 4 free-runs 215 MHz above band centre (+8.6 counts) and code 5 145 MHz
# below it (-5.8 counts). Rounding to code 4 would leave 24.00 GHz 13.6 counts
# away, outside a 330 MHz (13.2-count) half range; code 5 locks at both edges.

centre = 965
counts = [1031.2, 1016.8, 1002.4, 988.0, 973.6, 959.2, 944.8, 930.4]

[[run]]
name        = "input at 24.00 GHz"
input_count = 960
input       = 960.0
injection   = 1
range       = 13.2
code        = 5
locked      = 1
checked     = 1

[[run]]
name        = "input at 24.25 GHz"
input_count = 970
input       = 970.0
injection   = 1
range       = 13.2
phase       = 0.42
code        = 5
locked      = 1
checked     = 1
