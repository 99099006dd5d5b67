# Bias generator: reference of long units for ib_rep

## 1. Design

IREF enters a reference of long units, and ib_rep, the PMOS mirror and ib_pre are copies of
it. The PMOS mirror also feeds a second reference of short units, which serves the shaper, the
buffer and the VREF follower sink. Every unit is a separate instance. The two references are
listed below.

| Reference | Nodes | Units | Fed by | Copies |
|-----------|-------|-------|--------|--------|
| First | `nref`, `ncref` | 4 of nfet_01v8_lvt W = L = 8 um, cascodes 4 of W = 80 um, L = 0.5 um | IREF, 20 uA | ib_rep (2), PMOS mirror (2), ib_pre (4), comparator tail |
| Second | `nbias`, `ncas` | 2 of nfet_01v8_lvt W = 5 um, L = 1 um, cascodes 2 of W = 20 um, L = 0.5 um | PMOS mirror, 10 uA | ib_sh (2), ib_buf (2), follower sink (12) |

The replica holds R at a VREF / (k ib_rep), so ib_rep against IREF enters R one for one, and
the PMOS mirror sets the VREF stack current. At 5 uA the long unit spreads its current by
0.63 % (one sigma) at tt, where the short unit spreads it by 4.2 %. In strong inversion the
current mismatch of a mirror falls with L at a given current, whatever the width, so the width
only trades gate area against Vgs. The candidates are listed below (operating point by hand,
nfet_01v8_lvt at 5 uA, sigma of Vth from the kit's 5.456 mV um).

| Unit | Vgs at tt (V) | Vgs at ss_cold (V) | gm/ID at tt (1/V) | Current sigma at tt |
|------|---------------|--------------------|-------------------|---------------------|
| W = 5 um, L = 1 um | 0.542 | 0.591 | 17.1 | 4.2 % |
| W = 4 um, L = 8 um | 0.717 | 0.739 | 6.7 | 0.65 % |
| W = 8 um, L = 8 um | 0.621 | 0.653 | 9.3 | 0.63 % |
| W = 8 um, L = 12 um | 0.667 | 0.694 | 7.7 | 0.43 % |

The iref pin limits Vgs. At ss_cold the PMOS series switch needs the pin near 1.19 V to pass
20 uA, and the bench mirror leaves saturation above about 1.3 V (19.5 uA with the pin at
1.25 V, 18.9 uA at 1.35 V). With the old cascodes the W = 4 um unit would have put the pin at
1.40 V. The W = 8 um unit raises the stack by 62 mV at ss_cold, and reference cascodes four
times as wide as the output cascodes take 50 mV of it back. The long units of the outputs then
run 50 mV lower in Vds than the reference, which costs 0.16 to 0.36 % of ib_rep.

## 2. Failing case

`signoff sim signoff/channel.toml pulse_fast pulse_slow --corner C --samples 10 -j 2` on
156ebd7 gave 0.0675 for `peaking_fast_sigma` and 0.0810 for `peaking_slow_sigma` at tt, and
0.0701 and 0.0869 at ss_cold (at most 0.013). The largest single share was the ib_rep mirror,
3.6 % of the peaking time in the fast range and 5.9 % in the slow range at tt
(replica-servo-offsets.md, section 4). Its reference (W = 5 um, L = 1 um, m = 4) and output
(m = 2) each drew the mismatch of one finger, because the instance multiplier does not reach
the kit's mismatch formula.

## 3. Attempts

Two arrangements failed on the way. Each was run by hand on the `bias_wakeup` decks of
`signoff sim signoff/channel.toml bias_wakeup --corner C --samples 0`, with the new cells in
place of the old ones, and measured with `measure.settle`. The table below gives the settling
time in the fast and the slow range.

| Arrangement | tt (us) | ss_cold (us) |
|-------------|---------|--------------|
| Before (156ebd7) | 1.07 / 1.15 | 1.73 / 1.27 |
| Every sink of the long unit, one reference | 1.30 / 1.38 | 1.96 / 1.49 |
| ib_rep and the PMOS mirror from the long units, all other sinks from the second reference (fed with 20 uA) | 1.11 / 1.20 | 5.09 / 5.01 |
| Final: ib_pre from the long units too | 1.12 / 1.21 | 1.77 / 1.30 |

With a single reference the 28 long units put about 10 pF on `nbias` and `nfilt`. The 20 uA
reference needed 0.3 us to charge it, the PMOS mirror and with it the fast-start timer started
later, and the window and every node settling after it moved by 0.2 us.

With ib_pre on the second reference, ib_pre waited for the PMOS mirror. At ss_cold the
preamplifier's `icasd` was not settled when fs fell, and its filtered copy `icas` was left
15 mV low and crept in over 5 us.

## 4. Fix

The final arrangement of section 1 is the fix. The operating point by hand gave the levels below
before and after the change.

| Corner | iref pin (V) | IREF (uA) | vgf (V) |
|--------|--------------|-----------|---------|
| tt | 1.139, now 1.160 | 19.730, now 19.717 | 1.4780, now 1.4770 |
| ss_cold | 1.230, now 1.246 | 19.445, now 19.408 | 1.5128, now 1.5115 |
| ff_hot | 1.045, now 1.066 | 19.881, now 19.872 | 1.4434, now 1.4428 |

The PMOS feed of the second reference sits at a lower Vds than the PMOS diode, so the shaper,
buffer and follower currents move by -3.5 % at ss_cold and +4 % at ff_hot. VREF moves by at
most 2.4 mV (ff_hot). The comparator tail is a W = 1.6 um, L = 8 um device on `nref`, so the
supply detector does not wait for the PMOS mirror. The new nodes `nref` and `ncref` are held at VSS
in power-down like `nbias` and `ncas`. The branch adds 10 uA from VDD.

The shares of the bias generator before and after are in replica-servo-offsets.md, section 4,
and the sigma figures in its section 5.

The rows that the change can reach were run with `signoff sim signoff/channel.toml BENCH...
--corner C --samples 0 -j 2` on 156ebd7 and on the final arrangement, and `bias_wakeup` also
with `--samples 10` at tt. Their figures are listed below, fast range first where a bench gives
two (for range_switch the rising RANGE edge first). Every locked row stays met.

| Row | Corner | 156ebd7 | Final |
|-----|--------|---------|-------|
| bias_wakeup (us) | tt | 1.070 / 1.155 | 1.121 / 1.206 |
| bias_wakeup (us) | ss_cold | 1.732 / 1.265 | 1.765 / 1.302 |
| bias_wakeup (us) | ff_hot | 1.024 / 1.006 | 1.082 / 1.068 |
| bias_wakeup_mismatch (us) | tt, 10 samples | 1.011 to 1.258 | 1.061 to 1.225 |
| peaking_fast (ns) | tt, ss_cold, ff_hot | 25.24, 28.24, 23.64 | 25.24, 28.44, 23.64 |
| peaking_slow (ns) | tt, ss_cold, ff_hot | 75.84, 88.84, 66.04 | 75.84, 89.24, 65.84 |
| peaking_fast_temperature (ns), -20 / 85 C | tt, ss_cold, ff_hot | 24.84 / 26.04, 28.24 / 29.44, 22.24 / 23.64 | 24.84 / 26.04, 28.44 / 29.44, 22.44 / 23.64 |
| peaking_slow_temperature (ns), -20 / 85 C | tt, ss_cold, ff_hot | 75.64 / 76.04, 88.84 / 87.04, 65.64 / 66.04 | 75.84 / 76.24, 89.24 / 87.24, 65.84 / 65.84 |
| replica_phase_margin, least (deg) | tt, ss_cold, ff_hot | 50.77, 56.57, 55.40 | 50.77, 56.39, 55.53 |
| wakeup_fast / wakeup_slow (%) | tt | 0.293 / 0.212 | 0.408 / 0.301 |
| wakeup_fast_leakage / wakeup_slow_leakage, worst (%) | tt | 0.287 / 1.212 | 0.402 / 1.272 |
| range_switch (%) | tt | 0.463 / 0.010 | 0.407 / 0.073 |
| range_switch_peaking (%) | tt | 0 / 0 | 0.624 / 0 |
| range_switch_window (us) | tt | 1.004 / 1.011 | 1.007 / 1.014 |
| power_on_10us (%) | tt, ss_cold, ff_hot | 0.058, 0.029, 0.193 | 0.047, 0.343, 0.166 |
| power_active (mW) | tt | 6.034 | 6.042 |
| powerdown_current (uA) | ff_hot | not run | 1.222 |

The slow range at ss_cold now peaks 0.76 ns under its limit, 0.4 ns closer than before, because
ib_rep against IREF is 0.16 % lower there and IREF itself 0.19 % lower. The new range_switch_peaking
figure is one 0.5 ns step of the bench's time grid, between the slow-range pulse after a rising
RANGE edge and the settled one.
