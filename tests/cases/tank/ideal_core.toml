# ==============================================================================
# ideal_core.toml  --  tank bench around an ideal core of known C_D
# ==============================================================================

kind = "analog"
kit  = "ihp-sg13g2"

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
# The core is ideal, so only the lead loads follow the corner.

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.2
temp    = 27
params  = {corner_id = 0}

[[corner]]
name    = "slow_cold"
process = "ss"
vdd     = 1.08
temp    = -20
res     = "wcs"
cap     = "wcs"
hbt     = "wcs"
params  = {corner_id = 1}

[[corner]]
name    = "fast_hot"
process = "ff"
vdd     = 1.32
temp    = 85
res     = "bcs"
cap     = "bcs"
hbt     = "bcs"
params  = {corner_id = 2}

# ------------------------------------------------------------------------------
# Cell, bench and rows
# ------------------------------------------------------------------------------

[library]
cells = ["ilfd_core"]

[[cell]]
name      = "ilfd_core"
schematic = "tests/cases/tank/ideal_core.spice"

[spice]
options = "method=gear reltol=1e-4"

[[bench]]
name       = "tank"
deck       = "benches/core_tank.sp"
as_printed = ["loop_gain_36"]

[[spec]]
name    = "known_drain_capacitance"
figure  = "tank.c_d_ff"
min     = 189.5
max     = 190.5
unit    = "fF"
corners = ["tt"]
reason  = "the lead loads are 10 fF only at the typical capacitor corner"
about   = "C_D of the ideal core, 180 fF and the 10 fF lead load, at any lead inductance"

[[spec]]
name    = "known_inductance"
figure  = "tank.l1_diff_nh"
min     = 0.576
max     = 0.577
unit    = "nH"
about   = "Differential inductance of L1, 0.576 nH, at any lead inductance"
