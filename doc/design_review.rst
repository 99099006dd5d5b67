.. ------------------------------------------------------------------------------
.. design_review.rst : findings of the plan review and their cover
.. ------------------------------------------------------------------------------

=====================================
Charge Readout Channel: Design Review
=====================================

1 Scope
=======

The channel plan was reviewed before any circuit existed. The review worked concrete cases by
hand from the kit's model cards and simulated nothing (findings 1 to 8). The first cut was then
simulated off the sign-off corners, in mode changes, on a moving supply, with leakage and after
overload, and the revised plan was read once more (findings 9 to 20). Each finding is kept
below with its fix and the bench that covers it. The figures of findings 1 to 8 come from the
sign-off run of 2026-12-19. Those quoted for findings 9, 14 and 19 come from
``signoff sim signoff/channel.toml BENCH --corner C --samples 0`` runs of 2026-12-20 in which
the channel simulated the extracted preamplifier core. The README's results table holds the
sign-off figures, and ``signoff/pending`` the findings still open.

2 Findings
==========

The table lists every finding, its severity, the fix that went into the circuits and the bench
that shows whether the fix works.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - An nfet_01v8 output follower needs 0.62 to 0.70 V of Vgs with body effect, so OUT sits
       near 0.25 V and a -10 MIP pulse clips at the current sink.
     - blocks linearity
     - The follower is an nfet_03v3_nvt, which puts the OUT baseline between 0.55 and 0.8 V.
     - linearity_fast, linearity_slow and baseline at ss_cold: 2.5 %, 1.6 % and 631 mV
   * - 2
     - Ri and Rdc at VREF: an nfet_01v8 with 0.9 V of source bias needs a gate above the supply
       at ss_cold, and a pfet_01v8 threshold exceeds the 0.9 V available.
     - blocks gain, peaking and linearity at ss_cold
     - Ri sits on the preamplifier side of Ci at the level of Rf and shares its gate line vgf
       (nfet_01v8_lvt). Rdc is a pfet_01v8_lvt whose n-well is tied to VREF.
     - pulse_fast and pulse_slow at ss_cold: 28.2 ns with 21.8 mV/MIP, and 86.8 ns
   * - 3
     - Dividing the replica current by nine triples R only in strong inversion, and the input
       copy's Vgs drops with the switched current, so slow peaking lands at 90 to 180 ns.
     - blocks peaking_slow and linearity_slow
     - The input copy runs from a fixed current and only the Rf diode current is switched. The
       ratio between ranges comes from sweeps at the real overdrive. The Rf and Ri gates hold a
       sampled copy of vgf and follow their terminals (Rf through a MIM divider), which cancels
       most of the even-order error of the MOS resistors.
     - pulse_slow and linearity_slow at tt, ss_cold and ff_hot: 76.8, 86.8 and 63.2 ns, and
       0.7, 1.6 and 1.1 %
   * - 4
     - After a long power-down IN can charge only through Rf, Ci only through Rdc, so the 1 MIP
       pulse 2 us after enable is lost.
     - blocks wakeup_fast and wakeup_slow
     - During the fast-start window reset switches tie the preamplifier output to IN and short
       Cs. The MOS resistor gates are never overridden.
     - wakeup_fast and wakeup_slow at every corner, from IN, preamplifier output and Ci at 0 V:
       at most 0.15 %
   * - 5
     - With IREF shorted to VSS in power-down the 20 uA reference keeps flowing.
     - risks powerdown_current
     - The IREF path opens in power-down. The testbench feeds IREF from a PMOS mirror on its own
       supply.
     - powerdown at ff_hot, which also prints the IREF current: 0.80 uA from VDD, 1.8 pA into
       IREF
   * - 6
     - A settling time taken from the total supply current misses a 20% error in a small block
       and every voltage output.
     - risks bias_wakeup
     - The settling time is taken from every mirror gate, VREF, vgf and vgdc within 1 mV of
       their value 10 us after enable.
     - bias_wakeup in both ranges: 0.98 to 1.08 us
   * - 7
     - The noise budget used textbook channel noise, left out the folding PMOS source and
       underrated 1/f noise.
     - risks enc_fast at ff_hot
     - The input transistor is sized from the kit's own noise in ``design/``, and the budget is
       replaced by the enc bench's .noise result. Cf was halved to 100 fF, below the plan's 150
       to 300 fF, with Rf made of two units, because Rf's parallel noise held 18 % of the noise
       power at ff_hot.
     - enc at tt, ss_cold and ff_hot: 674, 614 and 762 e
   * - 8
     - linearity_slow with pulses spaced by ten tau_dc runs about 150 us per corner.
     - minor
     - Every transient sets its maximum step. The linearity decks start each charge from a fresh
       operating point, so no tail has to decay.
     - CI wall time: the sign-off run takes about 180 s on 8 cores
   * - 9
     - Fast-range vgf sits within 0.6 mV of VDD at ss_cold, so R is not regulated, and the fast peaking reaches 34.0 ns at ss, 85 C and 18.8 ns at ff, -20 C.
     - blocks peaking at the temperature ends
     - The replica is a constant-resistance servo: eight Rf-unit copies carry a current mirrored from IREF with a drop that is a fraction of VREF, centred on the filtered preamplifier output.
     - peaking_fast_temperature and peaking_slow_temperature, met at both ends in the CI run of 7825d79; vgf_headroom open (18.0 mV at ss_cold, 85 C, three attempts in doc/notes/replica-servo-headroom.md)
   * - 10
     - A RANGE edge with EN high leaves the held gates in the old range (25.6 ns after a switch to slow).
     - blocks the range pin while enabled
     - A RANGE edge restarts the fast-start window through a delayed copy of the pin in biasgen.
     - range_switch, range_switch_peaking and range_switch_window in both directions, and the planted fault range_edge_delay
   * - 11
     - A -100 MIP charge lifts the Ri gate above the n-well of its hold switch, and the gain stays 6 % (22 % at ff_hot) low until the next enable.
     - blocks gain after a large signal
     - The Ri gate hold devices sit in their own n-well, lifted with the shaper input through 100 fF and pinned to vgf by a long low-Vt device.
     - overload_gain and overload_peaking met at every corner (at most 0.15 %, CI run of 7825d79); overload_slow open at ff_hot (1.52 %), where the Rf gate loses charge
   * - 12
     - 100 nA of detector leakage at wake-up gives a 7.8 % error on the 1 MIP pulse.
     - risks the wake-up rows
     - The shaper's reset (fsr) opens about 0.47 us after the preamplifier's, and the servo midpoint follows the preamplifier output until then.
     - wakeup_fast_leakage met at every corner; wakeup_slow_leakage, now against the settled channel, open at every corner (run of ec85c11)
   * - 13
     - 10 mV at 1 MHz on VDD gives 5.4 mV at OUT, and a 100 mV step moves OUT by up to 52 mV.
     - risks every figure on a real supply
     - The pcas decoupling is split between VDD and VSS and the shaper's reference input sits behind a filter of VREF; not enough at ss_cold and ff_hot.
     - supply, open in signoff/pending (6.0 dB and 32.6 mV at ss_cold in the slow range, CI run of 7825d79)
   * - 14
     - ENC at ff, 1.62 V, 85 C is 775 e on the schematic, and extraction may use the rest of the margin.
     - risks enc_fast on the extracted core
     - Short input wiring in the drawn core, the input array next to Rf and Cf.
     - enc on the extracted core: 655, 598 and 741 e at tt, ss_cold and ff_hot (CI run of 7825d79), ff, 1.62 V, 85 C in records/crossings.md
   * - 15
     - Headroom gained by wider units puts the slow range in moderate inversion.
     - blocks peaking_slow on that route
     - The units keep their size; the bodies sit on isolated p-wells instead.
     - peaking_slow at both temperature ends
   * - 16
     - A copy of the input transistor as the servo midpoint adds about 2.3 mV of mismatch.
     - risks peaking_slow and the mismatch rows
     - The midpoint is the preamplifier output through a filter of 15 us or more, bypassed until fsr falls.
     - peaking_slow_sigma
   * - 17
     - A copy's well tied to a terminal shifts its threshold, and a deep n-well at VDD hangs 13 fF of junction on IN.
     - risks peaking and supply rejection
     - The copies' well sits at their midpoint, Rf's at IN, Ri's at mid, and every deep n-well at VREF.
     - pulse_fast, pulse_slow and supply
   * - 18
     - With the perimeter term the capacitors take 1.30 of the 1.5 peaking window.
     - risks peaking at the crossings
     - Peaking centred at 24.4 ns and 75.0 ns at tt.
     - peaking rows, mismatch rows and records/crossings.md
   * - 19
     - The servo has no stability bench; its slow-range margin may fall near 27 degrees.
     - risks bias_wakeup and the restart
     - Two-stage servo amplifier with Miller compensation, larger in the slow range.
     - replica_phase_margin: at least 56.2 degrees in both ranges with fs high and low at tt, ss_cold and ff_hot (run of ec85c11); the cold crossed corners are in doc/notes/crossings.md
   * - 20
     - Powered up with EN high, the window fires while VDD is still rising, and the 1 MIP pulse is 93 % low at 15 us.
     - blocks use with EN tied high
     - A supply detector (a divider of VDD against the unfiltered VREF copy) holds the timer until VDD is in range.
     - power_on_10us and power_on_1ms
   * - 21
     - Gates sampled before the servo settled: a wake-up pulse 3.6 % low, gates 40 mV off at ss_cold.
     - blocks wake-up rows
     - Sampled when fsr falls, vgf parked by range.
     - wakeup and range_switch rows
   * - 22
     - At ff, 1.62 V the shaper's output cascode enters triode at +10 MIP, and slow-range linearity reaches 6.6 %.
     - blocks linearity at the low supply
     - Wider top sources and cascodes, kept once the overload bench woke the channel first. The Ri gate well now follows mid, not the input, which coupled gi to the input.
     - linearity_fast_low_supply and linearity_slow_low_supply
   * - 23
     - Timer thresholds at half of VDD put fsr 2.02 us after EN at ss, 1.98 V, 85 C; the 2 us pulse was 178 % off.
     - blocks wake-up rows
     - Both timers compare their capacitor with the unfiltered VREF copy.
     - the ss_high_supply wake-up and range_switch rows
   * - 24
     - With the Ri gate well lifted from mid, slow-range linearity at ss, 1.98 V, -20 C reaches 5.50 %.
     - blocks linearity at the high supply
     - The well's bleed device has its gate on the input and is 3 um long.
     - linearity_slow_high_supply
