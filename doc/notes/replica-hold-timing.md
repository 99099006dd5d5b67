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

Four further attempts dealt with 100 nA of detector leakage in the slow range. Against the
settled channel the pulse 2 us after enable was 3.9 to 303 % off at tt and up to 719 % at ss_cold
(run of ec85c11). The settled channel centres the servo copies on the preamplifier output, which
sits I Rf away from IN, while a wake-up sampled the copies' midpoint from the reset level (IN)
and kept it behind its 15 us filter. vgf then stayed 40 to 90 mV away from its settled value for
the whole active period.

| Attempt | Change | Result |
|---------|--------|--------|
| 4 | Rf and Ri gates tied to vgf through about 1 us (ideal resistors, probe deck only) | No change, because vgf itself was wrong. Not kept. |
| 5 | Servo midpoint sensed at IN instead of the preamplifier output (probe deck) | +100 nA matched the settled channel. With -100 nA the settled operating point latched with IN at 0.28 V and the preamplifier output at 1.78 V, since vgf followed IN down and turned Rf off. Not kept. |
| 6 | Midpoint filter bypassed until fsr falls, window 0.92 us at tt instead of 1.15 us, fsr 0.66 us after fs instead of 0.46 us, so fsr still falls about 1.6 us after EN | `signoff sim` of wakeup_slow: with 0.70 us, 1.60 % at tt and 2.65 % at ff_hot with either sign of leakage, 0.39 % at ss_cold with -100 nA, but range_switch_peaking_slow rose to 90.1 ns at ss_cold, where fsr fell 0.2 us before the pulse. With 0.62 us that row is back at 89.6 ns and ff_hot with +100 nA rises to 4.22 %. With 0.66 us: 89.6 ns, 3.62 % at ff_hot and 5.10 % at ss_cold with +100 nA, 2.16 % at ss_cold with -100 nA. Kept with 0.66 us. |
| 7 | IN held in power-down by an NMOS switch to VSS, then by a gated NMOS diode (probe deck) | ss_cold without leakage aborted with a time step too small 0.27 us after EN, and ss_cold with +100 nA stayed 3.7 % high. Not kept. |

The probe deck of attempt 4 ran without the sign-off `.spiceinit`. Without its HSPICE
compatibility mode vgf sat 40 mV lower at tt and the settled slow range peaked at 112 ns instead
of 75.6 ns, so that result says only that the gates follow whatever vgf the servo gives. Attempts
5 to 7 were probed with the sign-off `.spiceinit`.

## 4. Still open

The figures of the full sign-off run are in the README and in `signoff/pending`. What is left
comes from causes that the sampling does not touch.

- With +100 nA at ss_cold the input charges to 2.2 V in power-down. The servo then starts from
  copies whose well sits above VDD, vgf stays low for the whole window and gf is kicked below
  VSS. The preamplifier output has not reached its leakage level when fsr falls, and the pulses
  2 us and 10 us after EN are 1.4 % and 5.1 % off the settled channel (`signoff sim` of
  wakeup_slow at ss_cold with attempt 6). At ff_hot the same sign gives 2.0 % and 3.6 %, and the
  held gates end 8 mV away from vgf. A later fsr would take the rest of the leakage step, but
  it moves the shaper reset towards the pulse after a RANGE edge at ss_cold.
- After a 10 us supply ramp to 1.98 V with EN tied high (ff_hot, slow range), the window closes
  while VDD still rises. VREF keeps rising for a microsecond after fsr, 19 mV above its settled
  value at the pulse, because the gate of its follower couples to VDD, and the shaper's filtered
  reference follows it. The shaper output, reset to that reference when fsr fell, moves by about
  six times the reference's later change and sits 38 mV under the settled baseline at the pulse
  (probe deck with the sign-off `.spiceinit`). With the PMOS wells of the VREF filter on vstack
  instead of VDD the follower gate still rose 15.5 mV and the figure did not change (probe deck).
  `signoff sim` of power_on_10us at ff_hot on the tree of attempt 6 gives 5.94 %.
- The shorter window of attempt 6 leaves the preamplifier's input cascode gate (icas) unsettled
  at ss_cold in some mismatch samples. `signoff sim` of bias_wakeup at ss_cold gives 1.71 to
  6.39 us over ten samples against 1.59 to 1.74 us with the 1.15 us window. At tt, where CI
  runs the mismatch row, the figure is 1.57 to 1.68 us (limit 2 us). Since the timers compare
  with VREF the window at ss_cold is 1.13 us and the figure there is 1.58 to 1.76 us
  (doc/notes/biasgen-timer-threshold.md).
- The window after a RANGE edge was 0.89 to 0.91 us at ff_hot, and 0.72 to 0.78 us at ff,
  1.62 V, -20 C, where range_switch_window (at least 0.8 us) is not judged. Since the timers
  compare with VREF it is 0.83 to 0.85 us at ff_hot and 0.86 to 0.91 us at ff, 1.62 V, -20 C. The range_switch
  rows at that corner are met (0.66 % and 1.45 %, `signoff sim` of range_switch at ff_hot).
