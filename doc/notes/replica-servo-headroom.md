# Replica servo: vgf headroom at ss, 1.62 V

## 1. Failing case

The `headroom` bench prints the distance of vgf under VDD in the fast range. The project's row
`vgf_headroom` asks for at least 150 mV at both temperature ends on every corner. The figures
below come from `signoff sim signoff/channel.toml headroom --corner C --samples 0`, run when the
analysis of attempt 1 was made.

| Corner  | -20 C (mV) | 85 C (mV) |
|---------|------------|-----------|
| tt      | 344.7      | 281.5     |
| ss_cold | 108.1      | 24.5      |
| ff_hot  | 584.5      | 543.3     |

The row is missed at ss, 1.62 V, at both ends. On the tree of 156ebd7 (extracted core) the same
command with `--at temp=-20,85` at ss_cold gave 107.2 and 19.1 mV.

## 2. Cause

The servo does not choose vgf. It sets the gate that gives an Rf unit the resistance of the
target peaking time, so vgf is the preamplifier level plus the zero-bias threshold of the lvt
unit plus the overdrive that R needs. The fast range needs about 82 kOhm per unit at tt, not
the 124 kOhm of Rf Cf = 24.75 ns, because the peaking time moves about as R^0.83 and carries
terms that do not scale with R (doc/notes/replica-range-ratio.md). That overdrive is about
0.37 V, so vgf sits at 1.46 V at tt and 1.60 V at ss, 1.62 V, 85 C, where the mobility is
lowest. The isolated p-wells removed the body effect, but the preamplifier level of 0.62 to
0.69 V at ss and the threshold of 0.5 V leave only 150 mV of the supply for the overdrive.

At ss, 1.62 V and 85 C the unit ran at a Vgs of 0.98 V over an IN of 0.62 V. The row needs
130 mV less, from the level, from the unit, or from both.

## 3. Attempt 3 in the design, then withdrawn

The change below met the row at the locked corners and was committed (6713407), then taken out
again, because the crossed corners failed with it (section 7). The row stays open.

The input device xmin is an nfet_01v8_lvt, and the resistor unit is 0.6 um wide instead of
0.5 um at the same length of 3.5 um, in Rf (two units), Ri (five) and the replica copies
(eight). The low-Vt input lowers IN, and vgf with it, by about 0.1 V. The wider unit reaches
the same R with about 0.1 V less overdrive at 85 C and 0.06 V less at -20 C. The low-Vt
input also has far less 1/f noise in the kit's models, which lowers the ENC by about 115 e.

The figures below come from the extracted core after `make layout`, with the substrate node
corrected as described in section 5. Each run is `signoff sim signoff/channel.toml BENCH
--corner C --samples 0`, rerun by hand with ngspice on the corrected netlist. The headroom is
given at -20 and 85 C, the other figures at the corner's own temperature.

| Figure                       | tt            | ss_cold       | ff_hot        | Before (tt / ss_cold / ff_hot) |
|------------------------------|---------------|---------------|---------------|--------------------------------|
| headroom, -20 / 85 C         | 502.7 / 477.2 | 258.5 / 211.3 | 745.6 / 734.6 | ss_cold 107.2 / 19.1 mV        |
| pulse_fast peaking           | 25.04 ns      | 27.44 ns      | 24.04 ns      | 25.24 / 28.24 / 23.64 ns       |
| pulse_fast gain              | 24.34 mV/MIP  | 21.58 mV/MIP  | 27.37 mV/MIP  | 24.47 / 21.72 / 27.52 mV/MIP   |
| pulse_slow peaking           | 74.64 ns      | 84.84 ns      | 63.64 ns      | 75.84 / 88.84 / 66.04 ns       |
| enc                          | 539.5 e       | 484.5 e       | 620.8 e       | 655.1 / 597.9 / 740.9 e        |
| linearity_fast               | 0.98 %        |               |               | tt 0.85 %                      |
| linearity_slow               | 1.47 %        | 2.93 %        |               | 1.12 / 2.75 % (tt / ss_cold)   |
| loop_preamp, lowest          | 80.1 deg      | 80.8 deg      | 79.9 deg      | 79.9 / 80.9 / 79.2 deg         |
| loop_replica, lowest         | 45.7 deg      | 52.9 deg      | 58.0 deg      | 50.8 / 56.6 / 55.4 deg         |
| bias_wakeup, slower range    | 1.18 us       | 1.31 us       | 1.10 us       | 1.16 / 1.73 / 1.02 us          |

At ss_cold with 85 C the fast range peaks at 28.84 ns and the slow range at 86.24 ns. The
lowest replica phase margin is in the slow range inside the fast-start window at tt, 0.7 deg
above its limit, and is the closest figure of the change.

## 4. Attempts

Three attempts were made. The table below lists the change and the headroom at ss_cold
(`signoff sim signoff/channel.toml headroom --corner ss_cold --samples 0 --at temp=-20,85`,
with the netlist change made by hand in a copy of the run folder).

| Attempt | Change                                                     | -20 C (mV) | 85 C (mV) | Result                             |
|---------|------------------------------------------------------------|------------|-----------|------------------------------------|
| 1       | analysis only                                              | 108.1      | 24.5      | row missed                         |
| 2       | unit W 0.5 to 0.7 um (Rf, Ri, copies)                      | 210.5      | 195.7     | replica_phase_margin 40.8 deg      |
| 3       | low-Vt input device, unit W 0.5 to 0.6 um                  | 258.5      | 211.3     | every row run is met, in the design |

### 4.1 Attempt 1

The analysis of sections 1 and 2 found that the servo still regulates at ss, 1.62 V, 85 C. Its
output stage load is in triode there, the drop across the copies is 1 mV (1.7 %) above the
reference, and the fast peaking time at that corner is 28.6 ns. The headroom can come only
from the resistor units, from the level they sit at, or from the capacitors they work against.

### 4.2 Device sweep

Before attempts 2 and 3 the candidates were compared at ss in a DC deck with the kit's models.
One finger of the input device at 10.4 uA (2.5 mA over 240 fingers) has a Vgs of 0.696 V at
-20 C and 0.626 V at 85 C, and its low-Vt version 0.597 and 0.534 V. The table below gives the
Vgs that an Rf unit needs for the resistance the servo held before the change (85.4 kOhm at
-20 C and 82.3 kOhm at 85 C, with the drain 10 mV over the source).

| Unit W / L (um) | Vgs at -20 C (V) | Vgs at 85 C (V) |
|-----------------|------------------|-----------------|
| 0.5 / 3.5       | 0.824            | 0.977           |
| 0.5 / 2.5       | 0.747            | 0.826           |
| 0.7 / 3.5       | 0.725            | 0.796           |
| 1.0 / 3.5       | 0.656            | 0.678           |

The low-Vt input alone gains 99 and 92 mV, which leaves the row short at 85 C (about 111 mV).
One diagnostic run of `loop_replica` at tt with the low-Vt input and the old unit gave 51.1 deg
in the slow window, against 50.8 deg before, so the input device does not move the servo
margin.

### 4.3 Attempt 2: wider unit

The unit was 0.7 um wide in Rf, Ri and the eight copies, with the junction areas scaled, in
hand-edited copies of the run folders of the extracted core. The table below gives the
figures (`signoff sim signoff/channel.toml BENCH --corner C --samples 0`, rerun by hand).

| Figure               | tt                      | ss_cold                 | ff_hot                  |
|----------------------|-------------------------|-------------------------|-------------------------|
| pulse_fast peaking   | 25.44 ns                | 28.44 ns                | 23.84 ns                |
| pulse_slow peaking   | 76.44 ns                | 89.44 ns                | 66.44 ns                |
| enc                  | 653.8 e                 | 596.5 e                 | 737.9 e                 |
| linearity_fast       | 0.89 %                  |                         |                         |
| linearity_slow       | 1.62 %                  | 3.88 %                  |                         |
| loop_replica         | 48.2, 40.8, 61.0, 51.0  | 46.7, 47.9, 60.0, 59.8  | 55.3, 46.4, 65.1, 55.0  |

The loop_replica figures are in the bench's order: fast and slow range inside the fast-start
window, then fast and slow range on hold (deg). The slow range at ss_cold kept 0.56 ns to its
90 ns limit. The servo's loop gain is the drop over the overdrive of the copies, and the slow
range already runs at about a third of the fast overdrive. At 0.7 um that overdrive fell
further, and the slow range inside the window dropped to 40.8 deg at tt, under the locked
45 deg of replica_phase_margin. The attempt was not taken into the design.

### 4.4 Attempt 3: low-Vt input and a smaller widening

The input device became an nfet_01v8_lvt at the same size, and the unit 0.6 um wide. On the
former extracted core, edited by hand, it gave the figures that the drawn core repeats in
section 3, within 0.1 %. The table below adds the runs made only there (`signoff sim
signoff/channel.toml BENCH --corner C --samples 0`, rerun by hand).

| Figure                       | tt       | ss_cold  | ff_hot   |
|------------------------------|----------|----------|----------|
| linearity_fast               | 0.98 %   | 0.83 %   | 1.44 %   |
| linearity_slow               | 1.47 %   | 2.92 %   | 3.30 %   |
| wakeup_fast                  | 0.29 %   | 0.11 %   | 0.01 %   |
| wakeup_slow                  | 0.15 %   | 0.04 %   | 0.08 %   |
| wakeup_slow, ileak -100n     | 1.54 %   | 0.90 %   | 1.12 %   |

### 4.5 Mismatch at tt

The ten fixed-seed samples of `signoff sim signoff/channel.toml pulse_fast pulse_slow --corner
tt --samples 10` were rerun by hand for both attempts. The table below gives the spread of the
peaking time. Neither attempt moves the sigma much, because the biasgen mirror of the replica
current carries most of it (doc/notes/replica-servo-offsets.md).

| Netlist   | Fast range (ns) | Fast sigma/mean | Slow range (ns) | Slow sigma/mean |
|-----------|-----------------|-----------------|-----------------|-----------------|
| before    | 22.64 to 28.24  | 0.0675          | 66.04 to 87.24  | 0.0810          |
| attempt 2 | 22.84 to 28.44  | 0.0677          | 66.84 to 89.04  | 0.0839          |
| attempt 3 | 23.04 to 27.44  | 0.0588          | 66.24 to 86.64  | 0.0843          |

## 5. Extraction with the low-Vt input

With the low-Vt input, `layout/extract.py` wrote a netlist in which the chip substrate is a
node of its own, `dev19_nfet_01v8_lvt_1/VSUBS`, and not vss. The substrate capacitances then
join IN, the input drain, VDD and every bias line in series through a floating node. The
channel run on that netlist (`signoff sim signoff/channel.toml pulse_slow --corner ss_cold
--samples 0`) peaked at 91.64 ns, and at 83.24 ns at tt, and the fast gain at tt fell to
23.0 mV/MIP.

The node appears only when the substrate of an isolated cell is declared global by
`global_substrate`, and it depends on the generated cell names. The tree of 156ebd7 extracts
without it, the same tree with only the low-Vt input has it, and the low-Vt input with every
cell index raised by one has it not. Renaming the node to vss gives, pair by pair, the
capacitances of the design extracted with the raised indices, so the figures of section 3
use the renamed netlist. `layout/extract.py` now joins every local substrate node to vss and
stops when any other `VSUBS` node is left (29 netlist lines joined at 6713407). `signoff sim
signoff/channel.toml headroom pulse_slow pulse_fast --corner ss_cold --samples 0` on that
netlist gave the ss_cold figures of section 3 again (84.84 ns slow, 27.44 ns fast, 211.3 mV at
85 C).

## 6. Open points

The replica phase margin of 45.7 deg at tt is the closest figure. More Miller capacitance in
the servo's slow range would win it back without touching the units. This was not tried.

The input replica xmicr, which sets icas, is still a standard-Vt device, so it no longer
tracks the Vgs of xmin. The input drain keeps its level while IN falls by 0.1 V, and xmin
sits deeper in saturation.

The crossed corners of doc/notes/crossings.md were not rerun, except ss, 1.62 V, 85 C with high
capacitance, which is the ss_cold run at 85 C above.

## 7. Attempt 3 at the crossed corners

`make crossings` at 398b867, with attempt 3 in the design, gave the figures below, beside the
same benches run with attempt 3 taken out and everything else equal (`signoff sim
records/crossings.toml pulse_fast loop_replica --corner ff_cold_cap_high,tt_cold --samples 0`).

| Figure                                              | Attempt 3 | Without it |
|-----------------------------------------------------|-----------|------------|
| pulse_fast, ff, 1.98 V, 85 C, high capacitance (ns) | 31.64     | 27.84      |
| pulse_slow, same corner (ns)                        | 93.84     | not run    |
| loop_replica lowest, tt at -20 C (deg)              | 38.84     | 43.64      |
| loop_replica lowest, ff, 1.98 V, -20 C, high capacitance (deg) | 40.38 | 44.61 |

The peaking time crossed the specification's window and the servo margin fell further under
45 degrees at both cold crossings, so the attempt was withdrawn. Without it, `signoff sim
signoff/channel.toml headroom --corner ss_cold --samples 0` gives 106.6 mV at -20 C and
18.0 mV at 85 C again. The servo's slow-range margin in the cold is short of 45 degrees even
without the attempt, and any wider unit lowers it further, so the next attempt must start from
the servo's compensation.
