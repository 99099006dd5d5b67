* ------------------------------------------------------------------------------
* channel.spice : charge readout channel, block wiring
* ------------------------------------------------------------------------------

.include biasgen.spice
.include replica.spice
.include preamp.spice
.include shaper.spice
.include buffer.spice

* ------------------------------------------------------------------------------
* Loops opened at both OTA outputs
* ------------------------------------------------------------------------------
* The stability benches insert their probe between each OTA output and the
* return of its feedback network, and between the replica servo's output and
* the vgf line. The channel below ties all three pairs.

.subckt channel_open in out iref en range pre_out pre_fb sh_out sh_fb rep_out vgf vdd vss
xbias iref en range ib_pre ib_sh ib_buf ib_rep vref fs fsb fsr fsrb en_o enb_o vdd vss biasgen
xrep  ib_rep range vref pre_out vgf rep_out vgdc fsr fsrb en_o enb_o vdd vss replica
xpre  in pre_out pre_fb ib_pre vgf vref fs fsb fsr fsrb en_o enb_o vdd vss preamp
xddnrf vss vref sky130_fd_pr__model__parasitic__diode_ps2dn area=49 perim=28   $ preamp deep n-well to substrate
xsh   pre_out sh_out sh_fb vref ib_sh vgf vgdc fs fsb fsr fsrb en_o enb_o vdd vss shaper
xbuf  sh_out out ib_buf en_o enb_o vdd vss buffer
.ends channel_open

* ------------------------------------------------------------------------------
* Channel
* ------------------------------------------------------------------------------

.subckt channel in out iref en range vdd vss
xcore in out iref en range pre_out pre_out sh_out sh_out vgf vgf vdd vss channel_open
.ends channel
