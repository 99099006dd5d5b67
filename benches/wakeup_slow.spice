* wakeup_slow : 1 MIP at 2 us and 10 us after enable, slow range
.include ../spice/channel.spice
.param range=1 qmip=1 qac=0 tcharge=3u tperiod=8u cdet=10p en_from=0 en_at=1u
.include fixture.spice
xchan in out iref en range vdd 0 channel

* long power-down: input, preamplifier output and both plates of Ci discharged
.ic v(in)=0 v(xchan.pre_out)=0 v(xchan.xcore.xsh.mid)=0 v(xchan.xcore.xsh.sum)=0

.control
set wr_singlescale
set wr_vecnames
save v(out) i(vcharge) v(en) v(xchan.vgf) v(xchan.xcore.xpre.gf) v(xchan.xcore.xsh.gi)
tran 0.5n 11.8u 0 0.5n
wrdata wakeup.txt v(out) i(vcharge) v(en) v(xchan.vgf) v(xchan.xcore.xpre.gf) v(xchan.xcore.xsh.gi)
.endc
.end
