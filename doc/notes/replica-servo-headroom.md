# Replica servo: vgf headroom at ss, 1.62 V

## 1. Failing case

The `headroom` bench prints the distance of vgf under VDD in the fast range. The project's row
`vgf_headroom` asks for at least 150 mV at both temperature ends on every corner. The figures
below come from `signoff sim signoff/channel.toml headroom --corner C --samples 0`.

| Corner  | -20 C (mV) | 85 C (mV) |
|---------|------------|-----------|
| tt      | 344.7      | 281.5     |
| ss_cold | 108.1      | 24.5      |
| ff_hot  | 584.5      | 543.3     |

The row is missed at ss, 1.62 V, at both ends.

## 2. Cause

The servo does not choose vgf. It sets the gate that gives an Rf unit the resistance of the
target peaking time, so vgf is the preamplifier level plus the zero-bias threshold of the lvt
unit plus the overdrive that R needs. The fast range needs about 82 kOhm per unit at tt, not
the 124 kOhm of Rf Cf = 24.75 ns, because the peaking time moves about as R^0.83 and carries
terms that do not scale with R (doc/notes/replica-range-ratio.md). That overdrive is about
0.37 V, so vgf sits at 1.46 V at tt and 1.60 V at ss, 1.62 V, 85 C, where the mobility is
lowest. The isolated p-wells removed the body effect, but the preamplifier level of 0.62 to
0.69 V at ss and the threshold of 0.5 V leave only 150 mV of the supply for the overdrive.

## 3. Fix

Not fixed. The servo still regulates at ss, 1.62 V, 85 C: its output stage load is in triode
there, and the drop across the copies is 1 mV (1.7 %) above the reference, and the fast
peaking time at that corner is 28.6 ns. The headroom can come only from the resistor units or
the capacitors they work against (a wider or shorter Rf unit, or a larger Cf and Ci for the
same time constant), which belong to the preamplifier and the shaper and move the noise and
the slow range with them.
