* headroom : distance of the vgf line under VDD, fast range
.include ../spice/channel.spice
.param range=0 qmip=0 qac=0 tcharge=10u tperiod=1 cdet=10p en_from=1 en_at=1u
.include fixture.spice
xchan in out iref en range vdd 0 channel

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(xchan.vgf)
tran 1n 1u 0 5n
wrdata headroom.txt v(vdd) v(xchan.vgf)
.endc
.end
