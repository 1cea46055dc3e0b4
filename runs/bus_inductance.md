<!-- Record of make bus-inductance, make macro-leads and make em (commands in section 6); section 7 is the output of layout/bus_inductance.py, the rest typed from the runs named -->

# Bus inductance of the drawn macro

A capacitance-only extraction sees no inductance on the TopMetal2 D and X
buses of `ilfd_core`, and every row that CI signs off simulates the tank
through ideal wires. This record reads the buses' series inductance from the
drawn layout, measures the load behind each bus segment, folds both into
one lead inductance a net (L_eq), and runs the tank, band and lock-range
benches with it. The runs were made at tt on the layout of commit 90d510a
(the signed-off macro), with the tank's leads set by `--at`.

## 1. Summary

The following table gives the main figures. The D and X buses run 191 and
132 um from the lead end, and the vdd shields beside them are tied at the
upper end only, so the differential mode returns on the opposite bus.

| Figure | Value | Source |
|---|---|---|
| Series inductance to the farthest trim unit, opposite-bus return | 56.0 pH (D), 75.5 pH (X) | section 7, drawn layout |
| Series inductance to the buffer inputs | 75.2 to 75.6 pH | section 7, drawn layout |
| Series inductance to the injectors | 88.4 pH | section 7, drawn layout |
| L_eq, opposite-bus return, 36 GHz loads | 38.8 (dp), 39.4 (dn), 29.0 (xp), 27.5 (xn) pH | section 2 |
| L_eq, vdd-shield return, 36 GHz loads | 49.8 (dp), 50.5 (dn), 28.2 (xp), 26.8 (xn) pH | section 7 |
| Carried in the tank's leads | 39.1 pH a D lead, 28.3 pH an X lead | mean of the two sides |
| f3/f1 over the codes, extracted macro | 2.983 to 2.990 without, 2.606 to 2.615 with L_eq | section 4 |
| Lock range at tt, extracted macro | 22.65 to 25.60 GHz without, 21.99 to 24.82 GHz with L_eq | section 4 |
| Carried L_eq against the distributed buses | -0.63% to +0.35% of f3/f1 over the codes | section 3, schematic blocks |
| Palace against the closed form, trim-unit steps | 5% (D) and 4% (X) lower at 12 GHz | section 5, drawn layout |

## 2. Loads behind each segment and L_eq

`layout/bus_variant.py --short` writes the schematic macro with each of dp,
dn, xp and xn split into one node for each tap, joined by 0 V sources, and
with the drawn wiring capacitance of each net (Magic's, from the extracted
macro) spread along it in proportion to length. The bus_loads bench of that
variant drives D and then X at 12.06 and 36.19 GHz at the held code, and the
susceptance behind each segment over that of the whole node gives its share
C_down/C_node. L_eq = sum of L_seg (C_down/C_node)^2 then follows for each
net (opposite-bus segments of section 7). The loads per tap are written to
`runs/bus_loads.toml`, from which `layout/bus_inductance.py` gives the same
L_eq and the shield-return figures. The following table gives L_eq in pH at
three codes.

| Net | Code 4 (held), 12 GHz | Code 4 (held), 36 GHz | Code 0, 36 GHz | Code 3, 36 GHz | Code 7, 36 GHz |
|---|---:|---:|---:|---:|---:|
| dp | 21.31 | 38.84 | 44.04 | 39.84 | 36.92 |
| dn | 22.31 | 39.40 | 44.52 | 40.38 | 37.49 |
| xp | 24.56 | 28.99 | 26.93 | 28.62 | 30.47 |
| xn | 23.71 | 27.53 | 25.36 | 27.13 | 29.07 |

At 36 GHz the pair's tap holds only 14 fF of the 147 fF of susceptance on D,
because its gate-drain coupling to the opposite X node is driven in
antiphase, while the buffer and the injectors at the far end hold 35 and
23 fF. L_eq on D is therefore nearly twice its 12 GHz value and follows the
code, since the trim units in the middle of the bus switch their loads.

## 3. Distributed buses against the carried L_eq

The distributed variant (`layout/bus_variant.py` without `--short`) puts the
segment inductances of section 7 between the taps. The following table gives
the tank bench's f3/f1 at each code at tt on schematic blocks: the short
variant, the distributed variant, and the short variant with the held code's
L_eq carried in the tank's leads (39.12 pH on D, 28.26 pH on X).

| Code | Short variant | Distributed variant | Short with L_eq carried | Carried against distributed |
|---:|---:|---:|---:|---:|
| 0 | 3.0898 | 2.7099 | 2.6927 | -0.63% |
| 1 | 3.0825 | 2.6976 | 2.6836 | -0.52% |
| 2 | 3.0732 | 2.6854 | 2.6761 | -0.35% |
| 3 | 3.0635 | 2.6745 | 2.6686 | -0.22% |
| 4 | 3.0578 | 2.6652 | 2.6635 | -0.06% |
| 5 | 3.0510 | 2.6551 | 2.6562 | +0.04% |
| 6 | 3.0448 | 2.6459 | 2.6505 | +0.17% |
| 7 | 3.0402 | 2.6381 | 2.6473 | +0.35% |

The carried form misses the distributed buses by more than 0.5% at codes 0
and 1. A grid of nine lead pairs (34, 39 and 44 pH on D against 22, 28 and
34 pH on X) kept a spread of 0.9 to 1.0% over the codes, so no single pair
meets 0.5% at every code with margin (design note 39). The check stays open
for the compact floorplan.

## 4. The extracted macro with L_eq carried

The following table gives the tank bench on the extracted macro at tt, with
the leads zeroed (as in sign-off) and with 39.1 pH on D and 28.3 pH on X.

| Code | f1, no leads (GHz) | f1, L_eq carried (GHz) | f3, no leads (GHz) | f3, L_eq carried (GHz) | f3/f1, no leads | f3/f1, L_eq carried |
|---:|---:|---:|---:|---:|---:|---:|
| 0 | 12.95 | 12.64 | 38.72 | 33.05 | 2.9900 | 2.6147 |
| 1 | 12.77 | 12.47 | 38.16 | 32.57 | 2.9882 | 2.6119 |
| 2 | 12.59 | 12.30 | 37.64 | 32.11 | 2.9897 | 2.6106 |
| 3 | 12.43 | 12.13 | 37.13 | 31.66 | 2.9871 | 2.6101 |
| 4 | 12.27 | 11.98 | 36.64 | 31.23 | 2.9861 | 2.6068 |
| 5 | 12.11 | 11.83 | 36.17 | 30.83 | 2.9868 | 2.6061 |
| 6 | 11.97 | 11.68 | 35.72 | 30.44 | 2.9841 | 2.6062 |
| 7 | 11.83 | 11.54 | 35.29 | 30.07 | 2.9831 | 2.6057 |

The same runs give the following figures at the held code 4. L1 is read
from the coil with its leads zeroed and C_D from the core's own admittance,
so both stay within 0.1% when the leads carry inductance. C_D over its
bound falls only because f1 falls, since the bound takes no lead inductance.

| Figure, held code | No leads | L_eq carried |
|---|---:|---:|
| L1, differential (nH) | 0.5764 | 0.5764 |
| C_D (fF) | 192.3 | 192.4 |
| C_D over its bound | 0.741 | 0.707 |
| Loop gain at f1 | 2.545 | 2.65 |
| Loop gain at f3 | -1.11 | -1.413 |
| Z_D at f1 (ohm) | 364.9 | 373.7 |
| Z_D at f3 (ohm) | 203.4 | 254 |
| X over D at f1 | 0.7778 | 0.7902 |
| X over D at f3 | -0.6392 | -0.6387 |

The band bench at tt locks both band edges with the leads carried, at
488.6 mV of swing at the worse edge against 492.1 mV without. The lock-range
search at tt gives 21.986 to 24.819 GHz (2.833 GHz) with the leads carried,
against 22.653 to 25.597 GHz (2.944 GHz) without (runs/signoff_extracted.md),
so the range narrows by 3.8% and moves 0.7 GHz down with f1, and the band's
upper edge lies 0.57 GHz inside it.

## 5. EM check

`make em` solves the drawn D and X buses in Palace (through gds2palace on the
SG13G2 stackup that it ships), with the vdd shields and lines beside them,
the TopVia2 arrays and each block's wiring down to the metal where the
block connects, a differential port at the lead end and one at each tap
(runs/em_buses.md, drawn layout). `make em` on a clean clone of c70732a
took 35 min 20 s in all, of which the D and X runs took 16 min 38 s and
16 min 43 s on 3 processes, and gave the same figures as a first run. A 150 um pair solved the same way read 136.3 and
133.4 pH at 12 and 36 GHz, against 136.5 and 133.5 pH from the reference run
of that geometry. The following table sets the loop inductance from the lead
to each tap (twice the per-side figure) from the closed form of section 7,
opposite-bus return, beside Palace's.

| Bus | Tap | Closed form, loop (pH) | Palace, 12 GHz (pH) | Palace, 36 GHz (pH) | Palace less closed form, 12 GHz (pH) |
|---|---|---:|---:|---:|---:|
| D | pair | 6.8 | 31.8 | 30.8 | +25.0 |
| D | unit6 | 57.2 | 73.6 | 72.3 | +16.4 |
| D | unit5 | 66.3 | 82.3 | 81.1 | +16.0 |
| D | unit4 | 75.5 | 91.0 | 90.0 | +15.5 |
| D | unit3 | 84.6 | 99.7 | 99.0 | +15.1 |
| D | unit2 | 93.7 | 108.4 | 108.0 | +14.7 |
| D | unit1 | 102.9 | 117.2 | 117.2 | +14.3 |
| D | unit0 | 112.0 | 125.9 | 126.5 | +13.9 |
| D | buffer (over 20 ohm) | 151.1 | 88.7 | 78.5 | -62.4 |
| D | injectors | 176.7 | 191.8 | 200.3 | +15.1 |
| X | pair (over 20 ohm) | 22.8 | 22.2 | 17.7 | -0.6 |
| X | fixed (over 20 ohm) | 51.9 | 80.5 | 77.1 | +28.6 |
| X | unit6 | 77.0 | 132.1 | 132.4 | +55.1 |
| X | unit5 | 89.3 | 143.8 | 145.1 | +54.5 |
| X | unit4 | 101.7 | 155.6 | 158.0 | +53.9 |
| X | unit3 | 114.0 | 167.8 | 171.5 | +53.8 |
| X | unit2 | 126.3 | 179.3 | 184.5 | +53.0 |
| X | unit1 | 138.6 | 191.3 | 198.6 | +52.7 |
| X | unit0 | 150.9 | 203.0 | 212.3 | +52.1 |

From one trim unit to the next (9.83 um) Palace reads 8.7 pH on D and
11.8 pH on X at 12 GHz, 0.44 and 0.60 pH/um a side against the closed
form's 0.465 and 0.626, so the buses agree within 5%. Every Palace figure
holds a further 14 to 16 pH on D and 52 to 55 pH on X, nearly constant down
the bus: the tap ports bridge 14 um (D) and 37 um (X) across the axis between
the two halves of each block, which a per-side estimate leaves out, and the
via stacks down to each block lie in the same figure and are not separated
from it. The injectors read 15.1 pH above the closed form, the same offset as
the units. The pair's D tap reads 25 pH above it, and its port sits on one
dp half only. The buffer, the pair's X tap and XCFX run through single-via
stacks and 0.2 um lines and read 45 to 64 ohm in series with Palace's
surface conductors, so their figures are not inductances and are not
compared. Because the buses agree within 15%, the carried values follow the
closed form with the measured loads (sections 2 and 7). At 36 GHz the X
units' step rises to 13.3 pH, 8% above the closed form, which the carried
X lead does not include.

## 6. Commands

    make bus-inductance           # layout estimate, variants, loads, sections 2, 3 and 7
    make macro-leads              # extracted macro with L_eq carried, section 4
    make em                       # Palace, section 5 and runs/em_buses.md

`make bus-inductance` runs, at tt on schematic blocks:

    python3 layout/bus_inductance.py build/gds/ilfd_core.gds --json build/bus/opposite.json
    python3 layout/bus_variant.py build/bus/opposite.json build/bus/short --short
    python3 layout/bus_variant.py build/bus/opposite.json build/bus/distributed
    signoff sim build/bus/short.toml bus_loads --corner tt --schematic --out build/bus/out_short
    python3 layout/bus_variant.py build/bus/opposite.json --equivalent build/bus/out_short/spec/bus_loads/tt/run.log --write-loads runs/bus_loads.toml
    python3 layout/bus_inductance.py build/gds/ilfd_core.gds --loads runs/bus_loads.toml
    signoff sim build/bus/short.toml tank --corner tt --schematic --out build/bus/out_short_tank
    signoff sim build/bus/distributed.toml tank --corner tt --schematic --out build/bus/out_distributed
    signoff sim build/bus/short.toml tank --corner tt --schematic --at tank_lead_d=39.1p --at tank_lead_x=28.3p --out build/bus/out_carried

The codes 0, 3 and 7 of section 2 add `--at code=N` to the bus_loads run,
and the grid of section 3 the pairs of `--at` settings. `make macro-leads`
runs the tank, band (`--samples 0`) and lockrange benches of
`signoff/ilfd.toml` at tt on the extracted macro with the same `--at`
settings; the runs without leads are those of the clean-clone sign-off run
recorded in runs/signoff_extracted.md and a tank run with no settings.

## 7. Estimate from the layout

The following is the output of
`python3 layout/bus_inductance.py build/gds/ilfd_core.gds --loads runs/bus_loads.toml`.
Its segment inductance takes the parallel-bar form per unit length; over the
whole bus it lies 3.3% (D) and 9.5% (X) above the finite-bar closed form,
which counts the ends.

Read from build/gds/ilfd_core.gds by layout/bus_inductance.py, drawn layout.
TopMetal2 is 3.000 um thick (CONDUCTOR TopMetal2 in $PDK_ROOT/ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf).

#### 1. Buses

The buses are the TopMetal2 shapes that carry the labels dp, dn, xp and xn.

| Bus | x (um) | Width (um) | y (um) | Length (um) |
|---|---|---:|---|---:|
| dp | -10.00 to -6.00 | 4.00 | 24.30 to 215.70 | 191.40 |
| dn | 6.00 to 10.00 | 4.00 | 24.30 to 215.70 | 191.40 |
| xp | -23.00 to -18.00 | 5.00 | 83.53 to 215.70 | 132.17 |
| xn | 18.00 to 23.00 | 5.00 | 83.53 to 215.70 | 132.17 |

The shields are the TopMetal2 lines between a D and an X bus. A tie is a TopVia2 landing on the shield, with the net its TopMetal1 reaches without the shield, and it ties an end when it lies within 5 um of it.

| Shield | x (um) | Width (um) | y (um) | Ties, y (um) and net | Lower end tied | Upper end tied |
|---|---|---:|---|---|---|---|
| left | -15.00 to -13.00 | 2.00 | 83.53 to 215.70 | 212.60 vdd | no | yes |
| right | 13.00 to 15.00 | 2.00 | 83.53 to 215.70 | 212.60 vdd | no | yes |

#### 2. Taps

Each tap is a cluster of TopVia2 over a bus, in the block whose instance box holds it, listed from the lead end down.

| Bus | Tap | Block | y (um) | Vias | From lead end (um) |
|---|---|---|---:|---:|---:|
| dp | pair | ilfd_pair | 208.40 | 2 | 7.30 |
| dp | dummy_top | ilfd_trim | 165.16 | 2 | 50.54 |
| dp | unit6 | ilfd_trim | 154.23 | 1 | 61.47 |
| dp | unit5 | ilfd_trim | 144.40 | 1 | 71.30 |
| dp | unit4 | ilfd_trim | 134.57 | 1 | 81.13 |
| dp | unit3 | ilfd_trim | 124.74 | 1 | 90.96 |
| dp | unit2 | ilfd_trim | 114.91 | 1 | 100.79 |
| dp | unit1 | ilfd_trim | 105.08 | 1 | 110.62 |
| dp | unit0 | ilfd_trim | 95.25 | 1 | 120.45 |
| dp | dummy_bottom | ilfd_trim | 86.52 | 2 | 129.18 |
| dp | buffer | ilfd_buf | 53.22 | 2 | 162.48 |
| dp | injectors | ilfd_inj | 25.66 | 2 | 190.05 |
| dn | pair | ilfd_pair | 205.00 | 2 | 10.70 |
| dn | dummy_top | ilfd_trim | 165.16 | 2 | 50.54 |
| dn | unit6 | ilfd_trim | 154.23 | 1 | 61.47 |
| dn | unit5 | ilfd_trim | 144.40 | 1 | 71.30 |
| dn | unit4 | ilfd_trim | 134.57 | 1 | 81.13 |
| dn | unit3 | ilfd_trim | 124.74 | 1 | 90.96 |
| dn | unit2 | ilfd_trim | 114.91 | 1 | 100.79 |
| dn | unit1 | ilfd_trim | 105.08 | 1 | 110.62 |
| dn | unit0 | ilfd_trim | 95.25 | 1 | 120.45 |
| dn | dummy_bottom | ilfd_trim | 86.52 | 2 | 129.18 |
| dn | buffer | ilfd_buf | 54.02 | 2 | 161.68 |
| dn | injectors | ilfd_inj | 25.66 | 2 | 190.05 |
| xp | pair | ilfd_pair | 197.50 | 2 | 18.20 |
| xp | fixed | ilfd_trim | 174.31 | 6 | 41.39 |
| xp | dummy_top | ilfd_trim | 165.06 | 2 | 50.64 |
| xp | unit6 | ilfd_trim | 154.23 | 1 | 61.47 |
| xp | unit5 | ilfd_trim | 144.40 | 1 | 71.30 |
| xp | unit4 | ilfd_trim | 134.57 | 1 | 81.13 |
| xp | unit3 | ilfd_trim | 124.74 | 1 | 90.96 |
| xp | unit2 | ilfd_trim | 114.91 | 1 | 100.79 |
| xp | unit1 | ilfd_trim | 105.08 | 1 | 110.62 |
| xp | unit0 | ilfd_trim | 95.25 | 1 | 120.45 |
| xp | dummy_bottom | ilfd_trim | 86.43 | 2 | 129.28 |
| xn | pair | ilfd_pair | 196.70 | 2 | 19.00 |
| xn | fixed | ilfd_trim | 178.05 | 1 | 37.65 |
| xn | dummy_top | ilfd_trim | 165.06 | 2 | 50.64 |
| xn | unit6 | ilfd_trim | 154.23 | 1 | 61.47 |
| xn | unit5 | ilfd_trim | 144.40 | 1 | 71.30 |
| xn | unit4 | ilfd_trim | 134.57 | 1 | 81.13 |
| xn | unit3 | ilfd_trim | 124.74 | 1 | 90.96 |
| xn | unit2 | ilfd_trim | 114.91 | 1 | 100.79 |
| xn | unit1 | ilfd_trim | 105.08 | 1 | 110.62 |
| xn | unit0 | ilfd_trim | 95.25 | 1 | 120.45 |
| xn | dummy_bottom | ilfd_trim | 86.43 | 2 | 129.28 |

#### 3. Segments

The inductance per length of each bus follows for both return paths. Against the opposite bus each side carries half of the loop, and against a shield the bus carries the whole loop.

| Bus | Return path | Returns on | y (um) | L' (pH/um) |
|---|---|---|---|---:|
| dp | opposite | dn | 24.30 to 215.70 | 0.4650 |
| dp | shield | dn | 24.30 to 83.53 | 0.4650 |
| dp | shield | shield | 83.53 to 215.70 | 0.6050 |
| dn | opposite | dp | 24.30 to 215.70 | 0.4650 |
| dn | shield | dp | 24.30 to 83.53 | 0.4650 |
| dn | shield | shield | 83.53 to 215.70 | 0.6050 |
| xp | opposite | xn | 83.53 to 215.70 | 0.6265 |
| xp | shield | shield | 83.53 to 215.70 | 0.6103 |
| xn | opposite | xp | 83.53 to 215.70 | 0.6265 |
| xn | shield | shield | 83.53 to 215.70 | 0.6103 |

##### 3.1 Return on the opposite bus

The segments with the return on the opposite bus run from the lead end down.

| Bus | From | To | Length (um) | L (pH) | L at To (pH) |
|---|---|---|---:|---:|---:|
| dp | lead | pair | 7.30 | 3.39 | 3.39 |
| dp | pair | dummy_top | 43.24 | 20.11 | 23.50 |
| dp | dummy_top | unit6 | 10.93 | 5.08 | 28.58 |
| dp | unit6 | unit5 | 9.83 | 4.57 | 33.15 |
| dp | unit5 | unit4 | 9.83 | 4.57 | 37.73 |
| dp | unit4 | unit3 | 9.83 | 4.57 | 42.30 |
| dp | unit3 | unit2 | 9.83 | 4.57 | 46.87 |
| dp | unit2 | unit1 | 9.83 | 4.57 | 51.44 |
| dp | unit1 | unit0 | 9.83 | 4.57 | 56.01 |
| dp | unit0 | dummy_bottom | 8.73 | 4.06 | 60.07 |
| dp | dummy_bottom | buffer | 33.30 | 15.48 | 75.55 |
| dp | buffer | injectors | 27.56 | 12.82 | 88.37 |
| dn | lead | pair | 10.70 | 4.98 | 4.98 |
| dn | pair | dummy_top | 39.84 | 18.53 | 23.50 |
| dn | dummy_top | unit6 | 10.93 | 5.08 | 28.58 |
| dn | unit6 | unit5 | 9.83 | 4.57 | 33.15 |
| dn | unit5 | unit4 | 9.83 | 4.57 | 37.73 |
| dn | unit4 | unit3 | 9.83 | 4.57 | 42.30 |
| dn | unit3 | unit2 | 9.83 | 4.57 | 46.87 |
| dn | unit2 | unit1 | 9.83 | 4.57 | 51.44 |
| dn | unit1 | unit0 | 9.83 | 4.57 | 56.01 |
| dn | unit0 | dummy_bottom | 8.73 | 4.06 | 60.07 |
| dn | dummy_bottom | buffer | 32.50 | 15.11 | 75.18 |
| dn | buffer | injectors | 28.36 | 13.19 | 88.37 |
| xp | lead | pair | 18.20 | 11.40 | 11.40 |
| xp | pair | fixed | 23.19 | 14.53 | 25.93 |
| xp | fixed | dummy_top | 9.25 | 5.80 | 31.72 |
| xp | dummy_top | unit6 | 10.83 | 6.79 | 38.51 |
| xp | unit6 | unit5 | 9.83 | 6.16 | 44.67 |
| xp | unit5 | unit4 | 9.83 | 6.16 | 50.83 |
| xp | unit4 | unit3 | 9.83 | 6.16 | 56.99 |
| xp | unit3 | unit2 | 9.83 | 6.16 | 63.14 |
| xp | unit2 | unit1 | 9.83 | 6.16 | 69.30 |
| xp | unit1 | unit0 | 9.83 | 6.16 | 75.46 |
| xp | unit0 | dummy_bottom | 8.82 | 5.53 | 80.99 |
| xn | lead | pair | 19.00 | 11.90 | 11.90 |
| xn | pair | fixed | 18.65 | 11.68 | 23.59 |
| xn | fixed | dummy_top | 12.99 | 8.14 | 31.72 |
| xn | dummy_top | unit6 | 10.83 | 6.79 | 38.51 |
| xn | unit6 | unit5 | 9.83 | 6.16 | 44.67 |
| xn | unit5 | unit4 | 9.83 | 6.16 | 50.83 |
| xn | unit4 | unit3 | 9.83 | 6.16 | 56.99 |
| xn | unit3 | unit2 | 9.83 | 6.16 | 63.14 |
| xn | unit2 | unit1 | 9.83 | 6.16 | 69.30 |
| xn | unit1 | unit0 | 9.83 | 6.16 | 75.46 |
| xn | unit0 | dummy_bottom | 8.82 | 5.53 | 80.99 |

##### 3.2 Return on the vdd shield beside each bus

The segments with the return on the vdd shield beside each bus run from the lead end down.

| Bus | From | To | Length (um) | L (pH) | L at To (pH) |
|---|---|---|---:|---:|---:|
| dp | lead | pair | 7.30 | 4.42 | 4.42 |
| dp | pair | dummy_top | 43.24 | 26.16 | 30.58 |
| dp | dummy_top | unit6 | 10.93 | 6.61 | 37.19 |
| dp | unit6 | unit5 | 9.83 | 5.95 | 43.13 |
| dp | unit5 | unit4 | 9.83 | 5.95 | 49.08 |
| dp | unit4 | unit3 | 9.83 | 5.95 | 55.03 |
| dp | unit3 | unit2 | 9.83 | 5.95 | 60.98 |
| dp | unit2 | unit1 | 9.83 | 5.95 | 66.92 |
| dp | unit1 | unit0 | 9.83 | 5.95 | 72.87 |
| dp | unit0 | dummy_bottom | 8.73 | 5.28 | 78.15 |
| dp | dummy_bottom | buffer | 33.30 | 15.90 | 94.05 |
| dp | buffer | injectors | 27.56 | 12.82 | 106.87 |
| dn | lead | pair | 10.70 | 6.47 | 6.47 |
| dn | pair | dummy_top | 39.84 | 24.10 | 30.58 |
| dn | dummy_top | unit6 | 10.93 | 6.61 | 37.19 |
| dn | unit6 | unit5 | 9.83 | 5.95 | 43.13 |
| dn | unit5 | unit4 | 9.83 | 5.95 | 49.08 |
| dn | unit4 | unit3 | 9.83 | 5.95 | 55.03 |
| dn | unit3 | unit2 | 9.83 | 5.95 | 60.98 |
| dn | unit2 | unit1 | 9.83 | 5.95 | 66.92 |
| dn | unit1 | unit0 | 9.83 | 5.95 | 72.87 |
| dn | unit0 | dummy_bottom | 8.73 | 5.28 | 78.15 |
| dn | dummy_bottom | buffer | 32.50 | 15.53 | 93.68 |
| dn | buffer | injectors | 28.36 | 13.19 | 106.87 |
| xp | lead | pair | 18.20 | 11.11 | 11.11 |
| xp | pair | fixed | 23.19 | 14.15 | 25.26 |
| xp | fixed | dummy_top | 9.25 | 5.65 | 30.90 |
| xp | dummy_top | unit6 | 10.83 | 6.61 | 37.51 |
| xp | unit6 | unit5 | 9.83 | 6.00 | 43.51 |
| xp | unit5 | unit4 | 9.83 | 6.00 | 49.51 |
| xp | unit4 | unit3 | 9.83 | 6.00 | 55.51 |
| xp | unit3 | unit2 | 9.83 | 6.00 | 61.51 |
| xp | unit2 | unit1 | 9.83 | 6.00 | 67.51 |
| xp | unit1 | unit0 | 9.83 | 6.00 | 73.51 |
| xp | unit0 | dummy_bottom | 8.82 | 5.39 | 78.89 |
| xn | lead | pair | 19.00 | 11.60 | 11.60 |
| xn | pair | fixed | 18.65 | 11.38 | 22.98 |
| xn | fixed | dummy_top | 12.99 | 7.92 | 30.90 |
| xn | dummy_top | unit6 | 10.83 | 6.61 | 37.51 |
| xn | unit6 | unit5 | 9.83 | 6.00 | 43.51 |
| xn | unit5 | unit4 | 9.83 | 6.00 | 49.51 |
| xn | unit4 | unit3 | 9.83 | 6.00 | 55.51 |
| xn | unit3 | unit2 | 9.83 | 6.00 | 61.51 |
| xn | unit2 | unit1 | 9.83 | 6.00 | 67.51 |
| xn | unit1 | unit0 | 9.83 | 6.00 | 73.51 |
| xn | unit0 | dummy_bottom | 8.82 | 5.39 | 78.89 |

##### 3.3 Whole-bus check

The finite-bar closed form, L1 + L2 - 2M over the whole length of each pair of buses, is set beside L' times that length.

| Loop | Length (um) | L' x length (pH) | L1 + L2 - 2M (pH) |
|---|---:|---:|---:|
| dp on dn | 191.40 | 178.00 | 172.36 |
| xp on xn | 132.17 | 165.61 | 151.18 |

#### 4. Equivalent lead inductance

The loads are bus_loads bench of the short variant (layout/bus_variant.py --short) at tt and the held code 4, 36.19 GHz, schematic blocks with the drawn wiring spread on the buses.

L_eq is the sum over segments of L_seg (C_down / C_node)^2. The differential mode returns on the opposite bus unless a shield tied to vdd at both ends runs beside the bus, so the opposite return applies to this layout.

| Node | C_node (fF) | L_eq, opposite bus (pH) | L_eq, shield (pH) |
|---|---:|---:|---:|
| dp | 146.8 | 38.84 | 49.78 |
| dn | 143.9 | 39.40 | 50.50 |
| xp | 294.6 | 28.99 | 28.24 |
| xn | 298.3 | 27.53 | 26.81 |
