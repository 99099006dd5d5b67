# Shaper: hold well of the Ri gate

The well described here is lifted from the input through a 10 um xwellpin with its gate on the
input. The shaper now lifts it from mid (doc/notes/shaper-low-supply-swing.md, section 11), and
xwellpin is 3 um long with its gate on the input (doc/notes/shaper-high-supply-linearity.md).

## 1. Failing case

The `overload` bench injects 1 MIP, then 100 MIP, then 1 MIP again in the fast range, with
either sign, and compares the last probe with the first once OUT is back within 1 mV. The
rows `overload_gain` and `overload_peaking` allow 1 % each. The table below gives the run of
`signoff sim signoff/channel.toml overload --corner tt,ss_cold,ff_hot --samples 0` on a532be7.

| Corner  | Gain after -100 MIP (%) | Peaking after -100 MIP (%) | Gain after +100 MIP (%) |
|---------|-------------------------|----------------------------|-------------------------|
| tt      | 3.35                    | 1.79                       | 0.09                    |
| ss_cold | 0.31                    | 0.20                       | 0.18                    |
| ff_hot  | 20.92                   | 11.06                      | 0.03                    |

## 2. Cause

The loss of charge on `gi` is described in preamp-overload.md. The ff_hot deck was rerun by
hand with zero-volt sources in the `gi` terminals of the hold devices and in their wells. `gi`
peaked at 2.03 V, 0.59 V above `vgf`, and lost 10.4 fC, which is 182 mV on its 57 fF. Of
that, 8.9 fC went into the n-wells through the drain junctions of `xgisw`, `xgidm` and
`xgihold`, and the rest left through `xgisw`.

Moving the well alone is not enough, because two devices then conduct. `xgihold`, with its
gate on `vgf`, turns on once `gi` is a threshold above `vgf`. `xgisw` has its gate on `fsb`,
which is VDD between windows, and once the junctions no longer clamp it, `gi` rises to 2.19 V
at ff_hot, 0.21 V above VDD. At that bias the 0.15 um switch carries 77 nA and the 0.35 um
one 39 pA.

## 3. Fix

The devices on `gi` sit in their own n-well, `giwell`, which follows the input upwards
without taking charge from `gi`. The well is connected as follows.

| Device     | Connection                                        | Purpose                                   |
|------------|---------------------------------------------------|-------------------------------------------|
| `xcwell`   | 100 fF MIM from the shaper input to the well      | lifts the well by about 0.8 of an input step |
| `xwellpin` | pfet_01v8_lvt, W 0.42 um, L 10 um, gate on the input | holds the well at `vgf` between overloads |
| `xwellsw`  | pfet_01v8, gate on `fsb`                           | ties the well to `vgf` while `fs` is high |
| `xdwell`   | kit pd2nw diode, 30 um2 and 43 um (estimate)       | well to substrate junction                |

`xgihold` has its gate on the well. At rest the well sits at `vgf`, so the DC level of `gi`
is set as before. During -100 MIP the well stays within 0.08 to 0.15 V of `gi`, and after
+100 MIP the well returns to `vgf` through `xwellpin`. `xgisw`, its dummy `xgidm` and the
`vgf` dummy `xgidv` are 0.35 um long, with the widths kept.

`xwellpin` sees the input at its gate, so its source-gate voltage stays near the rest value
while the well is lifted with the input. The table below gives its resistance at rest and at
the source-gate voltage of the ff_hot overload (0.69 V), from a DC run of the device alone.
With about 0.12 pF on the well, the time constant is 0.1 to 3 us, long against the 50 ns of
the overload and short against the 12 us before the last probe.

| Corner  | Fast range at rest (MOhm) | Slow range at rest (MOhm) | Source-gate 0.69 V (MOhm) |
|---------|---------------------------|---------------------------|---------------------------|
| tt      | 1.3                       | 5.1                       | 2.2                       |
| ss_cold | 2.3                       | 23.9                      | 6.5                       |
| ff_hot  | 0.9                       | 2.6                       | 1.4                       |

## 4. Attempts

Three variants were tried, each first as a hand run of the ff_hot and ss_cold overload decks
with both signs, followed by `python3 -m measure overload`.

| Attempt | Change | Result |
|---------|--------|--------|
| 1 | Own well, two 27 fF MIMs from `in` and `mid`, held by a diode-connected pfet_01v8 (L 0.15 um) to `vgf`, switches at L 0.15 um | ff_hot -100 MIP 1.32 % and 0.71 %. At ss_cold the well sat 160 mV under `vgf` at DC, because the simulator's gmin on the biased well diode beat the off current of the diode-connected device, and `gi` followed the well |
| 2 | As 1 with a pfet_01v8 (L 10 um, gate on the input) instead of the diode-connected device | ff_hot -100 MIP 1.21 % and 0.80 %, of which 0.95 fC left through `xgisw` above VDD. The standard-Vt pin is 1 to 300 GOhm in the slow range, too weak against gmin |
| 3 | The fix above | Met at every corner (section 5) |

## 5. Results

The table below gives `signoff sim signoff/channel.toml overload --corner tt,ss_cold,ff_hot
--samples 0` with the fix and the committed preamplifier.

| Corner  | Gain after -100 MIP (%) | Peaking after -100 MIP (%) | Gain after +100 MIP (%) | Peaking after +100 MIP (%) |
|---------|-------------------------|----------------------------|-------------------------|----------------------------|
| tt      | 0.011                   | 0.026                      | 0.093                   | 0.014                      |
| ss_cold | 0.029                   | 0.003                      | 0.176                   | 0.024                      |
| ff_hot  | 0.141                   | 0.114                      | 0.034                   | 0.023                      |

The same command for `pulse_fast pulse_slow linearity_fast linearity_slow wakeup_fast
wakeup_slow loop_shaper enc loop_preamp bias_wakeup` met every locked row at the three
corners. The figures that moved are listed below, before and after the fix.

| Figure                     | tt            | ss_cold       | ff_hot        |
|----------------------------|---------------|---------------|---------------|
| linearity_fast (%)         | 0.52 to 0.97  | 0.63 to 1.16  | 0.57 to 0.99  |
| linearity_slow (%)         | 3.16 to 1.06  | 4.74 to 1.28  | 1.29 to 1.59  |
| peaking_fast (ns)          | 24.64 to 24.84 | 27.84, no change | 23.04 to 23.24 |
| peaking_slow (ns)          | 75.84 to 76.04 | 88.84 to 89.04 | 66.24, no change |
| enc_fast (e)               | 668 to 667    | 608, no change | 755 to 753   |

The phase margins moved by under 0.1 degree and the wake-up errors stayed under 0.6 %. Hand
runs of the `supply` deck at ss_cold and ff_hot gave the same rejection within 0.1 dB.

## 6. Notes

The linearity depends on how closely `gi` follows its channel. Lengthening the dummy alone
adds 0.7 fF from `gi` to `fs` and moved linearity_slow at tt from 3.16 % to 4.74 % and
linearity_fast from 0.52 % to 0.36 %. With the well following the input, the drain junctions
no longer load `gi`, which moves both figures the other way. Any retuning of the Rf gate
divider must be simulated with this shaper.

The bench runs the fast range only. The ff_hot deck rerun by hand with RANGE high held `gi`
within 0.8 mV after -100 MIP (28 mV low before the fix), but the gain was still 1.95 % off,
because the Rf gate `gf` lost 3.8 mV into its own hold well at `vgf`. The same well on `gf`
(xcwell from `fb`, xwellpin with its gate on `fb`, xwellsw, the pd2nw diode, `xgfhold` gate
on the well and the three switches at L 0.35 um), in a hand-edited copy of the preamplifier,
gave 0.31 % and 0.36 %. In that run the +100 MIP record did not return within 1 mV before
the last probe.

`gi` reaches 2.19 V and the well 2.16 V at ff_hot for about 20 ns, so the gate oxide of
`xgidm`, whose gate is on `fs` at 0 V, sees 2.19 V, against 2.03 V before the fix.
