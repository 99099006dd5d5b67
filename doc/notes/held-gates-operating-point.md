# Held gates in a channel started at its operating point

The Rf gate gf in the preamplifier and the Ri gate gi in the shaper are sampled from vgf while
fsr is high and then held on their own capacitance. Their only DC path is the off device that
sets their level between windows (xgfhold, xgihold), so a channel started at its operating
point with EN high has held gates that ngspice sets by the operating point alone.

## 1. Failing case

`overload_slow` started the channel at its operating point with EN high and placed the probe,
the 100 MIP charge and the second probe at 0.5, 1.5 and 60 us. `signoff sim
signoff/channel.toml overload_slow --corner tt --samples 0` on 60afd08 gave a gain change of
2.50 and 2.56 % and a peaking change of 2.99 and 3.15 % (at most 1 % each). The .ci/runs of
a615e6f and b9cc880 gave 3.23 % at ss_cold and 1.87 % at ff_hot.

## 2. Cause

A probe deck was taken from that run (the sign-off `.spiceinit`, both charges set to zero) and
run for 60 us. The table below gives the held gates against vgf.

| Node            | At t = 0      | At 54 us      |
|-----------------|---------------|---------------|
| vgf (V)         | 1.19450       | 1.19433       |
| gi (V)          | 1.19450       | 1.18863       |
| gf (V)          | 1.19450       | 1.19345       |

With no charge at all, gi falls by a steady 0.11 mV/us and gf by 0.02 mV/us. Zero-volt sources
were put in series with each device terminal on gi. The Ri gates discharge into the switch
xgisw, the dummy xgidm and the hold device xgihold, each of which sinks about 1.1 pA per
terminal on gi, close to the kit default gmin (1e-12 S) times the gate voltage. The drain
currents that ngspice reports for xgisw and xgihold stay under 6 fA. The table below gives the same
deck with other settings.

| Deck                                              | gi over 29 us (mV) |
|---------------------------------------------------|--------------------|
| as in the sign-off run                            | -3.14              |
| `gmin=1e-11`                                      | -31.2              |
| `gmin=1e-15`                                      | +0.09              |
| `bypass=0`                                        | -3.14              |
| maximum step 20 ns instead of 500 ns              | -3.14              |
| 10 pA injected into gi                            | +1.93              |

The injected current gives the node 55 fF. The drift scales with gmin and not with the time
step, so it is the simulator's shunt acting on a state that the operating point left behind.
That operating point is found by source stepping, because dynamic and true gmin stepping both
fail on the settled channel. The same deck with EN rising from power-down at 1 us samples gi
in the transient, and from 4 to 39 us gi stays at 1.1941 V within 0.1 mV, while xgisw and
xgihold carry 6 fA or less. The drift is therefore no property of the circuit. A real held
gate sees junction and subthreshold leakage of femtoamperes, and the chip always reaches its
acquisition windows through a wake-up.

## 3. Fix

The slow-range overload bench wakes the channel from power-down at 1 us, as the chip does, and
places the probe, the overload and the second probe at 20, 40 and 98.5 us. The second probe
still comes 58.5 us after the overload. The wake-up leaves the baseline about 0.45 mV low 9 us
after EN and settled within 0.1 mV by 19 us, and a 1 MIP probe leaves a tail of up to 0.9 mV
that decays over about 10 us, so both are over before the next charge. The fast-range bench keeps its
operating-point start, since its gates drift for 14 us only and its figures are under 0.1 %.

## 4. Results

`signoff sim signoff/channel.toml overload_slow --corner C --samples 0` on the circuits of
60afd08 gave the figures below, larger polarity first.

| Corner  | Gain change (%) | Peaking change (%) | Recovery (us) |
|---------|-----------------|--------------------|---------------|
| tt      | 0.15 / 0.02     | 0.07 / 0.03        | 43.2          |
| ss_cold | 0.16 / 0.13     | 0.18 / 0.03        | 49.1          |
| ff_hot  | 2.29 / 0.17     | 2.02 / 0.07        | 32.6          |

The ff_hot figure comes from the -100 MIP charge and stays in `signoff/pending`. The same case
gave 2.10 % in runs before the timers were changed, so it is not the operating point.
