* ------------------------------------------------------------------------------
* shaper.spice : CR-RC shaper, folded-cascode integrator
* ------------------------------------------------------------------------------

.subckt shaper in out fb vref ibias vgf vgdc fs fsb fsr fsrb en enb vdd vss

* ------------------------------------------------------------------------------
* Input network
* ------------------------------------------------------------------------------
* Ri is five unit resistors kept as separate instances, so each one draws its
* own mismatch like Rf in the preamp. They share an isolated p-well tied to
* mid, the side of Ci, inside a deep n-well at VREF. With the well on the
* input side the body followed the signal and linearity_fast rose to 10 %. The
* p-well junction is its capacitance at 0.25 V reverse bias, because the kit's
* pw2dn diode model slows every transient about tenfold.

xri1    in     gi     mid   mid   sky130_fd_pr__nfet_01v8_lvt  W=0.5   L=3.5   nf=1   ad=0.145   as=0.145   pd=1.58   ps=1.58   $ Rf unit, Ri = Rf/5
xri2    in     gi     mid   mid   sky130_fd_pr__nfet_01v8_lvt  W=0.5   L=3.5   nf=1   ad=0.145   as=0.145   pd=1.58   ps=1.58
xri3    in     gi     mid   mid   sky130_fd_pr__nfet_01v8_lvt  W=0.5   L=3.5   nf=1   ad=0.145   as=0.145   pd=1.58   ps=1.58
xri4    in     gi     mid   mid   sky130_fd_pr__nfet_01v8_lvt  W=0.5   L=3.5   nf=1   ad=0.145   as=0.145   pd=1.58   ps=1.58
xri5    in     gi     mid   mid   sky130_fd_pr__nfet_01v8_lvt  W=0.5   L=3.5   nf=1   ad=0.145   as=0.145   pd=1.58   ps=1.58

* Ri gate precharge and hold
* The gates follow vgf until fsr falls, as gf does in the preamp, and then
* float until the next window, so their charge moves with the Ri channels.
* Every femtofarad on gi that does not belong to Ri costs slow-range linearity
* at ff and -20 C, so the devices on gi are kept small. They sit in their own
* n-well, which rests at vgf, so no junction on gi is biased at DC. A -100 MIP
* charge lifts gi by up to 0.75 V, above VDD at ff_hot. The well is lifted with
* mid through xcwell, so the junctions on gi stay off, and xgihold has its gate
* on the well, so it stays off on either swing (doc/notes/shaper-overload.md).
* Lifted from the input instead, the well tied gi to the input through those
* junctions (doc/notes/shaper-low-supply-swing.md).
xgisw    vgf    fsrb   gi     giwell sky130_fd_pr__pfet_01v8      W=0.84  L=0.35  nf=1   ad=0.2436  as=0.2436  pd=2.26   ps=2.26   $ passes vgf near VDD, long enough to stay off with gi above VDD
xgidm    gi     fsr    gi     giwell sky130_fd_pr__pfet_01v8      W=0.42  L=0.35  nf=1   ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ half-size dummy
xgidv    vgf    fsr    vgf    vgf    sky130_fd_pr__pfet_01v8      W=0.42  L=0.35  nf=1   ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ takes back the kick on vgf
xgihold  gi     giwell vgf    giwell sky130_fd_pr__pfet_01v8      W=0.42  L=4     nf=1   ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ off device, sets the DC level

* Ri gate hold well
* xwellpin has its gate on the input. A -100 MIP charge lifts the input and
* turns it off, so the well keeps its charge through the overload. During a
* pulse its conduction moves with the input while the well moves with mid, and
* its gate and length set the slow-range linearity at ss and -20 C
* (doc/notes/shaper-high-supply-linearity.md). The well charge reaches mid
* through xcwell, so xwellsw has a dummy like xgisw.
xwellsw  vgf    fsrb   giwell giwell sky130_fd_pr__pfet_01v8      W=0.42  L=0.35  nf=1   ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ ties the well to vgf while fsr is high
xwelldm  giwell fsr    giwell giwell sky130_fd_pr__pfet_01v8      W=0.42  L=0.175 nf=1   ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ half-size dummy
xwellpin vgf    in     giwell giwell sky130_fd_pr__pfet_01v8_lvt  W=0.42  L=3     nf=1   ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ 0.7 to 8 MOhm at rest; L 2 um raised the overload figure at ff_hot
xcwell   mid    giwell            sky130_fd_pr__cap_mim_m3_1   W=7     L=7                                                      $ 100 fF, the well takes about 0.8 of a step on mid
xdwell   vss    giwell            sky130_fd_pr__model__parasitic__diode_pd2nw  area=30  perim=43                                $ well to substrate, estimate for five devices

cwri    mid    vref               20f                                                                                           $ Ri p-well to deep n-well junction, 36 um2 and 24 um
xddnri  vss    vref               sky130_fd_pr__model__parasitic__diode_ps2dn  area=64  perim=32                                 $ deep n-well to substrate

xci     sum    mid                sky130_fd_pr__cap_mim_m3_1   W=21.8  L=21.8                                                   $ 0.97 pF, slow-range peaking at ss_cold kept under 90 ns with the well on mid

* ------------------------------------------------------------------------------
* Feedback network
* ------------------------------------------------------------------------------

xcs     sum    fb                 sky130_fd_pr__cap_mim_m3_1   W=9.75  L=9.75                                                   $ 196 fF, 25 mV/MIP at the pad

* Rdc is three units in series. It runs in weak inversion, where one unit would
* load Cs hard on positive swings and hardly at all on negative ones.
xrdc1   sum    vgdc   dc1   vref  sky130_fd_pr__pfet_01v8_lvt  W=0.42  L=10    nf=1   ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ Rdc unit
xrdc2   dc1    vgdc   dc2   vref  sky130_fd_pr__pfet_01v8_lvt  W=0.42  L=10    nf=1   ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ Rdc unit
xrdc3   dc2    vgdc   fb    vref  sky130_fd_pr__pfet_01v8_lvt  W=0.42  L=10    nf=1   ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ Rdc unit

* fast-start reset of Cs
* Low-Vt devices are used because sum sits at VREF. At ss_cold the standard
* pair was nearly off there, so Ci was still charging when fs fell.
xswn    sum    fsr    fb    vss   sky130_fd_pr__nfet_01v8_lvt  W=0.42  L=0.15  nf=1   ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ minimum size, NMOS and PMOS charge cancel
xswp    sum    fsrb   fb    vdd   sky130_fd_pr__pfet_01v8_lvt  W=0.42  L=0.35  nf=1   ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ shortest low-Vt PMOS

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
* Low-Vt PMOS mirrors keep ibias near 0.86 V at ss_cold. With the standard
* device the pin would fall below 0.5 V.

* input current
xmpd    ibias  ibias  vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  W=22.5  L=1     nf=1   ad=6.525   as=6.525   pd=45.58  ps=45.58  $ 10 uA, 1/11.2 of the wider top sources

* NMOS mirror gate
xmpn    nbias  ibias  vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  W=11.25 L=1     nf=1   ad=3.2625  as=3.2625  pd=23.08  ps=23.08  $ 5 uA copy, half of xmpd
xmnd    nbias  nbias  vss   vss   sky130_fd_pr__nfet_01v8      W=2.5   L=1     nf=1   ad=0.725   as=0.725   pd=5.58   ps=5.58   $ 5 uA, same density as the tail

* NMOS cascode gate
xmpc    ncas   ibias  vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  W=11.25 L=1     nf=1   ad=3.2625  as=3.2625  pd=23.08  ps=23.08  $ 5 uA copy, half of xmpd
xmncd   ncas   ncas   vss   vss   sky130_fd_pr__nfet_01v8      W=0.5   L=2     nf=1   ad=0.145   as=0.145   pd=1.58   ps=1.58   $ ncas 1.0 V, 0.23 V on the sinks

* PMOS cascode gate
xmnp    pcas   nbias  vss   vss   sky130_fd_pr__nfet_01v8      W=2.5   L=1     nf=1   ad=0.725   as=0.725   pd=5.58   ps=5.58   $ 5 uA copy
xmpcd   pcas   pcas   vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  W=6     L=1     nf=1   ad=1.74    as=1.74    pd=12.58  ps=12.58  $ top sources 0.1 V over saturation at every corner

* ------------------------------------------------------------------------------
* OTA
* ------------------------------------------------------------------------------
* The output swings 0.33 V above VREF at 10 MIP on the fast corner, which
* leaves 0.4 V for the top source and the cascode at 1.62 V. Both are sized for
* low saturation voltages, and pcas sits just above the top sources' own
* (doc/notes/shaper-low-supply-swing.md).

* input pair and tail
xmtail  tail   nbias  vss   vss   sky130_fd_pr__nfet_01v8      W=65    L=1     nf=13  ad=10.15   as=10.15   pd=74.06  ps=74.06  $ 135 uA
xmin1   f2     sum    tail  vss   sky130_fd_pr__nfet_01v8_lvt  W=40    L=0.3   nf=8   ad=5.8     as=7.25    pd=42.32  ps=52.9   $ weak inversion, low Vt for tail headroom
xmin2   f1     vreff  tail  vss   sky130_fd_pr__nfet_01v8_lvt  W=40    L=0.3   nf=8   ad=5.8     as=7.25    pd=42.32  ps=52.9

* folding sources
xmtop1  f1     ibias  vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  W=252   L=1     nf=18  ad=36.54   as=40.6    pd=257.22 ps=285.8  $ 106 uA, 38 uA left for each branch, 0.16 V saturation at ff, 85 C
xmtop2  f2     ibias  vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  W=252   L=1     nf=18  ad=36.54   as=40.6    pd=257.22 ps=285.8

* PMOS cascodes
xmpc1   nmir   pcas   f1    vdd   sky130_fd_pr__pfet_01v8_lvt  W=60    L=0.35  nf=12  ad=8.7     as=10.15   pd=63.48  ps=74.06  $ short L keeps the folding pole high, W for 0.11 V saturation
xmpc2   out    pcas   f2    vdd   sky130_fd_pr__pfet_01v8_lvt  W=60    L=0.35  nf=12  ad=8.7     as=10.15   pd=63.48  ps=74.06

* NMOS cascode mirror
xmnc1   nmir   ncas   s1    vss   sky130_fd_pr__nfet_01v8      W=12    L=0.5   nf=2   ad=1.74    as=3.48    pd=12.58  ps=25.16
xmnc2   out    ncas   s2    vss   sky130_fd_pr__nfet_01v8      W=12    L=0.5   nf=2   ad=1.74    as=3.48    pd=12.58  ps=25.16
xmns1   s1     nmir   vss   vss   sky130_fd_pr__nfet_01v8      W=20    L=1     nf=4   ad=2.9     as=4.35    pd=21.16  ps=31.74  $ 0.12 V saturation voltage
xmns2   s2     nmir   vss   vss   sky130_fd_pr__nfet_01v8      W=20    L=1     nf=4   ad=2.9     as=4.35    pd=21.16  ps=31.74

* output load
xcc     out    vss                sky130_fd_pr__cap_mim_m3_1   W=14    L=14                                                     $ 400 fF, phase margin with the larger Cs
cwout   out    vss                50f                                                                                           $ wire load estimate
cwmid   mid    vss                20f                                                                                           $ wire load estimate, Ri to Ci
cwsum   sum    vss                20f                                                                                           $ wire load estimate, virtual ground

* VREF filter
* The OTA has a noise gain of 1 + Ci/Cs, about 6, from its reference input, and
* VREF carries about 90 mV/V of supply ripple at 1 MHz, so the reference input
* sits behind a filter near 120 kHz. The filter is shorted while fs is high and
* follows VREF from then on.
xrvf1   vref   vss    vrf1  vdd   sky130_fd_pr__pfet_01v8      W=0.42  L=10    nf=1   ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ about 0.7 MOhm each
xrvf2   vrf1   vss    vreff vdd   sky130_fd_pr__pfet_01v8      W=0.42  L=10    nf=1   ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xcvf    vreff  vss                sky130_fd_pr__cap_mim_m3_1   W=22.2  L=22.2                                                   $ 1 pF
xswvfn  vref   fs     vreff vss   sky130_fd_pr__nfet_01v8_lvt  W=0.42  L=0.15  nf=1   ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ low Vt at VREF, as the reset
xswvfp  vref   fsb    vreff vdd   sky130_fd_pr__pfet_01v8_lvt  W=0.42  L=0.35  nf=1   ad=0.1218  as=0.1218  pd=1.42   ps=1.42

* ------------------------------------------------------------------------------
* Power-down clamps
* ------------------------------------------------------------------------------

xoffp1  ibias  en     vdd   vdd   sky130_fd_pr__pfet_01v8      W=0.42  L=0.15  nf=1   ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xoffp2  pcas   en     vdd   vdd   sky130_fd_pr__pfet_01v8      W=0.42  L=0.15  nf=1   ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xoffn1  nbias  enb    vss   vss   sky130_fd_pr__nfet_01v8      W=0.42  L=0.15  nf=1   ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xoffn2  ncas   enb    vss   vss   sky130_fd_pr__nfet_01v8      W=0.42  L=0.15  nf=1   ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xoffn3  nmir   enb    vss   vss   sky130_fd_pr__nfet_01v8      W=0.42  L=0.15  nf=1   ad=0.1218  as=0.1218  pd=1.42   ps=1.42

.ends shaper
