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
(Rf through a MIM divider at half the output swing), which cancels most of the even-order error
of the MOS resistors. Cf is 100 fF with Rf made of two units in series, Ci is 1.0 pF and Cs is
196 fF.

The preamplifier is drawn (`layout/preamp.py`, 788 by 76 um, `doc/preamp_layout.png`). Its
configuration `signoff/preamp.toml` checks DRC, LVS and the extracted loop. The channel rows
still simulate its schematic, because two rows fail with the extracted core (see
`signoff/pending`).

## 1 Results

The channel meets every binding row of the specification at tt, ss_cold and ff_hot on the
schematic. The ENC is 674 e at tt and 762 e at ff_hot, the gain 24.8 mV/MIP at tt, the ENC
slope 32 e/pF at tt and the output baseline offset before trim 9.5 mV (one sigma over 20
mismatch samples at tt). Open items are listed in `signoff/pending`: the peaking time at the
temperature ends of the ss and ff corners, which the project's own rows check and which is not
met, and the parts not built yet (the Verilog-A model and its bench, the preamplifier layout,
the planted faults and the datasheet). The table below is written by `make results`.

<!-- results: written by doc/results.py -->
Figures of `signoff run signoff/channel.toml` on 2026-12-19, all from the transistor-level
schematic with estimated wire loads (no layout is extracted yet). Status is signoff's verdict
on the row. Where a bench prints a figure for each range, the fast range comes first.

| Row | Limit | Unit | tt | ss_cold | ff_hot | Other runs | Status |
|---|---|---|---|---|---|---|---|
| enc_fast | at most 800 | e | 673.6 | 613.8 | 762.3 |  | met on the schematic |
| enc_fast_stretch | at most 600 | e | 673.6 |  |  |  | missed on the schematic (stretch) |
| enc_slope | no limit | e/pF | 32.09 | 28.29 | 37.52 |  | measured on the schematic (stretch) |
| peaking_fast | at least 20, at most 30 | ns | 25.04 | 28.24 | 23.04 |  | met on the schematic |
| peaking_fast_mismatch | at least 20, at most 30 | ns |  |  |  | 24.24 to 26.44 over 10 samples at tt | met on the schematic |
| peaking_slow | at least 60, at most 90 | ns | 76.84 | 86.84 | 63.24 |  | met on the schematic |
| remainder_fast | at most 25 | % | 2.442 | 2.576 | 2.241 |  | met on the schematic |
| remainder_fast_stretch | at most 15 | % | 2.442 | 2.576 | 2.241 |  | met on the schematic (stretch) |
| gain_typical | at least 22.5, at most 27.5 | mV/MIP | 24.77 |  |  |  | met on the schematic |
| gain | at least 20, at most 30 | mV/MIP | 24.77 | 21.8 | 28.16 |  | met on the schematic |
| linearity_fast | at most 5 | % | 2.675 | 2.506 | 3.112 |  | met on the schematic |
| linearity_slow | at most 5 | % | 0.7127 | 1.555 | 1.058 |  | met on the schematic |
| baseline_level | no limit | mV | 684.5 | 630.8 | 748.5 |  | measured on the schematic (stretch) |
| baseline_offset | no limit | mV |  |  |  | 9.481 (tt, sigma of 20 samples) | measured on the schematic (stretch) |
| wakeup_fast | at most 3 | % | 0.09125 | 0.09498 | 0.1375 |  | met on the schematic |
| wakeup_slow | at most 3 | % | 0.06862 | 0.07663 | 0.08293 |  | met on the schematic |
| bias_wakeup | at most 2 | us | 1.019 / 1.019 | 1.077 / 1.078 | 0.983 / 0.9829 |  | met on the schematic |
| power_active | at most 7 | mW | 5.862 |  |  |  | met on the schematic |
| powerdown_current | at most 5 | uA |  |  | 0.8024 |  | met on the schematic |
| preamp_phase_margin | at least 45 | deg | 80.07 / 79.47 | 80.6 / 79.6 | 80.32 / 81.07 |  | met on the schematic |
| shaper_phase_margin | at least 45 | deg | 70.83 / 61.41 | 70.72 / 62.34 | 71.55 / 61.18 |  | met on the schematic |
| model_agreement | at most 5 | % |  |  |  |  | not measured, open in signoff/pending |
| peaking_fast_temperature | at least 20, at most 30 | ns |  |  |  | 22.84 (tt temp=-20), 27.84 (tt temp=85), 28.24 (ss_cold temp=-20), 34.04 (ss_cold temp=85), 18.84 (ff_hot temp=-20), 23.04 (ff_hot temp=85) | missed on the schematic, open in signoff/pending |
| peaking_slow_temperature | at least 60, at most 90 | ns |  |  |  | 71.04 (tt temp=-20), 83.04 (tt temp=85), 86.84 (ss_cold temp=-20), 106 (ss_cold temp=85), 54.64 (ff_hot temp=-20), 63.24 (ff_hot temp=85) | missed on the schematic, open in signoff/pending |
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
