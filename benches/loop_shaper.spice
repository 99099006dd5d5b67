* loop_shaper : shaper loop gain by a Tian probe, both ranges
.include ../spice/channel.spice
.param range=0 qmip=0 qac=0 tcharge=10u tperiod=1 cdet=10p en_from=1 en_at=1u
.include fixture.spice
xchan in out iref en range pre_out pre_out sh_out sh_fb vgf vgf vdd 0 channel_open

* probe between the OTA output and the feedback return
Vprobe sh_out sh_fb DC 0 AC 1
Iprobe 0 sh_fb DC 0 AC 0

.control
set wr_singlescale
set wr_vecnames
save v(sh_fb) i(vprobe)

ac dec 20 1k 10G
wrdata loop_fast_v.txt v(sh_fb)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 1k 10G
wrdata loop_fast_i.txt i(vprobe)

alterparam range = 1
reset
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 20 1k 10G
wrdata loop_slow_v.txt v(sh_fb)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 1k 10G
wrdata loop_slow_i.txt i(vprobe)
.endc
.end
