* power_on_10us : 1 MIP 2 us after a 10 us supply ramp passes 1.62 V, EN tied high
.include ../spice/channel.spice
.param range=0 qmip=1 qac=0 tcharge={0.5u+10u*1.62/vdd+2u} tperiod=8u cdet=10p en_from=1 en_at=1
.include fixture.spice
.param supply_from=0 supply_at=0.5u supply_ramp=10u
xchan in out iref en range vdd 0 channel

* The run ends after the second pulse, which comes later at a lower supply.
.csparam tstop={tcharge+tperiod+0.8u}

* time grid
* The ramp runs with a 10 ns step. These sources add a breakpoint every 1 ns
* from 200 ns before each pulse to 600 ns after it, so the peaks are sampled
* as finely as in the wake-up benches.
Vgrid1 grid1 0 PULSE(0 1 {tcharge-200n} 1n 1n 0 2n 400)
Rgrid1 grid1 0 1Meg
Vgrid2 grid2 0 PULSE(0 1 {tcharge+tperiod-200n} 1n 1n 0 2n 400)
Rgrid2 grid2 0 1Meg

.control
set wr_singlescale
set wr_vecnames
save v(out) i(vcharge) v(vdd)
tran 1n $&tstop 0 10n
wrdata power_on.txt v(out) i(vcharge) v(vdd)
.endc
.end
