* supply : rejection of VDD ripple at 1 MHz and OUT disturbance of a 100 mV step, both ranges
.include ../spice/channel.spice
.param range=0 qmip=0 qac=0 tcharge=10u tperiod=1 cdet=10p en_from=1 en_at=1u
.include fixture.spice

* The channel supply is Vdd plus this source, so the IREF mirror's bench
* supply stays quiet.
Vstep vchip vdd DC 0 AC 1 PWL(0 0 1u 0 1.01u 0.1 3u 0.1 3.01u 0)
xchan in out iref en range vchip 0 channel

.control
set wr_singlescale
set wr_vecnames
save v(out) v(vchip)

ac dec 20 100k 10meg
wrdata supply_fast_ac.txt v(out)
tran 0.5n 5u 0 1n
wrdata supply_fast_step.txt v(out) v(vchip)

alterparam range = 1
reset
ac dec 20 100k 10meg
wrdata supply_slow_ac.txt v(out)
tran 0.5n 5u 0 1n
wrdata supply_slow_step.txt v(out) v(vchip)
.endc
.end
