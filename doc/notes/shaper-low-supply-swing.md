# Shaper output swing at the low supply

The wider output branch of section 3 is in the shaper. It was withdrawn once, because the slow-range overload figure at tt rose from 0.18 % to 2.62 % with it (section 7). That figure came from the overload bench's operating-point start (section 9), and the change returned once the bench started from a wake-up. The case at -20 C was mended by lifting the Ri gate well from mid instead of the input (section 11).

## 1. Failing case

The shaper output rests at VREF (0.89 V at ff, 1.62 V) and swings about 0.33 V to either side at 10 MIP on the fast process. The row `linearity_slow_low_supply` runs the slow range at ff with low R and C, 1.62 V, at -20 and 85 C. Before the change (the circuits of 8beaae1 with the low-supply rows added), `signoff sim signoff/channel.toml linearity_slow --corner ff_hot` gave the figures below.

| Case                   | Deviation (%) | +10 MIP peak (mV) | -10 MIP peak (mV) | Fit offset (mV) |
|------------------------|---------------|-------------------|-------------------|-----------------|
| ff_hot, 1.98 V, 85 C   | 3.48          | 285.3             | -290.8            | -0.83           |
| ff, 1.62 V, -20 C      | 6.27          | 276.8             | -282.0            | -0.89           |
| ff, 1.62 V, 85 C       | 6.64          | 272.2             | -281.9            | -1.38           |

The largest deviation is at +1 MIP in both low-supply cases. The big positive peaks fall short, the fit is pulled down by about 1.4 mV at zero charge, and a 1 MIP peak of 28 mV cannot absorb that offset.

## 2. Cause

The probes were run on copies of the sign-off deck at ff, 1.62 V, 85 C, with the kit's compatibility mode that signoff sets. The table below gives the shaper at the +10 MIP peak (559 ns) against its rest point.

| Probe                            | At rest | At the +10 MIP peak |
|----------------------------------|---------|---------------------|
| shaper output (V)                | 0.888   | 1.217               |
| f2, source of xmpc2 (V)          | 1.268   | 1.328               |
| xmpc2 source to drain (V)        | 0.379   | 0.111               |
| xmpc2 saturation voltage (V)     | 0.164   |                     |
| xmtop2 source to drain (V)       | 0.352   | 0.292               |
| xmtop2 saturation voltage (V)    | 0.186   |                     |

The output cascode xmpc2 runs in triode at the positive peak, and f2 rises 60 mV as it does, which also squeezes the top source. The -10 MIP peak leaves 0.55 V at the output, where the NMOS cascode keeps 0.3 V of drain voltage, so the negative swing is not limited.

To separate the output stage from Ri, the same deck was run with only the shaper on a 1.98 V supply. The replica, and so vgf and the Ri gates, stayed on 1.62 V.

| Figure                                 | Shaper on 1.62 V | Shaper on 1.98 V |
|----------------------------------------|------------------|------------------|
| shaper output, +10 / -10 MIP (mV)      | 328.6 / -342.0   | 339.4 / -344.1   |
| pad output, +10 / -10 MIP (mV)         | 272.2 / -281.9   | 281.1 / -283.6   |
| even part at the pad, 10 MIP (mV)      | -9.7             | -2.5             |
| gi, lowest and highest (V)             | 1.004 / 1.176    | 1.004 / 1.176    |
| mid at the +10 / -10 MIP peak (V)      | 0.519 / 0.656    | 0.521 / 0.656    |

Ri sees the same gate and terminal voltages in both runs, while three quarters of the even part goes away with the supply of the output stage. The output stage gives way first, and Ri at the slow range's low overdrive is not the cause.

## 3. Fix

The output branch must hold 0.33 V above a 0.89 V rest point under 1.62 V, which leaves 0.40 V for the top source and the cascode together. Both are made wider to lower their saturation voltages, and pcas is raised to hand the top source's spare voltage to the cascode. The table below lists the devices.

| Device         | Before (W / L, um) | After (W / L, um) | Reason                                                        |
|----------------|--------------------|-------------------|---------------------------------------------------------------|
| xmtop1, xmtop2 | 168 / 1, nf 12     | 252 / 1, nf 18    | saturation voltage 0.186 to 0.158 V at ff, 85 C               |
| xmpd           | 15 / 1             | 22.5 / 1          | keeps the 10 uA input at 1/11.2 of the top sources            |
| xmpn, xmpc     | 7.5 / 1            | 11.25 / 1         | keep their 5 uA copies against the wider xmpd                 |
| xmpc1, xmpc2   | 30 / 0.35, nf 6    | 60 / 0.35, nf 12  | saturation voltage 0.164 to 0.114 V, short L kept for the folding pole |
| xmpcd          | 1.5 / 1            | 6 / 1             | pcas up by 0.18 V, top sources about 0.1 V over saturation     |

Every current is unchanged. The operating points below come from a DC run of the channel at each corner.

| Corner             | Top source Vsd / Vdsat (V) before | After         | xmpc2 room at rest (V) before | After |
|--------------------|-----------------------------------|---------------|-------------------------------|-------|
| ff, 1.62 V, 85 C   | 0.352 / 0.186                     | 0.266 / 0.158 | 0.215                         | 0.351 |
| ff, 1.62 V, -20 C  | 0.305 / 0.142                     | 0.237 / 0.120 | 0.323                         | 0.427 |
| ss, 1.62 V, -20 C  | 0.267 / 0.125                     | 0.204 / 0.106 | 0.353                         | 0.447 |
| ss, 1.62 V, 85 C   | 0.313 / 0.167                     | 0.232 / 0.142 | 0.252                         | 0.378 |
| tt, 1.80 V, 27 C   | 0.327 / 0.154                     | 0.249 / 0.130 | 0.453                         | 0.567 |
| ff, 1.98 V, 85 C   | 0.393 / 0.188                     | 0.299 / 0.160 | 0.537                         | 0.675 |

The room is the cascode's source to drain voltage less its saturation voltage at rest.

## 4. Attempts

The first sweeps ran on a probe deck that lacked the kit's compatibility mode (`ngbehavior=hsa`), which signoff sets in its start-up file. That deck did not reproduce the sign-off peaks at -20 C, so its figures are only compared with each other. The table below gives the slow-range deviation at ff, 1.62 V, 85 C.

| Attempt | Change                                                         | Deck        | Deviation (%) |
|---------|----------------------------------------------------------------|-------------|---------------|
| 1       | cascodes 60 um, xmpcd 5 um                                     | without hsa | 4.27          |
| 2       | cascodes 60 um, xmpcd 7 um                                     | without hsa | 4.44          |
| 3       | attempt 1 with top sources 252 um, xmpcd 8 um                  | without hsa | 4.09          |
| 4       | attempt 1 with top sources 252 um, xmpcd 6 um (the design)     | with hsa    | 4.05          |

Attempt 2 raised pcas past the point where the top source keeps its own margin, and it is described in doc/notes/shaper-pcas-limit.md.

## 5. Results

The table below gives the sign-off runs before the change (the circuits of 8beaae1, or the .ci/run of ec85c11 in doc/results.md, which has the same shaper) and after it. The after runs are `signoff sim signoff/channel.toml linearity_slow linearity_fast --corner ff_hot --samples 0` and `signoff sim signoff/channel.toml loop_shaper --corner tt,ss_cold,ff_hot --samples 0` with the change. pulse_fast, pulse_slow, enc, power and linearity at tt and ss_cold were run the same way afterwards and are given below the table. The loop_shaper figures are the fast range, then the slow range.

| Bench          | Case               | Before                   | After                     | Limit           |
|----------------|--------------------|--------------------------|---------------------------|-----------------|
| linearity_slow | ff, 1.62 V, 85 C   | 6.64 % (8beaae1)         | 4.05 %                    | at most 5 %     |
| linearity_slow | ff, 1.62 V, -20 C  | 6.27 % (8beaae1)         | 5.86 %                    | at most 5 %     |
| linearity_slow | ff_hot             | 3.48 % (8beaae1)         | 3.65 %                    | at most 5 %     |
| linearity_fast | ff, 1.62 V, 85 C   | not run                  | 1.76 %                    | at most 5 %     |
| linearity_fast | ff, 1.62 V, -20 C  | not run                  | 3.42 %                    | at most 5 %     |
| linearity_fast | ff_hot             | 1.196 % (ec85c11)        | 1.39 %                    | at most 5 %     |
| loop_shaper    | tt                 | 73.19 / 64.05 deg (ec85c11) | 70.82 / 61.31 deg      | at least 45 deg |
| loop_shaper    | ss_cold            | 73.24 / 64.8 deg (ec85c11)  | 70.85 / 61.87 deg      | at least 45 deg |
| loop_shaper    | ff_hot             | 73.55 / 63.29 deg (ec85c11) | 71.15 / 60.54 deg      | at least 45 deg |

The other rows were rerun with `signoff sim ... --samples 0` on the same circuits. The table below gives them with the change.

| Bench          | tt                    | ss_cold               | ff_hot                 |
|----------------|-----------------------|-----------------------|------------------------|
| pulse_fast     | 25.24 ns, 24.40 mV    | 28.24 ns, 21.56 mV    | 23.64 ns, 27.53 mV     |
| pulse_slow     | 75.64 ns, 25.52 mV    | 88.64 ns, 22.48 mV    | 65.84 ns, 29.01 mV     |
| linearity_fast | 1.25 % (2.15 % at 1.62 V, -20 C) | 1.22 %     | 1.39 %                 |
| linearity_slow | 2.04 % (3.00 % at 1.62 V, -20 C) | 1.52 %     | 3.65 %                 |
| enc            | not run               | not run               | 741.6 e                |
| power          | 6.04 mW               | not run               | not run                |

The peaking times are within 0.2 ns of the ec85c11 run in the README, and the fast-range remainder stays under 2.9 %. Baseline offset and supply rejection were not rerun.

## 6. Open case at -20 C

The row is still missed at ff, 1.62 V, -20 C. A probe of that case with the change shows that the output stage no longer limits, because xmpc2 keeps 0.20 V of source to drain voltage at the +10 MIP peak against a saturation voltage of 0.078 V. The shaper output still reaches only +330.5 mV against -338.2 mV, while the preamplifier gives -154.6 and +156.7 mV. The Ri gates do not follow symmetrically. gi falls by up to 96 mV on the +10 MIP pulse and rises by up to 80 mV on the -10 MIP pulse, while mid moves by 67 mV either way. The peaking time of the slow range also runs from 81.0 ns at -10 MIP to 59.8 ns at +10 MIP. The next step is to probe the Ri overdrive and the gate coupling at this corner.

## 7. Withdrawn

The clean-clone run of `.ci/run` on dbcf793, which holds this change on top of the replica
midpoint sampled at fsr (074fbad), gave overload_slow_gain 2.49 and 2.62 % and
overload_slow_peaking 3.01 and 3.02 % at tt (at most 1 %), where the ec85c11 run gave 0.18 % and
0.07 %. `signoff sim signoff/channel.toml overload_slow --corner tt --samples 0` reproduced the
figures on dbcf793 and gave 0.18 % and 0.07 % both on 074fbad alone and on 8beaae1 with only
this change. A probe of dbcf793 over the first 4 us shows the servo midpoint 1.7 mV and vgf 1.5 mV low after
the +100 MIP charge. The same probe was not run on the two single-change trees, and why the two
changes only raise the figure together was not found in the time left, so the change was taken
out.

## 8. Cause of the overload figure with the wider branch

A probe of overload_slow at tt (positive charge, the sign-off `.spiceinit`, deck taken from
`signoff sim` with the present timers) was run with the present shaper and with the wider branch.
With the present shaper ngspice finds the operating point by gmin stepping, and the Ri gate gi sits
at vgf (1.1945 V) for the whole 61 us. With the wider branch gmin stepping and source stepping both
fail, and ngspice falls back to its transient operating point, 10 us long by default. That leaves gi
1.5 mV under vgf at t = 0, and gi then falls by about 0.1 mV/us, 6 mV by the last probe pulse at
60 us, while vgf stays within 0.2 mV. The two probe pulses of the bench therefore differ before and
after any overload, which is the 2.5 % figure of both signs. The same run with its transient
operating point lengthened to 1 ms (`optran 1 1 1 100n 1m 0`, probe deck only) started with gi
116 mV under vgf and the 1 MIP pulse at 11.2 mV against 25.4 mV: over a long active period the held
Ri gate leaks away from vgf at this rate. The present shaper, with the transient operating point
forced to 1 ms (`optran 0 0 0 100n 1m 0`, probe deck only), starts with gi 4.7 mV under vgf, stays
there within 0.1 mV over the 61 us, and gives 25.18 mV against 25.58 mV from its gmin-stepping
operating point. The drift is therefore a property of the wider branch, not of the operating
point method alone, and the wider branch needs its gi leakage found before it can return.
Neither operating point option nor reverting any one of its three size changes (top sources,
cascodes, pcas diode) let gmin stepping converge (operating point runs only).


## 9. Return of the change

The drift of section 8 also appears with the present shaper whenever ngspice reaches the operating
point by source stepping, and it scales with gmin, as doc/notes/held-gates-operating-point.md
gives. The slow-range overload bench now wakes the channel from power-down first. With the wider
branch and that bench, `signoff sim signoff/channel.toml overload_slow --samples 0` gave a gain
change of 0.15 % at tt and 2.33 % at ff_hot (0.15 % and 2.29 % with the narrower branch). The
ff_hot figure comes from the preamplifier's Rf gate after -100 MIP. `range_switch` at ss_cold gave
the same slow-range peaking, 89.6 ns, with and without the change.

## 10. Open case at -20 C

The table below gives the slow-range deviation at ff, 1.62 V, with the wider branch and with
changes to the Ri gate node gi. Rows marked `signoff sim` are `signoff sim signoff/channel.toml
linearity_slow --corner ff_hot --samples 0` on a tree holding the change. The other rows ran the
decks of that run with the edited shaper and the sign-off `.spiceinit`, and were measured with
`python3 -m measure linearity`.

| Change on gi                                   | Run          | -20 C (%) | 85 C (%) |
|------------------------------------------------|--------------|-----------|----------|
| none (the wider branch)                        | signoff sim  | 5.85      | 4.05     |
| 100 fF MIM to in and 100 fF to mid             | signoff sim  | 13.15     | 8.21     |
| 100 fF MIM to mid                              | signoff sim  | 80.8      | 33.1     |
| 100 fF MIM to in                               | signoff sim  | 142.6     | 54.8     |
| 100 fF MIM to VSS                              | signoff sim  | 1118      | 133.9    |
| 2.3 um MIM (about 5 fF) to mid                 | deck         | 11.95     | 4.37     |
| 2.3 um MIM to in                               | deck         | 22.9      | 12.97    |
| 2.3 um MIM to VSS                              | deck         | 30.4      | 14.1     |
| Ri as 2 in series of 10 units                  | deck         | 8.51      | 5.94     |
| xgisw W 0.42 um                                | deck         | 4.77      | 4.06     |
| xgisw W 0.42 um, xgidm L 0.15 um               | deck         | 7.02      | 5.02     |

A few femtofarads from gi to any fixed or signal node move the figure by several times the limit,
while gi has about 55 fF in all (from 10 pA injected at tt). The floating gate keeps the Ri
resistance steady only while its charge follows the channel. An operating-point probe of xri1
(sign-off decks, wider branch) gives Vgs - Vth = 59 mV at ff, 1.62 V, -20 C against 126 mV at
85 C, so at -20 C the slow range runs Ri nearest to weak inversion. A likely reason for the size of
the effect, not checked further, is that there a small part of the swing lost to other
capacitance changes the resistance exponentially. Halving xgisw met the row on the decks, but `signoff sim
signoff/channel.toml range_switch --corner ss_cold --samples 0` then gave a slow-range peaking of
91.6 ns after a RANGE edge (at most 90), since the dummy no longer takes back half the switch
charge. With the dummy shortened to match, the figure rose to 7.02 %.

The same decks were rerun with the channel woken from power-down at 1 us and one charge at 20 us,
for six charges (-10, -4, -1, 1, 4 and 10 MIP). The deviation was 7.30 % with the wider branch,
6.00 % with xgisw halved and 8.47 % with xgisw halved and xgidm at L 0.175 um, against 6.69 % and
5.43 % for the first two from the operating-point decks with the same six charges. The held gate
then carries the switch charge, and the figure in use is about 0.6 points above the bench's.

Moving the slow range further from weak inversion would mean longer Rf, Ri and replica units,
which changes the drawn preamplifier and the replica together. Section 11 found a smaller change.

## 11. Ri gate well lifted from mid

The n-well under xgisw, xgidm and xgihold was lifted with the input through xcwell (100 fF), so
that a -100 MIP charge leaves the junctions on gi off. Those junctions then couple gi to the input,
the direction that section 10 found worst. The same decks as in section 10 (ff, 1.62 V, -20 C,
wider branch) gave the figures below.

| Well coupling                                           | Deviation (%) |
|---------------------------------------------------------|---------------|
| xcwell from the input, 100 fF (before)                  | 5.85          |
| xcwell from the input, 50 fF                            | 5.05          |
| xcwell from the input, 25 fF                            | 4.17          |
| no xcwell                                               | 3.38          |
| 50 fF from the input and 50 fF from mid                 | 4.98          |
| xcwell from mid                                         | 3.29          |
| xcwell from mid, xwellpin gate on mid                   | 2.77          |
| as above, with a dummy on xwellsw                       | 2.97          |

At 85 C the figure fell to 2.50 % and at ff_hot to 1.91 % with xcwell from mid alone. With the
well and xwellpin on mid, `signoff sim signoff/channel.toml overload_slow --corner ff_hot,tt
--samples 0` gave 2.39 % at ff_hot (2.33 % before, set by the preamplifier's gate) and 0.16 % at
tt, so the well still protects gi through the overload.

The well then reached mid in a new way. After a RANGE edge xwellsw releases the well about 8 mV
above vgf, and xwellpin bleeds that charge off over a few microseconds, now into mid rather than
into the preamplifier output. `signoff sim signoff/channel.toml range_switch --corner ss_cold
--samples 0` gave 3.50 % and a slow-range peaking of 90.6 ns. A half-size dummy on xwellsw
(L 0.175 um) brought the pulse to 2.40 %. The well also loads mid with about 20 fF, which raised
the slow-range peaking at ss_cold from 88.64 to 89.24 ns. Ci went from 22.2 to 21.8 um on a side
(0.97 pF), which gave 87.84 ns settled and 89.1 ns after a RANGE edge at ss_cold, and a gain of
20.87 mV/MIP there (at least 20). A Ci of 21.6 um gave 88.6 ns and 20.65 mV/MIP. The sign-off
figures of the well on mid alone are in the .ci/run of 39da1cb.

That run met every row, but the slow-range linearity at ss_cold rose to 4.90 % (1.55 % with the
well on the input, `signoff sim` of linearity_slow at ss_cold). A likely reason, not checked with a
probe, is that at ss_cold the coupling to the input had offset an even-order error of the
opposite sign, since there the negative peaks fall short of the fit, not the positive ones. The decks of section 10, with the
dummy and the 0.97 pF Ci, gave the figures below for a well lifted from both sides.

| Well coupling (input / mid) | ss_cold (%) | ff, 1.62 V, -20 C (%) | ff, 1.62 V, 85 C (%) | ff_hot (%) | tt (%) |
|-----------------------------|-------------|-----------------------|----------------------|------------|--------|
| 100 / 0 fF (before)         | 1.55        | 5.85                  | 4.05                 | 3.56       | 2.07   |
| 0 / 100 fF (.ci/run of 39da1cb) | 4.90    | 2.88                  | 1.34                 | 1.04       | 1.94   |
| 50 / 50 fF                  | 2.92        | 4.27                  | not run              | not run    | not run |
| 25 / 75 fF (withdrawn)      | 3.80        | 3.43                  | 2.21                 | 1.91       | 1.27   |

The first row is from `signoff sim` without the dummy and with the 1.0 pF Ci, the second from
the clean-clone run. With 25 / 75 fF
`signoff sim signoff/channel.toml range_switch pulse_fast --corner ss_cold --samples 0` gave
2.23 % and 88.6 ns after a RANGE edge into the slow range and a gain of 20.83 mV/MIP. The
clean-clone `.ci/run` of 143a6d6, which held the 25 / 75 fF well, then failed power_on_1ms at
ss_cold with 3.42 % in the slow range (at most 3), against 2.77 % in the runs of 39da1cb and
08baa89. There was no time left to find why, so the well is lifted from mid alone, as in 39da1cb,
and the slow-range linearity at ss_cold stood at 4.90 % with little margin. That circuit missed
5 % at ss, 1.98 V, -20 C (5.50 %); doc/notes/shaper-high-supply-linearity.md gives that case and
its fix. The sign-off figures of the design are in the README table.
