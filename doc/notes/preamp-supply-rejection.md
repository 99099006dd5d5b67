# Preamplifier and shaper: supply rejection

## 1. Failing case

The `supply` bench drives the channel's VDD through a series source (AC of 1 V for the
rejection at 1 MHz, then a 100 mV step with 10 ns edges up at 1 us and down at 3 us), while the
bench supply of the IREF mirror stays quiet. On the first cut it gave the figures below at tt,
fast range first.

| Figure | Fast range | Slow range |
|--------|------------|------------|
| rejection at 1 MHz (dB) | 5.5 | 2.8 |
| largest OUT disturbance of the step (mV) | 64.5 | 67.9 |

The figures of sections 1 to 3 come from the bench decks run by hand with ngspice at the named
corner, with `biasgen.spice` and `replica.spice` as committed in f129caf (their working copies
were being changed), followed by `python3 -m measure supply` in the run folder.

## 2. Cause

An AC run at 1 MHz with the internal nodes saved gave the ripple of each node per volt on VDD.
At tt the shaper output moved by 0.61 V/V while the preamplifier output moved by only 42 mV/V.
VREF carries 88 mV/V, and it is the reference input of the shaper OTA, whose noise gain from
that input is 1 + Ci/Cs, about 6. That path accounts for most of the shaper output (6 x 88 mV/V).

The preamplifier output carries the rest. With the pcas decoupling tied to VSS, the folding
source's Vds follows the supply. With it tied to VDD, as the architecture asks, the folding node
follows the supply (0.98 V/V), couples through the gate-drain capacitance of the input cascode
(xmic) onto icas (59 mV/V against its 4 pF decoupling), and the input drain moves by 64 mV/V,
which reaches IN through the gate-drain capacitance of the input device. That change alone gave
6.8 and 1.4 dB at tt and a larger step disturbance (95.6 and 90.7 mV), and with the VREF filter
below 13.9 and 3.1 dB. A tenfold icas decoupling capacitor (about 40 pF) cut the preamplifier
output ripple only to 18 mV/V at tt in the fast range. The slow range is worse in every variant,
because Rf and so the transimpedance at 1 MHz are three times larger.

## 3. Attempts

### 3.1 Attempt 1: VREF filter and an even pcas split

Two changes were made.

- The shaper's reference input sits behind its own filter, two long pfet_01v8 units and a 1 pF
  MIM to VSS with a corner near 120 kHz, shorted by a low-Vt transmission gate while fs is high.
- The pcas decoupling of the preamplifier is split evenly between VDD and VSS. The two errors of
  section 2 have opposite phase at 1 MHz. At tt the preamplifier output ripple fell from 48 mV/V
  (all on VDD) to 3.2 mV/V at an even split, and a sweep of the share on VDD from 0.3 to 0.99
  at ff_hot gave the least ripple (9.4 mV/V) at 0.5.

The table below gives the `supply` bench with both changes.

| Corner  | Rejection, fast (dB) | Rejection, slow (dB) | Step, fast (mV) | Step, slow (mV) |
|---------|----------------------|----------------------|-----------------|-----------------|
| tt      | 31.0                 | 24.7                 | 12.4            | 11.6            |
| ss_cold | 18.8                 | 10.3                 | 10.5            | 19.0            |
| ff_hot  | 25.2                 | 15.9                 | 24.0            | 19.5            |

`signoff sim signoff/channel.toml supply --corner tt,ss_cold,ff_hot --samples 0` on the work
tree with the newer working copies of `biasgen.spice` and `replica.spice` gave the figures
below.

| Corner  | Rejection, fast (dB) | Rejection, slow (dB) | Step, fast (mV) | Step, slow (mV) |
|---------|----------------------|----------------------|-----------------|-----------------|
| tt      | 30.1                 | 25.3                 | 12.2            | 11.4            |
| ss_cold | 18.3                 | 6.9                  | 10.5            | 32.5            |
| ff_hot  | 25.1                 | 15.5                 | 23.9            | 19.7            |

The rows `supply_rejection` (at least 20 dB) and `supply_step` (under 12 mV) are not met. The
cancellation depends on the corner. At ss_cold the preamplifier output kept 33 to 44 mV/V for
every split from 0.3 to 0.7 of the capacitance on VDD, because the input drain still moves with
the folding node (34 mV/V at a split of 0.4).

### 3.2 Attempt 2: split set again on the drawn core

With the extracted core (`signoff sim records/extracted.toml supply --corner tt --samples 0`,
input capacitances of layout-extraction-input.md included) the even split gave 26.5 and 16.7 dB
and steps of 16.4 and 13.1 mV at tt, fast range first, where the schematic met both rows. The
drawn wiring does not add the ripple directly. Moving every drawn capacitance to VDD of the
nodes `in`, `fb`, `gf`, `rfmid` and `drain` to VSS in the netlist gave 23.5 and 13.1 dB, and
doing so for the bias gates gave 21.1 and 10.7 dB. The wiring instead moves the balance of the
two errors of section 2, and the split was set again on the AC part of the bench, run by hand
on the extracted core. The table below gives the rejection for three splits of the same total
area (fast range first).

| pcas to VDD / VSS (um) | tt (dB)     | ss_cold (dB) | ff_hot (dB) |
|------------------------|-------------|--------------|-------------|
| 22.6 / 22.6            | 26.5 / 16.7 | 17.8 / 6.7   | 28.3 / 20.1 |
| 24 / 21.1              | 33.0 / 24.9 | 17.8 / 6.7   | 31.9 / 26.5 |
| 25 / 19.9              | 40.4 / 37.9 | 17.6 / 6.5   | 30.3 / 20.8 |

The split became 24 by 24 um to VDD and 21.1 by 21.1 um to VSS. ss_cold did not respond to the
split, and the step at ff_hot grew with it. The table below gives
`signoff sim signoff/channel.toml supply --corner C --samples 0` on bc9e327, with the final
layout of the core.

| Corner  | Rejection, fast (dB) | Rejection, slow (dB) | Step, fast (mV) | Step, slow (mV) |
|---------|----------------------|----------------------|-----------------|-----------------|
| tt      | 36.2                 | 32.4                 | 10.5            | 10.1            |
| ss_cold | 17.4                 | 6.3                  | 14.5            | 31.5            |
| ff_hot  | 30.9                 | 23.2                 | 20.2            | 15.0            |

The same command with `-j 2`, run in the work tree of attempt 3 before any change (run folder
`build/h2/before_supply`, newer working copies of the other blocks), gave the figures below,
which are the reference for attempts 3 and 4.

| Corner  | Rejection, fast (dB) | Rejection, slow (dB) | Step, fast (mV) | Step, slow (mV) |
|---------|----------------------|----------------------|-----------------|-----------------|
| tt      | 34.6                 | 27.5                 | 9.7             | 9.4             |
| ss_cold | 17.3                 | 6.2                  | 15.6            | 31.4            |
| ff_hot  | 31.8                 | 25.5                 | 19.0            | 13.7            |

### 3.3 Supply paths on the drawn core

Every supply path of the preamplifier ends as an error current into the folding node, which
the loop cancels by moving IN. At 1 MHz in the slow range, a current into the folding node
gives 4.8 mV/uA at OUT at ss_cold, so 0.1 V/V at OUT is 21 uA/V. The share of each path was
taken by making that path alone ideal in a copy of the extracted core (for example the source
gate on a source that follows VDD exactly at its DC level) and reading the change of OUT as a
phasor. The runs were AC runs at 1 MHz of the `supply` deck of `build/h2/before_supply`, by
hand with ngspice, with the internal nodes saved. The table below gives the magnitude of each
share at OUT in the slow range, in mV/V.

| Path                                               | tt  | ss_cold | ff_hot |
|----------------------------------------------------|-----|---------|--------|
| pbias filter input, `pref` not following VDD       | 184 | 673     | 144    |
| source gate, all of pbias (pref included)          | 592 | 839     | 618    |
| fold onto icas through xmic                        | 500 | 428     | 586    |
| source Vds                                         | 386 | 430     | 365    |
| n-well of xmpc                                     | 48  | 36      | 78     |
| output sink gate `nsink`                           | 104 | 93      | 117    |
| total                                              | 42  | 490     | 53     |

Four shares of 0.4 to 0.8 V/V cancel to the total, and the cancellation holds at tt and ff_hot
only. Two of them were not known before.

- pbias lags VDD by 1.1 to 1.3 % in phase at every corner. About 70 fF of stray capacitance
  from pbias to VSS (37 fF of it the 490 um pbias track) stands against 7 pF to VDD (`xcfilt` and
  the source's own gate), and the 10 mS source turns that into about 110 uA/V.
- At ss_cold the source gate sits at 0.105 V, so the ten pref sinks run in triode and `pref`
  follows VDD by only 0.67 (0.91 at tt, 0.93 at ff_hot). The 600 kOhm filter passes 3.8 % of
  that error at 1 MHz. This share is four times larger at ss_cold than at tt, and it is the
  reason the split of attempts 1 and 2 cannot hold there.

A preamplifier with every path above made ideal (the source gate and Vds, pcas held to VSS,
xmpc's n-well on the fold, icas and `nsink` on ideal sources) still gave 17.5 dB in the slow
range at all three corners. Moving also the drawn 4.3 fF from VDD and 0.6 fF from `fsb` to IN
onto VSS, and the `ncas` gate onto an ideal source, gave 23.9 dB. The rest comes from the
other blocks. No change confined to the folding branch can meet 20 dB in the slow range by
removing paths alone, so the remaining shares must still cancel part of that floor.

### 3.4 Attempt 3: source gate and input cascode gate held by MOS capacitors

A pfet_01v8 MOS capacitor (W = 1760 um, L = 2 um, 26 pF) was placed from pbias to VDD, and an
nfet_01v8_lvt one (W = 1600 um, L = 2 um, 25 pF) from icas to VSS. Each cuts its shares by
about five at every corner. The short L keeps their channel resistance, whose noise would reach
the source gate unfiltered, under 10 Ohm. The icas replica stack (`xmicas`, `xmicd`, `xmicr`)
runs at 60 uA instead of 20 uA at the same density, so that it slews the larger icas
capacitance inside the fast-start window. Both capacitors sit at the end of the core row in
`layout/preamp.py`. The pcas split was left at 24 / 21.1 um.

The same AC runs on the new extracted core gave the shares below (mV/V, slow range).

| Path                                        | tt  | ss_cold |
|---------------------------------------------|-----|---------|
| pbias filter input                          | 40  | 155     |
| source gate, all of pbias                   | 169 | 222     |
| fold onto icas through xmic                 | 87  | 80      |
| source Vds                                  | 322 | 362     |
| output sink gate                            | 92  | 84      |
| drawn capacitance from VDD to IN            | 64  | 63      |
| total                                       | 95  | 105     |

The table below gives `signoff sim signoff/channel.toml supply --corner tt,ss_cold,ff_hot
--samples 0 -j 2` (run folder `build/h2/a3_supply`).

| Corner  | Rejection, fast (dB) | Rejection, slow (dB) | Step, fast (mV) | Step, slow (mV) |
|---------|----------------------|----------------------|-----------------|-----------------|
| tt      | 27.5                 | 20.5                 | 8.5             | 6.9             |
| ss_cold | 30.0                 | 19.6                 | 11.8            | 8.0             |
| ff_hot  | 27.8                 | 21.9                 | 6.6             | 7.2             |

The step row is met at every corner, and the rejection misses by 0.4 dB at ss_cold in the slow
range. The source's Vds share is now the largest, and the split, set for the old balance, no
longer matches it. The first extraction of this layout left the substrate floating
(doc/notes/preamp-extraction-substrate.md); the figures above are from the corrected netlist.

### 3.5 Attempt 4: split set for the held gates

With the gate and icas shares small, the split only balances the source's Vds share against
the fold's share and the floor of section 3.3. The full `supply` deck, run by hand on the core
of attempt 3 with the two pcas MIMs resized, gave the figures below (worst over tt, ss_cold and
ff_hot and both ranges). The first line is the `signoff sim` run of attempt 3.

| pcas to VDD / VSS (um) | Least rejection (dB) | Largest step (mV) |
|------------------------|----------------------|-------------------|
| 24 / 21.1              | 19.6                 | 11.8              |
| 24.8 / 20.2            | 21.8                 | 9.2               |
| 25.1 / 19.8            | 22.8                 | 10.3              |
| 25.4 / 19.4            | 23.5                 | 11.5              |
| 26 / 18.6              | 22.7                 | 13.7              |

The split is now 25.1 by 25.1 um to VDD and 19.8 by 19.8 um to VSS, 0.61 of the area on VDD.
On that core `signoff sim signoff/channel.toml supply --corner tt,ss_cold,ff_hot --samples 0
-j 2` met both rows (22.9 dB and 10.5 mV at worst, run folder `build/h2/a4_supply`), but the
same command for `bias_wakeup` gave 9.5 to 9.8 us at every corner, against at most 2 us. The
icas bypass switch (W = 1 um) could not charge 29 pF inside the window, so icas ended it 0.2 V
low at tt and then settled through the 4.4 us filter. pbias ended the window 9 mV off at tt,
because the pref diodes at 100 uA had not yet charged 33 pF, and its filter now takes 20 us.
Three changes finish the attempt.

- The pref branch has twenty units instead of ten (200 uA), which halves both the slewing time
  and the settling time constant of pbias in the window.
- The icas replica stack runs at 80 uA at the same density.
- The icas bypass switch `xswicas` is 8 um wide.

The table below gives `signoff sim signoff/channel.toml supply --corner tt,ss_cold,ff_hot
--samples 0 -j 2` on the final drawn core (run folder `build/h2/a4b_supply`).

| Corner  | Rejection, fast (dB) | Rejection, slow (dB) | Step, fast (mV) | Step, slow (mV) |
|---------|----------------------|----------------------|-----------------|-----------------|
| tt      | 29.3                 | 24.1                 | 6.6             | 5.6             |
| ss_cold | 34.1                 | 22.0                 | 8.0             | 6.0             |
| ff_hot  | 28.9                 | 23.9                 | 10.8            | 7.3             |

The core grows from 761 by 84 um to 1294 by 92 um, mostly for the two MOS capacitors.
`signoff run signoff/preamp.toml` ends SIGNOFF PASS (DRC, LVS, pex, and a phase margin of
76.8 deg in `loop_preamp`).

Both rows are met at every corner. The slow range now lies within 2.1 dB across the corners,
against 21 dB before attempt 3. The margin is 2.0 dB on the rejection and 1.2 mV on the step,
which is set by the fast range at ff_hot and grows with the share on VDD. The split still
cancels two shares, each now under 0.4 V/V.

The other rows were run on the same core with `signoff sim signoff/channel.toml enc pulse_fast
pulse_slow loop_preamp overload wakeup_fast wakeup_slow bias_wakeup power powerdown --corner
tt,ss_cold,ff_hot --samples 0 -j 2` (run folder `build/h2/a4b_rows`). The table below lists
the worst figure over the three corners, both ranges and the temperature and leakage
variants that the configuration adds.

| Row                     | Worst figure | Limit          |
|-------------------------|--------------|----------------|
| enc_fast                | 734.8 e      | at most 800    |
| peaking_fast            | 27.44 ns     | 20 to 30       |
| peaking_slow            | 87.84 ns     | 60 to 90       |
| gain_typical (tt alone) | 24.71 mV     | 22.5 to 27.5   |
| gain                    | 21.85 mV     | 20 to 30       |
| remainder_fast          | 2.47 %       | at most 25     |
| preamp_phase_margin     | 76.8 deg     | at least 45    |
| overload_gain           | 0.16 %       | at most 1      |
| overload_peaking        | 0.14 %       | at most 1      |
| wakeup_fast, leakage    | 0.37 %       | at most 3      |
| wakeup_slow, leakage    | 1.29 %       | at most 3      |
| bias_wakeup             | 1.39 us      | at most 2      |
| power_active (tt alone) | 6.32 mW      | at most 7      |
| powerdown_current       | 1.32 uA      | at most 5      |

Because both filters now settle more slowly after the window, the sequencing rows were run too:
`signoff sim signoff/channel.toml bias_wakeup --corner tt --samples 10 -j 2` gave at most
1.23 us over the mismatch samples (bias_wakeup_mismatch, at most 2 us), and `signoff sim
signoff/channel.toml range_switch power_on_10us power_on_1ms --corner tt,ss_cold,ff_hot
--samples 0 -j 2` gave at most 0.60 % (range_switch), a window of 0.95 to 1.13 us, and 0.12 %
and 0.21 % after the supply ramps.

## 4. State of the design

Attempts 3 and 4 were made on the tree of 156ebd7, with the standard-Vt input device and the
bias generator before its precision reference. They are kept on the branch `supply-attempt-4`
and are not in the design, because they were not run together with the low-Vt input, the
0.6 um resistor units and the new bias generator before this sign-off run. On the design as
committed, `signoff sim signoff/channel.toml overload_slow supply --corner ff_hot,ss_cold
--samples 0` at 8b3a096 gave 6.96 dB and 30.0 mV at ss_cold in the slow range, and a step of
23.4 mV at ff_hot, so both rows stay open in `signoff/pending`. The preamplifier of attempt 4
is 1294 by 92 um against 761 by 84 um, and its pref branch runs at 200 uA.
