* ------------------------------------------------------------------------------
* replica.spice : constant-resistance servo for the MOS resistor gates
* ------------------------------------------------------------------------------

.subckt replica ibias range vref sense vgf vgfo vgdc fsr fsrb en enb vdd vss

* ------------------------------------------------------------------------------
* Range inverter
* ------------------------------------------------------------------------------

xrngn   rangeb range  vss    vss  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ minimum
xrngp   rangeb range  vdd    vdd  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    $ minimum

* ------------------------------------------------------------------------------
* PMOS mirror
* ------------------------------------------------------------------------------

* The diode is 58 separate units of the mirror finger. As one device with m=58
* it would carry the mismatch of a single 8 um2 finger, which moved vgf by 20 mV
* (one sigma) in the fast range.
xpin1   ibias  ibias  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58     $ 10 uA in all, pin near VDD - 0.45 V
xpin2   ibias  ibias  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpin3   ibias  ibias  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpin4   ibias  ibias  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpin5   ibias  ibias  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpin6   ibias  ibias  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpin7   ibias  ibias  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpin8   ibias  ibias  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpin9   ibias  ibias  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpin10  ibias  ibias  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpin11  ibias  ibias  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpin12  ibias  ibias  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpin13  ibias  ibias  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpin14  ibias  ibias  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpin15  ibias  ibias  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpin16  ibias  ibias  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpin17  ibias  ibias  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpin18  ibias  ibias  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpin19  ibias  ibias  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpin20  ibias  ibias  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpin21  ibias  ibias  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpin22  ibias  ibias  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpin23  ibias  ibias  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpin24  ibias  ibias  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpin25  ibias  ibias  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpin26  ibias  ibias  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpin27  ibias  ibias  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpin28  ibias  ibias  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpin29  ibias  ibias  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpin30  ibias  ibias  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpin31  ibias  ibias  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpin32  ibias  ibias  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpin33  ibias  ibias  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpin34  ibias  ibias  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpin35  ibias  ibias  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpin36  ibias  ibias  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpin37  ibias  ibias  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpin38  ibias  ibias  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpin39  ibias  ibias  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpin40  ibias  ibias  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpin41  ibias  ibias  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpin42  ibias  ibias  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpin43  ibias  ibias  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpin44  ibias  ibias  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpin45  ibias  ibias  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpin46  ibias  ibias  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpin47  ibias  ibias  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpin48  ibias  ibias  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpin49  ibias  ibias  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpin50  ibias  ibias  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpin51  ibias  ibias  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpin52  ibias  ibias  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpin53  ibias  ibias  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpin54  ibias  ibias  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpin55  ibias  ibias  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpin56  ibias  ibias  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpin57  ibias  ibias  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpin58  ibias  ibias  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpincl  ibias  en     vdd    vdd  sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ minimum switch
xpdc1   nbias  ibias  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ Rdc mirror reference
xpdc2   nbias  ibias  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpdc3   nbias  ibias  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpdc4   nbias  ibias  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* copy current reference
* Four units of the former 1.45 uA reference feed a four times larger sink
* diode, so the copy current keeps its ratio to IREF at every corner and its
* mismatch halves.
xpsk1   nskd   ibias  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=32 L=2 nf=8 ad=5.22 as=5.22 pd=41.4 ps=41.4    $ 5.8 uA in all into the sink diode
xpsk2   nskd   ibias  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=32 L=2 nf=8 ad=5.22 as=5.22 pd=41.4 ps=41.4
xpsk3   nskd   ibias  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=32 L=2 nf=8 ad=5.22 as=5.22 pd=41.4 ps=41.4
xpsk4   nskd   ibias  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=32 L=2 nf=8 ad=5.22 as=5.22 pd=41.4 ps=41.4

* amplifier tails and output load
xtdd1   tdd1   ibias  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=36 L=2 nf=9 ad=5.8 as=5.8 pd=46.6 ps=46.6  $ 1.55 uA, copy pair tail
xtdd2   tdd2   ibias  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=36 L=2 nf=9 ad=5.8 as=5.8 pd=46.6 ps=46.6  $ 1.55 uA, reference pair tail, matches xtdd1
xtcm1   tcm1   ibias  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=36 L=2 nf=9 ad=5.8 as=5.8 pd=46.6 ps=46.6  $ 1.55 uA, upper midpoint pair
xtcm2   tcm2   ibias  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=36 L=2 nf=9 ad=5.8 as=5.8 pd=46.6 ps=46.6  $ 1.55 uA, lower midpoint pair
xpfol   vgfo   ibias  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=108 L=2 nf=27 ad=16.24 as=16.24 pd=126 ps=126  $ 4.66 uA output load, may enter triode at ss_cold

* ------------------------------------------------------------------------------
* Midpoint filter
* ------------------------------------------------------------------------------

* The preamp output carries every pulse, so the copies' midpoint follows it
* through a filter of tens of microseconds. The filter is bypassed until fsr
* falls, together with the Rf and Ri gate samples. By then the preamp output
* has taken its step from detector leakage (I Rf) after the reset opened, and
* the servo has followed it, as in the settled channel. The n-wells sit at
* sense, so no junction on vmid is biased. With the wells at VDD their leakage
* lifted vmid by 110 mV through the filter. The bypass uses low-Vt devices
* because a standard pair was nearly off at ss_cold with vmid at 0.7 V.
xmf1    sense  vss    mf1    sense sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 3.7 to 13 MOhm over the corners
xmf2    mf1    vss    vmid   sense sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmfbn   sense  fsr    vmid   vss  sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ low Vt, on at 0.7 V with a 1.62 V gate
xmfbp   sense  fsrb   vmid   sense sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ low Vt, shortest length
xcmid   vmid   vss    sky130_fd_pr__cap_mim_m3_1 W=31.4 L=31.4                                                   $ 2 pF

* ------------------------------------------------------------------------------
* Copies of the Rf unit
* ------------------------------------------------------------------------------

* Eight units in parallel between rtop and rbot, in one isolated p-well tied to
* the sensed midpoint. The midpoint loop centres rtop and rbot on vmid, so the
* drop is symmetric and the copies have no body effect.
xcp1    rtop   vgf    rbot   vmid sky130_fd_pr__nfet_01v8_lvt W=0.5 L=3.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ Rf unit
xcp2    rtop   vgf    rbot   vmid sky130_fd_pr__nfet_01v8_lvt W=0.5 L=3.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ Rf unit
xcp3    rtop   vgf    rbot   vmid sky130_fd_pr__nfet_01v8_lvt W=0.5 L=3.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ Rf unit
xcp4    rtop   vgf    rbot   vmid sky130_fd_pr__nfet_01v8_lvt W=0.5 L=3.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ Rf unit
xcp5    rtop   vgf    rbot   vmid sky130_fd_pr__nfet_01v8_lvt W=0.5 L=3.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ Rf unit
xcp6    rtop   vgf    rbot   vmid sky130_fd_pr__nfet_01v8_lvt W=0.5 L=3.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ Rf unit
xcp7    rtop   vgf    rbot   vmid sky130_fd_pr__nfet_01v8_lvt W=0.5 L=3.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ Rf unit
xcp8    rtop   vgf    rbot   vmid sky130_fd_pr__nfet_01v8_lvt W=0.5 L=3.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ Rf unit
cwcp    vmid   vref   28f                                                                                        $ copies p-well to deep n-well junction, 54 um2 and 30 um
xddncp  vss    vref   sky130_fd_pr__model__parasitic__diode_ps2dn area=100 perim=40                                $ deep n-well to substrate

* ------------------------------------------------------------------------------
* Reference drop
* ------------------------------------------------------------------------------

* Thirty-one high_po units divide VREF, and refhi - reflo spans two of them
* (2 VREF / 31, 58 mV). The pair centre sits near the preamp level. A smaller
* drop keeps the copies' large-signal R nearer the small-signal R of Rf (2 %
* apart in the fast range and 8 % in the slow one at 75 mV), while a larger
* one makes the amplifier offsets a smaller share of R. The two drop units are
* 0.6 % shorter than the rest. This takes back the 0.5 % by which the reworked
* drop amplifier and sink diode raise R at ss_cold, where the slow range peaks
* 1.2 ns under its limit.
xrd1   vref   rd1    vss    sky130_fd_pr__res_high_po w=0.69 l=40                                              $ 18.5 kOhm unit
xrd2   rd1    rd2    vss    sky130_fd_pr__res_high_po w=0.69 l=40
xrd3   rd2    rd3    vss    sky130_fd_pr__res_high_po w=0.69 l=40
xrd4   rd3    rd4    vss    sky130_fd_pr__res_high_po w=0.69 l=40
xrd5   rd4    rd5    vss    sky130_fd_pr__res_high_po w=0.69 l=40
xrd6   rd5    rd6    vss    sky130_fd_pr__res_high_po w=0.69 l=40
xrd7   rd6    rd7    vss    sky130_fd_pr__res_high_po w=0.69 l=40
xrd8   rd7    refhi  vss    sky130_fd_pr__res_high_po w=0.69 l=40
xrd9   refhi  rd9    vss    sky130_fd_pr__res_high_po w=0.69 l=39.75                                           $ drop unit
xrd10  rd9    reflo  vss    sky130_fd_pr__res_high_po w=0.69 l=39.75                                           $ drop unit
xrd11  reflo  rd11   vss    sky130_fd_pr__res_high_po w=0.69 l=40
xrd12  rd11   rd12   vss    sky130_fd_pr__res_high_po w=0.69 l=40
xrd13  rd12   rd13   vss    sky130_fd_pr__res_high_po w=0.69 l=40
xrd14  rd13   rd14   vss    sky130_fd_pr__res_high_po w=0.69 l=40
xrd15  rd14   rd15   vss    sky130_fd_pr__res_high_po w=0.69 l=40
xrd16  rd15   rd16   vss    sky130_fd_pr__res_high_po w=0.69 l=40
xrd17  rd16   rd17   vss    sky130_fd_pr__res_high_po w=0.69 l=40
xrd18  rd17   rd18   vss    sky130_fd_pr__res_high_po w=0.69 l=40
xrd19  rd18   rd19   vss    sky130_fd_pr__res_high_po w=0.69 l=40
xrd20  rd19   rd20   vss    sky130_fd_pr__res_high_po w=0.69 l=40
xrd21  rd20   rd21   vss    sky130_fd_pr__res_high_po w=0.69 l=40
xrd22  rd21   rd22   vss    sky130_fd_pr__res_high_po w=0.69 l=40
xrd23  rd22   rd23   vss    sky130_fd_pr__res_high_po w=0.69 l=40
xrd24  rd23   rd24   vss    sky130_fd_pr__res_high_po w=0.69 l=40
xrd25  rd24   rd25   vss    sky130_fd_pr__res_high_po w=0.69 l=40
xrd26  rd25   rd26   vss    sky130_fd_pr__res_high_po w=0.69 l=40
xrd27  rd26   rd27   vss    sky130_fd_pr__res_high_po w=0.69 l=40
xrd28  rd27   rd28   vss    sky130_fd_pr__res_high_po w=0.69 l=40
xrd29  rd28   rd29   vss    sky130_fd_pr__res_high_po w=0.69 l=40
xrd30  rd29   rd30   vss    sky130_fd_pr__res_high_po w=0.69 l=40
xrd31  rd30   vss    vss    sky130_fd_pr__res_high_po w=0.69 l=40

* ------------------------------------------------------------------------------
* Drop amplifier
* ------------------------------------------------------------------------------

* Differential difference stage: the copy pair sees rtop - rbot and the
* reference pair refhi - reflo. Equal pairs on equal tails balance when the two
* differences are equal.
xdda    drive  rtop   tdd1   tdd1 sky130_fd_pr__pfet_01v8_lvt W=8 L=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58    $ strong inversion, linear over the drop, 64 um2 for offset
xddb    ndl    rbot   tdd1   tdd1 sky130_fd_pr__pfet_01v8_lvt W=8 L=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58    $ strong inversion, linear over the drop, 64 um2 for offset
xddc    ndl    refhi  tdd2   tdd2 sky130_fd_pr__pfet_01v8_lvt W=8 L=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58    $ matches the copy pair
xddd    drive  reflo  tdd2   tdd2 sky130_fd_pr__pfet_01v8_lvt W=8 L=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58    $ matches the copy pair
* The loads sit on 0.1 V of poly. Undegenerated, the mirror carries both pairs'
* current at a higher transconductance than one pair, and its offset moved vgf
* by 22 mV (one sigma, fast range) per device.
xddm1   ndl    ndl    sdl1   vss  sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58            $ 1.55 uA load
xddm2   drive  ndl    sdl2   vss  sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58            $ 1.55 uA load
xrdl1   sdl1   vss    vss    sky130_fd_pr__res_high_po w=0.69 l=140                                                $ 65 kOhm, 0.1 V
xrdl2   sdl2   vss    vss    sky130_fd_pr__res_high_po w=0.69 l=140

* output stage
* The output device carries no poly, which keeps the output pole where it was.
* Its width makes its Vgs at 4.66 uA equal to the diode's Vgs plus the 0.1 V
* drop, and drive stays within 25 mV of ndl at tt, ss_cold and ff_hot.
xout    vgfo   drive  vss    vss  sky130_fd_pr__nfet_01v8 W=1.9 L=4 nf=1 ad=0.551 as=0.551 pd=4.38 ps=4.38      $ 4.66 uA at the level of ndl
xcc     vgfo   drive  sky130_fd_pr__cap_mim_m3_1 W=7 L=7                                                          $ 0.1 pF Miller compensation

* The slow range has about three times the loop gain of the fast one, so it
* gets 0.2 pF more Miller capacitance. The series resistor adds a zero, which
* took the margin at tt and -20 C with fs high from 43.6 to 50.7 degrees.
xccs    vgfo   ccr    sky130_fd_pr__cap_mim_m3_1 W=10 L=10                                                        $ 0.2 pF, slow range
xrcs    ccr    ccs    vss    sky130_fd_pr__res_high_po w=0.69 l=160                                              $ 74 kOhm, above 1/gm of xout, so the zero is in the left half-plane
xccsw   ccs    range  drive  vss  sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ low Vt, drive sits at 0.86 V at ss_cold

* In the fast range the capacitor is shorted to vgfo. Left floating, it pulled
* drive down by up to 0.3 V at a RANGE edge to slow, and vgf first rose towards
* VDD. Empty, it lifts drive instead, which starts vgf down at once.
xccspre ccs    range  vgfo   vdd  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, passes vgfo near VDD

* ------------------------------------------------------------------------------
* Midpoint loop
* ------------------------------------------------------------------------------

* The copies carry the sink current. Every sink is made of the same 1 um finger
* as the diode: four fingers in the slow range and sixteen in the fast one,
* against sixteen in the diode. A native follower feeds rtop, and an amplifier
* drives its gate until the mean of rtop and rbot equals vmid.
xskd1   nskd   nskd   vss    vss  sky130_fd_pr__nfet_01v8 W=4 L=4 nf=4 ad=0.725 as=0.725 pd=6.16 ps=6.16        $ 5.8 uA diode, four units of xsk1
xskd2   nskd   nskd   vss    vss  sky130_fd_pr__nfet_01v8 W=4 L=4 nf=4 ad=0.725 as=0.725 pd=6.16 ps=6.16
xskd3   nskd   nskd   vss    vss  sky130_fd_pr__nfet_01v8 W=4 L=4 nf=4 ad=0.725 as=0.725 pd=6.16 ps=6.16
xskd4   nskd   nskd   vss    vss  sky130_fd_pr__nfet_01v8 W=4 L=4 nf=4 ad=0.725 as=0.725 pd=6.16 ps=6.16
xsk1    rbot   nskd   vss    vss  sky130_fd_pr__nfet_01v8 W=4 L=4 nf=4 ad=0.725 as=0.725 pd=6.16 ps=6.16        $ both ranges
xsk2    nsk2   nskd   vss    vss  sky130_fd_pr__nfet_01v8 W=12 L=4 nf=12 ad=1.885 as=1.885 pd=15.77 ps=15.77  $ fast range only
xsk2on  rbot   rangeb nsk2   vss  sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58           $ small drop at 4 uA

* rtop follower
xtop    ntop   ycm    rtop   vss  sky130_fd_pr__nfet_03v3_nvt W=4 L=0.9 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58         $ low Vgs keeps ycm under 1 V
xtopsw  ntop   enb    vdd    vdd  sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ open in power-down, the native device leaks at Vgs = 0

* At wake-up the drop pair tails rise to VDD and lift rtop and rbot up to 1.9 V
* through the pair gates, while the midpoint amplifier drives ycm to VSS. These
* diodes let both nodes discharge into ycm, so ycm is already raised when they
* come down. Settled, rtop is at most 33 mV above ycm and the diodes are off.
xtopcl  rtop   rtop   ycl    vss  sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ a few uA with 1 V across
xbotcl  rbot   rbot   ycl    vss  sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ a few uA with 1 V across
xyclsw  ycl    en     ycm    vss  sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58            $ open in power-down, keeps the p-well junctions idle

* midpoint amplifier
xcma    ycm    rtop   tcm1   tcm1 sky130_fd_pr__pfet_01v8_lvt W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58    $ weak inversion
xcmb    ncl    vmid   tcm1   tcm1 sky130_fd_pr__pfet_01v8_lvt W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58    $ weak inversion
xcmc    ycm    rbot   tcm2   tcm2 sky130_fd_pr__pfet_01v8_lvt W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58    $ matches the upper pair
xcmd    ncl    vmid   tcm2   tcm2 sky130_fd_pr__pfet_01v8_lvt W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58    $ matches the upper pair
xcl1    ncl    ncl    vss    vss  sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58            $ 1.55 uA load
xcl2    ycm    ncl    vss    vss  sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58            $ 1.55 uA load
xccm    ycm    vss    sky130_fd_pr__cap_mim_m3_1 W=18 L=18                                                        $ 0.65 pF, dominant pole

* ------------------------------------------------------------------------------
* Power-down clamps
* ------------------------------------------------------------------------------

xdrvcl  drive  enb    vss    vss  sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ minimum switch
xndlcl  ndl    enb    vss    vss  sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ minimum switch
xnclcl  ncl    enb    vss    vss  sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ minimum switch
xycmcl  ycm    enb    vss    vss  sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ minimum switch
xnskcl  nskd   enb    vss    vss  sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ minimum switch

* vgf park
* In power-down vgf is parked at the rail nearer to its final level, VDD in the
* fast range (1.38 to 1.62 V) and VSS in the slow range (1.07 to 1.26 V). The
* servo can pull vgf down only slowly, because the copies' drop error is capped
* by the 58 mV reference drop, so from VSS the fast range overshot to VDD at
* wake-up and from VDD the slow range came down too late.
xvgfcl  vgfo   enb    vgfl   vss  sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ minimum switch
xvgfcls vgfl   range  vss    vss  sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ slow range only
xvgfch  vgfo   en     vgfh   vdd  sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ minimum switch
xvgfchf vgfh   range  vdd    vdd  sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ fast range only

* ------------------------------------------------------------------------------
* Branch DC
* ------------------------------------------------------------------------------

* The Rdc units are not diodes. Their drains meet the sinks at ndc, and a
* native follower drives vgdc from ndc. A diode-connected unit settles with its
* own gate capacitance against a weak-inversion gm (0.25 us at 5 nA), while ndc
* carries only the drains and xcdc.

* Rdc units with their own mismatch, averaged
xrdc1   ndc    vgdc   vref   vref sky130_fd_pr__pfet_01v8_lvt W=0.42 L=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ Rdc unit
xrdc2   ndc    vgdc   vref   vref sky130_fd_pr__pfet_01v8_lvt W=0.42 L=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ Rdc unit
xrdc3   ndc    vgdc   vref   vref sky130_fd_pr__pfet_01v8_lvt W=0.42 L=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ Rdc unit
xrdc4   ndc    vgdc   vref   vref sky130_fd_pr__pfet_01v8_lvt W=0.42 L=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ Rdc unit
xrdc5   ndc    vgdc   vref   vref sky130_fd_pr__pfet_01v8_lvt W=0.42 L=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ Rdc unit
xrdc6   ndc    vgdc   vref   vref sky130_fd_pr__pfet_01v8_lvt W=0.42 L=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ Rdc unit
xrdc7   ndc    vgdc   vref   vref sky130_fd_pr__pfet_01v8_lvt W=0.42 L=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ Rdc unit
xrdc8   ndc    vgdc   vref   vref sky130_fd_pr__pfet_01v8_lvt W=0.42 L=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ Rdc unit
xrdc9   ndc    vgdc   vref   vref sky130_fd_pr__pfet_01v8_lvt W=0.42 L=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ Rdc unit
xrdc10  ndc    vgdc   vref   vref sky130_fd_pr__pfet_01v8_lvt W=0.42 L=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ Rdc unit
xrdc11  ndc    vgdc   vref   vref sky130_fd_pr__pfet_01v8_lvt W=0.42 L=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ Rdc unit
xrdc12  ndc    vgdc   vref   vref sky130_fd_pr__pfet_01v8_lvt W=0.42 L=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ Rdc unit
xrdc13  ndc    vgdc   vref   vref sky130_fd_pr__pfet_01v8_lvt W=0.42 L=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ Rdc unit
xrdc14  ndc    vgdc   vref   vref sky130_fd_pr__pfet_01v8_lvt W=0.42 L=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ Rdc unit
xrdc15  ndc    vgdc   vref   vref sky130_fd_pr__pfet_01v8_lvt W=0.42 L=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ Rdc unit
xrdc16  ndc    vgdc   vref   vref sky130_fd_pr__pfet_01v8_lvt W=0.42 L=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ Rdc unit

* NMOS sinks, 43 nA per unit at tt
xnd1    nbias  nbias  vss    vss  sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ 0.68 uA reference
xnd2    nbias  nbias  vss    vss  sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnd3    nbias  nbias  vss    vss  sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnd4    nbias  nbias  vss    vss  sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnd5    nbias  nbias  vss    vss  sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnd6    nbias  nbias  vss    vss  sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnd7    nbias  nbias  vss    vss  sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnd8    nbias  nbias  vss    vss  sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnd9    nbias  nbias  vss    vss  sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnd10   nbias  nbias  vss    vss  sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnd11   nbias  nbias  vss    vss  sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnd12   nbias  nbias  vss    vss  sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnd13   nbias  nbias  vss    vss  sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnd14   nbias  nbias  vss    vss  sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnd15   nbias  nbias  vss    vss  sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnd16   nbias  nbias  vss    vss  sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnslow1 ndc    nbias  vss    vss  sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ Rdc unit current, slow range
xnslow2 ndc    nbias  vss    vss  sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnstep1 nsw    nbias  vss    vss  sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ added in the fast range
xnstep2 nsw    nbias  vss    vss  sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnstep3 nsw    nbias  vss    vss  sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnstep4 nsw    nbias  vss    vss  sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnstep5 nsw    nbias  vss    vss  sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnstep6 nsw    nbias  vss    vss  sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnstep7 nsw    nbias  vss    vss  sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnstep8 nsw    nbias  vss    vss  sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnsw    ndc    rangeb nsw    vss  sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ minimum switch

* vgdc follower
xdcfol  nfol   ndc    vgdc   vss  sky130_fd_pr__nfet_03v3_nvt W=0.42 L=0.7 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ ndc 0.3-0.7 V over the corners
xdcfsw  nfol   enb    vdd    vdd  sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ open in power-down, the native device leaks at Vgs = 0
xdcsnk1 vgdc   nbias  vss    vss  sky130_fd_pr__nfet_01v8 W=4.2 L=0.5 nf=1 ad=1.218 as=1.218 pd=8.98 ps=8.98         $ 7 uA, small gate load on nbias
xdcsnk2 vgdc   nbias  vss    vss  sky130_fd_pr__nfet_01v8 W=4.2 L=0.5 nf=1 ad=1.218 as=1.218 pd=8.98 ps=8.98
xdcsnk3 vgdc   nbias  vss    vss  sky130_fd_pr__nfet_01v8 W=4.2 L=0.5 nf=1 ad=1.218 as=1.218 pd=8.98 ps=8.98
xdcsnk4 vgdc   nbias  vss    vss  sky130_fd_pr__nfet_01v8 W=4.2 L=0.5 nf=1 ad=1.218 as=1.218 pd=8.98 ps=8.98
xcdc    ndc    vss    sky130_fd_pr__cap_mim_m3_1 W=7 L=7                                                              $ 100 fF, loop compensation

* power-down clamps
xndcl   nbias  enb    vss    vss  sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ minimum switch

* vgdc and ndc are held at VSS in power-down. At wake-up the Rdc units then
* pull ndc up hard before the loop takes over.
xdccl   vgdc   enb    vss    vss  sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ minimum switch
xndccl  ndc    enb    vss    vss  sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ minimum switch


* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
* Estimates until the block is drawn.

cwvgf   vgf    vss    100f   $ wire load estimate, vgf line to Rf and Ri
cwvgdc  vgdc   vss    50f    $ wire load estimate, vgdc line to Rdc

.ends replica
