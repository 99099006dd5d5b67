# Replica servo: systematic offsets of the two loops

## 1. Failing case

In the first cut of the servo the drop across the copies came out 3.7 mV above the 75.2 mV
reference, and the mean of `rtop` and `rbot` sat 11.6 mV above `vmid` in the fast range and
14 mV above it in the slow range. With an overdrive near 0.1 V in the slow range, 12 mV of
midpoint error moves R by about 12 %. The figures come from an operating point of the channel
with the `pulse_fast` fixture at tt, run by hand with ngspice.

## 2. Cause

The drop amplifier drove a PMOS follower, so its output node sat 0.17 V above the diode of its
NMOS load mirror, and the mirror's channel-length modulation unbalanced the pairs. The
midpoint loop fed the currents of its `vmid` devices into a diode that set the sink at `rbot`,
so its gain was only that of a transconductor into a diode. The copy current from a PMOS mirror
and the sink from an NMOS mirror differed by about 6 %, and the loop could correct that only by
a midpoint error of several tens of millivolts times the mismatch.

## 3. Fix

The drop amplifier is now a two-stage amplifier. Its output device runs at the current density
of the load diode, so the first-stage output sits at the diode level. The copies carry the sink
current alone, and a native follower feeds `rtop` from the output of a second amplifier, which
compares both ends of the copies with `vmid`. At the same operating point the drop is 0.1 mV
off and the midpoint 1.5 mV low in the fast range and 0.7 mV low in the slow range. The rest
comes from the 0.1 V between the output and the diode of the midpoint amplifier's load.
