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

Every figure in this note comes from the bench decks run by hand with ngspice at the named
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

## 3. Fix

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
the folding node (34 mV/V at a split of 0.4). A fix that holds at every
corner must keep the input drain still: a much stiffer icas node, or a folding source whose
current does not depend on its Vds.

## 4. Drawn core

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

The split is now 24 by 24 um to VDD and 21.1 by 21.1 um to VSS. ss_cold does not respond to
the split, as in section 3, and the step at ff_hot grew with it. The table below gives
`signoff sim signoff/channel.toml supply --corner C --samples 0` on bc9e327, with the final
layout of the core.

| Corner  | Rejection, fast (dB) | Rejection, slow (dB) | Step, fast (mV) | Step, slow (mV) |
|---------|----------------------|----------------------|-----------------|-----------------|
| tt      | 36.2                 | 32.4                 | 10.5            | 10.1            |
| ss_cold | 17.4                 | 6.3                  | 14.5            | 31.5            |
| ff_hot  | 30.9                 | 23.2                 | 20.2            | 15.0            |

The rejection row is now met at ff_hot and still missed at ss_cold. The step row is missed at
ss_cold and ff_hot as on the schematic.
