# Preamplifier: overload of the held Ri gate

## 1. Failing case

The `overload` bench injects 1 MIP at 0.5 us, 100 MIP at 1.5 us and 1 MIP again at 14 us, in
the fast range, once with positive and once with negative charge, and compares the last 1 MIP
pulse with the first one. On the first cut at tt the negative run left the gain 8.8 % low and
the peaking time 5.1 % off, while the positive run changed both by under 0.1 %. On the work
tree with the newer working copies of the bias generator and replica,
`signoff sim signoff/channel.toml overload --corner tt --samples 0` gave 8.3 % and 4.7 %.

Every figure in this note comes from the bench deck run by hand with ngspice at the named
corner, with `biasgen.spice` and `replica.spice` as committed in f129caf (their working copies
were being changed), followed by `python3 -m measure overload` or `python3 -m measure pulse` in
the run folder. The node voltages come from the same deck with more nodes saved.

## 2. Cause

A negative charge drives the preamplifier output from 0.65 V up to 1.39 V at tt. The shaper
saturates, its summing node rises to 1.27 V, and `mid` follows to 1.33 V. The Ri gate `gi`
floats and follows the mean of its terminals, so it rose to 2.10 V, 0.62 V above `vgf`, which
is the n-well of its hold switches. The p+ to n-well junction conducted, and `gi` settled 71 mV
below its held value, where it stays until the next fast-start window. The Rf gate, which
follows only 0.42 of the output through its divider, rose by 0.27 V and lost nothing. A
positive charge drives the gates down, away from the junction.

## 3. Fix

The fix is in the shaper. The devices on `gi` sit in their own n-well, which is lifted with
the input through a MIM capacitor, and the rows are met at every corner
(doc/notes/shaper-overload.md). The earlier attempts in the preamplifier are listed below.

The hold-switch n-wells of `gi` and `gf` were moved from `vgf` to VDD. The operating point then
put both gates at 1.72 V against 1.48 V for `vgf` at tt, because the off hold device no longer
sets their level against the junction leakage, so the variant was dropped.

A pfet_01v8_lvt clamp (W = 1 um, L = 0.35 um) from `fb` to `in`, with its n-well on `fb`, returns
the overload charge to the input once the output is a threshold above the clamp's gate, so the
preamplifier stays in feedback. With the gate on the input-replica level `icasr` the output
stayed above 1.1 V for 12 ns instead of 47 ns at tt, and `gi` peaked at 1.94 V and ended 0.3 mV
low. The clamp's leakage at rest lies across Rf, however, and moved the slow-range peaking time
at ff_hot. The table below gives the negative run and the slow pulse at ff_hot for three gate
levels (first cut: 61.4 ns).

| Clamp gate | Level above `in` | Gain change (%) | Peaking change (%) | Slow peaking (ns) |
|------------|------------------|-----------------|--------------------|-------------------|
| `icasr`    | about 0          | 0.32            | 0.18               | 46.4              |
| `ncas`     | about 0.09 V     | 0.82            | 0.39               | 57.8              |
| `vref`     | about 0.25 V     | 5.42            | 2.66               | 61.6              |

With `icasr` the negative run passed at every corner (0.04 % at tt, 0.42 % at ss_cold), but no
gate level both protects `gi` and leaves the slow-range peaking time alone at ff_hot, where the
locked row asks for at least 60 ns. A clamp with less leakage at rest (a stacked pair, or a
device switched off outside an overload) was not tried, because a hold well that follows `gi`
upwards met the rows.

The Rf gate was not changed at first, because the `overload` bench runs the fast range only,
where `gf` loses about 1.3 mV at ff_hot. In the slow range it loses 3.8 mV at ff_hot and leaves
the gain 1.95 % off after -100 MIP in a hand run.

## 4. Slow range

The bench `overload_slow` repeats the sequence in the slow range, with the last probe at 60 us,
because OUT needs about 40 us to return within 1 mV after +100 MIP there (the shaper's Rdc and
Cs). `signoff sim signoff/channel.toml overload_slow --corner tt,ss_cold,ff_hot --samples 0` on
3346589 gave the figures below (positive run first).

| Corner  | Gain change (%) | Peaking change (%) | Recovery (us) |
|---------|-----------------|--------------------|---------------|
| tt      | 0.05 / 0.18     | 0.02 / 0.08        | 39.8 / 10.0   |
| ss_cold | 0.01 / 0.07     | 0.02 / 0.10        | 45.2 / 10.3   |
| ff_hot  | 0.04 / 1.51     | 0.04 / 1.63        | 29.3 / 10.3   |

The rows `overload_slow_gain` and `overload_slow_peaking` are missed at ff_hot after -100 MIP,
for the cause of section 2 on `gf`.

| Attempt | Change | Result |
|---------|--------|--------|
| 1 | The `gf` hold devices in their own n-well, lifted with `fb` through a 100 fF MIM, pinned to vgf by a long low-Vt device with its gate on `fb` and tied to vgf while fs is high, as in the shaper; switches L = 0.35 um; drawn and extracted | The same command: after +100 MIP OUT stays 2.4 mV off at 60 us at tt, and no corner returns within 1 mV, so the rows could not be measured. The nodes were not probed. The likely cause is the positive run, which pulls `fb` to ground and so the well about 0.55 V under vgf, where the p+ terminals on vgf and `gf` conduct into it. Reverted. |

A well that follows `fb` only upwards (a diode from the well to vgf, so it can rise but not fall
under vgf) is the next step.

The Rf gate switch was widened from 0.84 to 2.52 um when the gates moved to sampling on fsr
(doc/notes/replica-hold-timing.md). Its drain junction on `gf` is three times larger, and the
sign-off run of ec85c11 gave 2.10 % gain and 2.27 % peaking change at ff_hot after -100 MIP,
from 1.52 % and 1.64 %.
