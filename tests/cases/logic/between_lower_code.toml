# between_lower_code.toml  --  target between codes 3 and 4, nearer 3
# The order of the codes of the previous case reversed: code 3 free-runs at
# +5.8 counts and code 4 at -8.6. The search ends on 3 with both neighbours
# already counted, and holds 3.

centre = 965
counts = [1014.0, 999.6, 985.2, 970.8, 956.4, 942.0, 927.6, 913.2]

[[run]]
name        = "input at 24.25 GHz"
input_count = 970
input       = 970.0
injection   = 1
range       = 13.2
code        = 3
locked      = 1
checked     = 1

[[run]]
name        = "input at 24.00 GHz"
input_count = 960
input       = 960.0
injection   = 1
range       = 13.2
phase       = 0.18
code        = 3
locked      = 1
checked     = 1
