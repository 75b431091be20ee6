*-------------------------------------------------------------------------------
* guro_rect.spice   two-stage cross-coupled rectifier, stage-1 oscillator
*-------------------------------------------------------------------------------
.subckt guro_rect rfp rfn y1 y2 vss vmax ib1

*---- stage 1, capacitive tap --------------------------------------------------
* series 0.30 pF against about 0.30 pF at s1p/s1n gives a tap ratio near 2
xctp   rfp   s1p   sky130_fd_pr__cap_mim_m3_1  w=11.5 l=11.5
xctn   rfn   s1n   sky130_fd_pr__cap_mim_m3_1  w=11.5 l=11.5
xcsp   s1p   vss   sky130_fd_pr__cap_mim_m3_1  w=10   l=10
xcsn   s1n   vss   sky130_fd_pr__cap_mim_m3_1  w=10   l=10

*---- stage 1, NMOS pair -------------------------------------------------------
* Gates are coupled from the far tank pin and biased from vgn. The antenna
* ties the pins at DC, so the pair has no differential gain below the RF
* band and cannot latch through the tap.
* 6 um a side: about 19 uA a side idle at tt from the 1:58 replica, the
* least that grows 10 mV to 0.3 V within 200 ns against the tank's loss
xm1p   s1p   g1p   vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm1p2  s1p   g1p   vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm1n   s1n   g1n   vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm1n2  s1n   g1n   vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* 0.16 pF against about 15 fF of gate keeps 90% of the pin swing
xcg1p  rfn   g1p   sky130_fd_pr__cap_mim_m3_1  w=8.5 l=8.5
xcg1n  rfp   g1n   sky130_fd_pr__cap_mim_m3_1  w=8.5 l=8.5
* 200 kOhm keeps the bias corner below 10 MHz and settles vgn in ns
xrg1p  g1p   vgn   vss   sky130_fd_pr__res_xhigh_po  w=0.35 l=35
xrg1n  g1n   vgn   vss   sky130_fd_pr__res_xhigh_po  w=0.35 l=35

*---- stage 1, PMOS pair -------------------------------------------------------
* Each gate is coupled from the far tank pin and biased from its own drain,
* so the PMOS supplies what the NMOS takes with s1p/s1n near 0.25 V.
* 20 um a side keeps the source-gate drop near 0.3 V at the idle current,
* which leaves the NMOS in saturation at VC1 of 0.52 V
xm2p   s1p   g2p   y1    y1    sky130_fd_pr__pfet_01v8_lvt  w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm2p2  s1p   g2p   y1    y1    sky130_fd_pr__pfet_01v8_lvt  w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm2p3  s1p   g2p   y1    y1    sky130_fd_pr__pfet_01v8_lvt  w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm2p4  s1p   g2p   y1    y1    sky130_fd_pr__pfet_01v8_lvt  w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm2n   s1n   g2n   y1    y1    sky130_fd_pr__pfet_01v8_lvt  w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm2n2  s1n   g2n   y1    y1    sky130_fd_pr__pfet_01v8_lvt  w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm2n3  s1n   g2n   y1    y1    sky130_fd_pr__pfet_01v8_lvt  w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm2n4  s1n   g2n   y1    y1    sky130_fd_pr__pfet_01v8_lvt  w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcgp   rfn   g2p   sky130_fd_pr__cap_mim_m3_1  w=12 l=12
xcgn   rfp   g2n   sky130_fd_pr__cap_mim_m3_1  w=12 l=12
* 400 kOhm: 80 ns with the coupling MIM, far above the RF period
xrfp   g2p   s1p   vss   sky130_fd_pr__res_xhigh_po  w=0.35 l=70
xrfn   g2n   s1n   vss   sky130_fd_pr__res_xhigh_po  w=0.35 l=70

*---- stage 1, gate bias of the NMOS pair ---------------------------------------
* replica: four 0.42/0.15 in series against 6/0.15 a side, about 1:58;
* the same length as the pair, because the short devices carry halo
xmrep  vgn   vgn   vrep1 vss   sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmrep2 vrep1 vgn   vrep2 vss   sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmrep3 vrep2 vgn   vrep3 vss   sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmrep4 vrep3 vgn   vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcgn0  vgn   vss   sky130_fd_pr__cap_mim_m3_1  w=6 l=6

*---- bias from ib1 ------------------------------------------------------------
* ib1 (about 20 nA) is present in Phase 2 only. It is turned round onto VMAX
* and multiplied 32 times, because the pair's gate bias lies above VC1.
xmb1   ib1   ib1   vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb2   pb    ib1   vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb3   pb    pb    vmax  vmax  sky130_fd_pr__pfet_01v8_lvt  w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb4   vgn   pb    vmax  vmax  sky130_fd_pr__pfet_01v8_lvt  w=32 l=4 ad=9.3 as=9.3 pd=64.58 ps=64.58

*---- amplitude control --------------------------------------------------------
* The detectors' gates are coupled from the pins and rest at VSS, so they
* conduct only near the peaks of a swing above about 0.7 V differential.
* Their current, mirrored ten times, drains vgn. Under a strong carrier the
* pair falls back to class C.
xcdp   rfp   dp    sky130_fd_pr__cap_mim_m3_1  w=6 l=6
xcdn   rfn   dn    sky130_fd_pr__cap_mim_m3_1  w=6 l=6
xrdp   dp    vss   vss   sky130_fd_pr__res_xhigh_po  w=0.35 l=70
xrdn   dn    vss   vss   sky130_fd_pr__res_xhigh_po  w=0.35 l=70
* 5 um: near 100 nA average at 0.5 V a pin, ten times the replica's share
xmdp   dd    dp    vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmdn   dd    dn    vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* 1:10 mirror onto vgn, long enough to match at nanoamps
xmdm   dd    dd    vmax  vmax  sky130_fd_pr__pfet_01v8_lvt  w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdo   dq    dd    vmax  vmax  sky130_fd_pr__pfet_01v8_lvt  w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmdq   dq    dq    vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmds   vgn   dq    vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcdd   dd    vss   sky130_fd_pr__cap_mim_m3_1  w=4 l=4

*---- stage 2 ------------------------------------------------------------------
* 0.3 pF coupling against about 40 fF of node keeps 90% of the tank swing
xc2p   rfp   s2p   sky130_fd_pr__cap_mim_m3_1  w=11.5 l=11.5
xc2n   rfn   s2n   sky130_fd_pr__cap_mim_m3_1  w=11.5 l=11.5
* 5.3 uA out with Y2 - Y1 near 0.7 V
xm3p   s2p   s2n   y1    y1    sky130_fd_pr__nfet_01v8_lvt  w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3n   s2n   s2p   y1    y1    sky130_fd_pr__nfet_01v8_lvt  w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4p   s2p   s2n   y2    y2    sky130_fd_pr__pfet_01v8_lvt  w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4n   s2n   s2p   y2    y2    sky130_fd_pr__pfet_01v8_lvt  w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

*---- reservoirs ---------------------------------------------------------------
xcy1   y1    vss   sky130_fd_pr__cap_mim_m3_1  w=30 l=30
xcy2   y2    vss   sky130_fd_pr__cap_mim_m3_1  w=22 l=22

*---- wire estimates -----------------------------------------------------------
cwrp   rfp   vss   10f
cwrn   rfn   vss   10f
cws1p  s1p   vss   3f
cws1n  s1n   vss   3f
cwy1   y1    vss   5f
cwy2   y2    vss   5f

.ends
