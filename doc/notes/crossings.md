# Crossed corners

## 1. Runs

Each block's short bench was run once at six corners that the sign-off set does not pair:
ss, 1.62 V, 85 C with high capacitance; ff, 1.62 V, 85 C with low capacitance; ff, 1.98 V,
-20 C with high capacitance; ss, 1.62 V, -20 C with low capacitance; and tt at -20 and 85 C.
The enc bench ran at ff, 1.62 V, 85 C as well. The figures are in records/crossings.md,
written by `make crossings` on 2026-12-20 at 7825d79, with the extracted preamplifier core as
signoff/channel.toml configures it. All 49 runs gave figures.

## 2. Failures

The table below lists what missed a limit of the specification or a project row.

| Bench | Corner | Figure | Limit |
|-------|--------|--------|-------|
| loop_replica | tt, -20 C | 43.6 deg, slow range with fs high | at least 45 deg |
| loop_replica | ff, 1.98 V, -20 C, high capacitance | 44.6 deg, slow range with fs high | at least 45 deg |
| headroom | ss, 1.62 V, 85 C, either capacitance | 18.0 mV and 15.7 mV | at least 150 mV |
| headroom | ss, 1.62 V, -20 C, either capacitance | 106.6 mV and 105.4 mV | at least 150 mV |

The headroom misses as the project row `vgf_headroom` does at ss_cold. The servo's margin in the
slow range inside the fast-start window falls with temperature, and the locked corners do not
pair typical process with -20 C. Both stand in signoff/pending under crossings.

## 3. Figures that were met

The peaking time stayed within its windows at every crossing (23.84 to 29.24 ns and 68.44 to
88.64 ns, the temperature ends included), the preamplifier and shaper margins were at least
79.7 and 63.2 degrees, bias_wakeup at most 1.59 us, the baseline 634 to 720 mV, and the ENC at
ff, 1.62 V, 85 C was 755.5 e on the extracted core (at most 800). The fast-range bias_wakeup
of 2.98 us at ss, 1.62 V, 85 C in the earlier record (dba42a7) is 1.49 us now.

## 4. An attempt withdrawn here

The low-Vt input device with 0.6 um resistor units (attempt 3 of
doc/notes/replica-servo-headroom.md) met the headroom at the locked corners but gave 31.64 ns
in the fast range at ff, 1.98 V, 85 C with high capacitance and 38.8 degrees of servo margin at
tt, -20 C in the crossing run of 398b867, and it was withdrawn.
