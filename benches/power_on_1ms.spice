* power_on_1ms : 1 MIP 2 us after a 1 ms supply ramp passes 1.62 V, EN tied high, against the settled channel
.include ../spice/channel.spice
.param range=0 qmip=1 qac=0 tcharge={1u+1m*1.62/vdd+2u} tperiod=8u cdet=10p en_from=1 en_at=1
.include fixture.spice
.param supply_from=0 supply_at=1u supply_ramp=1m
xchan in out iref en range vdd 0 channel

.csparam tstop={tcharge+0.8u}

* time grid
* The ramp runs with a 100 ns step. This source adds a breakpoint every 1 ns
* from 200 ns before the pulse to 600 ns after it, so the peak is sampled as
* finely as in the wake-up benches.
Vgrid grid 0 PULSE(0 1 {tcharge-200n} 1n 1n 0 2n 400)
Rgrid grid 0 1Meg

.control
set wr_singlescale
set wr_vecnames
save v(out) i(vcharge) v(vdd)

* supply ramp, both ranges
tran 1n $&tstop 0 100n
wrdata power_on_fast.txt v(out) i(vcharge) v(vdd)
alterparam range = 1
reset
tran 1n $&tstop 0 100n
wrdata power_on_slow.txt v(out) i(vcharge) v(vdd)

* settled channel, supply up from the operating point
alterparam supply_from = 1
alterparam tcharge = 3u
reset
tran 0.5n 3.5u 0 0.5n
wrdata settled_slow.txt v(out) i(vcharge)
alterparam range = 0
reset
tran 0.5n 3.5u 0 0.5n
wrdata settled_fast.txt v(out) i(vcharge)
.endc
.end
