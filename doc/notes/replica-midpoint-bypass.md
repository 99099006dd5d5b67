# Replica midpoint bypass at ss_cold

## 1. Failing case

`signoff sim signoff/channel.toml bias_wakeup --corner ss_cold --samples 0` gave 9.09 us in
the fast range and 9.48 us in the slow range, against the 2 us limit, with vgf the slowest node.
vgf fell by about 1.1 mV/us (fast) and 2 mV/us (slow) from 2 us to 10 us after EN.

## 2. Cause

The rising ends of the copies lift their p-well, and so `vmid`, at wake-up. The filter bypass
was a minimum nfet_01v8 and pfet_01v8 pair. At ss_cold, with 1.62 V on the gates and the node
near 0.7 V, both devices were nearly off, so `vmid` stayed about 120 mV above the preamplifier
output through the whole fast-start window. After the window it relaxed through the 50 us
filter, and vgf followed it. The figures come from the same deck run by hand with `vmid`, the
preamplifier output and fs saved.

## 3. Fix

The bypass is now a low-Vt pair (nfet_01v8_lvt W = 1 um, L = 0.15 um and pfet_01v8_lvt
W = 2 um, L = 0.35 um). The same command gives 1.08 us in the fast range, set by the
preamplifier's `pref`, and 1.78 us in the slow range, set by vgf. At tt and ff_hot both ranges
give 1.02 and 0.99 us, set by `pref`.
