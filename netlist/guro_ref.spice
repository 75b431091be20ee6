*-------------------------------------------------------------------------------
* guro_ref.spice   nanoamp reference, trimmed VC1 divider
*-------------------------------------------------------------------------------
.subckt guro_ref vc1 vss th0 th1 th2 hyst vref vsense ibias ib1

*---- current core -------------------------------------------------------------
* Weak-inversion pair of 1:8 over a triode NMOS, about 3.5 nA a branch.
* mr sets the current; four times its width leaves the weak-inversion
* regime and the core runs away, so keep it narrow.
xmp1   pg    pg    vc1   vc1   sky130_fd_pr__pfet_01v8_lvt  w=10   l=1    ad=2.9  as=2.9  pd=20.58 ps=20.58
xmp2   g     pg    vc1   vc1   sky130_fd_pr__pfet_01v8_lvt  w=10   l=1    ad=2.9  as=2.9  pd=20.58 ps=20.58
xmn1   g     g     vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=4    l=2    ad=1.16 as=1.16 pd=8.58  ps=8.58
xmn2   pg    g     s     vss   sky130_fd_pr__nfet_01v8_lvt  w=4    l=2    ad=1.16 as=1.16 pd=8.58  ps=8.58  m=8
xmr    s     g     vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=2    l=4    ad=0.58 as=0.58 pd=4.58  ps=4.58

*---- start-up -----------------------------------------------------------------
* up is high while the core is off and pulls pg down; the long PMOS keeps
* its own draw near 1 nA once g has risen.
xmu    up    g     vc1   vc1   sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=4    ad=0.12 as=0.12 pd=1.42  ps=1.42
xmud   up    g     vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=4    l=2    ad=1.16 as=1.16 pd=8.58  ps=8.58  m=2
xms    pg    up    vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=1    ad=0.12 as=0.12 pd=1.42  ps=1.42
* ready is low until the core runs
xmrp   ready up    vc1   vc1   sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=1    ad=0.12 as=0.12 pd=1.42  ps=1.42
xmrn   ready up    vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=1    ad=0.12 as=0.12 pd=1.42  ps=1.42

*---- threshold voltage --------------------------------------------------------
* vref is the gate-source difference of an nfet_01v8 diode and an
* nfet_01v8_lvt follower at 12 times lower current density. The density
* ratio adds the PTAT part that cancels the drift of the threshold gap.
xmp3   n     pg    vc1   vc1   sky130_fd_pr__pfet_01v8_lvt  w=10   l=1    ad=2.9  as=2.9  pd=20.58 ps=20.58
xmh    n     n     vss   vss   sky130_fd_pr__nfet_01v8      w=4    l=2    ad=1.16 as=1.16 pd=8.58  ps=8.58
xml    vc1   n     vref  vss   sky130_fd_pr__nfet_01v8_lvt  w=4    l=2    ad=1.16 as=1.16 pd=8.58  ps=8.58  m=12
xmns   vref  g     vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=4    l=2    ad=1.16 as=1.16 pd=8.58  ps=8.58
* vref follows VC1 until the core runs, so it leads vsense from 0 V
xmps   vref  ready vc1   vc1   sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=2    ad=0.12 as=0.12 pd=1.42  ps=1.42

*---- comparator bias ----------------------------------------------------------
* ibias carries the mirror gate to the comparator, which draws its own
* current from VC1; the series poly filters the gate line
xrib   pg    ibias vss   sky130_fd_pr__res_high_po    w=0.35 l=10

*---- stage-1 bias -------------------------------------------------------------
* 30 copies of the core branch, switched off in Phase 1
xmhb   hb    hyst  vc1   vc1   sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=1    ad=0.12 as=0.12 pd=1.42  ps=1.42
xmhbn  hb    hyst  vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=1    ad=0.12 as=0.12 pd=1.42  ps=1.42
xmib   ibm   pg    vc1   vc1   sky130_fd_pr__pfet_01v8_lvt  w=10   l=1    ad=2.9  as=2.9  pd=20.58 ps=20.58 m=30
xmibs  ib1   hb    ibm   vc1   sky130_fd_pr__pfet_01v8_lvt  w=1    l=1    ad=0.29 as=0.29 pd=2.58  ps=2.58

*---- divider ------------------------------------------------------------------
* res_xhigh_po w=0.35 is 7.37 kOhm/um; one unit of l=50 is 0.369 MOhm.
* VH = vref (1 + Rtop/Rbot): a unit of Rtop moves VH by about 7.4 mV.
* Each segment carries a MIM of 1.1 us/R so the tap ratio holds at every
* frequency; every switch shorts its MIM with its segment.
xrh    vc1   d1    vss   sky130_fd_pr__res_xhigh_po   w=0.35 l=550
xch    vc1   d1          sky130_fd_pr__cap_mim_m3_1   w=11.5 l=11.5
xrt2   d1    d2    vss   sky130_fd_pr__res_xhigh_po   w=0.35 l=800
xct2   d1    d2          sky130_fd_pr__cap_mim_m3_1   w=9.5  l=9.5
xrt1   d2    d3    vss   sky130_fd_pr__res_xhigh_po   w=0.35 l=400
xct1   d2    d3          sky130_fd_pr__cap_mim_m3_1   w=13.5 l=13.5
xrt0   d3    d4    vss   sky130_fd_pr__res_xhigh_po   w=0.35 l=200
xct0   d3    d4          sky130_fd_pr__cap_mim_m3_1   w=19   l=19
xrtf   d4    vsense vss  sky130_fd_pr__res_xhigh_po   w=0.35 l=1800
xctf   d4    vsense      sky130_fd_pr__cap_mim_m3_1   w=6.5  l=6.5
xrb    vsense vss  vss   sky130_fd_pr__res_xhigh_po   w=0.35 l=1000
xcb    vsense vss        sky130_fd_pr__cap_mim_m3_1   w=8.5  l=8.5

*---- divider switches ---------------------------------------------------------
* a trim 1 (1.2 V) shorts its segment and lowers VH by 2, 4 or 8 units
xsw0   d3    th0   d4    vss   sky130_fd_pr__nfet_01v8_lvt  w=2    l=0.5  ad=0.58 as=0.58 pd=4.58  ps=4.58
xsw1   d2    th1   d3    vss   sky130_fd_pr__nfet_01v8_lvt  w=2    l=0.5  ad=0.58 as=0.58 pd=4.58  ps=4.58
xsw2   d1    th2   d2    vss   sky130_fd_pr__nfet_01v8_lvt  w=2    l=0.5  ad=0.58 as=0.58 pd=4.58  ps=4.58
* Phase 2 shorts rh, so the tap jumps at once to the VL ratio
xswh   d1    hb    vc1   vc1   sky130_fd_pr__pfet_01v8_lvt  w=4    l=0.5  ad=1.16 as=1.16 pd=8.58  ps=8.58

.ends
