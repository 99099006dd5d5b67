# Timer thresholds that followed VDD

## 1. Failing case

At ss with high R and C at 1.98 V and 85 C the shaper reset (`fsr`) fell 2.02 us after EN,
after the 1 MIP pulse that the wake-up rows send 2 us after EN. `signoff sim` of wakeup_fast,
wakeup_slow and range_switch at ss_cold with `at = {vdd = 1.98, temp = 85}` on cf8a115 gave:

| Bench | Pulse against the settled channel | Peaking |
|-------|-----------------------------------|---------|
| wakeup_fast | 178 % off | 183 ns |
| wakeup_slow | 31.0 % off | 91.5 ns |
| range_switch | 142 % off | 113 ns fast, 300 ns slow |

At 1.98 V and -20 C the same benches gave 2.57, 2.55 and 3.26 %. The rows that show it are
the `*_ss_high_supply` rows of `signoff/channel.toml`.

## 2. Cause

The fast-start window and the shaper reset delay each charge a MIM capacitor from a 1 uA copy
of IREF until an inverter trips. The inverter trips near half of VDD, so each time grows with
VDD as well as with the MIM capacitance. The comment on the timer paired high capacitance with
1.62 V, as the locked corners do, but the specification's corners also take in high capacitance
at 1.98 V. With the 0.92 us window and the 0.66 us delay set for the leakage rows in 074fbad,
`fsr` fell 1.58 us after EN at tt and 2.02 us at ss, 1.98 V, 85 C (bias generator alone on
capacitive loads, scratch deck with the sign-off `.spiceinit`).

## 3. Fix

Each inverter was replaced by a comparator of the supply detector's kind (1 uA tail, low-Vt
pair, mirror load) that compares the capacitor with vza, the unfiltered copy of VREF. vza holds
0.847 to 0.886 V over the nine corners of the table below, so both times follow the MIM
capacitance only. Each comparator's tail is switched off, and its output held low, until the
detector reads the supply good (see section 4). The capacitors were then cut to 1 pF (window) and 0.52 pF (delay). At ss and 1.62 V,
where range_switch_peaking_slow sits near its limit, `fsr` after a RANGE edge now falls at most
0.01 us later than with the old timer.

Bias generator alone, scratch deck with the sign-off `.spiceinit`, times in us:

| Corner | fs falls after EN | fsr after EN, old | fsr after EN | fsr after a falling RANGE edge, old | fsr after a falling RANGE edge |
|--------|-----------------|-------------------|--------------|--------------------------------------|--------------------------------|
| tt, 1.8 V, 27 C | 0.96 | 1.58 | 1.43 | 1.62 | 1.47 |
| ss, 1.62 V, -20 C | 1.13 | 1.67 | 1.67 | 1.72 | 1.73 |
| ss, 1.62 V, 85 C | 1.10 | 1.70 | 1.64 | 1.83 | 1.77 |
| ss, 1.98 V, -20 C | 1.10 | 1.92 | 1.63 | 1.94 | 1.64 |
| ss, 1.98 V, 85 C | 1.09 | 2.02 | 1.62 | 2.11 | 1.70 |
| ff, 1.62 V, -20 C | 0.86 | 1.23 | 1.26 | 1.24 | 1.28 |
| ff, 1.62 V, 85 C | 0.83 | 1.27 | 1.24 | 1.34 | 1.31 |
| ff, 1.98 V, -20 C | 0.84 | 1.46 | 1.24 | 1.45 | 1.23 |
| ff, 1.98 V, 85 C | 0.82 | 1.53 | 1.22 | 1.57 | 1.26 |

`signoff sim` of wakeup_fast, wakeup_slow and range_switch at ss_cold with the new rows
(`--samples 0`, before the power-up hold of section 4) gave, at 1.98 V and 85 C, 0.44 % (fast)
and 0.16 % (slow) against the settled channel with peaking times of 27.6 and 84.6 ns, and
0.65 % 2 us after a RANGE edge. At 1.98 V and -20 C the three figures are 0.10, 1.48 and
1.38 %. With the hold, wakeup_slow and range_switch at ss_cold give 1.68 and 1.64 % at the worst
of the new rows. Before the hold, the same benches at tt and ff_hot, and bias_wakeup,
power_on_10us, power_on_1ms, powerdown and power at the three corners, held every row that they
held before except the leakage rows below; with the hold, wakeup_fast and wakeup_slow at
ff_hot, bias_wakeup at tt with mismatch, power_on_10us and power_on_1ms at ff_hot were run
again and did the same; range_switch_window at ff_hot is 0.83 us (at
least 0.8). bias_wakeup with mismatch at ss_cold, which settled in up to 6.39 us with the 0.92 us
window at 1.62 V, now settles in 1.58 to 1.76 us (`signoff sim` with the hold of section 4).

A first try compared the capacitor with a single NMOS at the current density of the VREF
device against a 1 uA load. It removed the VDD term too, but its threshold followed the NMOS
threshold with process, and the window spread from 0.91 to 1.34 us against 0.92 to 1.27 us with
the comparator at the same capacitors. It was not kept.

## 4. Supply ramp

In the first version a PMOS switch held each comparator's output high in power-down only. On
the 1 ms supply ramp of power_on_1ms (ff_hot, fast range) the channel's transient was still
unfinished after 7 minutes of processor time against 33 s with the inverters, and a loaded
`signoff sim` of the bench stopped at its 30 minute time-out. Below about 0.6 V the supply detector's switch on tcap is too weak, tcap sits at VDD,
just above vza, while the comparator tails already draw current from IREF: the comparators sat
near balance, and fs and fsr rose and fell near 0.4 V. With a 20 % skew of the output mirror, or
with the outputs held high until the supply is good, the same transient was still unfinished
after 95 s and after 200 s, where those runs were stopped. Holding them low
until the supply is good, with the tails switched off by `ok`, gives the state the inverters had
(fs and fsr low while VDD is low) and a run time of 43 s (probe decks with the sign-off
`.spiceinit`). After EN, fs now rises once the detector reads the supply good, about 0.1 us
later than before; where it falls is unchanged.

## 5. Effect on other rows

The delay after the window is now 0.40 to 0.55 us against 0.66 us at tt before, so the servo
midpoint is sampled earlier in a wake-up with detector leakage. The leakage rows, which are the
project's own and not conditions of the specification, moved: the slow-range pulse is 8.88 % off at
ss_cold with +100 nA and 8.91 % with -100 nA, and 6.66 % at ff_hot with +100 nA (5.10, 2.16
and 3.62 % before), and at ff_hot the slow-range peaking falls to 43.6 ns with +100 nA and
53.1 ns with -100 nA, with the held gates 74 and 29 mV from vgf (`signoff sim` of wakeup_slow
at ss_cold and ff_hot on the final circuit). At tt the row held at 2.40 % in a run before the
power-up hold of section 4; with the hold the .ci/run of b9cc880 gives 3.62 % there with -100 nA. A later `fsr` would give the servo more of
the leakage step, but at ss it would reach the pulse. The figures stay in `signoff/pending`.

The clean-clone `.ci/run` of a615e6f showed one more move: overload_slow rose at every corner
(2.56 % at tt against 0.18 % before). Probe decks of the +100 MIP case at tt with that run's
netlists give -2.40 % with the delivered bias generator and 0.05 % with the same comparators
without the power-up hold. With the hold the shaper's held Ri gate falls 6 mV in the 58 us
after the charge; without it, it returns to vgf. fs, fsr, ok, tcap, rcap and vza have the same
values in both runs (fsrb within 0.3 uV), and the same deck with `abstol=1e-15` gives -2.42 %,
so the drift does not come from the transient's tolerances. The operating point does: with the
hold ngspice reaches it by source stepping, without it by gmin stepping, and the comparators
without the hold, forced onto another method (`gminsteps=0`, which ended in the transient
fallback), give -2.40 % again, with gi falling 6.3 mV after the charge. The overload figure
therefore follows the operating point that ngspice lands on, and the 0.18 % of earlier runs came
from one of them. A likely reason, not checked, is that the settled channel's held nodes have no
DC path but leakage, so more than one state solves the operating point. The hold stays, because without it power_on_1ms at ff_hot runs past the
sign-off time-out; the overload rows stay in `signoff/pending` with the figures of the last
run.
