# Replica servo settling in the fast range

## 1. Failing case

`signoff sim signoff/channel.toml bias_wakeup --corner tt --samples 0` gave 1.806 us in the
fast range, where vgf was the slowest node, against the 2 us limit. vgf was still 22 mV under
its final value 1.0 us after EN, where the fast-start window closes and the Rf and Ri gates are
sampled.

## 2. Cause

The loop gain is the amplifier gain times d/V0, the drop over the copies' overdrive. The fast
range has about three times the overdrive of the slow one, so with the 0.3 pF Miller capacitor
chosen for the slow range its loop crossed unity at only 0.5 MHz (`loop_replica` at tt, 85
degrees of margin).

## 3. Fix

The Miller capacitor is 0.1 pF, and a switch adds 0.2 pF in the slow range. The loop now
crosses at 1.4 MHz in the fast range and 1.6 MHz in the slow one. The same command gives
1.023 us in both ranges, set by the preamplifier's `pref`, and vgf is within 0.1 mV of its
final value 0.9 us after EN in the fast range. With 0.1 pF in both ranges the slow range had
only 46 degrees of margin with fs high.

## 4. Slow range at ss_cold with detector leakage

The sign-off run of a532be7 gave 220 % for `wakeup_slow` at ss_cold with +100 nA of detector
leakage and 52 % with -100 nA (limit 3 %), while the same bench without leakage read 0.35 %.
The `wakeup_slow` deck run by hand at ss_cold with +100 nA reproduced 220.5 %.

In the slow range at ss_cold that servo had not settled when fs fell. With node probes on the
same deck, vgf stood at 1.258 V when fs fell, 19 mV under its value with the fast-start lines
held high (1.277 V, operating point of the `loop_replica` deck), and it reached that value only
about 1 us later. Rf and Ri were therefore held with their gates at 1.221 V and 1.189 V, about
a quarter more resistance than a settled servo gives in this range. When the preamplifier
reset opens, the leakage drops across Rf (76 mV between IN and the preamplifier output), and the
shaper, whose Ri was high as well, was still moving its output baseline by about 15 mV when the
first charge arrived 2 us after EN. The peak search of that pulse then read the drift. Without
leakage there is no such step, so the error stays small.

The servo of attempt 2 in `replica-servo-offsets.md` reaches 1.281 V before fs falls, 4 mV above
its held-high value, and holds the gates at 1.248 V and 1.222 V. The baseline moves by under
4 mV around the first pulse, and the hand-run deck gives 1.15 % with +100 nA. The first
attempt, whose drop amplifier was only larger, still gave 225.9 %. `signoff sim
signoff/channel.toml wakeup_slow --corner C --samples 0` with the extracted preamplifier core
now gives 0.40 and 1.05 % at ss_cold, 0.75 and 1.22 % at tt and 0.28 and 1.46 % at ff_hot for
+100 and -100 nA.
