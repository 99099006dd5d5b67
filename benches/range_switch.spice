* range_switch : 1 MIP 2 us after a RANGE edge with EN high, against the settled channel
.include ../spice/channel.spice
.param range=0 qmip=1 qac=0 tcharge=3u tperiod=8u cdet=10p en_from=1 en_at=1u
.include fixture.spice
.param range_at=1u
xchan in out iref en range vdd 0 channel

.control
set wr_singlescale
set wr_vecnames
save v(out) i(vcharge) v(range) v(xchan.xcore.fs)

* fast to slow
tran 0.5n 3.5u 0 0.5n
wrdata range_up.txt v(out) i(vcharge) v(range) v(xchan.xcore.fs)

* settled slow range
alterparam range = 1
alterparam range_at = 1
reset
tran 0.5n 3.5u 0 0.5n
wrdata settled_slow.txt v(out) i(vcharge)

* slow to fast
alterparam range_at = 1u
reset
tran 0.5n 3.5u 0 0.5n
wrdata range_down.txt v(out) i(vcharge) v(range) v(xchan.xcore.fs)

* settled fast range
alterparam range = 0
alterparam range_at = 1
reset
tran 0.5n 3.5u 0 0.5n
wrdata settled_fast.txt v(out) i(vcharge)
.endc
.end
