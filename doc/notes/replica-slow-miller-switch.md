# Replica slow-range Miller switch at ss_cold

## 1. Failing case

With the drop amplifier's loads on poly and its output device narrowed (attempt 2 in
`replica-servo-offsets.md`), the `loop_replica` deck run by hand at ss_cold gave 19.2 degrees of
phase margin in the slow range with fs high and 28.6 degrees with fs low (limit 45). The fast
range and the slow range at tt and ff_hot kept more than 55 degrees.

## 2. Cause

The output device now sits at the level of the degenerated load diode, so `drive` rose to
0.86 V at ss_cold. The switch that adds 0.2 pF of Miller capacitance in the slow range was a
minimum nfet_01v8 with its gate on RANGE at 1.62 V. With its source at 0.86 V and the threshold
of ss at -20 C it barely conducted, and the slow range lost most of its compensation.

## 3. Fix

The switch is an nfet_01v8_lvt with W = 1 um and L = 0.15 um. The same hand-run deck gives
62.0 degrees at ss_cold in the slow range with fs high, and `signoff sim signoff/channel.toml
loop_replica --corner C --samples 0` on the extracted preamplifier core gives 50.8 to 70.8
degrees at tt, 56.6 to 76.2 at ss_cold and 55.4 to 72.9 at ff_hot over the four states.
