# no_code_above.toml  --  every code 25 counts or more above the target
# Code 7 lies 25.2 counts above 965, beyond its 14.4-count step to code 6.
# It is held without a lock check: mute and done change together and locked
# stays clear, although the injection would pull it in.

centre = 965
counts = [1091.0, 1076.6, 1062.2, 1047.8, 1033.4, 1019.0, 1004.6, 990.2]

[[run]]
name        = "injection on"
input_count = 965
input       = 965.0
injection   = 1
range       = 40.0
code        = 7
locked      = 0
checked     = 0
