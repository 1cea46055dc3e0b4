# edge_first_code.toml  --  every code below the target, code 0 within one LSB
# Code 0 free-runs 6.6 counts below 965 and the step to code 1 is 14.5, so
# the target is in range and the lock check runs. At 24.25 GHz the input lies
# 11.6 counts from code 0, outside a 10-count lock range, and locked clears.

centre = 965
counts = [958.4, 943.9, 929.4, 914.9, 900.4, 885.9, 871.4, 856.9]

[[run]]
name        = "input at 24.00 GHz"
input_count = 960
input       = 960.0
injection   = 1
range       = 10.0
code        = 0
locked      = 1
checked     = 1

[[run]]
name        = "input out of lock range"
input_count = 970
input       = 970.0
injection   = 1
range       = 10.0
code        = 0
locked      = 0
checked     = 1
