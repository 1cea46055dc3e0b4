# typical.toml  --  held code 3 at 963.2 counts, as at tt
# Counts are edges of the divided output in one 4096-cycle window; one count
# is 25 MHz at the input. The search tries 4, 2 and 3 and ends on 2, whose
# lower neighbour 1 is counted next; of the four, 3 lies nearest 965. Every
# input lies inside the 24-count lock range of code 3.

centre = 965
counts = [1006.9, 992.3, 977.7, 963.2, 948.9, 934.8, 920.9, 907.2]

[[run]]
name        = "input right"
input_count = 965
input       = 965.0
injection   = 1
range       = 24.0
code        = 3
locked      = 1
checked     = 1

[[run]]
name        = "input count wrong"
input_count = 962
input       = 965.0
injection   = 1
range       = 24.0
code        = 3
locked      = 0
checked     = 1

[[run]]
name        = "input at 24.00 GHz"
input_count = 960
input       = 960.0
injection   = 1
range       = 24.0
phase       = 0.71
code        = 3
locked      = 1
checked     = 1
