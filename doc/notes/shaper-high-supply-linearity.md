# Slow-range linearity at ss, 1.98 V, -20 C

The bleed device of the Ri gate well, xwellpin, has its gate on the shaper input and a length of
3 um. With its gate on mid and a length of 10 um, the slow range missed 5 % at ss with high R and
C, 1.98 V, -20 C.

## 1. Failing case

The row `linearity_slow_high_supply` runs `linearity_slow` on ss with high R and C at 1.98 V, at
-20 and 85 C, which no sign-off corner pairs. On the circuits of 0c95db7,
`signoff sim signoff/channel.toml linearity_slow --corner ss_cold --samples 0` gave 5.50 % at
-20 C (at most 5) and 1.60 % at 85 C. The +10 MIP pulse peaked at 219.9 mV and the -10 MIP pulse
at -214.3 mV. The fit offset was +0.96 mV, and the largest deviation fell at -1 MIP: an
even-order term, which the offset of the fit moves onto the smallest charges. At ss_cold
(1.62 V) the same deck gave 4.90 %, and at tt, 1.98 V, -20 C 4.87 %.

## 2. Cause

The well under the devices on the held Ri gate gi is lifted through xcwell, and the junctions of
those devices couple gi to the well. Section 11 of doc/notes/shaper-low-supply-swing.md moved
that lift from the input to mid, which mended ff, 1.62 V, -20 C and moved the even-order error
at ss and -20 C the other way. A probe deck at ss, 1.98 V, -20 C (copy of the sign-off deck,
20 ns after the charge) gives gi following 84 % of the mean of the input and mid at -10 MIP and
95 % at +10 MIP, so the Ri resistance depends on the sign of the pulse.

## 3. Attempts

Each row is a copy of the sign-off decks of section 1 with the change in the shaper, measured
with `python3 -m measure linearity` or `python3 -m measure power_on`. S is ss, 1.98 V, -20 C,
F is ff, 1.62 V, -20 C (the low-supply row the last repair met at 2.88 %), and the last column
is power_on_1ms in the slow range at ss_cold (at most 3). "Split" lifts the well through two
capacitors, from the input and from mid, 100 fF in all. The S and F figures of the first row
come from `signoff sim` itself (section 1 and the same command at ff_hot); an unchanged deck
was not rerun for them, and one with xcwell at 7.01 um gave 5.49 % at S.

| Change                                                   | S (%) | F (%) | power_on_1ms (%) |
|----------------------------------------------------------|-------|-------|------------------|
| none: well from mid, xwellpin gate on mid, L 10 um        | 5.50  | 2.88  | 2.77             |
| no xcwell                                                | 6.76  | 4.39  | not run          |
| xcwell 200 fF from mid                                   | 5.26  | 2.82  | 2.99             |
| xcwell from the input                                    | 2.38  | 5.46  | 2.95             |
| xcwell and xwellpin gate on the input (before 39da1cb)   | 2.14  | 5.80  | not run          |
| split 10 / 90 fF                                          | 4.85  | 2.96  | 3.11             |
| split 25 / 75 fF                                          | 4.19  | 3.45  | 3.15             |
| split 40 / 60 fF                                          | 3.72  | 3.98  | not run          |
| split 50 / 50 fF                                          | 3.43  | 4.28  | 3.35             |
| split 75 / 25 fF                                          | 2.85  | 4.93  | not run          |
| xwellpin L 20 um                                          | 5.34  | 2.94  | not run          |
| xwellpin gate on VREF                                     | 6.52  | 3.32  | 4.49             |
| xwellpin gate on the input, L 20 um                      | 4.78  | not run | 3.12           |
| xwellpin gate on the input, L 10 um                      | 4.91  | 3.29  | 2.94             |
| as above, xcwell 200 fF                                   | 4.75  | 3.45  | 2.98             |
| xwellpin gate on the input, L 5 um                       | 4.65  | 3.47  | 2.93             |
| xwellpin gate on the input, L 3 um (kept)                | 4.36  | 3.90  | 2.90             |
| xwellpin gate on the input, L 2 um                       | 3.91  | 4.03  | 2.88             |
| xwellpin gate on the input, L 1.5 um                     | 3.67  | 4.00  | 2.86             |

The split well meets S and F from 25 / 75 fF on, but every split raised power_on_1ms at ss_cold
to 3.11 % or more. That figure is the pulse after the supply ramp against the settled channel,
and the splits lowered the settled pulse (21.82 mV with the well from mid, 21.70 mV with
25 / 75 fF) while the pulse after the ramp stayed at 22.4 mV. The figure is also sensitive to
small changes: xcwell at 7.01 instead of 7 um gave 2.88 % against 2.77 %. The clean-clone run of
143a6d6 (25 / 75 fF) failed the row with 3.42 %.

The slow-range overload at ff_hot after -100 MIP is a listed miss (peaking change 1.99 %). The
same decks of `overload_slow` at ff_hot gave a peaking change of 1.99 % for the present circuit,
2.06, 2.08, 2.28 and 2.34 % with the gate on the input and L 10, 3, 2 and 1.5 um, and 1.95 % with
L 5 um. `signoff sim signoff/channel.toml linearity_slow overload_slow range_switch power_on_1ms
--corner tt,ss_cold,ff_hot --samples 0` with L 2 um gave 3.91 % at S, 4.03 % at F and 2.88 % for
power_on_1ms, but 2.28 % for the overload peaking change, more than a tenth above the listed
figure, so L 2 um was left out.

## 4. Fix

xwellpin has its gate on the input and a length of 3 um. An operating-point probe of the
sign-off decks gives it 0.73 MOhm at ff_hot, 1.5 MOhm at tt and 7.8 MOhm at ss, 1.98 V, -20 C,
where it runs just below threshold (source to gate 0.595 V against a threshold of 0.625 V). A
likely reading, not probed further: the current the device takes from the lifted well is the
product of its conductance, which moves with the input, and the well's swing, an even-order
term that the length sets and that opposes the one of section 2. A -100 MIP charge lifts the
input, which turns xwellpin off, so the well keeps its charge through the overload, as it did
with the gate on mid.

## 5. Results

Figures of `signoff sim` runs on the tree of the fix, before the clean-clone run; the sign-off
figures are in the README table.

Runs: A is `signoff sim signoff/channel.toml linearity_slow wakeup_slow power_on_10us
power_on_1ms --corner tt,ss_cold,ff_hot --samples 0`, B is `signoff sim signoff/channel.toml
overload_slow supply --corner tt,ss_cold,ff_hot --samples 0` and C is `signoff sim
signoff/channel.toml range_switch --corner ss_cold --samples 0`. The "before" column is the
signoff sim of section 1 for the first row and the .ci/run of 0c95db7 for the others.

| Figure                                              | Before  | After   | Run |
|-----------------------------------------------------|---------|---------|-----|
| linearity_slow_high_supply, -20 C / 85 C (%)        | 5.50 / 1.60 | 4.36 / 0.49 | A |
| linearity_slow at tt / ss_cold / ff_hot (%)         | 1.94 / 4.90 / 1.04 | 1.15 / 4.21 / 1.98 | A |
| linearity_slow_low_supply, -20 C / 85 C (%)         | 2.88 / 1.34 | 3.90 / 2.36 | A |
| power_on_1ms, ss_cold, slow range (%)               | 2.77    | 2.90    | A |
| power_on_10us, ff_hot, slow range (%, listed miss)  | 5.85    | 5.93    | A |
| wakeup_slow_leakage, worst (%, listed miss)         | 8.31    | 7.70    | A |
| peaking_slow_wakeup_leakage, ff_hot (ns, listed miss) | 42.6  | 44.6    | A |
| slow peaking after a wake-up, ss_cold (ns)          | 89.1    | 88.6    | A |
| overload_slow gain / peaking change, ff_hot (%, listed misses) | 2.36 / 1.99 | 2.36 / 2.08 | B |
| overload_slow gain change, tt / ss_cold (%)         | 0.17 / 0.28 | 0.17 / 0.27 | B |
| supply_rejection / supply_step, ss_cold (dB / mV, listed misses) | 6.39 / 31.1 | 6.42 / 31.1 | B |
| range_switch, ss_cold (%)                           | 2.35    | 2.68    | C |
| slow peaking after a RANGE edge, ss_cold (ns)       | 89.1    | 89.1    | C |

The cost is margin at ff: the slow-range linearity at ff, 1.62 V, -20 C rose from 2.88 to 3.90 %,
and power_on_1ms at ss_cold and range_switch at ss_cold moved towards their limits of 3 %.

The clean-clone `.ci/run` of 1105de1 met every linearity row and gave the same slow-range
figures. It also shows the fast range moved by the change: linearity_fast 1.43 / 1.49 / 1.49 % at
tt / ss_cold / ff_hot (0.90 / 0.89 / 1.04 % in the run of 0c95db7) and linearity_fast_low_supply
3.46 / 1.69 % (2.88 / 1.28 %).

Outside CI, `signoff sim records/crossings.toml linearity_slow --corner
ss_hot_low_supply,ff_hot_low_supply,ff_cold_cap_high,ss_cold_cap_low,tt_cold,tt_hot --samples 0`
on 1105de1 met 5 % at every crossed corner and at both supply and temperature ends of each. The
largest figures were 4.62 % at ff, 1.98 V, -20 C with high capacitance, 4.24 % at the same with
1.62 V, and 4.36 % at ss, 1.98 V, -20 C. records/crossings.md was not rewritten.
