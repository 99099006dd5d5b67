# Crossed corners

## 1. Runs

Each block's short bench was run once at six corners that the sign-off set does not pair:
ss, 1.62 V, 85 C with high capacitance; ff, 1.62 V, 85 C with low capacitance; ff, 1.98 V,
-20 C with high capacitance; ss, 1.62 V, -20 C with low capacitance; and tt at -20 and 85 C.
The enc bench ran at ff, 1.62 V, 85 C as well. The figures are in records/crossings.md,
written by `make crossings` on 2026-12-20 with the channel on the preamplifier schematic.

## 2. Failures

The table below lists what missed a limit of the specification or a project row.

| Bench | Corner | Figure | Limit |
|-------|--------|--------|-------|
| bias_wakeup | ss, 1.62 V, 85 C, high capacitance | 2.98 us, fast range, slowest node vgf | at most 2 us |
| headroom | ss, 1.62 V, 85 C, either capacitance | 24 mV | at least 150 mV |
| headroom | ss, 1.62 V, -20 C, either capacitance | 108 mV | at least 150 mV |

The vgf headroom misses in the same way at ss_cold and stands in signoff/pending. At ss,
85 C, where vgf also settles last after enable, it sits 24 mV under VDD, but the link between
the two was not simulated apart. Both are listed in signoff/pending under crossings. Every other figure met its limit: the peaking time (28.8 ns and 87.6 ns at ss,
1.62 V, 85 C), the loop margins (at least 63 degrees), the baseline (631 to 722 mV) and the
ENC at ff, 1.62 V, 85 C (768 e). With the extracted preamplifier core the ENC there is 750 e
(`signoff sim records/extracted.toml enc --corner ff_hot_low_supply --samples 0`).
