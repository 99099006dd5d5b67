# Charge Readout Channel

Hard IP for a duty-cycled silicon-strip sensor chip on SKY130. One channel turns the charge of
one strip into a semi-Gaussian pulse at a pad. A charge-sensitive preamplifier integrates the
detector current on Cf, and an nfet_01v8_lvt across Cf (Rf) discharges it with the shaping time
constant, so the preamplifier is also the CR differentiator. An active shaper is the RC
integrator. Its input resistor Ri is the same lvt device as Rf, in series with Ci into the
virtual ground, and its feedback is Cs with a weak pfet_01v8_lvt (Rdc) that only holds the DC
level. An nfet_03v3_nvt source follower drives the 2 pF pad. A regular-cascode bias generator
mirrors a 20 uA reference into every block and times a fast-start window after enable, after
every RANGE edge and once the supply is in range. A replica servo holds eight copies of the Rf
unit at a fixed resistance, a fraction of VREF over a current mirrored from IREF, and drives
the gate line of all MOS resistors. The range pin changes that current, so one set of
capacitors serves both the 25 ns and the 75 ns peaking time. Rf, Ri and the copies sit in
isolated p-wells, so they carry no body effect.

```
            Cf (MIM)                               Cs (MIM)
         +---||---+                            +----||----+
         +--Rf----+                            +---Rdc----+
         |        |        Ri      Ci          |          |
IN --+---+-[>OTA1]+-------MOS------||----------+-[>OTA2]--+--[SF]-- OUT
     |    preamp                                 shaper    buffer   |
   10 pF      gate vgf: Rf, Ri   gate vgdc: Rdc    ^ VREF          2 pF
 detector                 \       /
                           replica <-- RANGE
 IREF, EN --> biasgen --> bias currents, VREF, fs --> every block
```

The noise figures come from ngspice .noise on the continuous-time circuit. The Rf and Ri gates
follow vgf during the fast-start window, hold the copy sampled when `fsr` falls and then follow
their own terminals
(Rf through a MIM divider of ten units to the output and eight to VSS, counted for the drawn
gate node), which cancels most of the even-order error of the MOS resistors. The Ri gate
switches sit in an n-well lifted from mid, the Ci side of Ri, so that an overload leaves their
junctions off, and the device that returns the well to vgf has its gate on the shaper input,
which sets the slow-range linearity at ss and -20 C. Cf is 100 fF including its drawn wiring (an 88 fF MIM), with Rf made of two units
in series, Ci is 0.97 pF and Cs is 196 fF.

The preamplifier is drawn (`layout/preamp.py`, 761 by 84 um, `doc/preamp_layout.png`). Its
configuration `signoff/preamp.toml` checks DRC, LVS and the extracted loop, and every channel
row simulates its merged extracted netlist (`layout/extract.py`).

## 1 Results

In a run of `.ci/run` in a clean clone of commit 1105de1 on 2026-12-23, with the extracted
preamplifier, the channel met the noise, peaking time, gain, linearity, remainder, power and
loop stability rows at tt, ss_cold and ff_hot, and the peaking time under mismatch (23.84 to
26.44 ns over ten samples at tt). The ENC was 660 e at tt and 747 e at ff_hot. The slow-range
linearity was 4.36 % at ss, 1.98 V, -20 C, 4.21 % at ss_cold, and 3.90 % at ff, 1.62 V, -20 C
and 2.36 % at 85 C (doc/notes/shaper-high-supply-linearity.md). The channel's verdict was
SIGNOFF OPEN, with every miss listed in `signoff/pending` and the planted fault caught; the
preamplifier's was SIGNOFF PASS.

Every sequencing bench compares its pulse with the settled channel, which is the same deck with
EN high and the range fixed from the operating point. After a wake-up from the power-down
operating point, the 1 MIP pulse 2 us after enable is within 1.57 % of the settled amplitude in
either range at the three corners. It peaks at 23.1 to 28.1 ns in the fast range and 65.1 to
88.6 ns in the slow range, against 23.24 to 27.84 ns and 65.24 to 88.84 ns settled. 2 us after a
RANGE edge the pulse is within 2.68 % of the settled channel in the new range, and its peaking
time within 2.17 %. The same wake-up and RANGE rows hold at ff, 1.62 V, -20 C, at ss, 1.62 V,
85 C (within 1.12 %, peaking 23.6 to 29.1 ns and 68.1 to 85.6 ns) and at ss, 1.98 V, -20 and
85 C, where both timers used to run longest (within 1.67 %, peaking 25.6 to 27.1 ns and 82.6 to
83.6 ns). The held Rf and Ri gates sit within 1.7 mV of the servo 10 us after a wake-up. With EN
tied high, the pulse 2 us after VDD reaches 1.62 V is within 2.90 % of the settled channel in both
ranges at the three corners, for a 10 us and a 1 ms ramp, except in the slow range after the
10 us ramp at ff_hot (5.93 %), where the window closes while VDD still rises to 1.98 V. With
100 nA of detector leakage of either sign the wake-up is met in the fast range (within 1.35 %).
In the slow range it is met at tt (2.60 %) and not elsewhere: 5.51 % at ff_hot with +100 nA,
4.63 % at ss_cold with +100 nA and 7.70 % with -100 nA, with the ff_hot pulse peaking at
44.6 ns, because the shaper reset opens 0.40 to
0.55 us after the window so that it precedes the pulse at ss and 1.98 V
(doc/notes/biasgen-timer-threshold.md).

Not met are also the supply rejection and step at ss_cold (and the step at ff_hot), the vgf
headroom at ss and 85 C, the peaking spread under mismatch (3.5 % fast and 5.4 % slow at tt), and
the slow-range overload at ff_hot, 2.36 % after -100 MIP, where the charge lifts the
preamplifier's held Rf gate 0.38 V above its well and the gate loses 5 mV. At tt and ss_cold the
overload moves the gain by 0.27 % or less. The slow-range overload bench wakes the channel first,
because a channel started at its operating point lets the held gates drift in ngspice
(doc/notes/held-gates-operating-point.md). The crossed corners of records/crossings.md were run
on commit 7825d79 and not again. Every open item stands in `signoff/pending` with its figure.
The table below was written by `make results` from the 1105de1 run.

<!-- results: written by doc/results.py -->
Figures of `signoff run` on signoff/channel.toml and signoff/preamp.toml on 2026-12-23 in a run of .ci/run in a clean clone of commit 1105de1. The channel
rows simulate the extracted preamplifier with the other blocks on their schematics, which signoff
reports as runs on the schematic, and a figure marked e comes from a run that it reports as
extracted. Other runs lists mismatch, the temperature ends and the crossed
corners of records/crossings.md, which is written by its own run. Status is signoff's verdict on
the row. Where a bench prints a figure for each range, the fast range comes first.

| Row | Limit | Unit | tt | ss_cold | ff_hot | Other runs | Status |
|---|---|---|---|---|---|---|---|
| enc_fast | at most 800 | e | 660.5 | 596.2 | 746.9 | 755.5 (ff_hot_low_supply) | met on the schematic |
| enc_fast_stretch | at most 600 | e | 660.5 |  |  | 755.5 (ff_hot_low_supply) | missed on the schematic (stretch) |
| enc_slope | no limit | e/pF | 30.69 | 27.43 | 35.92 | 36.73 (ff_hot_low_supply) | measured on the schematic (stretch) |
| peaking_fast | at least 20, at most 30 | ns | 24.84 | 27.84 | 23.24 | 29.24 (ss_hot_low_supply), 28.24 (ss_hot_low_supply temp=-20), 29.24 (ss_hot_low_supply temp=85), 25.04 (ff_hot_low_supply), 23.84 (ff_hot_low_supply temp=-20), 25.04 (ff_hot_low_supply temp=85), 26.24 (ff_cold_cap_high), 26.24 (ff_cold_cap_high temp=-20), 27.84 (ff_cold_cap_high temp=85), 24.24 (ss_cold_cap_low), 24.24 (ss_cold_cap_low temp=-20), 25.64 (ss_cold_cap_low temp=85), 24.84 (tt_cold), 24.84 (tt_cold temp=-20), 26.04 (tt_cold temp=85), 26.04 (tt_hot), 24.84 (tt_hot temp=-20), 26.04 (tt_hot temp=85) | met on the schematic |
| peaking_fast_mismatch | at least 20, at most 30 | ns |  |  |  | 23.84 to 26.44, 10 values of mismatch samples at tt | met on the schematic |
| peaking_slow | at least 60, at most 90 | ns | 74.44 | 88.84 | 65.24 | 86.84 (ss_hot_low_supply), 88.64 (ss_hot_low_supply temp=-20), 86.84 (ss_hot_low_supply temp=85), 68.44 (ff_hot_low_supply), 68.84 (ff_hot_low_supply temp=-20), 68.44 (ff_hot_low_supply temp=85), 81.84 (ff_cold_cap_high), 81.84 (ff_cold_cap_high temp=-20), 83.84 (ff_cold_cap_high temp=85), 71.64 (ss_cold_cap_low), 71.64 (ss_cold_cap_low temp=-20), 70.44 (ss_cold_cap_low temp=85), 75.84 (tt_cold), 75.84 (tt_cold temp=-20), 76.04 (tt_cold temp=85), 76.04 (tt_hot), 75.84 (tt_hot temp=-20), 76.04 (tt_hot temp=85) | met on the schematic |
| remainder_fast | at most 25 | % | 2.306 | 2.388 | 2.172 | 2.094 (ss_hot_low_supply), 2.48 (ss_hot_low_supply temp=-20), 2.094 (ss_hot_low_supply temp=85), 2.172 (ff_hot_low_supply), 2.713 (ff_hot_low_supply temp=-20), 2.172 (ff_hot_low_supply temp=85), 2.714 (ff_cold_cap_high), 2.714 (ff_cold_cap_high temp=-20), 2.164 (ff_cold_cap_high temp=85), 2.593 (ss_cold_cap_low), 2.593 (ss_cold_cap_low temp=-20), 2.183 (ss_cold_cap_low temp=85), 2.627 (tt_cold), 2.627 (tt_cold temp=-20), 2.127 (tt_cold temp=85), 2.127 (tt_hot), 2.627 (tt_hot temp=-20), 2.127 (tt_hot temp=85) | met on the schematic |
| remainder_fast_stretch | at most 15 | % | 2.306 | 2.388 | 2.172 | 2.094 (ss_hot_low_supply), 2.48 (ss_hot_low_supply temp=-20), 2.094 (ss_hot_low_supply temp=85), 2.172 (ff_hot_low_supply), 2.713 (ff_hot_low_supply temp=-20), 2.172 (ff_hot_low_supply temp=85), 2.714 (ff_cold_cap_high), 2.714 (ff_cold_cap_high temp=-20), 2.164 (ff_cold_cap_high temp=85), 2.593 (ss_cold_cap_low), 2.593 (ss_cold_cap_low temp=-20), 2.183 (ss_cold_cap_low temp=85), 2.627 (tt_cold), 2.627 (tt_cold temp=-20), 2.127 (tt_cold temp=85), 2.127 (tt_hot), 2.627 (tt_hot temp=-20), 2.127 (tt_hot temp=85) | met on the schematic (stretch) |
| gain_typical | at least 22.5, at most 27.5 | mV/MIP | 23.46 |  |  | 21.02 (ss_hot_low_supply), 21.69 (ss_hot_low_supply temp=-20), 21.02 (ss_hot_low_supply temp=85), 26.76 (ff_hot_low_supply), 27.9 (ff_hot_low_supply temp=-20), 26.76 (ff_hot_low_supply temp=85), 22.07 (ff_cold_cap_high), 22.07 (ff_cold_cap_high temp=-20), 21.53 (ff_cold_cap_high temp=85), 27.89 (ss_cold_cap_low), 27.89 (ss_cold_cap_low temp=-20), 26.92 (ss_cold_cap_low temp=85), 24.79 (tt_cold), 24.79 (tt_cold temp=-20), 24.09 (tt_cold temp=85), 24.09 (tt_hot), 24.79 (tt_hot temp=-20), 24.09 (tt_hot temp=85) | met on the schematic |
| gain | at least 20, at most 30 | mV/MIP | 23.46 | 20.79 | 26.4 | 21.02 (ss_hot_low_supply), 21.69 (ss_hot_low_supply temp=-20), 21.02 (ss_hot_low_supply temp=85), 26.76 (ff_hot_low_supply), 27.9 (ff_hot_low_supply temp=-20), 26.76 (ff_hot_low_supply temp=85), 22.07 (ff_cold_cap_high), 22.07 (ff_cold_cap_high temp=-20), 21.53 (ff_cold_cap_high temp=85), 27.89 (ss_cold_cap_low), 27.89 (ss_cold_cap_low temp=-20), 26.92 (ss_cold_cap_low temp=85), 24.79 (tt_cold), 24.79 (tt_cold temp=-20), 24.09 (tt_cold temp=85), 24.09 (tt_hot), 24.79 (tt_hot temp=-20), 24.09 (tt_hot temp=85) | met on the schematic |
| linearity_fast | at most 5 | % | 1.433 | 1.486 | 1.49 |  | met on the schematic |
| linearity_slow | at most 5 | % | 1.154 | 4.214 | 1.984 |  | met on the schematic |
| baseline_level | no limit | mV | 683 | 633 | 742.4 | 690.2 (ss_hot_low_supply), 719.9 (ff_hot_low_supply), 685.7 (ff_cold_cap_high), 633.6 (ss_cold_cap_low), 658.8 (tt_cold), 716 (tt_hot) | measured on the schematic (stretch) |
| baseline_offset | no limit | mV |  |  |  | 5.298 (tt, sigma of 20 samples) | measured on the schematic (stretch) |
| wakeup_fast | at most 3 | % | 0.3733 / 0.03915 | 0.03004 / 0.1963 | 0.2199 / 0.104 |  | met on the schematic |
| wakeup_slow | at most 3 | % | 0.1521 / 0.425 | 1.567 / 0.8392 | 0.3166 / 0.4892 |  | met on the schematic |
| bias_wakeup | at most 2 | us | 1.43 / 1.43 | 1.674 / 1.674 | 1.221 / 1.225 | 1.488 (ss_hot_low_supply), 1.224 (ss_hot_low_supply), 1.074 (ff_hot_low_supply), 0.9221 (ff_hot_low_supply), 1.265 (ff_cold_cap_high), 1.267 (ff_cold_cap_high), 1.594 (ss_cold_cap_low), 1.083 (ss_cold_cap_low), 1.097 (tt_cold), 1.192 (tt_cold), 1.136 (tt_hot), 1.046 (tt_hot) | met on the schematic |
| power_active | at most 7 | mW | 6.047 |  |  |  | met on the schematic |
| powerdown_current | at most 5 | uA |  |  | 1.211 |  | met on the schematic |
| preamp_phase_margin | at least 45 | deg | 79.86 / 81.41 | 80.78 / 81.32 | 79.28 / 82.78 | 80.25 (ss_hot_low_supply), 81.59 (ss_hot_low_supply), 79.66 (ff_hot_low_supply), 84.88 (ff_hot_low_supply), 80.3 (ff_cold_cap_high), 80.62 (ff_cold_cap_high), 80.77 (ss_cold_cap_low), 83.45 (ss_cold_cap_low), 80.7 (tt_cold), 81.82 (tt_cold), 79.69 (tt_hot), 81.93 (tt_hot) | met on the schematic |
| shaper_phase_margin | at least 45 | deg | 71.72 / 62.32 | 71.57 / 63.25 | 72.04 / 61.93 | 75.42 (ss_hot_low_supply), 65.3 (ss_hot_low_supply), 75.18 (ff_hot_low_supply), 64.48 (ff_hot_low_supply), 72.18 (ff_cold_cap_high), 64.25 (ff_cold_cap_high), 72.14 (ss_cold_cap_low), 63.2 (ss_cold_cap_low), 72.05 (tt_cold), 63.64 (tt_cold), 74.36 (tt_hot), 64.08 (tt_hot) | met on the schematic |
| replica_phase_margin | at least 45 | deg | 60.8 / 56.63 / 68.81 / 65.81 | 68.41 / 62.85 / 75.15 / 73.9 | 66.1 / 59.5 / 71.59 / 66.17 | 109.1 (ss_hot_low_supply), 62.6 (ss_hot_low_supply), 109.3 (ss_hot_low_supply), 70.41 (ss_hot_low_supply), 70.73 (ff_hot_low_supply), 56.47 (ff_hot_low_supply), 76.6 (ff_hot_low_supply), 63.72 (ff_hot_low_supply), 52.74 (ff_cold_cap_high), 44.61 (ff_cold_cap_high), 65.02 (ff_cold_cap_high), 54.39 (ff_cold_cap_high), 65.58 (ss_cold_cap_low), 51.26 (ss_cold_cap_low), 73.58 (ss_cold_cap_low), 61.46 (ss_cold_cap_low), 52.7 (tt_cold), 43.64 (tt_cold), 64.83 (tt_cold), 53.34 (tt_cold), 69.18 (tt_hot), 57.8 (tt_hot), 76.05 (tt_hot), 65.69 (tt_hot) | met on the schematic |
| model_agreement | at most 5 | % |  |  |  |  | not measured, open in signoff/pending |
| peaking_fast_temperature | at least 20, at most 30 | ns |  |  |  | 24.44 (tt temp=-20), 25.64 (tt temp=85), 27.84 (ss_cold temp=-20), 29.04 (ss_cold temp=85), 22.04 (ff_hot temp=-20), 23.24 (ff_hot temp=85), 29.24 (ss_hot_low_supply), 28.24 (ss_hot_low_supply temp=-20), 29.24 (ss_hot_low_supply temp=85), 25.04 (ff_hot_low_supply), 23.84 (ff_hot_low_supply temp=-20), 25.04 (ff_hot_low_supply temp=85), 26.24 (ff_cold_cap_high), 26.24 (ff_cold_cap_high temp=-20), 27.84 (ff_cold_cap_high temp=85), 24.24 (ss_cold_cap_low), 24.24 (ss_cold_cap_low temp=-20), 25.64 (ss_cold_cap_low temp=85), 24.84 (tt_cold), 24.84 (tt_cold temp=-20), 26.04 (tt_cold temp=85), 26.04 (tt_hot), 24.84 (tt_hot temp=-20), 26.04 (tt_hot temp=85) | met on the schematic |
| peaking_slow_temperature | at least 60, at most 90 | ns |  |  |  | 74.64 (tt temp=-20), 75.24 (tt temp=85), 88.84 (ss_cold temp=-20), 85.84 (ss_cold temp=85), 64.64 (ff_hot temp=-20), 65.24 (ff_hot temp=85), 86.84 (ss_hot_low_supply), 88.64 (ss_hot_low_supply temp=-20), 86.84 (ss_hot_low_supply temp=85), 68.44 (ff_hot_low_supply), 68.84 (ff_hot_low_supply temp=-20), 68.44 (ff_hot_low_supply temp=85), 81.84 (ff_cold_cap_high), 81.84 (ff_cold_cap_high temp=-20), 83.84 (ff_cold_cap_high temp=85), 71.64 (ss_cold_cap_low), 71.64 (ss_cold_cap_low temp=-20), 70.44 (ss_cold_cap_low temp=85), 75.84 (tt_cold), 75.84 (tt_cold temp=-20), 76.04 (tt_cold temp=85), 76.04 (tt_hot), 75.84 (tt_hot temp=-20), 76.04 (tt_hot temp=85) | met on the schematic |
| linearity_fast_low_supply | at most 5 | % |  |  |  | 3.456 (ff_hot temp=-20 vdd=1.62), 1.687 (ff_hot temp=85 vdd=1.62) | met on the schematic |
| linearity_slow_low_supply | at most 5 | % |  |  |  | 3.897 (ff_hot temp=-20 vdd=1.62), 2.358 (ff_hot temp=85 vdd=1.62) | met on the schematic |
| linearity_slow_high_supply | at most 5 | % |  |  |  | 4.357 (ss_cold temp=-20 vdd=1.98), 0.4852 (ss_cold temp=85 vdd=1.98) | met on the schematic |
| vgf_headroom | at least 150 | mV |  |  |  | 343.7 (tt temp=-20), 277.1 (tt temp=85), 106.8 (ss_cold temp=-20), 18 (ss_cold temp=85), 584.4 (ff_hot temp=-20), 537 (ff_hot temp=85), 106.6 (ss_hot_low_supply temp=-20), 18 (ss_hot_low_supply temp=85), 240.4 (ff_hot_low_supply temp=-20), 194.9 (ff_hot_low_supply temp=85), 585.8 (ff_cold_cap_high temp=-20), 555.2 (ff_cold_cap_high temp=85), 105.4 (ss_cold_cap_low temp=-20), 15.67 (ss_cold_cap_low temp=85), 343.7 (tt_cold temp=-20), 277.1 (tt_cold temp=85), 343.7 (tt_hot temp=-20), 277.1 (tt_hot temp=85) | missed on the schematic, open in signoff/pending |
| range_switch | at most 3 | % | 0.3823 / 0.01913 | 2.68 / 0.03503 | 0.5196 / 0.2174 |  | met on the schematic |
| range_switch_peaking | at most 3 | % | 0.6703 / 0 | 1.743e-06 / 0 | 0.7622 / 2.165 |  | met on the schematic |
| range_switch_peaking_fast | at least 20, at most 30 | ns | 25.1 | 28.1 | 23.6 |  | met on the schematic |
| range_switch_peaking_slow | at least 60, at most 90 | ns | 75.1 | 89.1 | 65.1 |  | met on the schematic |
| range_switch_window | at least 0.8, at most 1.4 | us | 0.9852 / 0.9919 | 1.217 / 1.168 | 0.8287 / 0.8529 |  | met on the schematic |
| power_on_10us | at most 3 | % | 0.4829 / 0.5969 | 0.2935 / 0.1675 | 0.399 / 5.927 |  | missed on the schematic, open in signoff/pending |
| power_on_1ms | at most 3 | % | 0.7313 / 1.003 | 1.117 / 2.899 | 1.901 / 1.596 |  | met on the schematic |
| wakeup_fast_leakage | at most 3 | % |  |  |  | 0.2128 (tt ileak=100n), 0.09887 (tt ileak=100n), 0.09987 (tt ileak=-100n), 0.2185 (tt ileak=-100n), 0.005166 (ss_cold ileak=100n), 0.1601 (ss_cold ileak=100n), 0.02109 (ss_cold ileak=-100n), 0.253 (ss_cold ileak=-100n), 1.352 (ff_hot ileak=100n), 0.7911 (ff_hot ileak=100n), 0.2007 (ff_hot ileak=-100n), 0.0863 (ff_hot ileak=-100n) | met on the schematic |
| wakeup_slow_leakage | at most 3 | % |  |  |  | 2.601 (tt ileak=100n), 0.1673 (tt ileak=100n), 0.4644 (tt ileak=-100n), 0.697 (tt ileak=-100n), 1.231 (ss_cold ileak=100n), 4.633 (ss_cold ileak=100n), 7.703 (ss_cold ileak=-100n), 0.7154 (ss_cold ileak=-100n), 5.505 (ff_hot ileak=100n), 3.204 (ff_hot ileak=100n), 0.9686 (ff_hot ileak=-100n), 1.636 (ff_hot ileak=-100n) | missed on the schematic, open in signoff/pending |
| peaking_fast_wakeup | at least 20, at most 30 | ns | 25.1 | 28.1 | 23.1 / 23.6 |  | met on the schematic |
| peaking_slow_wakeup | at least 60, at most 90 | ns | 74.6 / 75.1 | 88.6 | 65.1 |  | met on the schematic |
| peaking_fast_wakeup_leakage | at least 20, at most 30 | ns |  |  |  | 25.1 (tt ileak=100n), 25.1 (tt ileak=-100n), 28.1 (ss_cold ileak=100n), 28.1 (ss_cold ileak=-100n), 22.1 (ff_hot ileak=100n), 23.1 (ff_hot ileak=-100n) | met on the schematic |
| peaking_slow_wakeup_leakage | at least 60, at most 90 | ns |  |  |  | 71.6 (tt ileak=100n), 72.6 (tt ileak=100n), 64.6 (tt ileak=-100n), 66.6 (ss_cold ileak=100n), 67.1 (ss_cold ileak=100n), 84.6 (ss_cold ileak=-100n), 86.1 (ss_cold ileak=-100n), 44.6 (ff_hot ileak=100n), 45.1 (ff_hot ileak=100n), 53.1 (ff_hot ileak=-100n) | missed on the schematic, open in signoff/pending |
| wakeup_fast_gate_offset | at most 3 | mV | 1.003 | 0.8692 | 1.661 |  | met on the schematic |
| wakeup_slow_gate_offset | at most 3 | mV | 1.274 | 1.221 | 1.139 |  | met on the schematic |
| wakeup_fast_ff_cold_low_supply | at most 3 | % |  |  |  | 0.1855 (ff_hot temp=-20 vdd=1.62), 0.2437 (ff_hot temp=-20 vdd=1.62) | met on the schematic |
| wakeup_slow_ff_cold_low_supply | at most 3 | % |  |  |  | 0.8691 (ff_hot temp=-20 vdd=1.62), 0.8756 (ff_hot temp=-20 vdd=1.62) | met on the schematic |
| peaking_fast_wakeup_ff_cold_low_supply | at least 20, at most 30 | ns |  |  |  | 23.6 (ff_hot temp=-20 vdd=1.62) | met on the schematic |
| peaking_slow_wakeup_ff_cold_low_supply | at least 60, at most 90 | ns |  |  |  | 68.1 (ff_hot temp=-20 vdd=1.62) | met on the schematic |
| range_switch_ff_cold_low_supply | at most 3 | % |  |  |  | 1.048 (ff_hot temp=-20 vdd=1.62), 0.2184 (ff_hot temp=-20 vdd=1.62) | met on the schematic |
| range_switch_peaking_fast_ff_cold_low_supply | at least 20, at most 30 | ns |  |  |  | 23.6 (ff_hot temp=-20 vdd=1.62) | met on the schematic |
| range_switch_peaking_slow_ff_cold_low_supply | at least 60, at most 90 | ns |  |  |  | 68.6 (ff_hot temp=-20 vdd=1.62) | met on the schematic |
| wakeup_fast_ss_hot | at most 3 | % |  |  |  | 0.004356 (ss_cold temp=85), 0.06997 (ss_cold temp=85) | met on the schematic |
| wakeup_slow_ss_hot | at most 3 | % |  |  |  | 0.4639 (ss_cold temp=85), 0.3962 (ss_cold temp=85) | met on the schematic |
| peaking_fast_wakeup_ss_hot | at least 20, at most 30 | ns |  |  |  | 29.1 (ss_cold temp=85) | met on the schematic |
| peaking_slow_wakeup_ss_hot | at least 60, at most 90 | ns |  |  |  | 85.6 (ss_cold temp=85) | met on the schematic |
| range_switch_ss_hot | at most 3 | % |  |  |  | 1.123 (ss_cold temp=85), 0.08686 (ss_cold temp=85) | met on the schematic |
| range_switch_peaking_fast_ss_hot | at least 20, at most 30 | ns |  |  |  | 29.1 (ss_cold temp=85) | met on the schematic |
| range_switch_peaking_slow_ss_hot | at least 60, at most 90 | ns |  |  |  | 85.6 (ss_cold temp=85) | met on the schematic |
| wakeup_fast_ss_high_supply | at most 3 | % |  |  |  | 0.0354 (ss_cold temp=-20 vdd=1.98), 0.1486 (ss_cold temp=-20 vdd=1.98), 0.474 (ss_cold temp=85 vdd=1.98), 0.09213 (ss_cold temp=85 vdd=1.98) | met on the schematic |
| wakeup_slow_ss_high_supply | at most 3 | % |  |  |  | 1.668 (ss_cold temp=-20 vdd=1.98), 0.6619 (ss_cold temp=-20 vdd=1.98), 0.3452 (ss_cold temp=85 vdd=1.98), 0.1821 (ss_cold temp=85 vdd=1.98) | met on the schematic |
| peaking_fast_wakeup_ss_high_supply | at least 20, at most 30 | ns |  |  |  | 25.6 (ss_cold temp=-20 vdd=1.98), 27.1 (ss_cold temp=85 vdd=1.98) | met on the schematic |
| peaking_slow_wakeup_ss_high_supply | at least 60, at most 90 | ns |  |  |  | 83.6 (ss_cold temp=-20 vdd=1.98), 83.1 (ss_cold temp=-20 vdd=1.98), 82.6 (ss_cold temp=85 vdd=1.98), 83.1 (ss_cold temp=85 vdd=1.98) | met on the schematic |
| range_switch_ss_high_supply | at most 3 | % |  |  |  | 1.578 (ss_cold temp=-20 vdd=1.98), 0.006883 (ss_cold temp=-20 vdd=1.98), 0.2766 (ss_cold temp=85 vdd=1.98), 0.1532 (ss_cold temp=85 vdd=1.98) | met on the schematic |
| range_switch_peaking_fast_ss_high_supply | at least 20, at most 30 | ns |  |  |  | 25.6 (ss_cold temp=-20 vdd=1.98), 27.1 (ss_cold temp=85 vdd=1.98) | met on the schematic |
| range_switch_peaking_slow_ss_high_supply | at least 60, at most 90 | ns |  |  |  | 83.6 (ss_cold temp=-20 vdd=1.98), 83.1 (ss_cold temp=85 vdd=1.98) | met on the schematic |
| supply_rejection | at least 20 | dB | 34.82 / 27.94 | 17.15 / 6.417 | 33.1 / 25.4 |  | missed on the schematic, open in signoff/pending |
| supply_step | at most 12 | mV | 8.564 / 7.841 | 15.48 / 31.08 | 15.52 / 10.64 |  | missed on the schematic, open in signoff/pending |
| overload_gain | at most 1 | % | 0.05341 / 0.1444 | 0.01899 / 0.1895 | 0.04178 / 0.1545 |  | met on the schematic |
| overload_peaking | at most 1 | % | 0.1382 / 0.09666 | 0.1831 / 0.1612 | 0.03927 / 0.1076 |  | met on the schematic |
| overload_recovery | no limit | us | 9.584 / 4.691 | 10.71 / 4.946 | 8.211 / 4.54 |  | measured on the schematic (stretch) |
| overload_slow_gain | at most 1 | % | 0.1727 / 0.1477 | 0.1765 / 0.2731 | 0.159 / 2.356 |  | missed on the schematic, open in signoff/pending |
| overload_slow_peaking | at most 1 | % | 0.0481 / 0.09945 | 0.01516 / 0.3227 | 0.08613 / 2.083 |  | missed on the schematic, open in signoff/pending |
| overload_slow_recovery | no limit | us | 43.89 / 11.8 | 49.8 / 11.85 | 33 / 11.92 |  | measured on the schematic (stretch) |
| peaking_fast_sigma | at most 0.013 |  |  |  |  | 0.03522 (tt, sigma/mean of 10 samples), 0.03399 (ss_cold, sigma/mean of 10 samples) | missed on the schematic, open in signoff/pending |
| peaking_slow_sigma | at most 0.013 |  |  |  |  | 0.05424 (tt, sigma/mean of 10 samples), 0.05773 (ss_cold, sigma/mean of 10 samples) | missed on the schematic, open in signoff/pending |
| bias_wakeup_mismatch | at most 2 | us |  |  |  | 1.364 to 1.493, 20 values of mismatch samples at tt | met on the schematic |
| preamp_phase_margin | at least 45 | deg | 79.86 / 81.38 e | 80.79 / 81.33 e | 79.31 / 82.79 e | 80.25 (ss_hot_low_supply), 81.59 (ss_hot_low_supply), 79.66 (ff_hot_low_supply), 84.88 (ff_hot_low_supply), 80.3 (ff_cold_cap_high), 80.62 (ff_cold_cap_high), 80.77 (ss_cold_cap_low), 83.45 (ss_cold_cap_low), 80.7 (tt_cold), 81.82 (tt_cold), 79.69 (tt_hot), 81.93 (tt_hot) | met |
<!-- end of results -->

## 2 Pins

The channel is the subcircuit `channel` in `spice/channel.spice`. Its pins are listed below.

| Pin   | Direction | Description |
|-------|-----------|-------------|
| IN    | input     | detector electrode, either charge polarity |
| OUT   | output    | pulse into 2 pF |
| IREF  | input     | 20 uA sunk from the reference, no more than 0.4 % low; the path opens in power-down |
| EN    | input     | 1 = active, 0 = power-down; CMOS level |
| RANGE | input     | 0 = fast (25 ns), 1 = slow (75 ns); CMOS level |
| VDD   | supply    | 1.62 to 1.98 V |
| VSS   | supply    | ground |

The peaking time follows 1/IREF, because the replica sets R as a fraction of VREF over a current
mirrored from IREF. At ss_cold the slow range peaks at 88.64 ns in the settled channel and at
89.6 ns 2 us after a wake-up, against its 90 ns limit. IREF must therefore be no more than 1.5 %
under 20 uA for the settled channel, and no more than 0.4 % under it for the pulse after a
wake-up.

The blocks are flat subcircuits under `spice/`, one per file, listed below with their port
order. `fb` is the return of each OTA's feedback network and `vgfo` the output of the replica's
resistance servo. The channel ties each to the node it drives (the OTA output, the vgf line), and
the stability benches open that wire for their Tian probe.

| Block   | Ports |
|---------|-------|
| preamp  | `in out fb ibias vgf vref fs fsb fsr fsrb en enb vdd vss` |
| shaper  | `in out fb vref ibias vgf vgdc fs fsb fsr fsrb en enb vdd vss` |
| buffer  | `in out ibias en enb vdd vss` |
| biasgen | `iref en range ib_pre ib_sh ib_buf ib_rep vref fs fsb fsr fsrb en_o enb_o vdd vss` |
| replica | `ibias range vref sense vgf vgfo vgdc fsr fsrb en enb vdd vss` |

`fs` is the fast-start window. It rises once EN is high and the supply detector reads VDD in
range (about 0.1 us after EN), falls 0.96 us after EN at tt, and is restarted by every RANGE edge
(0.99 us at tt). `fsr` falls about 0.47 us after `fs`. Both timers compare a capacitor with the
unfiltered VREF copy, so they follow the MIM capacitance and not VDD: `fsr` falls 1.22 to
1.67 us after EN over process, supply and temperature. It releases the
shaper's reset, so that the step of detector leakage at the preamplifier output is taken by Ci,
and it samples vgf onto the Rf and Ri gates and closes the bypass of the replica's midpoint
filter. Until then the servo follows the preamplifier output through its leakage step, as it does
in the settled channel. In power-down
vgf is parked at VDD in the fast range and at VSS in the slow range, the rail nearer to its
final level. `vref` also biases
the deep n-wells under Rf, Ri and the replica copies. `sense` is the preamplifier output, whose
DC level the replica copies are centred on.

## 3 Use

A fresh machine needs ngspice, Magic and the sign-off command `signoff`, all on the PATH, and
the Python packages in `requirements.txt`. Only a last line of SIGNOFF PASS from `signoff` is
signed off. Two commands cover the work:

```
python3 -m pip install -r requirements.txt && make pulses    # 1 MIP at typical, both ranges and polarities: doc/pulses.png
make check                                                   # tests, then sign-off of every configuration
```

`make check` is what CI runs (`.ci/run`). It runs the measurement tests with pytest, then
`signoff run` on each configuration in `signoff/`, prints each run's wall time and then the open
items of `signoff/pending`. SIGNOFF OPEN means that every failing item is on the pending list.
`make layout` draws the preamplifier into `build/gds/` from Magic's device cells and writes its
merged extracted netlist, and `make layout-png` its picture. `make crossings` runs each block's
short bench at the crossed corners of `records/crossings.toml` and writes `records/crossings.md`. `make sizing` builds the gm/ID tables and sizes
the input transistor. pygmid drives Spectre for its sweeps, so `design/gmid.py` sweeps the kit
devices in ngspice with numpy instead.

## 4 Layout of the repository

The table below lists where each part lives.

| Folder | Content |
|--------|---------|
| `spice/` | one subcircuit per block, and `channel.spice`, which wires them |
| `benches/` | one ngspice deck per bench, sharing `fixture.spice` (detector, reference, controls, pad) |
| `measure/` | Python measurements that read the decks' `wrdata` tables and print figures |
| `design/` | gm/ID tables and input-transistor sizing |
| `layout/` | gdstk script of the drawn preamplifier, its extraction and its picture |
| `records/` | runs outside CI: crossed corners and the extracted core |
| `signoff/` | sign-off configuration, the locked limits and the open items |
| `tests/` | pytest cases of the measurement code; `tests/cases/` is written by `make_cases.py`; `tests/faults/` holds the planted faults |
| `doc/` | design review, design notes and plots |
