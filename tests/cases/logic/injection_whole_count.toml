# injection_whole_count.toml  --  held code 4 free-running at exactly 967 counts
# The slow_cold code free-runs at 967.0 counts to the recorded precision. With
# the injection cut and input_count at 967, sixteen windows read 15472, the
# sum of a locked divider, so no count can clear locked here.

centre = 965
counts = [1025.0, 1010.5, 996.0, 981.5, 967.0, 952.5, 938.0, 923.5]

[[run]]
name        = "injection cut"
input_count = 967
input       = 967.0
injection   = 0
range       = 24.0
code        = 4
locked      = 0
checked     = 1
