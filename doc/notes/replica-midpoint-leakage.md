# Replica midpoint filter leakage

## 1. Failing case

The transient of the `pulse_fast` deck at tt, run by hand with ngspice, started from an
operating point with `vmid` at 0.757 V while the preamplifier output sat at 0.646 V. vgf came
out at 1.571 V and the fast peaking time at 21.0 ns. A separate `.op` of the same deck had
found `vmid` at 0.646 V, so the node had two solutions.

## 2. Cause

The midpoint filter was two pfet_01v8 devices (W = 0.42 um, L = 10 um) with their n-wells at
VDD and their gates at VSS. With the body effect of 1.15 V they measured 7.4 GOhm, and 1.3 pA of
junction leakage from the VDD wells into `vmid` lifted the node by 110 mV.

## 3. Fix

The filter devices are now pfet_01v8_lvt (W = 0.42 um, L = 20 um) with their n-wells, and that
of the bypass PMOS, on `sense`, so no junction on `vmid` is biased. Each device measures
3.7 MOhm at ff_hot, which with the 2 pF capacitor keeps the filter above 10 us. `vmid` is now
within 10 uV of the preamplifier output at tt, ss_cold and ff_hot (operating points of the same
deck), and the fast peaking time at tt returned to 25.0 ns before the final centring.
