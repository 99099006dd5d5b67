# RANGE edge delay in power-down

## 1. Failing case

The first RANGE edge detector delayed the pin with one W = 0.42 um, L = 20 um NMOS and one W = 1.26 um, L = 20 um PMOS into a 0.3 pF MIM. With it the `powerdown` bench at ss_cold stopped with "Transient op failed, timestep too small", while tt and ff_hot ran:

```
signoff sim signoff/channel.toml powerdown --corner ss_cold --samples 0 -j 1 --out build/sequencing
```

## 2. Cause

Removing parts of the new biasgen one at a time in copies of the run's netlist showed that the two L = 20 um devices alone caused the failure. With L = 10 um in the same place the operating point converged. L = 20 um sits at the upper end of the kit's length bins.

## 3. Fix

Each side of the delay inverter is two L = 10 um devices in series. The PMOS was then widened to 2.5 um and the capacitor cut to 0.2 pF, because the slow PMOS edge had stretched the restart window at ss_cold to 1.35 us. The table below gives the window from the bias generator alone on resistor loads (scratch deck) after the final change.

| Corner  | After EN (us) | After a rising RANGE edge (us) | After a falling RANGE edge (us) | fsr falls after fs (us) | RANGE delay, rising and falling (ns) |
|---------|---------------|--------------------------------|---------------------------------|-------------------------|--------------------------------------|
| tt      | 1.01          | 1.00                           | 1.01                            | 0.33                    | 132 and 118                          |
| ss_cold | 1.07          | 1.13                           | 1.08                            | 0.35                    | 233 and 142                          |
| ff_hot  | 0.98          | 0.95                           | 0.98                            | 0.32                    | 91 and 101                           |

The full channel's `range_switch` bench gave windows of 1.00 to 1.01 us at tt, 1.08 to 1.13 us at ss_cold and 0.95 to 0.98 us at ff_hot.
