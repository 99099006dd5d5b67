* ------------------------------------------------------------------------------
* replica.spice : gate bias for the Rf, Ri and Rdc MOS resistors
* ------------------------------------------------------------------------------

.subckt replica ibias range vref sense vgf vgfo vgdc fs fsb en enb vdd vss

* ------------------------------------------------------------------------------
* Range inverter
* ------------------------------------------------------------------------------

xrngn   rangeb range  vss    vss  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ minimum
xrngp   rangeb range  vdd    vdd  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    $ minimum

* ------------------------------------------------------------------------------
* PMOS mirror
* ------------------------------------------------------------------------------

xpin    ibias  ibias  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=58     $ 10 uA, pin near VDD - 0.45 V
xpincl  ibias  en     vdd    vdd  sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ minimum switch

xpwid   nwid   ibias  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=24     $ 4.1 uA Widlar reference
xpcopy  vcopy  ibias  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=23     $ copy current less the fast Rf current
xpfol   vgfo   ibias  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=24     $ follower bias, triode at ss_cold
xpdc    nbias  ibias  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4      $ Rdc mirror reference

* ------------------------------------------------------------------------------
* Temperature-tracking current
* ------------------------------------------------------------------------------

* The mix mirror uses narrow units because its 62 gates are charged by the
* Widlar current alone at wake-up. With the wide unit pmix took 0.45 us to settle.

* The Rf diode current rises with temperature to offset the falling mobility.
* high_po is used because the xhigh_po model carries no temperature
* coefficient in ngspice, so its drift could not be checked.

xnwid1  nwid   nwid   vss    vss  sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58           $ weak inversion
xnwid2  nwid   nwid   vss    vss  sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58           $ weak inversion
xnptat  pmix   nwid   nsrc   vss  sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=32     $ K = 16, weak inversion
xrptat  nsrc   vss    vss    sky130_fd_pr__res_high_po w=0.69 l=50                                                   $ 24 kOhm
xnwcl   nwid   enb    vss    vss  sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ minimum switch

xpmix   pmix   pmix   vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=24     $ 4.1 uA at tt
xpmcl   pmix   en     vdd    vdd  sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ minimum switch
xpslow  nfeed  pmix   vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=3      $ Rf diode current, slow range
xpslow2 nfeed  pmix   vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2.8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ trims slow peaking to 76 ns
xpstep  nstep  pmix   vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=41     $ added in the fast range

* ------------------------------------------------------------------------------
* Branch F
* ------------------------------------------------------------------------------

* The step current goes to the Rf units in the fast range and to the copy in
* the slow range, so the copy current does not depend on the range.
xsfast  nfeed  range  nstep  vdd  sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ minimum switch
xsslow  vcopy  rangeb nstep  vdd  sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ matches xsfast

xrf1    nfeed  vgf    vcopy  vcopy sky130_fd_pr__nfet_01v8_lvt W=0.5 L=3.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58    $ Rf unit
xrf2    nfeed  vgf    vcopy  vcopy sky130_fd_pr__nfet_01v8_lvt W=0.5 L=3.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58    $ Rf unit
xrf3    nfeed  vgf    vcopy  vcopy sky130_fd_pr__nfet_01v8_lvt W=0.5 L=3.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58    $ Rf unit
xrf4    nfeed  vgf    vcopy  vcopy sky130_fd_pr__nfet_01v8_lvt W=0.5 L=3.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58    $ Rf unit

* vgf sits within 70 mV of VDD at ss_cold, too close for a current source.
* The feed therefore drives the Rf drains at nfeed, and a PMOS follower lifts
* vgf one Vsg above it, which leaves the feed sources 0.4 V of headroom.
xfol    vss    nfeed  vgfo   vgfo sky130_fd_pr__pfet_01v8_lvt W=10 L=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ lifts vgf above the feed
xcfeed  nfeed  vss    sky130_fd_pr__cap_mim_m3_1 W=5 L=5                                                            $ 50 fF, loop compensation

* wake-up kick
* In the slow range the feed alone needs 0.3 us to lift nfeed from VSS. The
* kick charges it to about VREF - Vgs(lvt) and is off well below the final level.
xkick   nkick  vref   nfeed  vss  sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ 10 uA order at start
xkicksw nkick  enb    vdd    vdd  sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ open in power-down
xfdcl   nfeed  enb    vss    vss  sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ minimum switch

xcopy   vcopy  vcopy  vss    vss  sky130_fd_pr__nfet_01v8 W=10 L=0.3 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58           $ preamp input finger, 1.04 uA/um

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
xnd     nbias  nbias  vss    vss  sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16  $ 0.68 uA reference
xnslow  ndc    nbias  vss    vss  sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2   $ Rdc unit current, slow range
xnstep  nsw    nbias  vss    vss  sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8   $ added in the fast range
xnsw    ndc    rangeb nsw    vss  sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ minimum switch

* vgdc follower
xdcfol  nfol   ndc    vgdc   vss  sky130_fd_pr__nfet_03v3_nvt W=0.42 L=0.7 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ ndc 0.3-0.7 V over the corners
xdcfsw  nfol   enb    vdd    vdd  sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ open in power-down, the native device leaks at Vgs = 0
xdcsnk  vgdc   nbias  vss    vss  sky130_fd_pr__nfet_01v8 W=4.2 L=0.5 nf=1 ad=1.218 as=1.218 pd=8.98 ps=8.98 m=4     $ 7 uA, small gate load on nbias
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
