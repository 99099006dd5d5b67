# Replica servo: gates held before the servo had settled

## 1. Failing case

The Rf and Ri gates (`gf` in the preamplifier, `gi` in the shaper) are connected to the servo
output vgf during the fast-start window and then hold their sample for the whole active period.
They relax to vgf only through off hold devices, over milliseconds. Until 80f92b1 the wake-up
benches started from a forced `.ic` and compared the pulse 2 us after enable with one 8 us later,
which carried the same held-gate error, and the RANGE bench did the same after an edge.

Commit 80f92b1 made the sequencing benches compare every pulse with the settled channel (the same
deck with EN high and the range fixed from the operating point) and start the wake-ups from the
power-down operating point. `signoff sim` on that tree gave the figures below.

| Bench and corner | Figure | Settled |
|------------------|--------|---------|
| wakeup_slow, ss_cold | 3.58 % low, gates 40.6 mV off | |
| wakeup_slow, ss_cold, +100 nA | peaking 300 ns, gf 2.0 V off | |
| range_switch, tt, fast to slow | peaking 80.1 ns | 75.6 ns |
| power_on_10us, ff_hot, slow range | 5.29 % | |

A probe deck of the whole channel (extracted preamplifier core, EN at 1 us from the power-down
operating point, outside the project) gave held gates between 1058 mV under and 276 mV over the
final vgf at tt, ss_cold, ff_hot, ff at 1.62 V and -20 C, and ss at 1.62 V and 85 C.

## 2. Cause

The servo centres its copies on the preamplifier output, so it converges only once the
preamplifier is up, 0.45 to 0.6 us after EN. The gates were sampled when fs fell, 0.77 to 1.06 us
after EN, while the servo still needed 0.5 to 1 us. Four effects made it slow or wrong.

1. With vgf parked at VSS in power-down, the fast range ran up to VDD at wake-up. From there the
   servo comes back only at its small-signal rate, because the copies' drop error is capped by
   the 58 mV reference drop.
2. rtop and rbot were lifted to 1.9 V by the drop pair when the servo bias came up, and the
   midpoint amplifier wound ycm down to VSS.
3. The gate switches are PMOS. While vgf stays under about 0.8 V they do not conduct, and gf,
   kicked below VSS by the falling preamplifier output, stayed there (ss_cold, slow range).
4. The slow-range Miller capacitor floated in the fast range and pulled drive down at a RANGE
   edge to slow, so vgf first rose.

## 3. Attempts

| Attempt | Change | Result |
|---------|--------|--------|
| 1 | Gates sampled when fsr falls, 0.35 us after fs | `wakeup_fast` at ss_cold still 82 mV off (vgf settled 2 us after EN), `wakeup_slow_leakage` 1050 % at ss_cold with -100 nA. Reverted. |
| 2 | Replica only: rtop and rbot discharge into ycm, the slow-range Miller capacitor emptied in the fast range and given a 74 kOhm zero resistor (doc/notes/replica-servo-wakeup-speed.md) | Every RANGE edge settled before fs fell, within 3.5 mV. Wake-ups still 8 to 190 mV off. Kept. |
| 3 | With attempt 2: gates sampled when fsr falls (preamplifier ports fsr and fsrb, drawn), window 1.15 us at tt instead of 1 us, fsr 0.46 us after fs instead of 0.35 us, vgf parked at the rail nearer its final level in each range, the Rf gate switch widened to 2.52 um, and the window lines routed as one group away from gf | Probe: every wake-up and RANGE edge at the five corners within 4.4 mV of the final vgf, most within 3 mV. Kept. |

In attempt 3 the drawn fsr and fsrb tracks first ran next to the gf shield and coupled 1.86 fF
and 0.96 fF onto gf, which held it 5 mV low. Grouping the window lines cut that to 1.16 and
0.56 fF, and the wider switch releases enough charge to take back the rest.

## 4. Still open

The figures of the full sign-off run are in the README and in `signoff/pending`. What is left
comes from two causes that the sampling does not touch.

- In the slow range at ss_cold, 100 nA of leakage needs about 330 mV across Rf, whose units run
  close to weak inversion there. After the reset opens, the preamplifier output climbs for
  microseconds, the held gate follows half of it through the divider, and the shaper output
  drifts to the rail. The settled channel has the same leakage in equilibrium, with the gate
  at vgf.
- With +100 nA the input charges to 2.2 V in power-down. The servo then starts from copies
  whose well sits above VDD, vgf stays low for the whole window and gf is kicked below VSS.
- After a 10 us supply ramp to 1.98 V with EN tied high (ff_hot, slow range), the window opens
  while the supply detector holds the timer and closes at 8.83 us, when VDD is only 1.65 V. A
  probe of power_on_10us at ff_hot on 0db0948 showed VREF at 0.923 V at the pulse against
  0.909 V settled, since its filter follows the end of the ramp for tens of microseconds, and
  the held gates 5 to 7 mV above vgf. Sampling at fsr does not change that, because the supply
  is still moving when fsr falls.

