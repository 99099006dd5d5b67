* bias_wakeup : bias and replica nodes after enable, both ranges
.include ../spice/channel.spice
.param range=0 qmip=0 qac=0 tcharge=20u tperiod=1 cdet=10p en_from=0 en_at=1u
.include fixture.spice
xchan in out iref en range vdd 0 channel

.control
set wr_singlescale
set wr_vecnames
save v(en) v(xchan.xcore.ib_pre) v(xchan.xcore.ib_sh) v(xchan.xcore.ib_buf) v(xchan.xcore.ib_rep) v(xchan.xcore.vref) v(xchan.vgf) v(xchan.xcore.vgdc) v(xchan.xcore.xbias.nbias) v(xchan.xcore.xbias.ncas) v(xchan.xcore.xbias.pbias) v(xchan.xcore.xbias.vgate) v(xchan.xcore.xpre.nbias) v(xchan.xcore.xpre.ncas) v(xchan.xcore.xpre.pcas) v(xchan.xcore.xpre.icas) v(xchan.xcore.xpre.pbias) v(xchan.xcore.xpre.nsink) v(xchan.xcore.xpre.pref) v(xchan.xcore.xsh.nbias) v(xchan.xcore.xsh.ncas) v(xchan.xcore.xsh.pcas) v(xchan.xcore.xbuf.nbias) v(xchan.xcore.xrep.nbias)
tran 1n 11.5u 0 2n
wrdata settle_fast.txt v(en) v(xchan.xcore.ib_pre) v(xchan.xcore.ib_sh) v(xchan.xcore.ib_buf) v(xchan.xcore.ib_rep) v(xchan.xcore.vref) v(xchan.vgf) v(xchan.xcore.vgdc) v(xchan.xcore.xbias.nbias) v(xchan.xcore.xbias.ncas) v(xchan.xcore.xbias.pbias) v(xchan.xcore.xbias.vgate) v(xchan.xcore.xpre.nbias) v(xchan.xcore.xpre.ncas) v(xchan.xcore.xpre.pcas) v(xchan.xcore.xpre.icas) v(xchan.xcore.xpre.pbias) v(xchan.xcore.xpre.nsink) v(xchan.xcore.xpre.pref) v(xchan.xcore.xsh.nbias) v(xchan.xcore.xsh.ncas) v(xchan.xcore.xsh.pcas) v(xchan.xcore.xbuf.nbias) v(xchan.xcore.xrep.nbias)

alterparam range = 1
reset
tran 1n 11.5u 0 2n
wrdata settle_slow.txt v(en) v(xchan.xcore.ib_pre) v(xchan.xcore.ib_sh) v(xchan.xcore.ib_buf) v(xchan.xcore.ib_rep) v(xchan.xcore.vref) v(xchan.vgf) v(xchan.xcore.vgdc) v(xchan.xcore.xbias.nbias) v(xchan.xcore.xbias.ncas) v(xchan.xcore.xbias.pbias) v(xchan.xcore.xbias.vgate) v(xchan.xcore.xpre.nbias) v(xchan.xcore.xpre.ncas) v(xchan.xcore.xpre.pcas) v(xchan.xcore.xpre.icas) v(xchan.xcore.xpre.pbias) v(xchan.xcore.xpre.nsink) v(xchan.xcore.xpre.pref) v(xchan.xcore.xsh.nbias) v(xchan.xcore.xsh.ncas) v(xchan.xcore.xsh.pcas) v(xchan.xcore.xbuf.nbias) v(xchan.xcore.xrep.nbias)
.endc
.end
