# Replica peaking time over temperature

## 1. Failing case

With a fixed Rf diode current, the fast-range peaking time was 34.4 ns at ss with high capacitance and 85 C, and 17.2 ns at ff with low capacitance and -20 C. The limit is 20 to 30 ns at both ends of the temperature range on every corner.

## 2. Cause

At a fixed diode current an Rf unit follows the mobility, so Rf rises about as T^0.73 (82 to 105 kOhm at tt from -20 to 85 C). In the locked corners the temperature and the capacitor spread partly cancel, but at the other temperature end they add. The process spread is large as well. At a fixed temperature the peaking time at ss with high capacitance is about 1.3 times that at ff with low capacitance, which leaves little of the 1.5 ratio of the window for temperature.

## 3. Changes

The Rf diode current now comes from a Widlar source in weak inversion with a high_po resistor, so it rises with temperature. The feed also drives the Rf drains through a PMOS follower, which restores the current lost at ss_cold 1.62 V. A constant-gm source made of Rf units was also tried. It held Rf within 10 % over temperature, but Rf then tracked the poly resistor corner, and the locked ss_cold and ff_hot corners failed in both ranges, so it was dropped. The xhigh_po resistor shows no temperature coefficient in ngspice, so it was not used.

## 4. Result

The table below gives the peaking time from `pulse_fast` and `pulse_slow` without mismatch.

| Corner  | Fast -20 C (ns) | Fast (ns) | Fast 85 C (ns) | Slow -20 C (ns) | Slow (ns) | Slow 85 C (ns) |
|---------|-----------------|-----------|----------------|-----------------|-----------|----------------|
| tt      | 21.0            | 23.2      | 25.6           | 67.4            | 73.4      | 79.4           |
| ss_cold | 26.0            | 26.0      | 31.4           | 86.6            | 86.6      | 102.6          |
| ff_hot  | 17.0            | 20.8      | 20.8           | 51.2            | 60.2      | 60.2           |

The Widlar current rises only about 1.2 times from -20 to 85 C against the 1.65 needed, so the temperature ends at ss and ff are still open.

## 5. Attempts

The three attempts at the temperature ends are listed below with the highest and the lowest
fast-range peaking time over the six runs (each corner at -20 and 85 C). The highest falls at
ss with high capacitance and 85 C, the lowest at ff with low capacitance and -20 C. The limit
is 20 to 30 ns.

| Attempt | Rf diode current                              | Highest (ns)  | Lowest (ns)    | Locked corners |
|---------|-----------------------------------------------|---------------|----------------|----------------|
| 1       | fixed, mirrored from IREF                     | 34.4          | 17.2           | met            |
| 2       | constant-gm source of Rf units with high_po   | 33.6          | 18.4           | ss_cold and ff_hot failed |
| 3       | Widlar current with high_po mixed in          | 34.0          | 18.8           | met            |

Attempt 3 is in the circuit. Its figures come from `signoff run signoff/channel.toml` of
2026-12-19, after the feedback capacitor was halved, wire-load estimates were added and both
ranges were re-centred; the slow range gives 106.0 ns and 54.6 ns at the same two ends (limit 60 to 90 ns). The rows
peaking_fast_temperature and peaking_slow_temperature stay open with these figures.

## 6. Constant-resistance servo

The replica now holds the copies at a resistance set by VREF and IREF alone, and the rows
peaking_fast_temperature and peaking_slow_temperature are met: 28.0 to 29.2 ns and 88.0 to
89.4 ns at ss_cold, 22.0 to 23.6 ns and 65.6 to 66.6 ns at ff_hot, over both temperature ends
(`signoff sim signoff/channel.toml BENCH --corner C --samples 0` on 2026-12-20, with the
extracted preamplifier core). The slow range at ss_cold keeps only 0.6 ns to its limit.
