# Replica servo: gates held before the servo has settled

## 1. Failing case

The Rf and Ri gates (`gf` in the preamplifier, `gi` in the shaper) are sampled from the servo
output vgf when fs falls. The pulse benches start from the operating point, where the hold
devices tie both gates to vgf, so they never see a sampling error. The wake-up benches compare
the pulse 2 us after enable with the one 10 us after it, and both see the same held gates. A
pulse after a real wake-up was not compared with the settled channel until the wake-up decks
printed the late pulse's peaking time and the held gates against vgf.

`signoff sim signoff/channel.toml wakeup_fast wakeup_slow --corner tt,ss_cold,ff_hot
--samples 0` on 3346589 (extracted preamplifier core) gave the peaking times below for the
pulse 10 us after enable, beside the pulse benches of the last sign-off run, which start from
the operating point.

| Corner  | Fast after wake-up (ns) | pulse_fast (ns) | Slow after wake-up (ns) | pulse_slow (ns) |
|---------|-------------------------|-----------------|-------------------------|-----------------|
| tt      | 25.6                    | 25.24           | 72.1                    | 75.84           |
| ss_cold | 23.1                    | 28.24           | 68.1                    | 88.84           |
| ff_hot  | 23.6                    | 23.64           | 67.1                    | 66.04           |

Every figure stays inside the specification's windows, but at ss_cold the channel after a
wake-up peaks 18 % (fast) and 23 % (slow) earlier than the sign-off figure says.

## 2. Cause

The `wakeup_slow` deck at ss_cold was run by hand with node probes. The preamplifier output
stays near 0 V until 0.55 us after EN, because its source gate `pbias` starts to fall only when
the local mirror has come up (0.33 us after EN) and `icas` slews its 4 pF at 20 uA. The servo
follows the preamplifier output through its midpoint, so it converges only after that. In the
slow range vgf was still 73 mV above its final 1.2785 V when fs fell (1.08 us after EN), and
the gates were held at 1.307 V and 1.309 V, 28 mV and 31 mV above it. In the fast range vgf sat
at VDD from 0.9 to 1.3 us after EN and reached its final 1.513 V only 2 us after EN. The hold
devices are off transistors and keep the gates there for the rest of the active period.

## 3. Attempts

| Attempt | Change | Result |
|---------|--------|--------|
| 1 | Gates sampled when fsr falls, 0.35 us after fs (preamplifier ports fsr and fsrb, drawn) | Hand run of `wakeup_slow` at ss_cold: gates within 1 mV of vgf and 88.6 ns after wake-up. `signoff sim` of both wake-up benches: 82 mV in the fast range at ss_cold, where vgf settles 2 us after EN, and `wakeup_slow_leakage` 1050 % at ss_cold and 282 % at tt with -100 nA. Reverted. |

Attempt 1 failed on the leakage runs because Rf's gate then tracks a moving servo while the
preamplifier is already amplifying, so the leakage drop across Rf is still moving when the
shaper's reset opens. The sampling must end before the preamplifier reset opens, so the fix
lies in the wake-up sequence itself: a preamplifier that comes up earlier in the window (the
`pbias` and `icas` chain) and a servo that does not rail in the fast range while its midpoint
comes up.

## 4. Rows

The wake-up decks now print `peaking_ns` of the late pulse and `gate_offset_mv`, the larger
distance of `gf` and `gi` from vgf over the 100 ns before it. The project rows
`peaking_fast_wakeup` and `peaking_slow_wakeup` hold the specification's peaking windows after a
wake-up, with and without detector leakage. The rows `wakeup_fast_gate_offset` and
`wakeup_slow_gate_offset` ask for at most 3 mV, about 3 % of the slow-range peaking time, and
stay open in `signoff/pending`.
