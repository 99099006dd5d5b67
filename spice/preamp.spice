* ------------------------------------------------------------------------------
* preamp.spice : charge-sensitive preamplifier, folded cascode
* ------------------------------------------------------------------------------

.subckt preamp in out fb ibias vgf vref fs fsb fsr fsrb en enb vdd vss

* ------------------------------------------------------------------------------
* Local bias
* ------------------------------------------------------------------------------

* mirror input and copies
xmib    ibias  ibias  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=40 L=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74      $ 20 uA, pin above 0.5 V at ss_cold
xmnref  nbias  ibias  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=20 L=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16      $ 10 uA
xmncas  ncas   ibias  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58     $ 5 uA
xmicas  icasd  ibias  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=40 L=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74      $ 20 uA, slews the decoupling

* nmos mirror gate
xmnb    nbias  nbias  vss    vss  sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58         $ 10 uA
xmpcas  pcasd  nbias  vss    vss  sky130_fd_pr__nfet_01v8 W=20 L=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16         $ 20 uA

* pref branch, ten units
xmpref1  pref   nbias  vss    vss  sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58         $ 10 uA each
xmpref2  pref   nbias  vss    vss  sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpref3  pref   nbias  vss    vss  sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpref4  pref   nbias  vss    vss  sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpref5  pref   nbias  vss    vss  sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpref6  pref   nbias  vss    vss  sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpref7  pref   nbias  vss    vss  sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpref8  pref   nbias  vss    vss  sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpref9  pref   nbias  vss    vss  sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpref10 pref   nbias  vss    vss  sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* pmos source gate, same density as the source
xmpb1    pref   pref   vdd    vdd  sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ each 1/260 of source
xmpb2    pref   pref   vdd    vdd  sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpb3    pref   pref   vdd    vdd  sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpb4    pref   pref   vdd    vdd  sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpb5    pref   pref   vdd    vdd  sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpb6    pref   pref   vdd    vdd  sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpb7    pref   pref   vdd    vdd  sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpb8    pref   pref   vdd    vdd  sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpb9    pref   pref   vdd    vdd  sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpb10   pref   pref   vdd    vdd  sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* source gate filter
* The mirror gain carries the bias chain noise into the input branch, so the
* source gate sits behind a 3 us filter. The filter cannot settle in the
* fast-start window, so it is bypassed while fs is high and the pref branch
* slews pbias itself. The branch runs at 100 uA for that, and pbias is left at
* the level of its own diodes, mismatch included, when the bypass opens.
xrfilt1 pref   vdd    rf1    vss  sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ about 150 kOhm each
xrfilt2 rf1    vdd    rf2    vss  sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrfilt3 rf2    vdd    rf3    vss  sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrfilt4 rf3    vdd    pbias  vss  sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcfilt  pbias  vdd    sky130_fd_pr__cap_mim_m3_1 W=50 L=50

* pbias fast start
xswpb   pref   fs     pbias  vss  sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswpbd  pbias  fsb    pbias  vss  sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58    $ half-size dummy
xgfd    nbias  fsb    nbias  vss  sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58        $ half-size dummy of xswnfilt

* sink gate filter, same reason
xrnfilt nbias  vdd    nsink  vss  sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ about 150 kOhm
xswnfilt nbias fs     nsink  vss  sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58        $ body effect at ss_cold
xswnd   nsink  fsb    nsink  vss  sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58        $ half-size dummy
xcnfilt nsink  vss    sky130_fd_pr__cap_mim_m3_1 W=30 L=30

* cascode gates
xmpcd   pcasd  pcasd  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58     $ weak diode, sets source headroom
xmncd   ncas   ncas   vss    vss  sky130_fd_pr__nfet_01v8 W=1.5 L=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58    $ regular vt over lvt cascode
xmicd   icasd  icasd  icasr  vss  sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ input cascode replica
xmicr   icasr  icasr  vss    vss  sky130_fd_pr__nfet_01v8 W=20 L=0.3 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16       $ input replica, same density

* cascode gate filters
* Noise on icas reaches the input through the gate-drain capacitance of the
* input device, so both cascode gates are filtered. Each filter is bypassed
* while fs is high, so the generator slews its own capacitor.
xrpcas  pcasd  vdd    pcas   vss  sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ about 150 kOhm
xswpcas pcasd  fs     pcas   vss  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xricas  icasd  vss    icas   vdd  sky130_fd_pr__pfet_01v8 W=0.42 L=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ gate low, icas sits near VDD
xswicas icasd  fsb    icas   vdd  sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Amplifier
* ------------------------------------------------------------------------------

xmin    drain  in     vss    vss  sky130_fd_pr__nfet_01v8 W=2400 L=0.3 nf=240 ad=348 as=350.9 pd=2470 ps=2490  $ thermal ENC, 2.5 mA
xmic    fold   icas   drain  vss  sky130_fd_pr__nfet_01v8_lvt W=1000 L=0.5 nf=100 ad=145 as=147.9 pd=1029 ps=1050  $ keeps the fold swing off the input
xmsrc   fold   pbias  vdd    vdd  sky130_fd_pr__pfet_01v8 W=325 L=1 nf=26 ad=47.12 as=50.75 pd=332.5 ps=358.1    $ gm/ID 3.5, low noise
xmpc    out    pcas   fold   vdd  sky130_fd_pr__pfet_01v8_lvt W=200 L=1 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4  $ 100 uA, fold pole
xmnc    out    ncas   sink   vss  sky130_fd_pr__nfet_01v8_lvt W=40 L=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74  $ lvt for headroom
xmsink  sink   nsink  vss    vss  sky130_fd_pr__nfet_01v8 W=100 L=1 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5  $ 100 uA

* The loop crosses near the fold pole without it.
xcout   out    vss    sky130_fd_pr__cap_mim_m3_1 W=16 L=16                                                 $ 0.5 pF, phase margin

* cascode gate decoupling
* The pcas decoupling is split between VDD and VSS, so the folding node takes
* about two thirds of the supply ripple at 1 MHz. On VDD alone the fold follows
* the supply, couples through the gate-drain capacitance of xmic onto icas, and
* the input drain moves by 6 % of the ripple, which reaches the input through
* the gate-drain capacitance of xmin. On VSS alone the source current follows
* the ripple. Split about evenly, the two errors largely cancel at the output.
* The split is set for the drawn core, where an even split left 27 and 17 dB at
* 1 MHz at tt (doc/notes/preamp-supply-rejection.md).
xdecicas  icas  vss    sky130_fd_pr__cap_mim_m3_1 W=45 L=45
xdecpcas1 pcas  vdd    sky130_fd_pr__cap_mim_m3_1 W=24 L=24
xdecpcas2 pcas  vss    sky130_fd_pr__cap_mim_m3_1 W=21.1 L=21.1
xdecncas  ncas  vss    sky130_fd_pr__cap_mim_m3_1 W=16 L=16

* ------------------------------------------------------------------------------
* Feedback
* ------------------------------------------------------------------------------

* The drawn wiring adds about 12 fF from in to fb, gf and rfmid, so the MIM
* is 88 fF and Cf is 100 fF in the drawn core.
xcf     in     fb     sky130_fd_pr__cap_mim_m3_1 W=6.48 L=6.48  $ Cf, halves the Rf noise

* Rf is two units in series, so Rf*Cf keeps the time constant the replica sets.
* Both units share an isolated p-well tied to IN, which removes their body
* effect. The extraction keeps the p-well to deep n-well junction as its
* capacitance, and the deep n-well diode to the substrate is in channel.spice,
* because the extraction has no device for it.
xrf1    fb     gf     rfmid  in   sky130_fd_pr__nfet_01v8_lvt W=0.5 L=3.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ Rf unit
xrf2    rfmid  gf     in     in   sky130_fd_pr__nfet_01v8_lvt W=0.5 L=3.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ Rf unit

* Rf gate divider
* With the bodies of Rf and Ri on their own wells, the gate follows about half
* of the output swing, which cancels the even-order error of both. The count,
* ten units to fb and eight to VSS, is set for the drawn gf node, whose wiring
* runs between fb shields and adds about 18 fF to fb and 42 fF to AC ground.
* The units sit in one mirror-symmetric row.
xcgf1   gf     fb     sky130_fd_pr__cap_mim_m3_1 W=2.3 L=2.3   $ 12 fF unit
xcgf2   gf     fb     sky130_fd_pr__cap_mim_m3_1 W=2.3 L=2.3
xcgf3   gf     fb     sky130_fd_pr__cap_mim_m3_1 W=2.3 L=2.3
xcgf4   gf     fb     sky130_fd_pr__cap_mim_m3_1 W=2.3 L=2.3
xcgf5   gf     fb     sky130_fd_pr__cap_mim_m3_1 W=2.3 L=2.3
xcgf6   gf     fb     sky130_fd_pr__cap_mim_m3_1 W=2.3 L=2.3
xcgf7   gf     fb     sky130_fd_pr__cap_mim_m3_1 W=2.3 L=2.3
xcgf8   gf     fb     sky130_fd_pr__cap_mim_m3_1 W=2.3 L=2.3
xcgf9   gf     fb     sky130_fd_pr__cap_mim_m3_1 W=2.3 L=2.3
xcgf10  gf     fb     sky130_fd_pr__cap_mim_m3_1 W=2.3 L=2.3
xcgs1   gf     vss    sky130_fd_pr__cap_mim_m3_1 W=2.3 L=2.3
xcgs2   gf     vss    sky130_fd_pr__cap_mim_m3_1 W=2.3 L=2.3
xcgs3   gf     vss    sky130_fd_pr__cap_mim_m3_1 W=2.3 L=2.3
xcgs4   gf     vss    sky130_fd_pr__cap_mim_m3_1 W=2.3 L=2.3
xcgs5   gf     vss    sky130_fd_pr__cap_mim_m3_1 W=2.3 L=2.3
xcgs6   gf     vss    sky130_fd_pr__cap_mim_m3_1 W=2.3 L=2.3
xcgs7   gf     vss    sky130_fd_pr__cap_mim_m3_1 W=2.3 L=2.3
xcgs8   gf     vss    sky130_fd_pr__cap_mim_m3_1 W=2.3 L=2.3

* Rf gate precharge and hold
* The gate follows vgf until fsr falls, about 0.47 us after the reset opens, so the
* servo has settled when it is sampled. The n-wells sit at vgf so that no
* junction on gf is biased, and the gate holds its charge between windows.
xgfsw   vgf    fsrb   gf     vgf  sky130_fd_pr__pfet_01v8 W=2.52 L=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62  $ wide, its release charge offsets the fsr wiring onto gf
xgfdm   gf     fsr    gf     vgf  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ half-size dummy
xgfdv   vgf    fsr    vgf    vgf  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ takes back the kick on vgf
xgfhold gf     vgf    vgf    vgf  sky130_fd_pr__pfet_01v8 W=0.42 L=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ off device, sets the DC level

* reset switch, transmission gate for charge balance
xswn    fb     fs     in     vss  sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswp    fb     fsb    in     vdd  sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Power-down clamps
* ------------------------------------------------------------------------------

xoffibias ibias en     vdd    vdd  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoffpref pref   en     vdd    vdd  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoffpbias pbias en     vdd    vdd  sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ long, leaks into the 600 kOhm filter
xoffpcas pcas   en     vdd    vdd  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoffnbias nbias  enb    vss    vss  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoffnsink nsink  enb    vss    vss  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoffncas ncas   enb    vss    vss  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xofficas icas   enb    vss    vss  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42


.ends preamp
