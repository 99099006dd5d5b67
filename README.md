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
hold a copy of vgf sampled during the fast-start window and then follow their own terminals
(Rf through a MIM divider of ten units to the output and eight to VSS, counted for the drawn
gate node), which cancels most of the even-order error of the MOS resistors. Cf is 100 fF
including its drawn wiring (an 88 fF MIM), with Rf made of two units in series, Ci is 1.0 pF and
Cs is 196 fF.

The preamplifier is drawn (`layout/preamp.py`, 761 by 84 um, `doc/preamp_layout.png`). Its
configuration `signoff/preamp.toml` checks DRC, LVS and the extracted loop, and every channel
row simulates its merged extracted netlist (`layout/extract.py`).

## 1 Results

In the clean-clone CI run of commit bc9e327 on 2026-12-20, with the extracted preamplifier, the
channel met every row of the specification that has a bench at tt, ss_cold and ff_hot, the peaking time under
mismatch included (22.64 to 28.24 ns over ten samples at tt). The ENC was 656 e at tt and
741 e at ff_hot. The RANGE restart, the power-on with EN high, the wake-up with leakage and the
overload recovery are met at the three corners. The supply rejection and supply step at
ss_cold, the vgf headroom at ss and 85 C and the peaking spread under mismatch (6.7 % fast and
8.2 % slow at tt) are not met. Every open item stands in `signoff/pending` with its figure. The
table below is older: it was written by `make results` from the run of dba42a7 on the schematic,
and the crossed corners in it were run on the circuits of that commit.

<!-- results: written by doc/results.py -->
Figures of `signoff run` on signoff/channel.toml and signoff/preamp.toml on 2026-12-20 in a clean-clone CI run of commit dba42a7. The channel
rows simulate the transistor-level schematic with estimated wire loads. A figure marked e comes
from the extracted preamplifier. Other runs lists mismatch, the temperature ends and the crossed
corners of records/crossings.md, which is written by its own run. Status is signoff's verdict on
the row. Where a bench prints a figure for each range, the fast range comes first.

| Row | Limit | Unit | tt | ss_cold | ff_hot | Other runs | Status |
|---|---|---|---|---|---|---|---|
| enc_fast | at most 800 | e | 667.9 | 608.3 | 754.5 | 768.4 (ff_hot_low_supply) | met on the schematic |
| enc_fast_stretch | at most 600 | e | 667.9 |  |  | 768.4 (ff_hot_low_supply) | missed on the schematic (stretch) |
| enc_slope | no limit | e/pF | 31.72 | 28.09 | 37 | 37.79 (ff_hot_low_supply) | measured on the schematic (stretch) |
| peaking_fast | at least 20, at most 30 | ns | 24.64 | 27.84 | 23.04 | 28.84 (ss_hot_low_supply), 27.84 (ss_hot_low_supply temp=-20), 28.84 (ss_hot_low_supply temp=85), 24.44 (ff_hot_low_supply), 23.24 (ff_hot_low_supply temp=-20), 24.44 (ff_hot_low_supply temp=85), 25.84 (ff_cold_cap_high), 25.84 (ff_cold_cap_high temp=-20), 27.04 (ff_cold_cap_high temp=85), 23.44 (ss_cold_cap_low), 23.44 (ss_cold_cap_low temp=-20), 24.84 (ss_cold_cap_low temp=85), 24.24 (tt_cold), 24.24 (tt_cold temp=-20), 25.44 (tt_cold temp=85), 25.44 (tt_hot), 24.24 (tt_hot temp=-20), 25.44 (tt_hot temp=85) | met on the schematic |
| peaking_fast_mismatch | at least 20, at most 30 | ns |  |  |  | 22.64 to 30.24, 10 values of mismatch samples at tt | missed on the schematic, open in signoff/pending |
| peaking_slow | at least 60, at most 90 | ns | 75.84 | 88.84 | 66.24 | 87.64 (ss_hot_low_supply), 88.84 (ss_hot_low_supply temp=-20), 87.64 (ss_hot_low_supply temp=85), 68.64 (ff_hot_low_supply), 68.44 (ff_hot_low_supply temp=-20), 68.64 (ff_hot_low_supply temp=85), 82.04 (ff_cold_cap_high), 82.04 (ff_cold_cap_high temp=-20), 82.44 (ff_cold_cap_high temp=85), 71.04 (ss_cold_cap_low), 71.04 (ss_cold_cap_low temp=-20), 70.44 (ss_cold_cap_low temp=85), 75.64 (tt_cold), 75.64 (tt_cold temp=-20), 76.24 (tt_cold temp=85), 76.24 (tt_hot), 75.64 (tt_hot temp=-20), 76.24 (tt_hot temp=85) | met on the schematic |
| remainder_fast | at most 25 | % | 2.382 | 2.51 | 2.216 | 2.139 (ss_hot_low_supply), 2.51 (ss_hot_low_supply temp=-20), 2.139 (ss_hot_low_supply temp=85), 2.212 (ff_hot_low_supply), 2.737 (ff_hot_low_supply temp=-20), 2.212 (ff_hot_low_supply temp=85), 2.756 (ff_cold_cap_high), 2.756 (ff_cold_cap_high temp=-20), 2.157 (ff_cold_cap_high temp=85), 2.605 (ss_cold_cap_low), 2.605 (ss_cold_cap_low temp=-20), 2.207 (ss_cold_cap_low temp=85), 2.654 (tt_cold), 2.654 (tt_cold temp=-20), 2.17 (tt_cold temp=85), 2.17 (tt_hot), 2.654 (tt_hot temp=-20), 2.17 (tt_hot temp=85) | met on the schematic |
| remainder_fast_stretch | at most 15 | % | 2.382 | 2.51 | 2.216 | 2.139 (ss_hot_low_supply), 2.51 (ss_hot_low_supply temp=-20), 2.139 (ss_hot_low_supply temp=85), 2.212 (ff_hot_low_supply), 2.737 (ff_hot_low_supply temp=-20), 2.212 (ff_hot_low_supply temp=85), 2.756 (ff_cold_cap_high), 2.756 (ff_cold_cap_high temp=-20), 2.157 (ff_cold_cap_high temp=85), 2.605 (ss_cold_cap_low), 2.605 (ss_cold_cap_low temp=-20), 2.207 (ss_cold_cap_low temp=85), 2.654 (tt_cold), 2.654 (tt_cold temp=-20), 2.17 (tt_cold temp=85), 2.17 (tt_hot), 2.654 (tt_hot temp=-20), 2.17 (tt_hot temp=85) | met on the schematic (stretch) |
| gain_typical | at least 22.5, at most 27.5 | mV/MIP | 24.21 |  |  | 20.71 (ss_hot_low_supply), 21.36 (ss_hot_low_supply temp=-20), 20.71 (ss_hot_low_supply temp=85), 26.73 (ff_hot_low_supply), 27.82 (ff_hot_low_supply temp=-20), 26.73 (ff_hot_low_supply temp=85), 21.66 (ff_cold_cap_high), 21.66 (ff_cold_cap_high temp=-20), 21.08 (ff_cold_cap_high temp=85), 27.85 (ss_cold_cap_low), 27.85 (ss_cold_cap_low temp=-20), 26.9 (ss_cold_cap_low temp=85), 24.52 (tt_cold), 24.52 (tt_cold temp=-20), 23.82 (tt_cold temp=85), 23.82 (tt_hot), 24.52 (tt_hot temp=-20), 23.82 (tt_hot temp=85) | met on the schematic |
| gain | at least 20, at most 30 | mV/MIP | 24.21 | 21.36 | 27.46 | 20.71 (ss_hot_low_supply), 21.36 (ss_hot_low_supply temp=-20), 20.71 (ss_hot_low_supply temp=85), 26.73 (ff_hot_low_supply), 27.82 (ff_hot_low_supply temp=-20), 26.73 (ff_hot_low_supply temp=85), 21.66 (ff_cold_cap_high), 21.66 (ff_cold_cap_high temp=-20), 21.08 (ff_cold_cap_high temp=85), 27.85 (ss_cold_cap_low), 27.85 (ss_cold_cap_low temp=-20), 26.9 (ss_cold_cap_low temp=85), 24.52 (tt_cold), 24.52 (tt_cold temp=-20), 23.82 (tt_cold temp=85), 23.82 (tt_hot), 24.52 (tt_hot temp=-20), 23.82 (tt_hot temp=85) | met on the schematic |
| linearity_fast | at most 5 | % | 0.5203 | 0.6283 | 0.5719 |  | met on the schematic |
| linearity_slow | at most 5 | % | 3.156 | 4.737 | 1.293 |  | met on the schematic |
| baseline_level | no limit | mV | 684.2 | 630.8 | 747.7 | 689.8 (ss_hot_low_supply), 722.4 (ff_hot_low_supply), 687.8 (ff_cold_cap_high), 630.5 (ss_cold_cap_low), 658.8 (tt_cold), 718.6 (tt_hot) | measured on the schematic (stretch) |
| baseline_offset | no limit | mV |  |  |  | 9.849 (tt, sigma of 20 samples) | measured on the schematic (stretch) |
| wakeup_fast | at most 3 | % | 0.2752 | 0.1707 | 0.007782 |  | met on the schematic |
| wakeup_slow | at most 3 | % | 0.575 | 0.3527 | 0.1872 |  | met on the schematic |
| bias_wakeup | at most 2 | us | 1.024 / 1.022 | 1.082 / 1.723 | 0.9888 / 0.9869 | 2.981 (ss_hot_low_supply), 1.105 (ss_hot_low_supply), 0.8351 (ff_hot_low_supply), 0.8347 (ff_hot_low_supply), 1.176 (ff_cold_cap_high), 1.176 (ff_cold_cap_high), 0.8811 (ss_cold_cap_low), 1.356 (ss_cold_cap_low), 1.006 (tt_cold), 1.006 (tt_cold), 1.048 (tt_hot), 1.049 (tt_hot) | met on the schematic |
| power_active | at most 7 | mW | 5.858 |  |  |  | met on the schematic |
| powerdown_current | at most 5 | uA |  |  | 1.145 |  | met on the schematic |
| preamp_phase_margin | at least 45 | deg | 80.36 / 80.24 | 81.06 / 80.31 | 80.49 / 81.64 | 80.49 (ss_hot_low_supply), 80.11 (ss_hot_low_supply), 81.28 (ff_hot_low_supply), 83.4 (ff_hot_low_supply), 80.21 (ff_cold_cap_high), 79.4 (ff_cold_cap_high), 81.71 (ss_cold_cap_low), 82.24 (ss_cold_cap_low), 81 (tt_cold), 80.61 (tt_cold), 80.35 (tt_hot), 80.49 (tt_hot) | met on the schematic |
| shaper_phase_margin | at least 45 | deg | 73.06 / 64.08 | 72.9 / 64.72 | 73.64 / 63.34 | 75.2 (ss_hot_low_supply), 65.27 (ss_hot_low_supply), 75.06 (ff_hot_low_supply), 64.45 (ff_hot_low_supply), 72.24 (ff_cold_cap_high), 64.26 (ff_cold_cap_high), 71.72 (ss_cold_cap_low), 63.12 (ss_cold_cap_low), 71.87 (tt_cold), 63.6 (tt_cold), 74.33 (tt_hot), 64.09 (tt_hot) | met on the schematic |
| replica_phase_margin | at least 45 | deg | 74.4 / 69.64 / 79.03 / 72.87 | 78.06 / 84.24 / 81.65 / 91.73 | 76.36 / 71.72 / 80.33 / 74.5 | 111.7 (ss_hot_low_supply), 78.59 (ss_hot_low_supply), 111.8 (ss_hot_low_supply), 81.21 (ss_hot_low_supply), 78.54 (ff_hot_low_supply), 72.21 (ff_hot_low_supply), 81.96 (ff_hot_low_supply), 74.97 (ff_hot_low_supply), 69.67 (ff_cold_cap_high), 65.24 (ff_cold_cap_high), 75.46 (ff_cold_cap_high), 68.95 (ff_cold_cap_high), 75.82 (ss_cold_cap_low), 77.51 (ss_cold_cap_low), 79.62 (ss_cold_cap_low), 85.73 (ss_cold_cap_low), 68.84 (tt_cold), 64.8 (tt_cold), 74.68 (tt_cold), 68.61 (tt_cold), 79.3 (tt_hot), 73.86 (tt_hot), 82.75 (tt_hot), 76.59 (tt_hot) | met on the schematic |
| model_agreement | at most 5 | % |  |  |  |  | not measured, open in signoff/pending |
| peaking_fast_temperature | at least 20, at most 30 | ns |  |  |  | 24.24 (tt temp=-20), 25.44 (tt temp=85), 27.84 (ss_cold temp=-20), 28.84 (ss_cold temp=85), 21.84 (ff_hot temp=-20), 23.04 (ff_hot temp=85), 28.84 (ss_hot_low_supply), 27.84 (ss_hot_low_supply temp=-20), 28.84 (ss_hot_low_supply temp=85), 24.44 (ff_hot_low_supply), 23.24 (ff_hot_low_supply temp=-20), 24.44 (ff_hot_low_supply temp=85), 25.84 (ff_cold_cap_high), 25.84 (ff_cold_cap_high temp=-20), 27.04 (ff_cold_cap_high temp=85), 23.44 (ss_cold_cap_low), 23.44 (ss_cold_cap_low temp=-20), 24.84 (ss_cold_cap_low temp=85), 24.24 (tt_cold), 24.24 (tt_cold temp=-20), 25.44 (tt_cold temp=85), 25.44 (tt_hot), 24.24 (tt_hot temp=-20), 25.44 (tt_hot temp=85) | met on the schematic |
| peaking_slow_temperature | at least 60, at most 90 | ns |  |  |  | 75.64 (tt temp=-20), 76.24 (tt temp=85), 88.84 (ss_cold temp=-20), 87.64 (ss_cold temp=85), 65.44 (ff_hot temp=-20), 66.24 (ff_hot temp=85), 87.64 (ss_hot_low_supply), 88.84 (ss_hot_low_supply temp=-20), 87.64 (ss_hot_low_supply temp=85), 68.64 (ff_hot_low_supply), 68.44 (ff_hot_low_supply temp=-20), 68.64 (ff_hot_low_supply temp=85), 82.04 (ff_cold_cap_high), 82.04 (ff_cold_cap_high temp=-20), 82.44 (ff_cold_cap_high temp=85), 71.04 (ss_cold_cap_low), 71.04 (ss_cold_cap_low temp=-20), 70.44 (ss_cold_cap_low temp=85), 75.64 (tt_cold), 75.64 (tt_cold temp=-20), 76.24 (tt_cold temp=85), 76.24 (tt_hot), 75.64 (tt_hot temp=-20), 76.24 (tt_hot temp=85) | met on the schematic |
| vgf_headroom | at least 150 | mV |  |  |  | 344.7 (tt temp=-20), 281.5 (tt temp=85), 108.1 (ss_cold temp=-20), 24.49 (ss_cold temp=85), 584.6 (ff_hot temp=-20), 543.3 (ff_hot temp=85), 108.1 (ss_hot_low_supply temp=-20), 24.49 (ss_hot_low_supply temp=85), 241.5 (ff_hot_low_supply temp=-20), 202.2 (ff_hot_low_supply temp=85), 584.6 (ff_cold_cap_high temp=-20), 543.4 (ff_cold_cap_high temp=85), 108.1 (ss_cold_cap_low temp=-20), 24.36 (ss_cold_cap_low temp=85), 344.7 (tt_cold temp=-20), 281.5 (tt_cold temp=85), 344.7 (tt_hot temp=-20), 281.5 (tt_hot temp=85) | missed on the schematic, open in signoff/pending |
| range_switch | at most 3 | % | 0.08866 / 0.004705 | 0.03181 / 0.0293 | 0.04479 / 0.01386 |  | met on the schematic |
| range_switch_peaking | at most 3 | % | 1.681e-12 / 5.166e-12 | 0 / 4.604e-12 | 6.506e-13 / 3.667e-12 |  | met on the schematic |
| range_switch_window | at least 0.8, at most 1.4 | us | 1.004 / 1.011 | 1.131 / 1.083 | 0.9545 / 0.9789 |  | met on the schematic |
| power_on_10us | at most 3 | % | 0.02993 | 0.02868 | 0.8454 |  | met on the schematic |
| power_on_1ms | at most 3 | % | 0.1592 | 0.0938 | 0.2523 |  | met on the schematic |
| wakeup_fast_leakage | at most 3 | % |  |  |  | 0.2725 (tt ileak=100n), 0.2734 (tt ileak=-100n), 0.1692 (ss_cold ileak=100n), 0.1814 (ss_cold ileak=-100n), 0.009875 (ff_hot ileak=100n), 0.02823 (ff_hot ileak=-100n) | met on the schematic |
| wakeup_slow_leakage | at most 3 | % |  |  |  | 0.9358 (tt ileak=100n), 0.3405 (tt ileak=-100n), 220.5 (ss_cold ileak=100n), 51.9 (ss_cold ileak=-100n), 0.3058 (ff_hot ileak=100n), 0.4782 (ff_hot ileak=-100n) | missed on the schematic, open in signoff/pending |
| supply_rejection | at least 20 | dB | 30.94 / 24.66 | 18.34 / 6.961 | 25.18 / 15.61 |  | missed on the schematic, open in signoff/pending |
| supply_step | at most 12 | mV | 10.55 / 10.58 | 10.23 / 32.25 | 22.27 / 18.15 |  | missed on the schematic, open in signoff/pending |
| overload_gain | at most 1 | % | 0.09399 / 3.354 | 0.1811 / 0.3149 | 0.03343 / 20.92 |  | missed on the schematic, open in signoff/pending |
| overload_peaking | at most 1 | % | 0.01517 / 1.786 | 0.01797 / 0.1954 | 0.02795 / 11.06 |  | missed on the schematic, open in signoff/pending |
| overload_recovery | no limit | us | 9.537 / 4.776 | 10.55 / 5.023 | 8.355 / 4.723 |  | measured on the schematic (stretch) |
| peaking_fast_sigma | at most 0.013 |  |  |  |  | 0.08934 (tt, sigma/mean of 10 samples), 0.09785 (ss_cold, sigma/mean of 10 samples) | missed on the schematic, open in signoff/pending |
| peaking_slow_sigma | at most 0.013 |  |  |  |  | 0.1367 (tt, sigma/mean of 10 samples), 0.1464 (ss_cold, sigma/mean of 10 samples) | missed on the schematic, open in signoff/pending |
| bias_wakeup_mismatch | at most 2 |  |  |  |  | 2.289 to 8.583, 20 values of mismatch samples at tt | missed on the schematic, open in signoff/pending |
| preamp_phase_margin | at least 45 | deg | 80.05 / 79.36 e | 80.46 / 79.48 e | 80.55 / 80.7 e | 80.49 (ss_hot_low_supply), 80.11 (ss_hot_low_supply), 81.28 (ff_hot_low_supply), 83.4 (ff_hot_low_supply), 80.21 (ff_cold_cap_high), 79.4 (ff_cold_cap_high), 81.71 (ss_cold_cap_low), 82.24 (ss_cold_cap_low), 81 (tt_cold), 80.61 (tt_cold), 80.35 (tt_hot), 80.49 (tt_hot) | met |
<!-- end of results -->

## 2 Pins

The channel is the subcircuit `channel` in `spice/channel.spice`. Its pins are listed below.

| Pin   | Direction | Description |
|-------|-----------|-------------|
| IN    | input     | detector electrode, either charge polarity |
| OUT   | output    | pulse into 2 pF |
| IREF  | input     | 20 uA sunk from the reference; the path opens in power-down |
| EN    | input     | 1 = active, 0 = power-down; CMOS level |
| RANGE | input     | 0 = fast (25 ns), 1 = slow (75 ns); CMOS level |
| VDD   | supply    | 1.62 to 1.98 V |
| VSS   | supply    | ground |

The blocks are flat subcircuits under `spice/`, one per file, listed below with their port
order. `fb` is the return of each OTA's feedback network and `vgfo` the output of the replica's
resistance servo. The channel ties each to the node it drives (the OTA output, the vgf line), and
the stability benches open that wire for their Tian probe.

| Block   | Ports |
|---------|-------|
| preamp  | `in out fb ibias vgf vref fs fsb en enb vdd vss` |
| shaper  | `in out fb vref ibias vgf vgdc fs fsb fsr fsrb en enb vdd vss` |
| buffer  | `in out ibias en enb vdd vss` |
| biasgen | `iref en range ib_pre ib_sh ib_buf ib_rep vref fs fsb fsr fsrb en_o enb_o vdd vss` |
| replica | `ibias range vref sense vgf vgfo vgdc fs fsb en enb vdd vss` |

`fs` is the fast-start window, started by EN once the supply detector reads VDD in range and
restarted by every RANGE edge. `fsr` releases the shaper's reset about 0.35 us after `fs`, so
that the step of detector leakage at the preamplifier output is taken by Ci. `vref` also biases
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
