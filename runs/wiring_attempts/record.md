<!-- Generated from make wiring runs (runs/wiring.txt) at f656b0d (base) and at b336c0b, e5cd1ca and 8628df7 of branch wiring-attempts; C_D from signoff sim signoff/core.toml tank at each -->

# Wiring attempts on the drawn core

The architecture, section 8, budgets the drawn wiring at 15 fF per side on D,
20 fF per side on X and 1 fF from D to X. Three attempts were made, each one
commit on top of the one before. The figures are Magic's wiring capacitance
from `make wiring`: `layout/wiring.py` on the extracted core, and on the pair
and the injectors extracted alone. C_D comes from
`signoff sim signoff/core.toml tank --corner CORNER`, with the tank, the trim
bank's sizes and the held codes left as they were committed.

Each attempt is kept in this folder as a patch (attempt1.patch to
attempt3.patch), each applied on top of the one before, starting from the
layout of f656b0d. None of them is adopted in the project's layout, because
none meets a budget and each moves the free-running frequency (1.2% at
attempt 3), which would need the tank and the held codes solved again.

## Attempts

| Attempt | Commit  | Change |
|---------|---------|--------|
| 1       | b336c0b | The pair's halves are drawn without the PCell's Metal2 strip covers. Metal2 and one Via1 column cover each strip only from where it passes 0.34 mA to its exit end: a drain from 2.50 um up, the inner source up to 3.53 um, an outer source over its stack alone. Drain and source Metal2 then face each other along 0.3 to 1.0 um of the 3.65 um strip, not along all of it. |
| 2       | e5cd1ca | The D and X buses take TopMetal2's 2 um least width on the blocks' landings (they were 4 and 5 um), 4.0 and 4.5 um from their shields (they were 3 um). Each shield rises from a vdd tie on the trim bank's inverter rail, which replaces the TopMetal1 bar that crossed under dp, dn and xn above the pair, and the upper edge comes 4.2 um nearer the pair. |
| 3       | 8628df7 | XMP is drawn without its gate ring and contacted on its right-hand gate bar. The trim bank's D landings move 1 um towards the axis and its X landings 1 um out, and each shield stands midway, 5.25 um from both of its buses. From the pair's pads to the upper edge, where the drain current flows, each D bus takes the whole pad and keeps the base's two TopVia2, which attempt 2 had cut to one. |

## Figures

| Figure                              | Base  | 1     | 2     | 3     | Budget |
|-------------------------------------|-------|-------|-------|-------|--------|
| dp, fF                              | 45.34 | 42.15 | 38.47 | 37.40 | 15     |
| dn, fF                              | 42.95 | 39.67 | 36.33 | 35.77 | 15     |
| xp, fF                              | 29.49 | 29.41 | 26.45 | 26.04 | 20     |
| xn, fF                              | 34.23 | 34.15 | 30.78 | 30.41 | 20     |
| D to X, fF                          | 1.979 | 1.847 | 1.735 | 1.727 | 1      |
| D to X across L2, dp-xp + dn-xn, fF | 0.170 | 0.172 | 0.111 | 0.110 |        |
| Pair alone, dp, fF                  | 13.75 | 10.54 | 10.54 | 10.54 |        |
| Pair alone, dp to tail, fF          | 9.31  | 5.94  | 5.94  | 5.94  |        |
| Pair alone, xn, fF                  | 7.87  | 7.79  | 7.79  | 7.79  |        |
| Pair alone, D to X, fF              | 1.742 | 1.608 | 1.608 | 1.608 |        |
| Injectors alone, dp, fF             | 9.34  | 9.34  | 9.34  | 8.72  |        |
| Injectors alone, dp to gp, fF       | 1.56  | 1.56  | 1.56  | 0.73  |        |
| LVS of ilfd_core                    | match | match | match | match |        |
| DRC of ilfd_core                    | clean | -     | -     | clean |        |

The coupling across L2 is summed from the same extracted netlists as the
figure from D to X, over the two same-side pairs only. LVS was run by
`signoff extract` at every attempt, and the pair and the injectors alone
matched too. DRC was run at attempt 3 only, by
`signoff run signoff/core.toml`, which ended SIGNOFF PASS: DRC, LVS, the
planted fault and the f3/f1 row passed, and the three wiring rows were
printed as missed stretch rows. The base's DRC is the one recorded in
`runs/checks_core.md`.

## C_D against its bound

The tank was not solved again and the held codes were not swept again, so
each figure below is the committed tank around the new wiring.

| Figure                                  | Corner   | Base   | 1      | 2      | 3      |
|-----------------------------------------|----------|--------|--------|--------|--------|
| C_D, fF                                 | tt       | 197.79 | 194.48 | 191.04 | 190.26 |
| C_D over its bound, held code           | tt       | 0.7635 | 0.7569 | 0.7532 | 0.7525 |
| C_D, fF                                 | fast_hot | 198.46 | 195.16 | 191.63 | 190.85 |
| C_D over its bound, held code           | fast_hot | 0.7711 | 0.7644 | 0.7616 | 0.7597 |
| C_D over its bound, code 0              | fast_hot | 0.7947 | 0.7886 | 0.7846 | 0.7835 |
| f1 at the held code, GHz                | fast_hot | 12.32  | 12.37  | 12.46  | 12.47  |
| f3/f1, largest distance from 3          | fast_hot | 0.0184 | 0.0183 | 0.0250 | 0.0249 |
| Loop gain at the fundamental            | fast_hot | 2.269  | 2.280  | 2.292  | 2.296  |

C_D falls 7.6 fF at fast_hot, but its ratio to the bound falls only from
0.771 to 0.760. The bound goes as 1/f1^2, and f1 rises by 1.2% while the tank
stays as it is. With the tank solved again to the base's f1, the ratio would
go with C_D alone, to about 0.741 at fast_hot.

## What each attempt shows

1. Most of the pair's drain to tail capacitance was the strips' own sidewall.
   The Metal2 along every strip gave 3.4 fF of the 9.3 fF on each side, and
   it also fringed onto the gate fingers (0.07 fF of D to X a side). The
   4.5 fF that remains per side is the PCell's Metal1: a half extracted alone
   gives 0.565 fF on each of its four drain-to-source edges.
2. The buses' width matters little, but their gap to the shield and their
   length matter a great deal. The narrower buses with wider gaps take
   3.7 fF from dp and 3.4 fF from xn, and dp's share to vdd falls from 7.3 to
   5.7 fF. Dropping the bar alone takes 0.6 fF from dp, 0.3 fF from dn and
   0.4 fF from xn, the buses that it crossed (the base with its bar deleted,
   extracted by Magic outside signoff).
3. XMP's gate ring ran beside its two outer dp strips: without it, dp to gp
   falls from 1.56 to 0.73 fF, and dp to the n-well rises 0.2 fF. Widening
   the gaps to 5.25 um (from 4.0 on D and 4.5 on X) takes only 0.6 fF more
   from D and 0.4 fF from X. Beyond about 5 um the shield costs little, and
   what is left is the buses' fringe to the substrate. The two TopVia2 at the
   pair's pads put back 0.2 fF on dp. XMP's fingers are now fed from one end
   only. A capacitance-only extraction does not show the gate resistance that
   this adds, and no bench was run to check it.

## What bounds the result

Attempt 3 splits as follows. The buses alone are the core's top-level shapes
extracted without the blocks. The rest is the difference, and it is mostly
the trim bank. The buses alone and the test line below were extracted by
Magic outside signoff, with the kit's rules. On the whole core, that
extraction reads 2.4% under signoff's.

| Part                                            | dp, fF | xn, fF |
|-------------------------------------------------|--------|--------|
| Buses and shields alone                         | 15.2   | 12.8   |
| Pair alone                                      | 10.5   | 7.8    |
| Injectors alone                                 | 8.7    | -      |
| Trim bank and the rest                          | 3.0    | 9.8    |
| Core                                            | 37.4   | 30.4   |

- The D bus runs 154.6 um, from the injectors' pads to the upper edge. A 2 um
  TopMetal2 line over the substrate extracts at 70 aF/um (7.0 fF on a 100 um
  test line), so this length costs at least 10.8 fF with no shield at all,
  and 15.2 fF with the shields that the architecture asks for. The 128 um X
  bus costs at least 9.0 fF alone and 12.8 fF with its shields.
- The device cells carry more than the D budget before any wiring: 10.5 fF
  (pair) and 8.7 fF (injectors) on dp. The kit cells alone account for a
  large part of that. The pair's Metal1 strips give 4.5 fF a side to the
  tail. XMP's 3.2 fF from dp to dn is mostly its nine strips. The shift
  caps' top plates fringe onto their own bottom plates with 1.3 fF.
- Of the 1.73 fF from D to X, 1.23 fF is the rfnmos PCell's drain strips
  fringing onto their own gate fingers, which Magic counts (0.153 fF for
  each drain strip, from a half extracted alone). That coupling runs from
  each drain to the opposite X (dp to xn), not across L2. The coupling
  across L2, which the architecture's vdd shields guard against, is
  0.11 fF.
- On X, xn carries 4.4 fF more than xp. That difference is mostly XCFX: its
  bottom plate is on xn, and its 36 um Metal3 lead crosses both D windows to
  reach the xn bus. Taking that lead on Metal5 instead took 0.29 fF from xn,
  but it added 0.03 fF from D to X, so it was not kept.

The least that the present floorplan can reach with the kit's cells is about
34 fF per side on D: 15 fF of buses and shields, about 8 fF for the pair with
its collectors and link trimmed, 7.5 fF for the injectors and 3 fF for the
trim bank. On X it is about 28 fF, with XCFX's lead and plate shared between
xp and xn. From D to X it is about 1.6 fF. None of the three budgets can be
met in this floorplan. The D budget would be missed even with no bus at all.
