# ==============================================================================
# round_loads.toml  --  tap loads of the drawn core, per side, fF
# ==============================================================================
# The dummy units have both plates on one net and load nothing. The pair's
# X load is C_X less XCFX and the units, with C_X = 316 fF from the product of
# the two resonances at 12.06 GHz (C_D 192 fF, L2 193 pH, L1h 288 pH).

source = "the architecture's round figures at tt, per side (XCFX 130 fF, trim units 8 fF on D and 22 fF on X, buffer inputs 38 fF, and the 98 fF of the 192 fF C_D left to the pair and the injectors, taken as 68 and 30 fF), with the pair's 30 fF on X taken as C_X less XCFX and the units"

# ------------------------------------------------------------------------------
# D
# ------------------------------------------------------------------------------
[dp]
pair         = 68.0
dummy_top    = 0.0
unit6        = 8.0
unit5        = 8.0
unit4        = 8.0
unit3        = 8.0
unit2        = 8.0
unit1        = 8.0
unit0        = 8.0
dummy_bottom = 0.0
buffer       = 38.0
injectors    = 30.0

[dn]
pair         = 68.0
dummy_top    = 0.0
unit6        = 8.0
unit5        = 8.0
unit4        = 8.0
unit3        = 8.0
unit2        = 8.0
unit1        = 8.0
unit0        = 8.0
dummy_bottom = 0.0
buffer       = 38.0
injectors    = 30.0

# ------------------------------------------------------------------------------
# X
# ------------------------------------------------------------------------------
[xp]
pair         = 30.0
fixed        = 130.0
dummy_top    = 0.0
unit6        = 22.0
unit5        = 22.0
unit4        = 22.0
unit3        = 22.0
unit2        = 22.0
unit1        = 22.0
unit0        = 22.0
dummy_bottom = 0.0

[xn]
pair         = 30.0
fixed        = 130.0
dummy_top    = 0.0
unit6        = 22.0
unit5        = 22.0
unit4        = 22.0
unit3        = 22.0
unit2        = 22.0
unit1        = 22.0
unit0        = 22.0
dummy_bottom = 0.0
