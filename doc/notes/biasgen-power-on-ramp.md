# Power-on with a 10 us ramp at ff_hot

## 1. Failing case

In `power_on_10us` at ff_hot VDD ramps to 1.98 V and passes 1.62 V at 8.68 us, so the 1 MIP pulse at 10.68 us comes only 0.18 us after the ramp ends. The error against the settled pulse is 16.3 % with the final biasgen and measurement (the peak is looked for within 300 ns of the charge). The first measurement, which looked for the peak until the second pulse, gave 356 %, because the baseline's drift after the ramp was larger than the pulse. At tt, where the ramp ends 1 us before the pulse, the error is 3.26 % (limit 3 %), and at ss_cold, where the ramp ends at 1.62 V, it is 0.02 %. The runs were made in a copy of the tree at commit f129caf with only the new biasgen, fixture, benches and measurement code added, and the post script was rerun by hand on the run folders after the last change to the search window:

```
signoff sim signoff/channel.toml power_on_10us --corner ff_hot --samples 0 -j 1 --out build/C_po10_ff
signoff sim signoff/channel.toml power_on_10us --corner tt --samples 0 -j 1 --out build/B_po10_tt
```

## 2. Cause

The supply detector had tripped by 8.4 us (VDD 1.56 V), so the window ended before 9.0 us (VDD 1.68 V) and the shaper reset about 0.3 us later, while VDD still rose by 0.2 V/us. The same deck rerun by hand with inner nodes saved (1 pF on the VREF follower gate) shows the shaper output rising from 0.898 V at 9.0 us to 1.005 V at 10.5 us and then falling back with the DC restoration. Of those 107 mV, VREF accounted for 28 mV. The preamplifier output moved by 2 mV. OUT was still falling by about 14 mV per 100 ns when the pulse came, and the baseline taken before the pulse does not remove a slope.

## 3. Fix

None that holds. The VREF followers couple VDD into their filtered gate through the gate-drain overlap. Raising that gate's capacitor from 1 pF to 3 pF cut the VREF rise over the ramp from 28 mV to 18 mV in the bias generator's scratch deck, but the gate then missed the wake-up limit: `bias_wakeup` at ss_cold gave 6.98 us in both ranges (limit 2 us), with vgate the slowest node, because the residue left at the end of fs decays through the 20 MOhm filter three times more slowly. The capacitor is back at 1 pF:

```
signoff sim signoff/channel.toml bias_wakeup --corner ss_cold --samples 0 -j 1 --out build/A_bw_ss
```

The larger part of the disturbance is the shaper's own response to a supply ramp, which is outside biasgen, so the row stays failed at ff_hot. The window cannot wait for the ramp to end, because the pulse comes 2 us after 1.62 V whatever the final supply is.
