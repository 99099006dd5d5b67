# Supply detector at power-on

## 1. Failing case

The first supply detector compared a 5:7 divider of VDD with VREF. In `power_on_10us` (EN tied high, VDD ramped from 0 V in 10 us) at ss_cold the channel never came up. OUT sat near 0.38 V and fell to 3 mV by 18 us, and the post script (rerun by hand on that folder after a fix to its supply crossing) gave an error of 1.5e7 %. The run was made in a copy of the tree at commit f129caf with only the new biasgen, fixture, benches and measurement code added, because the replica in the shared tree was being rebuilt:

```
signoff sim signoff/channel.toml power_on_10us --corner ss_cold --samples 0 -j 1 --out build/po10ss
```

## 2. Cause

The bias generator alone on resistor loads (a scratch deck with the same ramp) showed VREF at 0.14 V when VDD reached 1.62 V. The VREF filter is bypassed only while fs is high. While VREF was still low, the divider already stood above it, so the detector read the supply as good at about 1.1 V and let the timer run. The window ended before VREF was up, and from then on VREF could only rise through its 20 MOhm filter, which at -20 C takes far longer than the bench. With VREF low the detector kept reading the supply as good, so no new window came.

## 3. Fix

The comparator now takes vza, the gate-source voltage of the zero-temperature-coefficient device, instead of VREF. It is the unfiltered copy of VREF and follows the stack current at once. While the supply is too low to feed the stack, vza falls with it, and the divider stays below it. The table below gives the scratch deck's VDD at the rising trip and at the end of the window that follows, for the 10 us ramp.

| Corner  | VDD at the trip (V) | VDD when fs falls (V) |
|---------|---------------------|-----------------------|
| tt      | 1.52                | 1.68                  |
| ss_cold | 1.55                | 1.62                  |
| ff_hot  | 1.51                | 1.65                  |

With this change the same `power_on_10us` run at ss_cold gave 0.023 %.

The same deck showed a second effect at ff_hot, which is described in `biasgen-power-on-ramp.md`.
