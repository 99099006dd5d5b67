* loop_replica : resistance servo loop gain by a Tian probe, both ranges, fs high and low
.include ../spice/channel.spice
.param range=0 qmip=0 qac=0 tcharge=10u tperiod=1 cdet=10p en_from=1 en_at=1u
.param window=1
.include fixture.spice

* ------------------------------------------------------------------------------
* Channel with the fast-start lines driven by the bench
* ------------------------------------------------------------------------------
* The blocks are wired as in channel_open, except that fs, fsb, fsr and fsrb
* come from bench sources through 1 kOhm, so the AC operating point can be
* taken inside the fast-start window. The timer outputs of biasgen drive only
* their own wiring loads.

xbias  iref en range ib_pre ib_sh ib_buf ib_rep vref fs_timer fsb_timer fsr_timer fsrb_timer en_o enb_o vdd 0 biasgen
xrep   ib_rep range vref pre_out vgf rep_out vgdc fsr fsrb en_o enb_o vdd 0 replica
xpre   in pre_out pre_out ib_pre vgf vref fs fsb fsr fsrb en_o enb_o vdd 0 preamp
xddnrf 0 vref sky130_fd_pr__model__parasitic__diode_ps2dn area=49 perim=28      $ preamp deep n-well to substrate
xsh    pre_out sh_out sh_out vref ib_sh vgf vgdc fs fsb fsr fsrb en_o enb_o vdd 0 shaper
xbuf   sh_out out ib_buf en_o enb_o vdd 0 buffer

cwfs   fs_timer   0 20f                                                         $ wire load of the opened fs line
cwfsb  fsb_timer  0 20f
cwfsr  fsr_timer  0 20f
cwfsrb fsrb_timer 0 20f

Vfs    fs_drive   0 {window*vdd}
Rfs    fs_drive   fs 1k
Vfsb   fsb_drive  0 {(1-window)*vdd}
Rfsb   fsb_drive  fsb 1k
Vfsr   fsr_drive  0 {window*vdd}
Rfsr   fsr_drive  fsr 1k
Vfsrb  fsrb_drive 0 {(1-window)*vdd}
Rfsrb  fsrb_drive fsrb 1k

* probe between the servo output and the gate line
Vprobe rep_out vgf DC 0 AC 1
Iprobe 0 vgf DC 0 AC 0

.control
set wr_singlescale
set wr_vecnames
save v(vgf) i(vprobe)

alterparam window = 1
alterparam range = 0
reset
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 20 1k 10G
wrdata loop_window_fast_v.txt v(vgf)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 1k 10G
wrdata loop_window_fast_i.txt i(vprobe)

alterparam window = 1
alterparam range = 1
reset
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 20 1k 10G
wrdata loop_window_slow_v.txt v(vgf)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 1k 10G
wrdata loop_window_slow_i.txt i(vprobe)

alterparam window = 0
alterparam range = 0
reset
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 20 1k 10G
wrdata loop_hold_fast_v.txt v(vgf)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 1k 10G
wrdata loop_hold_fast_i.txt i(vprobe)

alterparam window = 0
alterparam range = 1
reset
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 20 1k 10G
wrdata loop_hold_slow_v.txt v(vgf)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 1k 10G
wrdata loop_hold_slow_i.txt i(vprobe)
.endc
.end
