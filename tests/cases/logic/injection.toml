# injection.toml  --  held code 5 free-running at 965.4 counts, as at fast_hot
# With the injection cut and input_count at 965, one window reads 965 or 966
# and would pass; sixteen windows read 15446 against 15440 and clear locked.

centre = 965
counts = [1038.4, 1023.8, 1009.2, 994.6, 980.0, 965.4, 950.8, 936.2]

[[run]]
name        = "injection on"
input_count = 965
input       = 965.0
injection   = 1
range       = 24.0
code        = 5
locked      = 1
checked     = 1

[[run]]
name        = "injection cut"
input_count = 965
input       = 965.0
injection   = 0
range       = 24.0
code        = 5
locked      = 0
checked     = 1

[[run]]
name        = "injection cut, other phase"
input_count = 965
input       = 965.0
injection   = 0
range       = 24.0
phase       = 0.93
code        = 5
locked      = 0
checked     = 1
