# Replica range ratio

## 1. Failing case

With the copy current divided by exactly three between the ranges, the channel peaked at
33.6 ns in the fast range and 87.4 ns in the slow range at tt, a ratio of 2.6 rather than 3.
With fifteen sink fingers in the fast range against four in the slow one (3.75) it peaked at
25.0 and 72.6 ns, against the centres of 24.75 and 74.25 ns. The figures come from the
`pulse_fast` and `pulse_slow` decks at tt, run by hand with ngspice on the working tree.

## 2. Cause

The peaking time does not scale in proportion to Rf and Ri. Between the two ranges it moves
about as R^0.83, because the preamplifier's finite loop gain lengthens its decay (34 ns for an
Rf Cf of 25 ns) and the shaper, buffer and DC restoration add terms that do not follow R. The
copies also read a large-signal R that falls 8 % short of the small-signal R of Rf in the slow
range at a 75 mV drop, and 2 % short in the fast range.

## 3. Fix

The ranges are set by a finger ratio of exactly four (sixteen sink fingers against four), and
the drop was lowered to 2 VREF / 31 (58 mV), which also brings the copies closer to the
small-signal R. `signoff sim signoff/channel.toml pulse_fast --corner tt --samples 0` now gives
24.44 ns and the same command for `pulse_slow` gives 75.04 ns. The ratio between the ranges
remains a ratio of matched devices, so it carries no process or temperature term.
