*-------------------------------------------------------------------------------
* guro_rect.spice   two-stage cross-coupled rectifier, stage-1 oscillator
*-------------------------------------------------------------------------------
.subckt guro_rect rfp rfn y1 y2 vss vmax vc1 ib1 p1 bst

*---- stage 1, capacitive tap --------------------------------------------------
* 0.29 pF in series against 0.2 pF of MIM plus the pair's own capacitance
* at s1p/s1n: tap ratio 2.3 at tt
xctp   rfp   s1p   sky130_fd_pr__cap_mim_m3_1  w=11.5 l=11.5
xctn   rfn   s1n   sky130_fd_pr__cap_mim_m3_1  w=11.5 l=11.5
xcsp   s1p   vss   sky130_fd_pr__cap_mim_m3_1  w=9.5  l=9.5
xcsn   s1n   vss   sky130_fd_pr__cap_mim_m3_1  w=9.5  l=9.5

*---- stage 1, NMOS pair -------------------------------------------------------
* Gates are coupled from the far tank pin and biased from vgn, drains sit on
* the tap. Source and p-well (deep n-well) are the tail, so the pair has no
* body effect. The antenna ties the pins at DC, so the pair cannot latch.
* 40 um a side at L = 0.5: weak inversion at 28 uA a side. At L = 0.15 the
* halo implant lifts the threshold by about 0.1 V.
xm1p   s1p   g1p   tail  tail  sky130_fd_pr__nfet_01v8_lvt  w=10 l=0.5  ad=2.9  as=2.9  pd=20.58 ps=20.58
xm1p2  s1p   g1p   tail  tail  sky130_fd_pr__nfet_01v8_lvt  w=10 l=0.5  ad=2.9  as=2.9  pd=20.58 ps=20.58
xm1p3  s1p   g1p   tail  tail  sky130_fd_pr__nfet_01v8_lvt  w=10 l=0.5  ad=2.9  as=2.9  pd=20.58 ps=20.58
xm1p4  s1p   g1p   tail  tail  sky130_fd_pr__nfet_01v8_lvt  w=10 l=0.5  ad=2.9  as=2.9  pd=20.58 ps=20.58
xm1n   s1n   g1n   tail  tail  sky130_fd_pr__nfet_01v8_lvt  w=10 l=0.5  ad=2.9  as=2.9  pd=20.58 ps=20.58
xm1n2  s1n   g1n   tail  tail  sky130_fd_pr__nfet_01v8_lvt  w=10 l=0.5  ad=2.9  as=2.9  pd=20.58 ps=20.58
xm1n3  s1n   g1n   tail  tail  sky130_fd_pr__nfet_01v8_lvt  w=10 l=0.5  ad=2.9  as=2.9  pd=20.58 ps=20.58
xm1n4  s1n   g1n   tail  tail  sky130_fd_pr__nfet_01v8_lvt  w=10 l=0.5  ad=2.9  as=2.9  pd=20.58 ps=20.58
* 0.3 pF against the pair's gates keeps 71% of the pin swing
xcg1p  rfn   g1p   sky130_fd_pr__cap_mim_m3_1  w=12 l=12
xcg1n  rfp   g1n   sky130_fd_pr__cap_mim_m3_1  w=12 l=12
* 260 kOhm keeps the bias corner near 1 MHz
xrg1p  g1p   vgn   vss   sky130_fd_pr__res_xhigh_po  w=0.35 l=35
xrg1n  g1n   vgn   vss   sky130_fd_pr__res_xhigh_po  w=0.35 l=35

*---- stage 1, PMOS pair -------------------------------------------------------
* Each gate is coupled from the far pin and biased at half its own drain
* voltage by 1.8 MOhm over 1.8 MOhm. The divider gives the pair about 0.15 V
* more source-gate drive at VC1 of 0.52 V than a gate on its drain, and
* under the carrier it keeps the tank in its high state: with the gate on
* its drain the swing fell from 0.91 to 0.45 V after 375 ns.
* 60 um a side carries the tail's 28 uA a side near weak inversion
xm2p   s1p   g2p   y1    y1    sky130_fd_pr__pfet_01v8_lvt  w=10 l=0.35 ad=2.9  as=2.9  pd=20.58 ps=20.58
xm2p2  s1p   g2p   y1    y1    sky130_fd_pr__pfet_01v8_lvt  w=10 l=0.35 ad=2.9  as=2.9  pd=20.58 ps=20.58
xm2p3  s1p   g2p   y1    y1    sky130_fd_pr__pfet_01v8_lvt  w=10 l=0.35 ad=2.9  as=2.9  pd=20.58 ps=20.58
xm2p4  s1p   g2p   y1    y1    sky130_fd_pr__pfet_01v8_lvt  w=10 l=0.35 ad=2.9  as=2.9  pd=20.58 ps=20.58
xm2p5  s1p   g2p   y1    y1    sky130_fd_pr__pfet_01v8_lvt  w=10 l=0.35 ad=2.9  as=2.9  pd=20.58 ps=20.58
xm2p6  s1p   g2p   y1    y1    sky130_fd_pr__pfet_01v8_lvt  w=10 l=0.35 ad=2.9  as=2.9  pd=20.58 ps=20.58
xm2n   s1n   g2n   y1    y1    sky130_fd_pr__pfet_01v8_lvt  w=10 l=0.35 ad=2.9  as=2.9  pd=20.58 ps=20.58
xm2n2  s1n   g2n   y1    y1    sky130_fd_pr__pfet_01v8_lvt  w=10 l=0.35 ad=2.9  as=2.9  pd=20.58 ps=20.58
xm2n3  s1n   g2n   y1    y1    sky130_fd_pr__pfet_01v8_lvt  w=10 l=0.35 ad=2.9  as=2.9  pd=20.58 ps=20.58
xm2n4  s1n   g2n   y1    y1    sky130_fd_pr__pfet_01v8_lvt  w=10 l=0.35 ad=2.9  as=2.9  pd=20.58 ps=20.58
xm2n5  s1n   g2n   y1    y1    sky130_fd_pr__pfet_01v8_lvt  w=10 l=0.35 ad=2.9  as=2.9  pd=20.58 ps=20.58
xm2n6  s1n   g2n   y1    y1    sky130_fd_pr__pfet_01v8_lvt  w=10 l=0.35 ad=2.9  as=2.9  pd=20.58 ps=20.58
xcgp   rfn   g2p   sky130_fd_pr__cap_mim_m3_1  w=12 l=12
xcgn   rfp   g2n   sky130_fd_pr__cap_mim_m3_1  w=12 l=12
xrfp   g2p   s1p   vss   sky130_fd_pr__res_xhigh_po  w=0.35 l=245
xrfn   g2n   s1n   vss   sky130_fd_pr__res_xhigh_po  w=0.35 l=245
xrgp   g2p   vss   vss   sky130_fd_pr__res_xhigh_po  w=0.35 l=245
xrgn   g2n   vss   vss   sky130_fd_pr__res_xhigh_po  w=0.35 l=245

*---- tail ---------------------------------------------------------------------
* 120 um at L = 0.5, 1600 times the tail master: it bounds the pair at about
* 100 uA in saturation and holds it near 57 uA at rest, 25 mV across it,
* from 50 nA of ib1 (tt). Its gate stays biased under the carrier, so it
* passes any current that stage 1 returns from VSS with a few mV of drop.
xmt1   tail  tb    vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=12 l=0.5  ad=3.48 as=3.48 pd=24.58 ps=24.58
xmt2   tail  tb    vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=12 l=0.5  ad=3.48 as=3.48 pd=24.58 ps=24.58
xmt3   tail  tb    vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=12 l=0.5  ad=3.48 as=3.48 pd=24.58 ps=24.58
xmt4   tail  tb    vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=12 l=0.5  ad=3.48 as=3.48 pd=24.58 ps=24.58
xmt5   tail  tb    vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=12 l=0.5  ad=3.48 as=3.48 pd=24.58 ps=24.58
xmt6   tail  tb    vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=12 l=0.5  ad=3.48 as=3.48 pd=24.58 ps=24.58
xmt7   tail  tb    vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=12 l=0.5  ad=3.48 as=3.48 pd=24.58 ps=24.58
xmt8   tail  tb    vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=12 l=0.5  ad=3.48 as=3.48 pd=24.58 ps=24.58
xmt9   tail  tb    vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=12 l=0.5  ad=3.48 as=3.48 pd=24.58 ps=24.58
xmt10  tail  tb    vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=12 l=0.5  ad=3.48 as=3.48 pd=24.58 ps=24.58
* No Phase-1 bypass: ib1 is absent in Phase 1, so the pair idles and the
* clamp rectifier below rectifies into Y1. A bypass closed while ib1 was
* absent stayed closed for tens of us into Phase 2, as ib1 starts slowly,
* and the pair then drew about 50 uA from C1.

*---- ib1 input and mirrors ----------------------------------------------------
* 30 um at L = 1 holds the input below VC1 - 0.15 V at 65 nA at ss_cold
xmb1   ib1   ib1   vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=5  l=1    ad=1.45 as=1.45 pd=10.58 ps=10.58
xmb2   ib1   ib1   vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=5  l=1    ad=1.45 as=1.45 pd=10.58 ps=10.58
xmb3   ib1   ib1   vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=5  l=1    ad=1.45 as=1.45 pd=10.58 ps=10.58
xmb4   ib1   ib1   vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=5  l=1    ad=1.45 as=1.45 pd=10.58 ps=10.58
xmb5   ib1   ib1   vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=5  l=1    ad=1.45 as=1.45 pd=10.58 ps=10.58
xmb6   ib1   ib1   vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=5  l=1    ad=1.45 as=1.45 pd=10.58 ps=10.58
* 1:1 copy turned round onto VMAX, because the tail master and vgn lie
* near or above VC1
xmc1   pb    ib1   vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=5  l=1    ad=1.45 as=1.45 pd=10.58 ps=10.58
xmc2   pb    ib1   vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=5  l=1    ad=1.45 as=1.45 pd=10.58 ps=10.58
xmc3   pb    ib1   vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=5  l=1    ad=1.45 as=1.45 pd=10.58 ps=10.58
xmc4   pb    ib1   vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=5  l=1    ad=1.45 as=1.45 pd=10.58 ps=10.58
xmc5   pb    ib1   vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=5  l=1    ad=1.45 as=1.45 pd=10.58 ps=10.58
xmc6   pb    ib1   vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=5  l=1    ad=1.45 as=1.45 pd=10.58 ps=10.58
xmpb   pb    pb    vmax  vmax  sky130_fd_pr__pfet_01v8_lvt  w=1  l=1    ad=0.29 as=0.29 pd=2.58  ps=2.58
xmpt   tb    pb    vmax  vmax  sky130_fd_pr__pfet_01v8_lvt  w=1  l=1    ad=0.29 as=0.29 pd=2.58  ps=2.58
xmpg   vgn   pb    vmax  vmax  sky130_fd_pr__pfet_01v8_lvt  w=1  l=1    ad=0.29 as=0.29 pd=2.58  ps=2.58

*---- tail master --------------------------------------------------------------
* eight 0.42/0.5 in series act as one 0.42/4
xmd1   tb    tb    td1   vss   sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmd2   td1   tb    td2   vss   sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmd3   td2   tb    td3   vss   sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmd4   td3   tb    td4   vss   sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmd5   td4   tb    td5   vss   sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmd6   td5   tb    td6   vss   sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmd7   td6   tb    td7   vss   sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmd8   td7   tb    vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

*---- pair gate bias -----------------------------------------------------------
* eight 0.42/0.5 in series fed with 50 nA hold vgn near 0.55 V at rest (tt)
xmr1   vgn   vgn   gr1   vss   sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmr2   gr1   vgn   gr2   vss   sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmr3   gr2   vgn   gr3   vss   sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmr4   gr3   vgn   gr4   vss   sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmr5   gr4   vgn   gr5   vss   sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmr6   gr5   vgn   gr6   vss   sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmr7   gr6   vgn   gr7   vss   sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmr8   gr7   vgn   vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

*---- amplitude regulation -----------------------------------------------------
* The detectors' gates are coupled from the pins and rest at the ib1 input,
* so at rest each carries 0.84/30 of ib1 (about 1.4 nA), and its average
* current grows as I0(v/nUT) with the swing v at its gate. Once the two take
* the whole 50 nA fed into vgn, vgn falls to VSS and the pair stops drawing.
* Wider detectors cut the pair too early and the envelope squegs: at 4 um
* it fell from 0.73 to 0.26 V between 100 and 200 ns without carrier. They
* also load the tank: at 10 um the swing under the carrier fell from 0.94
* to 0.87 V.
xcdp   rfp   dp    sky130_fd_pr__cap_mim_m3_1  w=6 l=6
xcdn   rfn   dn    sky130_fd_pr__cap_mim_m3_1  w=6 l=6
xrdp   dp    ib1   vss   sky130_fd_pr__res_xhigh_po  w=0.35 l=70
xrdn   dn    ib1   vss   sky130_fd_pr__res_xhigh_po  w=0.35 l=70
xmdp   vgn   dp    vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmdn   vgn   dn    vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26


*---- stage 2 ------------------------------------------------------------------
* 0.4 pF against about 35 fF of node keeps about 92% of the tank swing
xc2p   rfp   s2p   sky130_fd_pr__cap_mim_m3_1  w=14 l=14
xc2n   rfn   s2n   sky130_fd_pr__cap_mim_m3_1  w=14 l=14
* 1.4/2.8 um: 6.8 to 7.3 uA from Y1 at the clamped swing (tt). The surplus
* over the output row goes back into C1 through the clamp below.
xm3p   s2p   s2n   y1    y1    sky130_fd_pr__nfet_01v8_lvt  w=1.4 l=0.15 ad=0.41 as=0.41 pd=3.38 ps=3.38
xm3n   s2n   s2p   y1    y1    sky130_fd_pr__nfet_01v8_lvt  w=1.4 l=0.15 ad=0.41 as=0.41 pd=3.38 ps=3.38
xm4p   s2p   s2n   y2    y2    sky130_fd_pr__pfet_01v8_lvt  w=2.8 l=0.35 ad=0.81 as=0.81 pd=6.18 ps=6.18
xm4n   s2n   s2p   y2    y2    sky130_fd_pr__pfet_01v8_lvt  w=2.8 l=0.35 ad=0.81 as=0.81 pd=6.18 ps=6.18

*---- clamp rectifier ----------------------------------------------------------
* Tail-less, from VSS into Y1 on its own tap: it holds the tank where stage 2
* passes about 7 uA and returns the carrier's surplus into C1 in Phase 2.
* The series plate sets the knee: 9, 8.5 and 8 um held 0.90, 0.91 and
* 0.92 V of swing (phase2, tt). No shunt MIM: about 90 fF a node of device
* capacitance (estimate) gives a tap near 1.7 that does not follow the MIM.
xkcp   rfp   kp    sky130_fd_pr__cap_mim_m3_1  w=8 l=8
xkcn   rfn   kn    sky130_fd_pr__cap_mim_m3_1  w=8 l=8
* 10 um NMOS and 15 um PMOS a node pass about 18 and 21 uA at 0.6 V of
* drive and 50 mV across; at L = 0.15 the NMOS threshold is 0.64 V
xkn1p  kp    kn    vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
xkn2p  kp    kn    vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
xkn1n  kn    kp    vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
xkn2n  kn    kp    vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
xkp1p  kp    kn    y1    y1    sky130_fd_pr__pfet_01v8_lvt  w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
xkp2p  kp    kn    y1    y1    sky130_fd_pr__pfet_01v8_lvt  w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
xkp3p  kp    kn    y1    y1    sky130_fd_pr__pfet_01v8_lvt  w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
xkp1n  kn    kp    y1    y1    sky130_fd_pr__pfet_01v8_lvt  w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
xkp2n  kn    kp    y1    y1    sky130_fd_pr__pfet_01v8_lvt  w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
xkp3n  kn    kp    y1    y1    sky130_fd_pr__pfet_01v8_lvt  w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58

*---- reservoirs ---------------------------------------------------------------
xcy1   y1    vss   sky130_fd_pr__cap_mim_m3_1  w=30 l=30
xcy2   y2    vss   sky130_fd_pr__cap_mim_m3_1  w=22 l=22

*---- wire estimates -----------------------------------------------------------
* wire estimate: RF trunk to both stages, each pin
cwrp   rfp   vss   10f
cwrn   rfn   vss   10f
* wire estimate: tap nodes, tail, clamp nodes and supplies
cws1p  s1p   vss   3f
cws1n  s1n   vss   3f
cwtail tail  vss   5f
cwkp   kp    vss   3f
cwkn   kn    vss   3f
cwy1   y1    vss   5f
cwy2   y2    vss   5f

.ends
