# no_code_below.toml  --  every code 24 counts or more below the target
# Code 0 lies 24.9 counts below 965, beyond its 14.4-count step to code 1,
# and is held without a lock check.

centre = 965
counts = [940.1, 925.7, 911.3, 896.9, 882.5, 868.1, 853.7, 839.3]

[[run]]
name        = "injection on"
input_count = 965
input       = 965.0
injection   = 1
range       = 40.0
code        = 0
locked      = 0
checked     = 0
