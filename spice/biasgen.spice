* ------------------------------------------------------------------------------
* biasgen.spice : bias currents, VREF and fast-start timer
* ------------------------------------------------------------------------------

.subckt biasgen iref en range ib_pre ib_sh ib_buf ib_rep vref fs fsb fsr fsrb en_o enb_o vdd vss

* ------------------------------------------------------------------------------
* Enable buffers
* ------------------------------------------------------------------------------

* L = 0.3 keeps the off-state leakage at ff_hot in the nA range
xenb1n  enb_i  en     vss    vss  sky130_fd_pr__nfet_01v8 W=0.5 L=0.3 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58        $ light load on the en pin
xenb1p  enb_i  en     vdd    vdd  sky130_fd_pr__pfet_01v8 W=1 L=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58            $ light load on the en pin
xen2n   en_o   enb_i  vss    vss  sky130_fd_pr__nfet_01v8 W=2 L=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58            $ drives every block
xen2p   en_o   enb_i  vdd    vdd  sky130_fd_pr__pfet_01v8 W=4 L=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58            $ drives every block
xenb3n  enb_o  en_o   vss    vss  sky130_fd_pr__nfet_01v8 W=2 L=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58            $ drives every block
xenb3p  enb_o  en_o   vdd    vdd  sky130_fd_pr__pfet_01v8 W=4 L=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58            $ drives every block

* ------------------------------------------------------------------------------
* Reference and regular-cascode sinks
* ------------------------------------------------------------------------------

* The input node sits near 1.2 V at ss_cold, above what an NMOS switch can pass
* with a 1.62 V gate, so the series switch is a PMOS driven by enb_o. The pin
* never rises above the bench supply, so the switch stays off in power-down.
xrefsw  ncref  enb_o  iref   vdd  sky130_fd_pr__pfet_01v8 W=40 L=0.3 nf=4 ad=7.25 as=7.25 pd=51.45 ps=51.45         $ wide for the drop, L = 0.3 against leakage

* IREF enters a reference of long units (W = L = 8 um at 5 uA). ib_rep sets the
* replica's R one for one and the PMOS mirror sets the VREF stack current, so
* both are copies of this reference. ib_pre is one too: taken from the second
* reference it came up too late for the preamp's filtered bias at ss_cold.
* The reference cascodes are four times as wide as the output cascodes. Their
* lower Vgs takes back most of the rise in nref and keeps the iref pin near
* 1.25 V at ss_cold, below the knee of the bench mirror. The long units of the
* outputs then run 50 mV lower in Vds than the reference (0.3 % of current).
xrefc1  ncref  ncref  nref   vss  sky130_fd_pr__nfet_01v8_lvt W=80 L=0.5 nf=4 ad=14.5 as=14.5 pd=101.45 ps=101.45   $ low Vgs, keeps the iref pin low
xrefc2  ncref  ncref  nref   vss  sky130_fd_pr__nfet_01v8_lvt W=80 L=0.5 nf=4 ad=14.5 as=14.5 pd=101.45 ps=101.45
xrefc3  ncref  ncref  nref   vss  sky130_fd_pr__nfet_01v8_lvt W=80 L=0.5 nf=4 ad=14.5 as=14.5 pd=101.45 ps=101.45
xrefc4  ncref  ncref  nref   vss  sky130_fd_pr__nfet_01v8_lvt W=80 L=0.5 nf=4 ad=14.5 as=14.5 pd=101.45 ps=101.45
xrefn1  nref   nref   vss    vss  sky130_fd_pr__nfet_01v8_lvt W=8 L=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58        $ 20 uA
xrefn2  nref   nref   vss    vss  sky130_fd_pr__nfet_01v8_lvt W=8 L=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrefn3  nref   nref   vss    vss  sky130_fd_pr__nfet_01v8_lvt W=8 L=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrefn4  nref   nref   vss    vss  sky130_fd_pr__nfet_01v8_lvt W=8 L=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* copies
xrepc1  ib_rep ncref  nrep   vss  sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58       $ 10 uA, sets R
xrepc2  ib_rep ncref  nrep   vss  sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrepn1  nrep   nref   vss    vss  sky130_fd_pr__nfet_01v8_lvt W=8 L=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58        $ 10 uA, sets R
xrepn2  nrep   nref   vss    vss  sky130_fd_pr__nfet_01v8_lvt W=8 L=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpbc1   pbias  ncref  npb    vss  sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58       $ 10 uA, own PMOS mirror
xpbc2   pbias  ncref  npb    vss  sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpbn1   npb    nref   vss    vss  sky130_fd_pr__nfet_01v8_lvt W=8 L=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58        $ 10 uA, own PMOS mirror
xpbn2   npb    nref   vss    vss  sky130_fd_pr__nfet_01v8_lvt W=8 L=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xprec1  ib_pre ncref  npre   vss  sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58       $ 20 uA
xprec2  ib_pre ncref  npre   vss  sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprec3  ib_pre ncref  npre   vss  sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprec4  ib_pre ncref  npre   vss  sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpren1  npre   nref   vss    vss  sky130_fd_pr__nfet_01v8_lvt W=8 L=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58        $ 20 uA
xpren2  npre   nref   vss    vss  sky130_fd_pr__nfet_01v8_lvt W=8 L=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpren3  npre   nref   vss    vss  sky130_fd_pr__nfet_01v8_lvt W=8 L=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpren4  npre   nref   vss    vss  sky130_fd_pr__nfet_01v8_lvt W=8 L=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* The shaper, buffer and follower sinks mirror a second reference of short
* units, fed with 10 uA by the PMOS mirror. On the first reference their
* long units delayed the wake-up by 0.2 us.
xgenc1  ncas   ncas   nbias  vss  sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58       $ 10 uA, second reference
xgenc2  ncas   ncas   nbias  vss  sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xgenn1  nbias  nbias  vss    vss  sky130_fd_pr__nfet_01v8_lvt W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58        $ 10 uA, second reference
xgenn2  nbias  nbias  vss    vss  sky130_fd_pr__nfet_01v8_lvt W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* copies
xshc1   ib_sh  ncas   nsh    vss  sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58       $ 10 uA
xshc2   ib_sh  ncas   nsh    vss  sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xshn1   nsh    nbias  vss    vss  sky130_fd_pr__nfet_01v8_lvt W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58        $ 10 uA
xshn2   nsh    nbias  vss    vss  sky130_fd_pr__nfet_01v8_lvt W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xbufc1  ib_buf ncas   nbuf   vss  sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58       $ 10 uA
xbufc2  ib_buf ncas   nbuf   vss  sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xbufn1  nbuf   nbias  vss    vss  sky130_fd_pr__nfet_01v8_lvt W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58        $ 10 uA
xbufn2  nbuf   nbias  vss    vss  sky130_fd_pr__nfet_01v8_lvt W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xflc1   vref   ncas   nfl    vss  sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58       $ 60 uA follower bias
xflc2   vref   ncas   nfl    vss  sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xflc3   vref   ncas   nfl    vss  sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xflc4   vref   ncas   nfl    vss  sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xflc5   vref   ncas   nfl    vss  sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xflc6   vref   ncas   nfl    vss  sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xflc7   vref   ncas   nfl    vss  sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xflc8   vref   ncas   nfl    vss  sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xflc9   vref   ncas   nfl    vss  sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xflc10  vref   ncas   nfl    vss  sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xflc11  vref   ncas   nfl    vss  sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xflc12  vref   ncas   nfl    vss  sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xfln1   nfl    nfilt  vss    vss  sky130_fd_pr__nfet_01v8_lvt W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58        $ 60 uA follower bias
xfln2   nfl    nfilt  vss    vss  sky130_fd_pr__nfet_01v8_lvt W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xfln3   nfl    nfilt  vss    vss  sky130_fd_pr__nfet_01v8_lvt W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xfln4   nfl    nfilt  vss    vss  sky130_fd_pr__nfet_01v8_lvt W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xfln5   nfl    nfilt  vss    vss  sky130_fd_pr__nfet_01v8_lvt W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xfln6   nfl    nfilt  vss    vss  sky130_fd_pr__nfet_01v8_lvt W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xfln7   nfl    nfilt  vss    vss  sky130_fd_pr__nfet_01v8_lvt W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xfln8   nfl    nfilt  vss    vss  sky130_fd_pr__nfet_01v8_lvt W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xfln9   nfl    nfilt  vss    vss  sky130_fd_pr__nfet_01v8_lvt W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xfln10  nfl    nfilt  vss    vss  sky130_fd_pr__nfet_01v8_lvt W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xfln11  nfl    nfilt  vss    vss  sky130_fd_pr__nfet_01v8_lvt W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xfln12  nfl    nfilt  vss    vss  sky130_fd_pr__nfet_01v8_lvt W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* The follower sink is six times the reference, so its gate has its own noise
* filter. Like the VREF filter it is bypassed while fs is high.
xnfr    nbias  ncas   nfilt  vss  sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ tens of MOhm near threshold
xnbypn  nbias  fs     nfilt  vss  sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ small charge injection
xnbypp  nbias  fsb    nfilt  vdd  sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ small charge injection
xcnflt  nfilt  vss    sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2                                                      $ 1 pF

* power-down clamps
xnbcl   nbias  enb_o  vss    vss  sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ minimum switch
xnfcl   nfilt  enb_o  vss    vss  sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ minimum switch
xnccl   ncas   enb_o  vss    vss  sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ minimum switch
xnrcl   nref   enb_o  vss    vss  sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ minimum switch
xncrcl  ncref  enb_o  vss    vss  sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ minimum switch
xpbcl   pbias  en_o   vdd    vdd  sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ minimum switch

* ------------------------------------------------------------------------------
* PMOS mirror
* ------------------------------------------------------------------------------

xpbd1   pbias  pbias  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ 1 uA per unit
xpbd2   pbias  pbias  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpbd3   pbias  pbias  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpbd4   pbias  pbias  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpbd5   pbias  pbias  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpbd6   pbias  pbias  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpbd7   pbias  pbias  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpbd8   pbias  pbias  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpbd9   pbias  pbias  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpbd10  pbias  pbias  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpstk1  nstk   pbias  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ 20 uA into the stack
xpstk2  nstk   pbias  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpstk3  nstk   pbias  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpstk4  nstk   pbias  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpstk5  nstk   pbias  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpstk6  nstk   pbias  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpstk7  nstk   pbias  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpstk8  nstk   pbias  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpstk9  nstk   pbias  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpstk10 nstk   pbias  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpstk11 nstk   pbias  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpstk12 nstk   pbias  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpstk13 nstk   pbias  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpstk14 nstk   pbias  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpstk15 nstk   pbias  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpstk16 nstk   pbias  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpstk17 nstk   pbias  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpstk18 nstk   pbias  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpstk19 nstk   pbias  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpstk20 nstk   pbias  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpgen1  ncas   pbias  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ 10 uA into the second reference
xpgen2  ncas   pbias  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpgen3  ncas   pbias  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpgen4  ncas   pbias  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpgen5  ncas   pbias  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpgen6  ncas   pbias  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpgen7  ncas   pbias  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpgen8  ncas   pbias  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpgen9  ncas   pbias  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpgen10 ncas   pbias  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xptmr   tcap   pbias  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ 1 uA timer current

* Low-Vt PMOS sources leak about 0.3 uA into the stack at ff_hot with their
* gates at VDD, so the stack feed has its own power-down switch.
xstksw  vstack enb_o  nstk   vdd  sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58           $ small drop at 20 uA

* ------------------------------------------------------------------------------
* VREF
* ------------------------------------------------------------------------------

* MA runs near its zero-temperature-coefficient current density, so its Vgs
* holds 0.9 V over temperature and process. MB and the follower run at the
* same current density with the same source level, so their Vgs cancel.
xma     vza    vza    vss    vss  sky130_fd_pr__nfet_01v8 W=6.5 L=4 nf=2 ad=1.4137 as=1.4137 pd=10.62 ps=10.62      $ 20 uA, Vgs 0.87 V at tt
xmb     vstack vstack vza    vss  sky130_fd_pr__nfet_03v3_nvt W=80 L=0.9 nf=4 ad=14.5 as=14.5 pd=101.45 ps=101.45   $ 20 uA, density of the follower

* noise filter, bypassed while fs is high
xfilt   vstack vss    vgate  vdd  sky130_fd_pr__pfet_01v8 W=0.42 L=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ about 20 MOhm
xbypn   vstack fs     vgate  vss  sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ small charge injection
xbypp   vstack fsb    vgate  vdd  sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ small charge injection
xcgate  vgate  vss    sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2                                                      $ 1 pF, settles within fs
xvgcl   vgate  enb_o  vss    vss  sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ minimum switch

* follower, 20 uA per instance
xmf1    vdd    vgate  vref   vss  sky130_fd_pr__nfet_03v3_nvt W=80 L=0.9 nf=4 ad=14.5 as=14.5 pd=101.45 ps=101.45   $ weak inversion, low output resistance
xmf2    vdd    vgate  vref   vss  sky130_fd_pr__nfet_03v3_nvt W=80 L=0.9 nf=4 ad=14.5 as=14.5 pd=101.45 ps=101.45   $ weak inversion, low output resistance
xmf3    vdd    vgate  vref   vss  sky130_fd_pr__nfet_03v3_nvt W=80 L=0.9 nf=4 ad=14.5 as=14.5 pd=101.45 ps=101.45   $ weak inversion, low output resistance
xcref   vref   vss    sky130_fd_pr__cap_mim_m3_1 W=50 L=50                                                          $ 5 pF decoupling

* ------------------------------------------------------------------------------
* Supply detector
* ------------------------------------------------------------------------------

* A 5:7 divider of VDD is compared with vza, the unfiltered copy of VREF, so
* the rising trip sits near 1.5 V at every corner. VREF itself must not be used:
* its filter is bypassed only while fs is high, and at ss_cold a supply ramp
* then left VREF low, the supply read as good, and fs never came. Once the
* supply is good, one top unit is shorted and the falling trip moves to about
* 1.4 V, so a 100 mV supply step at 1.62 V does not restart the window. The
* divider and the comparator tail are off in power-down.
xdsw    dtop   enb_o  vdd    vdd  sky130_fd_pr__pfet_01v8 W=1 L=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58            $ opens the divider in power-down
xdrt1   dtop   dhys   vss    sky130_fd_pr__res_high_po w=0.35 l=70                                                   $ 71 kOhm unit, 2 uA in the divider
xdrt2   dhys   dt2    vss    sky130_fd_pr__res_high_po w=0.35 l=70                                                   $ divider unit
xdrt3   dt2    dt3    vss    sky130_fd_pr__res_high_po w=0.35 l=70                                                   $ divider unit
xdrt4   dt3    dt4    vss    sky130_fd_pr__res_high_po w=0.35 l=70                                                   $ divider unit
xdrt5   dt4    vdiv   vss    sky130_fd_pr__res_high_po w=0.35 l=70                                                   $ divider unit
xdrb1   vdiv   db1    vss    sky130_fd_pr__res_high_po w=0.35 l=70                                                   $ divider unit
xdrb2   db1    db2    vss    sky130_fd_pr__res_high_po w=0.35 l=70                                                   $ divider unit
xdrb3   db2    db3    vss    sky130_fd_pr__res_high_po w=0.35 l=70                                                   $ divider unit
xdrb4   db3    db4    vss    sky130_fd_pr__res_high_po w=0.35 l=70                                                   $ divider unit
xdrb5   db4    db5    vss    sky130_fd_pr__res_high_po w=0.35 l=70                                                   $ divider unit
xdrb6   db5    db6    vss    sky130_fd_pr__res_high_po w=0.35 l=70                                                   $ divider unit
xdrb7   db6    vss    vss    sky130_fd_pr__res_high_po w=0.35 l=70                                                   $ divider unit
xdhys   dtop   nok    dhys   vdd  sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ shorts one unit once the supply is good

* comparator
* The output copy is 10 % wider than the diode, so with no tail current the
* output rests high and the supply reads as not good.
xdtail  dtail  nref   vss    vss  sky130_fd_pr__nfet_01v8_lvt W=1.6 L=8 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78      $ 1 uA, a fifth of the long unit
xdin1   dmir   vza    dtail  vss  sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ low offset
xdin2   dcmp   vdiv   dtail  vss  sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ low offset
xdld    dmir   dmir   vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58          $ mirror load
xdlo    dcmp   dmir   vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=2.2 L=1 nf=1 ad=0.638 as=0.638 pd=4.78 ps=4.78      $ 10 % skew, rests not good
xdcl    dcmp   en_o   vdd    vdd  sky130_fd_pr__pfet_01v8 W=0.42 L=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ holds the output in power-down

* ok = NOT dcmp, nok = NOT ok
xdok1n  ok     dcmp   vss    vss  sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ minimum
xdok1p  ok     dcmp   vdd    vdd  sky130_fd_pr__pfet_01v8 W=0.84 L=0.3 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26     $ minimum
xdok2n  nok    ok     vss    vss  sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ minimum
xdok2p  nok    ok     vdd    vdd  sky130_fd_pr__pfet_01v8 W=0.84 L=0.3 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26     $ minimum

* ------------------------------------------------------------------------------
* RANGE edge detector
* ------------------------------------------------------------------------------

* The slow inverter delays RANGE by 90 to 240 ns over the corners. While the
* pin and its delayed copy differ, one of the two series pairs below empties
* the timer capacitor, which restarts the window as an enable does.
xrg1n   rngb   range  vss    vss  sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ light load on the range pin
xrg1p   rngb   range  vdd    vdd  sky130_fd_pr__pfet_01v8 W=0.84 L=0.3 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26     $ light load on the range pin
xrg2n   rng    rngb   vss    vss  sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ minimum
xrg2p   rng    rngb   vdd    vdd  sky130_fd_pr__pfet_01v8 W=0.84 L=0.3 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26     $ minimum

* Each side is two L = 10 um devices in series. A single L = 20 um device
* left the power-down operating point without a solution at ss_cold.
xrgdn1  rdly   rngb   nrgd   vss  sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ slow edge into crdly
xrgdn2  nrgd   rngb   vss    vss  sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ slow edge into crdly
xrgdp1  rdly   rngb   prgd   vdd  sky130_fd_pr__pfet_01v8 W=2.5 L=10 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58        $ slow edge into crdly
xrgdp2  prgd   rngb   vdd    vdd  sky130_fd_pr__pfet_01v8 W=2.5 L=10 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58        $ slow edge into crdly
xcrdly  rdly   vss    sky130_fd_pr__cap_mim_m3_1 W=10 L=10                                                          $ 0.2 pF
xrg3n   rdlyb  rdly   vss    vss  sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ minimum
xrg3p   rdlyb  rdly   vdd    vdd  sky130_fd_pr__pfet_01v8 W=0.84 L=0.3 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    $ minimum
xrg4n   rdlyd  rdlyb  vss    vss  sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ minimum
xrg4p   rdlyd  rdlyb  vdd    vdd  sky130_fd_pr__pfet_01v8 W=0.84 L=0.3 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    $ minimum

* rising edge: rng high, rdlyd still low
xrgr1   tcap   rng    nrgr   vss  sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ empties 1.43 pF in a few ns
xrgr2   nrgr   rdlyb  vss    vss  sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ empties 1.43 pF in a few ns

* falling edge: rng low, rdlyd still high
xrgf1   tcap   rngb   nrgf   vss  sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ empties 1.43 pF in a few ns
xrgf2   nrgf   rdlyd  vss    vss  sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ empties 1.43 pF in a few ns

* ------------------------------------------------------------------------------
* Fast-start timer
* ------------------------------------------------------------------------------

* The capacitor is compared with vza, the unfiltered copy of VREF, which holds
* 0.85 to 0.89 V over process, supply and temperature. The window therefore
* does not follow VDD and spreads with the MIM capacitance only: fs falls 0.82
* to 1.13 us after EN (up to 1.21 us after a RANGE edge). An inverter
* threshold, half of VDD, made it longest with high capacitance at 1.98 V.
xctmr   tcap   vss    sky130_fd_pr__cap_mim_m3_1 W=22.05 L=22.05                                                    $ 1 pF, fs falls 0.96 us after EN at tt
xtdis   tcap   enb_o  vss    vss  sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ empties the capacitor in power-down
xtsup   tcap   nok    vss    vss  sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ holds the timer until the supply is good

* comparator, t1 high while tcap is below vza, as the supply detector's. Its
* tail is off and t1 is held low until the supply is good, as an inverter's
* output was with tcap at VDD while VDD is still low. With t1 held high instead,
* fs and fsr rose near 0.4 V on a 1 ms supply ramp, and the channel's transient
* ran over 7 minutes instead of 43 s. After EN fs therefore rises once the
* detector reads the supply good, about 0.1 us later; the window's end is set by
* tcap, which xtsup holds until then, as before.
xt1tl   t1t    nref   t1s    vss  sky130_fd_pr__nfet_01v8_lvt W=1.6 L=8 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78      $ 1 uA, as xdtail
xt1ts   t1s    ok     vss    vss  sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ tail off until the supply is good
xt1ia   t1m    vza    t1t    vss  sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ low offset, as xdin1
xt1ib   t1     tcap   t1t    vss  sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ low offset, as xdin2
xt1ld   t1m    t1m    vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58          $ mirror load
xt1lo   t1     t1m    vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58          $ mirror load
xt1cl   t1     nok    vss    vss  sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ holds t1 low in power-down and until the supply is good
xt2n    t2     t1     vss    vss  sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ minimum
xt2p    t2     t1     vdd    vdd  sky130_fd_pr__pfet_01v8 W=0.84 L=0.3 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26     $ minimum

* fsi = NOR(t2, enb_o)
xnor1n  fsi    t2     vss    vss  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ minimum
xnor2n  fsi    enb_o  vss    vss  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ minimum
xnor1p  fsi    t2     nnor   vdd  sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94    $ stacked pair
xnor2p  nnor   enb_o  vdd    vdd  sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94    $ stacked pair

xfsbn   fsb    fsi    vss    vss  sky130_fd_pr__nfet_01v8 W=1 L=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58            $ drives the switches of two blocks
xfsbp   fsb    fsi    vdd    vdd  sky130_fd_pr__pfet_01v8 W=2 L=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58            $ drives the switches of two blocks
xfsn    fs     fsb    vss    vss  sky130_fd_pr__nfet_01v8 W=2 L=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58            $ drives the switches of two blocks
xfsp    fs     fsb    vdd    vdd  sky130_fd_pr__pfet_01v8 W=4 L=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58            $ drives the switches of two blocks

* ------------------------------------------------------------------------------
* Shaper reset delay
* ------------------------------------------------------------------------------

* The shaper reset opens about 0.47 us after fs falls at tt, 1.43 us after EN
* (1.22 to 1.67 us over process, supply and temperature, with the same vza
* comparison as the window). The reset is then open and the Rf and Ri gates and
* the replica midpoint are sampled at least 0.32 us before a pulse 2 us after
* EN, and 0.23 us before one 2 us after a RANGE edge. A second capacitor, held
* empty while fs is high, is charged from its own 1 uA copy.
xptmr2  rcap   pbias  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ 1 uA, as the timer
xcrdl   rcap   vss    sky130_fd_pr__cap_mim_m3_1 W=15.83 L=15.83                                                    $ 0.52 pF, 0.47 us at tt
xrdis1  rcap   fsi    vss    vss  sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ held empty while fs is high
xrdis2  rcap   enb_o  vss    vss  sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ empties the capacitor in power-down

* comparator, as the timer's
xr1tl   r1t    nref   r1s    vss  sky130_fd_pr__nfet_01v8_lvt W=1.6 L=8 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78      $ 1 uA, as xdtail
xr1ts   r1s    ok     vss    vss  sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ as xt1ts
xr1ia   r1m    vza    r1t    vss  sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ low offset, as xdin1
xr1ib   r1     rcap   r1t    vss  sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ low offset, as xdin2
xr1ld   r1m    r1m    vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58          $ mirror load
xr1lo   r1     r1m    vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58          $ mirror load
xr1cl   r1     nok    vss    vss  sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ as xt1cl
xr2n    r2     r1     vss    vss  sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ minimum
xr2p    r2     r1     vdd    vdd  sky130_fd_pr__pfet_01v8 W=0.84 L=0.3 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26     $ minimum

* fsri = NOR(r2, enb_o)
xrnor1n fsri   r2     vss    vss  sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ minimum
xrnor2n fsri   enb_o  vss    vss  sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ minimum
xrnor1p fsri   r2     nrnor  vdd  sky130_fd_pr__pfet_01v8 W=1.68 L=0.3 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94    $ stacked pair
xrnor2p nrnor  enb_o  vdd    vdd  sky130_fd_pr__pfet_01v8 W=1.68 L=0.3 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94    $ stacked pair

xfsrbn  fsrb   fsri   vss    vss  sky130_fd_pr__nfet_01v8 W=0.5 L=0.3 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58        $ one switch pair
xfsrbp  fsrb   fsri   vdd    vdd  sky130_fd_pr__pfet_01v8 W=1 L=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58            $ one switch pair
xfsrn   fsr    fsrb   vss    vss  sky130_fd_pr__nfet_01v8 W=0.5 L=0.3 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58        $ one switch pair
xfsrp   fsr    fsrb   vdd    vdd  sky130_fd_pr__pfet_01v8 W=1 L=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58            $ one switch pair


* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
* Estimates until the block is drawn.

cwvref  vref   vss    100f   $ wire load estimate, VREF line to shaper and replica

.ends biasgen
