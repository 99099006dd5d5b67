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
