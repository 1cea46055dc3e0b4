# ==============================================================================
# cases.toml  --  band_select cases around the envelope model
# ==============================================================================
# Counts are edges of the divided output in 4096 reference cycles. A case
# without input_count programs the count of its input frequency.

# ------------------------------------------------------------------------------
# Band centre and edges
# ------------------------------------------------------------------------------
[[case]]
name         = "centre"
centre_count = 965
input_ghz    = 24.125

[[case]]
name              = "target_low_edge"
centre_output_ghz = 12.000
input_ghz         = 24.000

[[case]]
name              = "target_high_edge"
centre_output_ghz = 12.125
input_ghz         = 24.250

# ------------------------------------------------------------------------------
# Target between two codes, nearer each in turn
# ------------------------------------------------------------------------------
[[case]]
name      = "between_nearer_lower_code"
between   = [3, 4]
share     = 0.35
input_ghz = 24.125

[[case]]
name      = "between_nearer_higher_code"
between   = [3, 4]
share     = 0.65
input_ghz = 24.125

[[case]]
name      = "between_nearer_lower_code_low_side"
between   = [2, 3]
share     = 0.35
input_ghz = 24.125

[[case]]
name      = "between_nearer_higher_code_low_side"
between   = [2, 3]
share     = 0.65
input_ghz = 24.125

# ------------------------------------------------------------------------------
# Lock check
# ------------------------------------------------------------------------------
[[case]]
name         = "input_count_wrong"
centre_count = 965
input_ghz    = 24.125
input_count  = 968

[[case]]
name         = "injection_cut"
centre_count = 965
input_ghz    = 24.125
input_count  = "free_running"
injection    = "cut"

# ------------------------------------------------------------------------------
# No code in range
# ------------------------------------------------------------------------------
# The input lies inside the held code's range, so that the model locks once
# the logic unmutes and the run keeps long time steps. The counts are 10 bits
# wide, so the target above code 0 stays below 1024 counts.
[[case]]
name              = "target_below_code_7"
centre_output_ghz = 10.8
input_ghz         = 23.0

[[case]]
name              = "target_above_code_0"
centre_output_ghz = 12.78
input_ghz         = 25.0
