# Shaper and preamplifier: supply paths at 1 MHz

## 1. Failing case

The rows `supply_rejection` (at least 20 dB at 1 MHz) and `supply_step` (at most 12 mV for a
100 mV, 10 ns step) fail at ss_cold and ff_hot. The table below gives
`signoff sim signoff/channel.toml supply --corner tt,ss_cold,ff_hot --samples 0` on a532be7.

| Corner  | Rejection, fast (dB) | Rejection, slow (dB) | Step, fast (mV) | Step, slow (mV) |
|---------|----------------------|----------------------|-----------------|-----------------|
| tt      | 30.9                 | 24.7                 | 10.5            | 10.6            |
| ss_cold | 18.3                 | 7.0                  | 10.2            | 32.2            |
| ff_hot  | 25.2                 | 15.6                 | 22.3            | 18.1            |

## 2. Method

The channel of the supply deck was rewritten by hand so that every VDD connection of the
preamplifier belongs to one of seven groups, and the bias generator, replica, shaper and
buffer each have their own supply node. Each group is fed through its own source. With the
bench's ripple source off and 1 V of AC on one group at a time, an AC run at 1 MHz gives the
share of that group at OUT as a phasor. The shares add up to the full run within 0.1 mV/V. The
shaper is the one of shaper-overload.md, which leaves the rejection within 0.1 dB of the
figures above. The preamplifier groups are listed below.

| Group              | VDD connections                                              |
|--------------------|--------------------------------------------------------------|
| source and gate    | `xmsrc`, and the pbias filter and fast start (`xmpb`, `xrfilt1` to `xrfilt4`, `xcfilt`, `xmpbf`) |
| pcas               | `xdecpcas1`, `xmpcd`, `xrpcas`                               |
| mirror             | `xmib`, `xmnref`, `xmncas`, `xrnfilt`                        |
| icas               | `xmicas`, `xricas`, `xswicas`                                |
| cascode body       | n-well of `xmpc`                                             |
| other              | `xswp` and the power-down clamps                            |

The source and its gate are one group, because each alone gives about 35 V/V at OUT and the
two cancel by design.

## 3. Results

The table below gives the magnitude of each share at OUT in mV/V, with the total of the run.

| Group            | tt, slow | ss_cold, slow | ss_cold, fast | ff_hot, slow |
|------------------|----------|---------------|---------------|--------------|
| source and gate  | 1341     | 1544          | 472           | 1305         |
| pcas             | 872      | 877           | 268           | 896          |
| mirror           | 522      | 558           | 170           | 444          |
| icas             | 424      | 490           | 149           | 349          |
| cascode body     | 468      | 465           | 142           | 498          |
| other            | 8        | 8             | 2             | 10           |
| bias generator   | 24       | 21            | 12            | 33           |
| replica          | 3        | 2             | 1             | 3            |
| shaper           | 19       | 17            | 14            | 26           |
| buffer           | 25       | 24            | 25            | 26           |
| total            | 58.5     | 448.7         | 121.1         | 165.8        |

The preamplifier's folding branch dominates in both ranges at every corner. Its five groups
give 0.14 to 1.5 V/V each and cancel to the total, and the residue depends on the corner.
The slow range is worse because every preamplifier share is about three times larger there,
with Rf and so the transimpedance at 1 MHz three times larger. The shaper's own VDD
connections give 14 to 26 mV/V. With every other block on a quiet supply, the shaper alone
gave 35.5 dB (slow) and 37.2 dB (fast) at ss_cold.

The Ri and Rf gate paths are small. Feeding `fsb` of `xgfsw` and `xswp`, or `fsb`, `fsrb`,
`en` and `enb` of the shaper, or `vgf` and `vgdc` of the shaper, from quiet copies left the
slow range at ss_cold at 7.0 dB.

At ss_cold the folding source `xmsrc` has 0.51 V across it against a saturation voltage of
0.36 V, and its output conductance is 0.22 mS, so its current moves by 0.22 mA for each volt
across it. The folding node carries 0.66 V/V at both ss_cold and ff_hot, and `icas` and the
input drain 36 to 44 mV/V.

## 4. Preamplifier variants

The variants below were run by hand in a copy of the preamplifier netlist, not in
`spice/preamp.spice`, in the slow range. Each removes one share, and each exposes the others.

| Variant                                              | ss_cold, slow (dB) | ff_hot, slow (dB) |
|------------------------------------------------------|--------------------|-------------------|
| as built                                             | 7.0                | 15.6              |
| n-well of `xmpc` on `fold`                           | 7.6                | 15.7              |
| `icas` filter shorted (`xricas` W 4 um, L 0.15 um)   | 5.3                | 17.2              |
| both of the above                                    | 4.8                | 20.1              |
| gate of `xmic` on an ideal source at the `icas` level | 4.1                | not run           |
| `xmsrc` replaced by an ideal current source          | 5.1                | not run           |
| `xdecpcas1` to VSS instead of VDD                    | 3.1                | not run           |

## 5. Fix

No change in the shaper can meet the rows, because its own share is at least 32 dB down.
The preamplifier needs a folding branch whose supply terms are each small, rather than
large terms that cancel at one corner. That means a folding source whose current does not
follow its drain voltage and a folding node that does not follow VDD. At ss_cold there is
only 0.15 V to spare across `xmsrc`, so a cascode on the source does not fit without moving
`pcas` and the output range. No preamplifier variant meeting the rows was found, and the step
row was not analysed apart from the rejection.

Attempts 3 and 4 of preamp-supply-rejection.md hold the source gate and icas with MOS
capacitors, set the pcas split again, and meet both rows at tt, ss_cold and ff_hot. The shares
in this note were taken before those changes.
