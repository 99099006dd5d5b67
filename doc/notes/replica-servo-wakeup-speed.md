# Replica servo wake-up speed

## 1. Failing case

The Rf and Ri gates are sampled from vgf when fs falls, 0.77 to 1.19 us after EN or a RANGE
edge over the corners. A probe deck of the whole channel, kept outside the project (extracted preamplifier core, EN at 1 us
from the power-down operating point, or a RANGE edge at 1 us with EN high) showed vgf still
moving at that instant in almost every case. On 0db0948 the held gates stood up to 226 mV
above and 1058 mV below the final vgf after a wake-up, and 271 mV above it after a RANGE edge
from fast to slow at ss_hot_lv. The full figures are in section 4.

## 2. Cause

The following mechanisms were seen on the node probes.

1. In power-down rtop and rbot float at about 1 V, lifted by the copies' p-well junctions from
   vmid, which follows the preamplifier output. When the servo bias comes up, the drop pair
   tails rise to VDD, because the pair gates are that high, and the tails carry the pair
   n-wells with them. The pair gate capacitance then lifts rtop and rbot to 1.9 V and 1.8 V
   at ss_cold. The follower only pulls up, so both nodes come down on the sink current alone.
   Meanwhile the midpoint amplifier drives ycm to VSS, from where it climbs at about 2.5 V/us.
   In the slow range at ss_cold vgf stayed near 0.75 V for the whole window, and gf was held
   at 0.19 V because its PMOS switch does not pass a gate line that low.
2. While the midpoint is off-centre, rbot lags rtop and the drop amplifier sees a large
   error. vgf climbs at the slew rate of the output stage, drive winds down to 0.2 V, and vgf
   overshoots to VDD in the fast range. The way back is the small-signal settling of the loop,
   because the error in that direction is bounded by the 58 mV reference drop.
3. The 0.2 pF slow-range Miller capacitor floated in the fast range. At a RANGE edge to slow
   its plate pulled drive down by 0.25 to 0.3 V, so vgf first rose towards VDD before it could
   fall to the slow-range level.
4. At ss_hot_lv the fast range is railed at VDD in steady state (vgf 1.618 V, drive 0.52 V
   against ndl 0.77 V), so every event in that range ends on a slow approach to the rail.

After fs falls vmid is held by the midpoint filter, whose time constant is tens of
microseconds. The vgf value at the end of a probe run therefore depends on the vmid sample
and is not the DC value. The final values below are operating points with EN high and fs low.

## 3. Changes

Three changes were made in the replica.

| Devices | Change | Purpose |
|---------|--------|---------|
| xccspre | PMOS switch that shorts the slow-range Miller capacitor to vgfo in the fast range | At a RANGE edge to slow the empty capacitor lifts drive, which starts vgf down at once |
| xtopcl, xbotcl, xyclsw | lvt diodes from rtop and rbot into ycm, through a switch open in power-down | The kicked nodes discharge into ycm, which is then already raised when they come down |
| xrcs | 74 kOhm in series with the slow-range Miller capacitor | Moves its zero into the left half-plane, for the slow range with fs high at tt and -20 C |

The first two are off in steady state. The diodes see at most 33 mV forward (ff_hot, slow
range), and the operating point of vgf moves by less than 2 uV at every corner and range.

## 4. Results

The table below gives the probe figures before and after the change. The settling time is the
last instant before fs falls at which vgf is more than 2 mV from its value at the end of the
run. An entry equal to the fs fall time means that vgf had not settled when fs fell. The gate
figures are the held gates against that end value.

| Corner     | Range / event | fs falls (us) | vgf settled, before (us) | vgf settled, after (us) | gf, gi before (mV) | gf, gi after (mV) |
|------------|---------------|---------------|--------------------------|-------------------------|--------------------|-------------------|
| tt         | fast wake-up  | 0.984         | not settled              | not settled             | +60.7, +61.8       | +14.6, +15.8      |
| tt         | slow wake-up  | 0.984         | not settled              | not settled             | +50.2, +20.8       | +8.0, +0.4        |
| ss_cold    | fast wake-up  | 1.047         | not settled              | not settled             | +86.4, +88.3       | +95.0, +96.2      |
| ss_cold    | slow wake-up  | 1.047         | not settled              | not settled             | -1058.3, -303.8    | -132.9, -120.2    |
| ff_hot     | fast wake-up  | 0.946         | not settled              | not settled             | +6.5, +8.1         | +4.2, +5.8        |
| ff_hot     | slow wake-up  | 0.946         | not settled              | 0.930                   | +2.5, +4.6         | -3.1, -0.8        |
| ff_cold_lv | fast wake-up  | 0.775         | not settled              | not settled             | +222.2, +226.0     | +189.3, +192.6    |
| ff_cold_lv | slow wake-up  | 0.775         | not settled              | not settled             | -92.3, -136.9      | +50.2, -27.9      |
| ss_hot_lv  | fast wake-up  | 1.063         | not settled              | not settled             | -16.4, -16.8       | -10.2, -10.7      |
| ss_hot_lv  | slow wake-up  | 1.063         | not settled              | not settled             | +45.1, +49.1       | +31.7, +35.0      |
| tt         | fast to slow  | 1.014         | not settled              | 0.747                   | +32.0, +33.6       | -2.6, -0.8        |
| tt         | slow to fast  | 1.025         | not run                  | 0.597                   | not run            | -2.7, -1.4        |
| ss_cold    | fast to slow  | 1.144         | not settled              | 0.900                   | +17.2, +18.6       | -1.6, -0.1        |
| ss_hot_lv  | fast to slow  | 1.155         | not settled              | 0.647                   | +271.3, +273.8     | -2.1, -1.1        |
| ss_hot_lv  | slow to fast  | 1.192         | not settled              | not settled             | -9.5, -10.0        | -9.3, -9.8        |
| ff_hot     | fast to slow  | 0.962         | not run                  | 0.697                   | not run            | -3.5, -1.3        |
| ff_cold_lv | fast to slow  | 0.841         | not run                  | 0.781                   | not run            | -2.5, -0.4        |

The RANGE edge from fast to slow now settles before fs falls at every corner run, and the held
gates are within 3.5 mV of vgf, most of which is the step of the sampling switches. The edge
from slow to fast at ss_hot_lv ends on the rail of item 4 and is unchanged.

`signoff sim signoff/channel.toml` on the changed replica gave the figures below. The tt_cold
column comes from a configuration that adds that corner, where the slow range with fs high had
43.6 degrees before. The headroom and powerdown figures equal those of the unchanged replica.

| Check | tt | ss_cold | ff_hot | tt_cold |
|-------|----|---------|--------|---------|
| loop_replica, fast / slow with fs high (deg) | 60.6 / 56.4 | 68.3 / 62.7 | 65.8 / 59.2 | 52.4 / 50.7 |
| loop_replica, fast / slow with fs low (deg) | 70.5 / 66.0 | 76.0 / 74.0 | 72.7 / 67.0 | 64.5 / 61.2 |
| headroom at -20 / 85 C (mV) | | 106.6 / 18.0 | | |
| powerdown (uA) | | | 1.222 | |

## 5. Open items

These changes fixed the RANGE edges but not the wake-up, whose remaining error came from items 1
and 2. The attempts below were not kept as they stood.

| Attempt | Change | Result |
|---------|--------|--------|
| 1 | PMOS pull-downs on rtop and rbot with their gates on ycm | ss_cold slow: gates -696 and -296 mV. With one switch shared by both pull-downs, the ss_cold slow run stopped at 1.28 us (timestep too small in biasgen). |
| 2 | vgf parked at VDD in power-down in the fast range | ss_cold fast: gates +44 mV, but tt +112 mV and ff_hot +38 mV, with the gates still sampled when fs fell |

A clamp that stops drive from winding down would have to stay more than about 0.3 V under its
operating level, because a few nA into drive move the drop by about 1 %. The wake-up was then
mended by sampling the gates later and parking vgf by range (doc/notes/replica-hold-timing.md).
