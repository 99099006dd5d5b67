# Bias generator: start of the reference after enable

## 1. Design

The first reference (`nref`, `ncref`) is fed by IREF alone. In power-down the series switch
`xrefsw` is open, `nref` and `ncref` are clamped to VSS, and the `iref` pin rises to the bench
supply because the bench mirror delivers no current. When EN rises, IREF charges the gates of the
long units and their cascodes, and ib_rep, ib_pre and the PMOS mirror follow once `nref` nears
its final level.

## 2. Failing case

ib_pre should be within 2 mV of its final level 0.12 us after EN at every corner. It takes
0.31 us at ss_cold and up to 0.39 us at ss_hot_lv. A 2 mV error on ib_pre is about 5 % of its
current.

## 3. Cause

Charging the gates is only part of the delay. When the series switch closes, the pin falls from
the bench supply to about 1.19 V at ss_cold, and the output device of the bench mirror moves from
triode into saturation. The gate charge it gives up is taken from the gate node it shares with the
bench diode, which falls by 70 mV. IREF then steps to about 30 uA and recovers with the time
constant of that node. The bias generator alone on diode loads at ss_cold gave the IREF values
below.

| Time after EN (us) | IREF (uA) |
|--------------------|-----------|
| 0.005              | 29.8      |
| 0.1                | 23.9      |
| 0.3                | 20.7      |
| 1.0                | 19.85     |
| 1.9                | 19.66     |

ib_pre follows IREF, so it cannot be within 2 mV before IREF is within about 5 %, near 0.3 us
after EN. Nothing inside the reference changes this while the pin carries no current in
power-down. The probe deck of the whole channel (extracted preamplifier, EN at 1 us from the
power-down operating point, slow range) gave the ib_pre settling times at ss_cold below.

| Arrangement                                                     | ib_pre within 2 mV (us) |
|-----------------------------------------------------------------|-------------------------|
| Today, bench mirror                                             | 0.310                   |
| Today, ideal 20 uA source in place of the bench mirror          | 0.212                   |
| Fast-start stage of section 4, bench mirror                     | 0.318                   |
| Fast-start stage, ideal 20 uA source                            | 0.161                   |
| Fast-start stage, IREF steered into a dummy stack in power-down | 0.167                   |

## 4. Fast-start stage

The stage drives `ncref` from VDD while fs is high and `nref` is below the trip of a sense
stage, and the boost current reaches `nref` through the reference cascodes. The sense device is a
long unit on `nref` against a weak PMOS pull-up (0.65 to 2 uA over the corners), so IREF alone
sets the final currents. The boost stops 40 to 49 mV below the final `nref` at the ss corners,
and at ff_hot only after `nref` has passed its final level by 17 mV. The sense stage stays on
while EN is high, because switching it at the end of the window kicked `nref` by 1.6 mV through
the gate of the sense device. Its devices are listed below.

| Device  | Drain, gate, source | Type and size                     | Role                        |
|---------|---------------------|-----------------------------------|-----------------------------|
| xfsload | nsen, vss, vdd      | pfet_01v8 W = 0.42 um, L = 8 um   | pull-up                     |
| xfssen  | nsen, nref, vss     | nfet_01v8_lvt W = L = 8 um        | sense, 5 uA at final nref   |
| xfsinn  | nboost, nsen, vss   | nfet_01v8 W = 0.42 um, L = 0.3 um | inverter                    |
| xfsinp  | nboost, nsen, vdd   | pfet_01v8 W = 0.84 um, L = 0.3 um | inverter                    |
| xfsb    | nfsb, nboost, vdd   | pfet_01v8 W = 2 um, L = 0.5 um    | boost current               |
| xfsbsw  | ncref, fsb, nfsb    | pfet_01v8 W = 2 um, L = 0.5 um    | boost only while fs is high |

With the bench mirror the stage brings the reference up earlier, but the reference then follows
the excess IREF sooner, so the dip of ib_pre (its current overshoot) grows and its settling time
does not improve. The timer current comes from the PMOS mirror, so the window also closes 30 to
56 ns earlier, and pre_out settles earlier only because fs falls earlier. The probe deck gave
the figures below (slow range, before and with the stage).

| Corner     | ib_pre 2 mV (us) | ib_pre dip (mV) | pre_out 5 mV (us) | EN to fs fall (us) | fs fall to fsr fall (us) |
|------------|------------------|-----------------|-------------------|--------------------|--------------------------|
| tt         | 0.348, 0.351     | -11.1, -17.4    | 1.031, 0.984      | 0.984, 0.939       | 0.324, 0.324             |
| ss_cold    | 0.310, 0.318     | -7.6, -10.6     | 1.047, 1.016      | 1.047, 1.016       | 0.346, 0.346             |
| ff_hot     | 0.386, 0.390     | -14.4, -25.8    | 1.029, 0.972      | 0.946, 0.890       | 0.315, 0.315             |
| ff_cold_lv | 0.316, 0.319     | -9.8, -13.3     | 1.364, 1.341      | 0.775, 0.744       | 0.250, 0.249             |
| ss_hot_lv  | 0.388, 0.392     | -11.8, -15.3    | 0.550, 0.518      | 1.063, 1.031       | 0.353, 0.353             |

`signoff sim signoff/channel.toml bias_wakeup --corner C --samples 0` gave 1.038 / 1.115 us at
tt and 1.697 / 1.215 us at ss_cold today, and 0.994 / 1.071 us and 1.668 / 1.186 us with the
stage (fast range first). `powerdown` at ff_hot gave 1.222 uA in both cases. The final levels of
ib_pre and vgf moved by less than 0.25 mV. The stage was not kept, because it failed the
target and made the ib_pre overshoot larger at every corner.

## 5. Open points

With IREF steered into a dummy stack (a cascode and a long unit at the operating level of the
reference) while EN is low, the pin no longer moves at enable and the bench mirror stays settled.
Together with the fast-start stage the probe deck then gave the figures below. The dip is smaller
than today at every corner, and the window is 4 to 34 ns longer than today.

| Corner    | ib_pre 2 mV (us) | ib_pre dip (mV) | EN to fs fall (us) |
|-----------|------------------|-----------------|--------------------|
| tt        | 0.136            | -0.2            | 0.998              |
| ss_cold   | 0.167            | -0.3            | 1.074              |
| ff_hot    | 0.063            | -3.3            | 0.950              |
| ss_hot_lv | 0.173            | -0.2            | 1.097              |

The steering draws the full IREF in power-down (the `iref_ua` figure of `powerdown`, below 1 nA
today), so it needs a decision at the level of the channel. It also falls short of 0.12 us at tt and
at the ss corners, where the boost stops 40 to 49 mV below the final `nref`. A stronger pull-up
moved the trip closer at ss_cold (0.073 us with an ideal source) but put it above the final
`nref` at ff_hot, where the boost then stayed on until fs fell. A trip that tracks the final
level needs a reference for it, which only IREF provides.
