* ------------------------------------------------------------------------------
* fixture.spice : detector, reference, controls and loads
* ------------------------------------------------------------------------------
* The deck sets range, qmip, qac, tcharge, tperiod, cdet, en_from and en_at before
* including this file. 1 MIP is 11,000 electrons in a 1 ns pulse. The supply
* ramp, the RANGE edge (range_at, never by default) and the detector leakage
* have defaults below, which a deck overrides after the include.

.param supply_from=1 supply_at=0.1n supply_ramp=0.1n ileak=0 range_at=1

* supplies
* With supply_from = 0 VDD ramps from 0 V, and EN, when it starts high,
* follows it as if tied to VDD. The bench supply of the reference stays up,
* because the ideal current source below has no compliance limit.
Vdd    vdd    0 DC {vdd} PWL(0 {supply_from*vdd} {supply_at} {supply_from*vdd} {supply_at+supply_ramp} {vdd})
Vbench vbench 0 {vdd}

* reference current from a bench PMOS mirror
* The mirror is large, so its own mismatch in the sample runs stays a few
* tenths of a percent of the reference and the channel's spread is its own.
Iref_set   ref_gate 0        20u
Xref_diode ref_gate ref_gate vbench vbench sky130_fd_pr__pfet_01v8 W=80 L=16 nf=2 ad=11.6 as=23.2 pd=82.9 ps=165.8
Xref_out   iref_bench ref_gate vbench vbench sky130_fd_pr__pfet_01v8 W=80 L=16 nf=2 ad=11.6 as=23.2 pd=82.9 ps=165.8
Vref_sense iref_bench iref 0

* enable and range through 1 kOhm with 1 ns edges
Ven     en_drive    0 PWL(0 {en_from*supply_from*vdd} {supply_at} {en_from*supply_from*vdd} {supply_at+supply_ramp} {en_from*vdd} {en_at} {en_from*vdd} {en_at+1n} {vdd})
Ren     en_drive    en 1k
Vrange  range_drive 0 PWL(0 {range*vdd} {range_at} {range*vdd} {range_at+1n} {(1-range)*vdd})
Rrange  range_drive range 1k

* detector charge and capacitance
Icharge 0 charge_node DC 0 AC {qac} PULSE(0 {qmip*1.76239u} {tcharge} 0.2n 0.2n 0.8n {tperiod})
Vcharge charge_node in 0
Cdet    in 0 {cdet}
Ileak   0 in {ileak}                                                  $ detector leakage, positive into IN

* pad load
Cpad out 0 2p
