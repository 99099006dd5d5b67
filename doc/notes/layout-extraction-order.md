# Extracted netlist that changed from run to run

## 1. Failing case

The clean-clone `.ci/run` of a615e6f gave range_switch_peaking_slow at ss_cold as 90.10 ns
(60 to 90), while `signoff sim signoff/channel.toml range_switch --corner ss_cold --samples 0`
of the same commit, in a tree whose preamplifier had been extracted earlier the same day, gave
89.60 ns. The pulse amplitude differed by 0.15 % between the two.

## 2. Cause

`layout/extract.py` passed on the capacitor lines of Magic's netlist as Magic wrote them. Two
extractions of the same GDS listed the 278 coupling capacitances in a different order and with
either node first, and two values differed in the fifth digit (12.62746 against 12.62745 fF).
The circuit is the same, but the order of elements changes the order in which ngspice builds and
solves its matrix, and the slow-range peaking at ss_cold, 88.64 ns when settled, lies within one
0.5 ns sample of its limit 2 us after a RANGE edge. The device and port lines were the same in
both. The script's summary line also counted empty lines as devices and capacitors.

## 3. Fix

The script now writes each capacitor with its two nodes in name order and its value rounded to
1 aF, sums capacitors between the same pair, sorts them by node pair and numbers them in that
order. Two extractions in a row now give byte-equal netlists. The capacitances agree with the
unsorted netlist to 0.5 aF. The summary line counts only device and capacitor lines (81 devices,
278 capacitors).
