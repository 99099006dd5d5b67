# Preamplifier: source gate fast start under mismatch

## 1. Failing case

`signoff sim records/extracted.toml bias_wakeup --corner tt --samples 10` gave 1.01 to 8.67 us
over the ten samples (at most 2 us), and `pbias` settled last in eight of them. Without mismatch
the figure was 1.10 us.

## 2. Cause

While fs was high a tenfold copy of the pref branch (xmpfs, xmpbf) drove `pbias`, and when fs
fell `pbias` was left to the 3 us filter from `pref`. The copy aims at the nominal level of
`pref`. The diode xmpb is a single 1 by 1 um device, and its own mismatch puts `pref` several
mV off that level, which the filter then removes with its time constant of about 3.8 us. The
copies were written with `m=10`, so they also carried the mismatch of a single device.

## 3. Attempts

Two attempts were made in the extracted netlist by hand, on the sample decks of the command
above. Their figures are in the table below.

| Attempt | Change | bias_wakeup over the samples |
|---------|--------|------------------------------|
| 1 | The copy drives `pbias` for a first phase timed by a 133 fF MIM charged from `ibias`, then a transmission gate ties `pbias` to `pref` | 9.9 us at tt without mismatch |
| 2 | No copy. The pref branch itself is eleven units and runs at 110 uA, and the fs switch ties `pbias` to `pref` | 0.96 to 1.14 us over the ten samples, `vgf` last |

Attempt 1 failed because the first phase ended about 0.2 us after EN, before the bias chain had
started the copy, so the 10 uA diode was left to slew 7.7 pF from VDD. A later end of the phase
would leave too little of the window for the diode to settle, with a time constant near 0.2 us.

## 4. Fix

The pref branch is ten separate units of xmpref and xmpb, 100 uA in all, at the density of the
source. While fs is high xswpb ties `pbias` to `pref`, so the branch slews the filter
capacitor itself and leaves `pbias` exactly at the level of its own diodes when fs falls. The
fast-start copy, its switches and the node `pfast` are gone. The branch draws 90 uA more than
before (0.16 mW at tt), and its noise reaches the source gate through the same 3 us filter.

The table below gives `signoff sim signoff/channel.toml bias_wakeup --corner C --samples N` on
bc9e327, fast and slow range.

| Corner  | Samples | Figure (us)  | Last node           |
|---------|---------|--------------|---------------------|
| tt      | 0       | 1.07 / 1.15  | vgf                 |
| ss_cold | 0       | 1.73 / 1.26  | vgf                 |
| ff_hot  | 0       | 1.02 / 1.01  | vgf                 |
| tt      | 10      | 1.01 to 1.26 | vgf in every sample |
