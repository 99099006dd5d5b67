# Rf gate divider of the drawn preamplifier

## 1. Failing case

The Rf gate `gf` follows the output through a divider of MIM units, eight to `fb` and eight to
VSS on the schematic. With the drawn core (`signoff sim records/extracted.toml linearity_fast
linearity_slow --corner tt,ss_cold,ff_hot --samples 0`) the deviation from the straight-line fit
was 19.8 %, 17.2 % and 22.5 % in the slow range and 5.0 %, 5.2 % and 4.9 % in the fast range at
tt, ss_cold and ff_hot (at most 5 %).

## 2. Cause

In that layout `gf` ran between two VSS tracks over about 100 um, and its drawn wiring added
about 60 fF to AC ground and 7 fF to `fb`. The gate then followed 0.39 of the output swing
instead of about half. A change of the unit count alone did not serve. Moving units in the
extracted netlist by hand gave the figures below for the slow range (hand runs of the decks of
the command above, without the input capacitances of layout-extraction-input.md).

| Units to fb / VSS | tt (%) | ss_cold (%) | ff_hot (%) |
|-------------------|--------|-------------|------------|
| 9 / 7             | 11.4   |             |            |
| 10 / 6            | 4.0    | 1.7         | 7.9        |
| 11 / 5            | 3.9    | 9.8         | 1.9        |
| 12 / 4            | 11.3   |             |            |

The best count moves by more than one unit between ss_cold and ff_hot. The kit moves a 2 by
2 um unit by +22 % and -19 % at the capacitor corners, while the drawn wiring stays fixed, so the
ratio moves with the corner in proportion to the wiring on the VSS side.

## 3. Fix

The shield tracks of `gf` are tied to `fb` instead of VSS, so the wiring falls on both halves of
the divider, and the MIM units were sized again on the corrected extraction. The three recorded
attempts are listed below, each with the figures of the command above after the change.

| Attempt | Divider | Slow range tt / ss_cold / ff_hot (%) | Fast range (%) |
|---------|---------|--------------------------------------|----------------|
| 1 | 9 / 8 units of 2 um, `gf` 100 um between fb tracks | 3.45 / 2.94 / 4.59 | 1.41 / 1.51 / 1.51 |
| 2 | 10 / 8 units of 2 um, same layout | 1.35 / 3.17 / 1.75 | 0.67 / 0.60 / 0.92 |
| 3 | 10 / 8 units of 2.3 um, divider centred over the `gf` pins | 1.12 / 2.75 / 2.64 | 0.84 / 0.74 / 1.09 |

Attempts 1 and 2 ran with the shaper of f9fd8e3. With the shaper before it, hand runs gave
0.95 %, 2.87 % and 2.29 % for attempt 1, and attempt 2 gave 6.76 % at ss_cold, so the count
depends on the Ri hold of the shaper. The figures of attempt 3 come from
`signoff sim signoff/channel.toml linearity_fast linearity_slow --corner C --samples 0` on
bc9e327, where the channel runs the extracted core.

In attempt 3 Cf and the divider are placed before the decoupling capacitors, right above the
pins of `in` and `gf`, so the `gf` track is short and adds about 18 fF to `fb` and 40 fF to AC
ground. With 2 um units that left 3.28 %, 2.10 % and 5.16 % (hand runs), and 11 units to `fb`
out of 19 gave 1.57 %, 4.07 % and 2.22 %. Units of 2.3 um (12 fF) move the ratio by less than
one unit, and the hand runs gave 1.10 %, 2.73 % and 2.65 %.
