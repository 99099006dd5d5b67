# Replica servo: offsets of the two loops

## 1. Systematic offsets of the first cut

In the first cut of the servo the drop across the copies came out 3.7 mV above the 75.2 mV
reference, and the mean of `rtop` and `rbot` sat 11.6 mV above `vmid` in the fast range and
14 mV above it in the slow range. The drop amplifier drove a PMOS follower, so its output node
sat 0.17 V above the diode of its NMOS load mirror, and the midpoint loop fed its `vmid` devices
into a diode that set the sink at `rbot`. The figures came from an operating point of the channel
with the `pulse_fast` fixture at tt, run by hand with ngspice.

The drop amplifier became a two-stage amplifier whose output device runs at the level of the
load diode, and a native follower now feeds `rtop` from a second amplifier that compares both
ends of the copies with `vmid`. At the same operating point the drop is 0.1 mV off and the
midpoint 1.5 mV low in the fast range and 0.7 mV low in the slow range. The rest comes from the
0.1 V between the output and the diode of the midpoint amplifier's load.

## 2. Mismatch: failing case

`signoff sim signoff/channel.toml pulse_fast pulse_slow --corner tt --samples 10` on a532be7,
the circuit of the last sign-off run (dba42a7), gave 22.64 to 30.24 ns for
`peaking_fast_mismatch` over the ten fixed-seed samples (limit 20 to 30 ns), where the
open-loop first cut had stayed within 24.24 to 26.44 ns. The project rows read 0.089 for
`peaking_fast_sigma` and 0.137 for `peaking_slow_sigma` at tt, and the sign-off run gave 0.098
and 0.146 at ss_cold, against 0.013.

## 3. Shares of the mismatch terms

Each threshold of the replica, and of the reference mirror in the bias generator, was shifted
by plus and minus 1 mV in turn (`delvto` altered in an operating point of the `loop_replica`
deck with the fast-start lines held high, run by hand with ngspice on the schematic of
a532be7). Each shift times the device's sigma gives its share of vgf. The kit's models that the
sign-off header loads set sigma Vth to 10.89 mV um for pfet_01v8_lvt, 5.456 for nfet_01v8_lvt,
5.856 for pfet_01v8 and 3.356 for nfet_01v8, over the root of W L. A device written with m=N
draws the mismatch of one finger, because the instance multiplier does not reach the `mult` in
that formula (thirty copies of W = 4 um, L = 2 um with m = 58 spread by 3.88 mV, as one finger).

A shift of vgf moves the peaking time as given below. The figures come from the `pulse_fast`
and `pulse_slow` decks run by hand with all eight copies shifted by plus and minus 5 mV.

| Corner  | Fast range (% per mV of vgf) | Slow range (% per mV of vgf) |
|---------|------------------------------|------------------------------|
| tt      | 0.179                        | 0.852                        |
| ss_cold | 0.240                        | 1.015                        |

The shares at tt are listed below for the servo of a532be7 and for the present one, in mV of
vgf (one sigma) and in % of the peaking time.

| Term                                   | Fast, before    | Fast, now      | Slow, before   | Slow, now      |
|----------------------------------------|-----------------|----------------|----------------|----------------|
| Drop amplifier loads (xddm1, xddm2)    | 31.7 mV, 5.7 %  | 12.5 mV, 2.2 % | 9.3 mV, 7.9 %  | 3.7 mV, 3.2 %  |
| Drop amplifier inputs (xdda to xddd)   | 29.2 mV, 5.2 %  | 14.6 mV, 2.6 % | 8.6 mV, 7.3 %  | 4.3 mV, 3.7 %  |
| Copy current reference (xpin, xpsk)    | 21.2 mV, 3.8 %  | 4.4 mV, 0.8 %  | 6.0 mV, 5.1 %  | 1.3 mV, 1.1 %  |
| Drop amplifier tails                   | 6.7 mV, 1.2 %   | 6.8 mV, 1.2 %  | 2.0 mV, 1.7 %  | 2.0 mV, 1.7 %  |
| Sink mirror (xskd, xsk1, xsk2)         | 5.3 mV, 1.0 %   | 3.4 mV, 0.6 %  | 1.9 mV, 1.6 %  | 1.5 mV, 1.3 %  |
| Midpoint amplifier                     | 3.2 mV, 0.6 %   | 3.2 mV, 0.6 %  | 3.2 mV, 2.7 %  | 3.2 mV, 2.7 %  |
| Copies                                 | 1.6 mV, 0.3 %   | 1.6 mV, 0.3 %  | 1.5 mV, 1.3 %  | 1.5 mV, 1.3 %  |
| Replica in all                         | 48.9 mV, 8.8 %  | 21.4 mV, 3.8 % | 14.7 mV, 12.5 % | 7.3 mV, 6.2 % |

The load shares of the present servo leave out the mismatch of their poly (about 1.4 mV of
vgf per device). The ratio of the VREF divider adds about 0.3 % of R (estimate from the kit's
high_po term, not simulated), and the mismatch of the vgdc branch was not looked at.

## 4. Floor outside the replica

The replica holds R at a VREF / (k ib_rep), so the mismatch of ib_rep against IREF enters R one
for one, and the PMOS mirror of the bias generator sets the VREF stack current. The Rf and Ri
units themselves (W = 0.5 um, L = 3.5 um, 4.12 mV each) set the floor of the preamplifier and
the shaper. Attempt 3 rebuilt the bias generator's mirror (biasgen-reference-mirror.md). Before
it, the reference and the ib_rep output (`xrefn` W = 5 um, L = 1 um, m = 4, and `xrepn` m = 2)
each drew the mismatch of one 5 um2 finger, 2.44 mV.

The shares of the bias generator come from an operating point of the `pulse_fast` fixture, run
by hand with ngspice at reltol = 1e-6, with each device shifted by 5 mV in turn and the vgf
sensitivities of section 3. They are listed below for 156ebd7 and for attempt 3, in % of the
peaking time (one sigma). The Rf and Ri row comes from the same two methods as section 3.

| Term | Circuit | tt fast | tt slow | ss_cold fast | ss_cold slow |
|------|---------|---------|---------|--------------|--------------|
| ib_rep reference and output | 156ebd7 | 3.63 % | 5.85 % | 4.19 % | 6.11 % |
| | attempt 3 | 0.34 % | 0.52 % | 0.41 % | 0.58 % |
| PMOS mirror (VREF stack current) | 156ebd7 | 0.83 % | 1.15 % | 0.71 % | 0.94 % |
| | attempt 3 | 0.18 % | 0.25 % | 0.16 % | 0.20 % |
| VREF stack, follower sink, second reference | 156ebd7 | 0.14 % | 0.14 % | 0.11 % | 0.15 % |
| | attempt 3 | 0.12 % | 0.16 % | 0.10 % | 0.13 % |
| Bias generator in all | 156ebd7 | 3.73 % | 5.96 % | 4.26 % | 6.18 % |
| | attempt 3 | 0.40 % | 0.60 % | 0.45 % | 0.62 % |
| Bench IREF mirror | either | 0.66 % | 1.21 % | 0.74 % | 1.21 % |
| Rf and Ri units | either | 0.4 % | 1.6 % | 0.5 % | 1.8 % |

ib_pre moves vgf as well (0.85 mV per mV of the former `xpren` at tt, in either range), but it
is left out of the table. The `pulse_slow` deck of the tt run, rerun by hand with that device
shifted by 5 mV, peaked at 76.04 ns against 75.84 ns, where vgf predicted 3.6 % more. The likely
reason is that vgf follows a change of level at the preamplifier output, which the feedback
units see too. The same
check gave 81.44 ns for `xrepn` (7.2 % predicted, 7.4 % seen), 74.64 ns for `xpbn` (1.6 % and
1.6 %) and no change for the shaper's sink.

The bench's IREF mirror (`Xref_diode` and `Xref_out` in benches/fixture.spice, pfet_01v8
W = 10 um, L = 2 um) draws mismatch in the sample runs too, and after attempt 3 its share is
larger than that of the bias generator.

With these, one sigma of the peaking time works out at 3.9 % fast and 6.5 % slow at tt after
attempt 3, with the replica's own 3.8 % and 6.2 % (section 3) as the largest part. The 1.3 %
of the specification's budget is out of reach from the bias generator and the replica. The
bench mirror and the Rf and Ri units alone leave 2.0 % in the slow range.

## 5. Attempts

The attempts on `peaking_fast_mismatch` and the two sigma rows are listed below. Each figure
comes from `signoff sim signoff/channel.toml pulse_fast pulse_slow --corner C --samples 10 -j 3`
on the working tree of the time (`-j 2` for attempt 3). Between attempt 2 and its final form the
channel moved to the drawn and extracted preamplifier core, and the fixed-seed samples changed
with it. Attempt 3 adds instances ahead of the preamplifier in the netlist, so the same seeds
draw other values for the devices after them.

| Attempt | Change | Fast range at tt (ns) | Sigma fast / slow at tt | Sigma fast / slow at ss_cold |
|---------|--------|-----------------------|-------------------------|------------------------------|
| 0 | servo of a532be7 | 22.64 to 30.24 | 0.089 / 0.137 | 0.098 / 0.146 |
| 1 | xpin as 58 separate units, four xpsk units into four xskd units, drop amplifier inputs W = L = 8 um | 20.24 to 25.84 | 0.069 / 0.095 | not run |
| 2 | attempt 1, with the load mirror on 0.1 V of poly, a plain narrow output device at the level of `ndl` and a low-Vt slow-range Miller switch | 21.84 to 26.44 | 0.053 / 0.062 | 0.057 / 0.066 |
| 2, final | attempt 2 with the two drop units 0.6 % short, extracted preamplifier core | 22.64 to 28.24 | 0.067 / 0.082 | 0.070 / 0.087 |
| 3 | bias generator: ib_rep, the PMOS mirror and ib_pre copied from a reference of W = L = 8 um units, the other sinks from a second reference; every m= device of the bias generator and of the Rdc branch as separate instances | 23.24 to 26.44 | 0.038 / 0.059 | 0.039 / 0.062 |
| 3, final | attempt 3 with the bench's IREF mirror enlarged (W = 80 um, L = 16 um), clean-clone CI run of 7825d79 | 23.24 to 26.44 | 0.040 / 0.061 | 0.040 / 0.064 |

Attempt 1 left the load mirror as it was, and one sample reached 20.24 ns. Sizes that helped
the offsets further were tried by hand on the bias_wakeup deck and dropped, because they slowed
the servo at wake-up. With drop amplifier inputs of W = L = 12 um, vgf was still 16 mV off 1 us
after EN at tt, with loads of W = 4 um, L = 8 um in addition the deck read 1.59 us, and longer
tails and larger midpoint inputs added a settling tail of several microseconds. A servo with a
single input pair in each loop, against a drop set by a current from VREF through a reference
resistor, was also drawn up by hand. Its estimated offset was a third of the present one, but
the `loop_replica` deck run by hand gave negative margins and its operating point did not
converge at every corner, so it was not pursued within the fast-start window.

The ten tt samples of the final run were also simulated with the servo of a532be7 substituted
in their decks (same draws for the bias generator and the preamplifier). The table below
compares the two.

| Servo | Fast range (ns) | Sigma fast | Slow range (ns) | Sigma slow |
|-------|-----------------|------------|-----------------|------------|
| a532be7 | 23.24 to 30.64 | 0.083 | 66.84 to 107.04 | 0.142 |
| present | 22.64 to 28.24 | 0.067 | 66.04 to 87.44  | 0.082 |

Attempt 3 is described in biasgen-reference-mirror.md. The same command on 156ebd7, rerun
before it, gave 0.0675 / 0.0810 at tt and 0.0701 / 0.0869 at ss_cold, as the final row of
attempt 2. After it the figures were 0.0382 / 0.0591 at tt and 0.0392 / 0.0619 at ss_cold, and
the slow range spread over 70.44 to 82.44 ns at tt and 81.24 to 97.24 ns at ss_cold. The share
estimate of section 4 (3.9 % and 6.5 % at tt) agrees with them within the spread of ten samples.

No attempt was made on the replica after attempt 3. Its remaining shares are the offsets of the
two amplifiers, and the sizes that cut them slowed the servo at wake-up, as described above.

## 6. Result

After attempt 3 `peaking_fast_mismatch` is met at tt (23.24 to 26.44 ns) and at ss_cold (26.04
to 29.64 ns). Before it one sample reached 31.84 ns at ss_cold. The ff_hot samples (21.44 to
26.04 ns) were last run before attempt 3. The sigma rows stay open. In the clean-clone CI run of 7825d79
they read 0.040 and 0.061 at tt and 0.040 and 0.064 at ss_cold, and `peaking_fast_mismatch`
read 23.24 to 26.44 ns at tt.
