*-------------------------------------------------------------------------------
* guro_ctrl.spice   VMAX selector, level shifter, switches S1 to S3, clamp
*-------------------------------------------------------------------------------
.subckt guro_ctrl vc1 vrect y1 y2 vss phase vmax g1 bst

*---- VMAX selector ------------------------------------------------------------
* vc1 side: L of 2 um because it leaks VRECT into C1; 4 um charges the reservoir at power-up
xmsa   vmax  vrect vc1   vmax  sky130_fd_pr__pfet_01v8_lvt w=4     l=2    ad=1.16   as=1.16   pd=8.58   ps=8.58
* vrect side: wide, refills the reservoir after each S1 gate edge
xmsb   vmax  vc1   vrect vmax  sky130_fd_pr__pfet_01v8_lvt w=10    l=0.5  ad=2.9    as=2.9    pd=20.6   ps=20.6
* reservoir, 1.82 pF, five times the S1 gate
xcres  vmax  vss   sky130_fd_pr__cap_mim_m3_1  w=30 l=30
* wire estimate
cwvmax vmax  vss   20f

*---- phase inverter, VC1 domain -----------------------------------------------
* long L keeps the Phase-2 leakage from C1 low
xmip   inb   phase vc1   vc1   sky130_fd_pr__pfet_01v8_lvt w=1     l=1    ad=0.29   as=0.29   pd=2.58   ps=2.58
* 4 um: inb must fall before the set mirror has raised q
xmin   inb   phase vss   vss   sky130_fd_pr__nfet_01v8_lvt w=4     l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58

*---- level shifter ------------------------------------------------------------
* Each output is raised by a mirror whose input branch is cut by the other
* output once the latch has turned, so no device ever fights a full-on
* keeper and the shifter draws only leakage at rest.
* set branch
* stacked pair, since the mirror triples whatever this branch leaks in Phase 1
xmn1   an    phase an2   vss   sky130_fd_pr__nfet_01v8_lvt w=8     l=0.15 ad=2.32   as=2.32   pd=16.6   ps=16.6
xmn1s  an2   phase vss   vss   sky130_fd_pr__nfet_01v8_lvt w=8     l=0.15 ad=2.32   as=2.32   pd=16.6   ps=16.6
xmc1   a     qb    an    vss   sky130_fd_pr__nfet_01v8_lvt w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
xmp3   a     a     vmax  vmax  sky130_fd_pr__pfet_01v8_lvt w=1     l=1    ad=0.29   as=0.29   pd=2.58   ps=2.58
* mirror gain 3
xmp4   q     a     vmax  vmax  sky130_fd_pr__pfet_01v8_lvt w=3     l=1    ad=0.87   as=0.87   pd=6.58   ps=6.58
* reset branch
xmn3   bn    inb   vss   vss   sky130_fd_pr__nfet_01v8_lvt w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
xmc2   b     q     bn    vss   sky130_fd_pr__nfet_01v8_lvt w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
xmp5   b     b     vmax  vmax  sky130_fd_pr__pfet_01v8_lvt w=1     l=1    ad=0.29   as=0.29   pd=2.58   ps=2.58
xmp6   qb    b     vmax  vmax  sky130_fd_pr__pfet_01v8_lvt w=3     l=1    ad=0.87   as=0.87   pd=6.58   ps=6.58
* pull-downs
xmn2   q     inb   vss   vss   sky130_fd_pr__nfet_01v8_lvt w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
xmn4   qb    phase vss   vss   sky130_fd_pr__nfet_01v8_lvt w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
* keepers, only strong enough to beat leakage
xmk1   q     qb    vmax  vmax  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=2    ad=0.122  as=0.122  pd=1.42   ps=1.42
xmk2   qb    q     vmax  vmax  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=2    ad=0.122  as=0.122  pd=1.42   ps=1.42

*---- break-before-make gates --------------------------------------------------
* S3 and S1 close only once g2 is high (S2 open); S2 closes only once g3 is
* high (S3 open).
* S2 gate, high in Phase 2
x2pa   n2    qb    vmax  vmax  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=2    ad=0.122  as=0.122  pd=1.42   ps=1.42
x2pb   n2    g3d   vmax  vmax  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=2    ad=0.122  as=0.122  pd=1.42   ps=1.42
x2na   n2    qb    x2x   vss   sky130_fd_pr__nfet_01v8_lvt w=0.84  l=0.15 ad=0.244  as=0.244  pd=2.26   ps=2.26
x2nb   x2x   g3d   vss   vss   sky130_fd_pr__nfet_01v8_lvt w=0.84  l=0.15 ad=0.244  as=0.244  pd=2.26   ps=2.26
x2ip   m2    n2    vmax  vmax  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=1    ad=0.122  as=0.122  pd=1.42   ps=1.42
x2in   m2    n2    vss   vss   sky130_fd_pr__nfet_01v8_lvt w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42   ps=1.42
x2op   g2    m2    vmax  vmax  sky130_fd_pr__pfet_01v8_lvt w=2     l=2    ad=0.58   as=0.58   pd=4.58   ps=4.58
x2on   g2    m2    vss   vss   sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
* g2 seen by the S1 and S3 gates through a short delay, so that S2 is off
* before they start to close
x2dp   d2    g2    vmax  vmax  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=1    ad=0.122  as=0.122  pd=1.42   ps=1.42
x2dn   d2    g2    vss   vss   sky130_fd_pr__nfet_01v8_lvt w=0.42  l=1    ad=0.122  as=0.122  pd=1.42   ps=1.42
x2ep   g2d   d2    vmax  vmax  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=2    ad=0.122  as=0.122  pd=1.42   ps=1.42
x2en   g2d   d2    vss   vss   sky130_fd_pr__nfet_01v8_lvt w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42   ps=1.42
* S3 gate, low in Phase 2
x3pa   n3    q     vmax  vmax  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=2    ad=0.122  as=0.122  pd=1.42   ps=1.42
x3pb   n3    g2d   vmax  vmax  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=2    ad=0.122  as=0.122  pd=1.42   ps=1.42
x3na   n3    q     x3x   vss   sky130_fd_pr__nfet_01v8_lvt w=0.84  l=0.15 ad=0.244  as=0.244  pd=2.26   ps=2.26
x3nb   x3x   g2d   vss   vss   sky130_fd_pr__nfet_01v8_lvt w=0.84  l=0.15 ad=0.244  as=0.244  pd=2.26   ps=2.26
x3ip   m3    n3    vmax  vmax  sky130_fd_pr__pfet_01v8_lvt w=1     l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58
x3in   m3    n3    vss   vss   sky130_fd_pr__nfet_01v8_lvt w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42   ps=1.42
x3op   g3    m3    vmax  vmax  sky130_fd_pr__pfet_01v8_lvt w=1     l=1    ad=0.29   as=0.29   pd=2.58   ps=2.58
x3on   g3    m3    vss   vss   sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
* g3 seen by the S2 gate through a slow stage, so that S3 is fully off before
* S2 starts to close
x3dp   d3    g3    vmax  vmax  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=4    ad=0.122  as=0.122  pd=1.42   ps=1.42
x3dn   d3    g3    vss   vss   sky130_fd_pr__nfet_01v8_lvt w=0.42  l=4    ad=0.122  as=0.122  pd=1.42   ps=1.42
xcd3   d3    vss   sky130_fd_pr__cap_mim_m3_1  w=4 l=4
x3ep   g3d   d3    vmax  vmax  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=2    ad=0.122  as=0.122  pd=1.42   ps=1.42
x3en   g3d   d3    vss   vss   sky130_fd_pr__nfet_01v8_lvt w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42   ps=1.42
* S1 gate, low in Phase 2
x1pa   n1    q     vmax  vmax  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=2    ad=0.122  as=0.122  pd=1.42   ps=1.42
x1pb   n1    g2d   vmax  vmax  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=2    ad=0.122  as=0.122  pd=1.42   ps=1.42
x1na   n1    q     x1x   vss   sky130_fd_pr__nfet_01v8_lvt w=0.84  l=0.15 ad=0.244  as=0.244  pd=2.26   ps=2.26
x1nb   x1x   g2d   vss   vss   sky130_fd_pr__nfet_01v8_lvt w=0.84  l=0.15 ad=0.244  as=0.244  pd=2.26   ps=2.26
x1ip   m1    n1    vmax  vmax  sky130_fd_pr__pfet_01v8_lvt w=1     l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58
x1in   m1    n1    vss   vss   sky130_fd_pr__nfet_01v8_lvt w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42   ps=1.42
x1op   g1    m1    vmax  vmax  sky130_fd_pr__pfet_01v8_lvt w=1     l=1    ad=0.29   as=0.29   pd=2.58   ps=2.58
x1on   g1    m1    vss   vss   sky130_fd_pr__nfet_01v8_lvt w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58

*---- refresh pulse after each S1 edge -----------------------------------------
* bst is high for about 30 ns after either edge of g1, the XOR of g1 and a
* slow copy of it. guro_rect closes the bypass switches of its Y1-referred
* bias nodes with it. Standard-threshold devices at full VMAX drive keep
* the leakage from VRECT in Phase 1 low.
* 0.42/9 down and 0.42/1 up on 4 um of MIM: about 36 ns either way (tt)
xbdp   bd1   g1    vmax  vmax  sky130_fd_pr__pfet_01v8     w=0.42  l=1    ad=0.122  as=0.122  pd=1.42   ps=1.42
xbdn   bd1   g1    vss   vss   sky130_fd_pr__nfet_01v8     w=0.42  l=9    ad=0.122  as=0.122  pd=1.42   ps=1.42
xcbd   bd1   vss   sky130_fd_pr__cap_mim_m3_1  w=4 l=4
xbep   gdl   bd1   vmax  vmax  sky130_fd_pr__pfet_01v8     w=0.42  l=0.5  ad=0.122  as=0.122  pd=1.42   ps=1.42
xben   gdl   bd1   vss   vss   sky130_fd_pr__nfet_01v8     w=0.42  l=0.5  ad=0.122  as=0.122  pd=1.42   ps=1.42
* AOI22: bstb low where g1 and gdl differ (m1 is g1 inverted, bd1 is gdl inverted)
xbp1   bx    g1    vmax  vmax  sky130_fd_pr__pfet_01v8     w=0.42  l=0.5  ad=0.122  as=0.122  pd=1.42   ps=1.42
xbp2   bx    bd1   vmax  vmax  sky130_fd_pr__pfet_01v8     w=0.42  l=0.5  ad=0.122  as=0.122  pd=1.42   ps=1.42
xbp3   bstb  m1    bx    vmax  sky130_fd_pr__pfet_01v8     w=0.42  l=0.5  ad=0.122  as=0.122  pd=1.42   ps=1.42
xbp4   bstb  gdl   bx    vmax  sky130_fd_pr__pfet_01v8     w=0.42  l=0.5  ad=0.122  as=0.122  pd=1.42   ps=1.42
xbn1   bstb  g1    bn1   vss   sky130_fd_pr__nfet_01v8     w=0.42  l=0.5  ad=0.122  as=0.122  pd=1.42   ps=1.42
xbn2   bn1   bd1   vss   vss   sky130_fd_pr__nfet_01v8     w=0.42  l=0.5  ad=0.122  as=0.122  pd=1.42   ps=1.42
xbn3   bstb  m1    bn2   vss   sky130_fd_pr__nfet_01v8     w=0.42  l=0.5  ad=0.122  as=0.122  pd=1.42   ps=1.42
xbn4   bn2   gdl   vss   vss   sky130_fd_pr__nfet_01v8     w=0.42  l=0.5  ad=0.122  as=0.122  pd=1.42   ps=1.42
xbop   bst   bstb  vmax  vmax  sky130_fd_pr__pfet_01v8     w=0.84  l=0.5  ad=0.244  as=0.244  pd=2.26   ps=2.26
xbon   bst   bstb  vss   vss   sky130_fd_pr__nfet_01v8     w=0.42  l=0.5  ad=0.122  as=0.122  pd=1.42   ps=1.42
* wire estimate: bst runs to guro_rect
cwbst  bst   vss   10f

*---- Y1 drain at the Phase-1 entry --------------------------------------------
* Phase 2 leaves Y1 at VC1 and S2 then brings Y2 to VC1, so stage 2 sits
* between equal rails and held the tank near 0.4 V until Y1 had sunk to
* about 0.25 V, 1.3 us at tt. A pulse while g1 has risen and its slow copy
* gy has not yet fallen pulls Y1 down to its Phase-1 level before S2
* closes: 0.25 to 0.29 V within 30 ns (tt).
* 0.42/8 against 50 fF: gy falls about 18 ns after g1 rises (tt); the
* 0.42/1 PMOS brings gy back up once g1 has fallen at the Phase-2 entry
xydp   gy    g1    vmax  vmax  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=1    ad=0.122  as=0.122  pd=1.42   ps=1.42
xydn   gy    g1    vss   vss   sky130_fd_pr__nfet_01v8_lvt w=0.42  l=8    ad=0.122  as=0.122  pd=1.42   ps=1.42
xcgy   gy    vss   sky130_fd_pr__cap_mim_m3_1  w=5 l=5
* 2/0.15 in series at VMAX of 1.2 V bring about 2 pF of Y1 down within
* 10 ns of the pulse's start (tt); standard threshold, since the top one
* holds VC1 off in Phase 2
xyd1   y1    g1    yd    vss   sky130_fd_pr__nfet_01v8     w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
xyd2   yd    gy    vss   vss   sky130_fd_pr__nfet_01v8     w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58

*---- switches -----------------------------------------------------------------
* S1: 90 um in three parts, 3.3 mV at 6 uA and VC1 0.52 V (tt), 15 mV at ss_cold; wider costs gate charge
xms1a  y1    g1    vc1   vc1   sky130_fd_pr__pfet_01v8_lvt w=30    l=0.35 ad=8.7    as=8.7    pd=60.6   ps=60.6
xms1b  y1    g1    vc1   vc1   sky130_fd_pr__pfet_01v8_lvt w=30    l=0.35 ad=8.7    as=8.7    pd=60.6   ps=60.6
xms1c  y1    g1    vc1   vc1   sky130_fd_pr__pfet_01v8_lvt w=30    l=0.35 ad=8.7    as=8.7    pd=60.6   ps=60.6
* S2: body on Y2 for full Phase-1 drive; L of 1 um holds its Phase-2 leakage to a few nA
xms2   vc1   g2    y2    y2    sky130_fd_pr__pfet_01v8_lvt w=20    l=1    ad=5.8    as=5.8    pd=40.6   ps=40.6
* S3: hvt, because its gate only reaches VRECT when open and an lvt device would leak
xms3   vrect g3    y2    vmax  sky130_fd_pr__pfet_01v8_hvt w=20    l=0.15 ad=5.8    as=5.8    pd=40.6   ps=40.6

*---- clamp --------------------------------------------------------------------
xclamp vrect vss guro_ctrl_clamp

.ends

*---- VRECT clamp, instantiated above ------------------------------------------
.subckt guro_ctrl_clamp vrect vss
* Two diode stacks from VRECT, four and five devices high, race through
* mirrors into z. The wide five-device stack carries more at low VRECT, the
* narrow four-device one grows faster and wins above the knee, and z then
* turns the shunt on. Thresholds cancel to first order, so the knee stays
* between 1.57 and 1.69 V over the corners.
xmca   pa    pa    vrect vrect sky130_fd_pr__pfet_01v8_lvt w=1     l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58
xmca1  pa    pa    ca1   vss   sky130_fd_pr__nfet_01v8     w=1     l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58
xmca2  ca1   ca1   ca2   vss   sky130_fd_pr__nfet_01v8     w=1     l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58
xmca3  ca2   ca2   vss   vss   sky130_fd_pr__nfet_01v8     w=1     l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58
xmcb   pb    pb    vrect vrect sky130_fd_pr__pfet_01v8_lvt w=1     l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58
* 24 um: sets the knee
xmcb1  pb    pb    cb1   vss   sky130_fd_pr__nfet_01v8     w=24    l=2    ad=6.96   as=6.96   pd=48.6   ps=48.6
xmcb2  cb1   cb1   cb2   vss   sky130_fd_pr__nfet_01v8     w=24    l=2    ad=6.96   as=6.96   pd=48.6   ps=48.6
xmcb3  cb2   cb2   nb    vss   sky130_fd_pr__nfet_01v8     w=24    l=2    ad=6.96   as=6.96   pd=48.6   ps=48.6
xmcb4  nb    nb    vss   vss   sky130_fd_pr__nfet_01v8     w=24    l=2    ad=6.96   as=6.96   pd=48.6   ps=48.6
* comparison
xmzp   z     pa    vrect vrect sky130_fd_pr__pfet_01v8_lvt w=1     l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58
xmzn   z     nb    vss   vss   sky130_fd_pr__nfet_01v8     w=24    l=2    ad=6.96   as=6.96   pd=48.6   ps=48.6
* shunt
xmsh   vrect z     vss   vss   sky130_fd_pr__nfet_01v8     w=4     l=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58

.ends
