* wakeup_fast : 1 MIP 2 us and 10 us after enable against the settled channel, fast range
.include ../spice/channel.spice
.param range=0 qmip=1 qac=0 tcharge=3u tperiod=8u cdet=10p en_from=0 en_at=1u
.include fixture.spice
xchan in out iref en range vdd 0 channel

.control
set wr_singlescale
set wr_vecnames
save v(out) i(vcharge) v(en) v(xchan.vgf) v(xchan.xcore.xpre.gf) v(xchan.xcore.xsh.gi)

* wake-up from the power-down operating point
tran 0.5n 11.8u 0 0.5n
wrdata wakeup.txt v(out) i(vcharge) v(en) v(xchan.vgf) v(xchan.xcore.xpre.gf) v(xchan.xcore.xsh.gi)

* settled channel, EN high from the operating point
alterparam en_from = 1
reset
tran 0.5n 3.5u 0 0.5n
wrdata settled.txt v(out) i(vcharge)
.endc
.end
