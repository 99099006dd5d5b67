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
xrefsw  ncas   enb_o  iref   vdd  sky130_fd_pr__pfet_01v8 W=40 L=0.3 nf=4 ad=7.25 as=7.25 pd=51.45 ps=51.45         $ wide for the drop, L = 0.3 against leakage
xrefc   ncas   ncas   nbias  vss  sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=4   $ wide, keeps the iref pin low
xrefn   nbias  nbias  vss    vss  sky130_fd_pr__nfet_01v8_lvt W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4    $ 5 uA per unit, low Vgs

* outputs, 5 uA per unit
xprec   ib_pre ncas   npre   vss  sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=4   $ 20 uA
xpren   npre   nbias  vss    vss  sky130_fd_pr__nfet_01v8_lvt W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4    $ 20 uA
xshc    ib_sh  ncas   nsh    vss  sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=2   $ 10 uA
xshn    nsh    nbias  vss    vss  sky130_fd_pr__nfet_01v8_lvt W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2    $ 10 uA
xbufc   ib_buf ncas   nbuf   vss  sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=2   $ 10 uA
xbufn   nbuf   nbias  vss    vss  sky130_fd_pr__nfet_01v8_lvt W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2    $ 10 uA
xrepc   ib_rep ncas   nrep   vss  sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=2   $ 10 uA
xrepn   nrep   nbias  vss    vss  sky130_fd_pr__nfet_01v8_lvt W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2    $ 10 uA
xpbc    pbias  ncas   npb    vss  sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=2   $ 10 uA, own PMOS mirror
xpbn    npb    nbias  vss    vss  sky130_fd_pr__nfet_01v8_lvt W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2    $ 10 uA, own PMOS mirror
xflc    vref   ncas   nfl    vss  sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=12  $ 60 uA follower bias
xfln    nfl    nfilt  vss    vss  sky130_fd_pr__nfet_01v8_lvt W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=12   $ 60 uA follower bias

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
xpbcl   pbias  en_o   vdd    vdd  sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ minimum switch

* ------------------------------------------------------------------------------
* PMOS mirror
* ------------------------------------------------------------------------------

xpbd    pbias  pbias  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=10     $ 1 uA per unit
xpstk1  nstk   pbias  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=10     $ 10 uA into the stack
xpstk2  nstk   pbias  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=10     $ 10 uA into the stack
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
* Fast-start timer
* ------------------------------------------------------------------------------

* The threshold of t1 scales with VDD, which offsets the MIM spread at the
* paired corners (low VDD with high capacitance and the reverse).
xctmr   tcap   vss    sky130_fd_pr__cap_mim_m3_1 W=24.6 L=24.6                                                      $ 1.24 pF, 1 us at tt
xtdis   tcap   enb_o  vss    vss  sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ empties the capacitor in power-down

xt1n    t1     tcap   vss    vss  sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ weak, slow input ramp
xt1p    t1     tcap   vdd    vdd  sky130_fd_pr__pfet_01v8 W=1.2 L=0.5 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98        $ weak, slow input ramp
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

* shaper reset
xfsrbn  fsrb   fsi    vss    vss  sky130_fd_pr__nfet_01v8 W=0.5 L=0.3 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58        $ one switch pair
xfsrbp  fsrb   fsi    vdd    vdd  sky130_fd_pr__pfet_01v8 W=1 L=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58            $ one switch pair
xfsrn   fsr    fsrb   vss    vss  sky130_fd_pr__nfet_01v8 W=0.5 L=0.3 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58        $ one switch pair
xfsrp   fsr    fsrb   vdd    vdd  sky130_fd_pr__pfet_01v8 W=1 L=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58            $ one switch pair


* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
* Estimates until the block is drawn.

cwvref  vref   vss    100f   $ wire load estimate, VREF line to shaper and replica

.ends biasgen
