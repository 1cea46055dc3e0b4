<!-- Generated from signoff sim signoff/ilfd.toml model and bias at tt, on the project and on a copy with tests/faults/reference_unit_half_width.patch applied, extracted core -->

# Model fault: reference unit at half width

The fault `reference_unit_half_width` writes the tail mirror's reference
unit at 4 um in place of 8 um, so that the pair and buffer tails run at twice
their ratio to IREF. Its `[[fault]]` entry fails the row `mirror_ratio` on
the transistors. The model bench was run at tt on the project
(`make lockmap`, runs/lockmap.log) and on a copy of the project with the
patch applied (`signoff sim signoff/ilfd.toml model --corner tt` and
`signoff sim signoff/ilfd.toml bias --corner tt` in the copy). Both use the
same extracted core, build/extracted/ilfd_core.merged.spice.

| Figure                                   | Without patch | With patch |
|------------------------------------------|---------------|------------|
| bias.mirror_error_pct (row at most 10)   | 3.74          | 85.40      |
| bias.pair_tail_ratio (15 x IREF)         | 14.96         | 27.24      |
| model.f1_code3_ghz                       | 12.042        | 11.761     |
| model.g_t_code3_ms                       | 2.874         | 3.342      |
| model.g_m_a1_ms (G_m at 0.05 V)          | 6.808         | 8.639      |
| model.loop_gain_a1                       | 2.369         | 2.585      |
| model.free_amplitude_v (divider's own)   | 0.974         | 1.272      |
| model.locked_amplitude_model_v           | 1.154         | 1.489      |
| model.low_ghz                            | 22.533        | 21.936     |
| model.high_ghz                           | 25.686        | 25.239     |
| model.range_ghz                          | 3.153         | 3.303      |

The patch moves the model's window down by 0.45 to 0.60 GHz and widens it by
0.15 GHz. With the larger tail current the free-running frequency at code 3
falls by 2.3% and the free-running amplitude rises by 31%.
