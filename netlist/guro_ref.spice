*-------------------------------------------------------------------------------
* guro_ref.spice   nanoamp reference, VC1 filter, trimmed divider
*-------------------------------------------------------------------------------
.subckt guro_ref vc1 vss th0 th1 th2 hyst vref vsense ibias ib1 ready

*---- core mirror --------------------------------------------------------------
* 3 sq a branch keeps the diode under 0.4 V at ss_cold and above 3 UT at
* ff_hot; L of 4 um against the drain-induced drift of the output branches
xpa1   ibias  pbias  vc1    vc1   sky130_fd_pr__pfet_01v8_lvt  w=6    l=4    ad=1.74  as=1.74  pd=12.58 ps=12.58
xpa2   ibias  pbias  vc1    vc1   sky130_fd_pr__pfet_01v8_lvt  w=6    l=4    ad=1.74  as=1.74  pd=12.58 ps=12.58
xpb1   pbias  pbias  vc1    vc1   sky130_fd_pr__pfet_01v8_lvt  w=6    l=4    ad=1.74  as=1.74  pd=12.58 ps=12.58
xpb2   pbias  pbias  vc1    vc1   sky130_fd_pr__pfet_01v8_lvt  w=6    l=4    ad=1.74  as=1.74  pd=12.58 ps=12.58
xpc1   scgate pbias  vc1    vc1   sky130_fd_pr__pfet_01v8_lvt  w=6    l=4    ad=1.74  as=1.74  pd=12.58 ps=12.58
xpc2   scgate pbias  vc1    vc1   sky130_fd_pr__pfet_01v8_lvt  w=6    l=4    ad=1.74  as=1.74  pd=12.58 ps=12.58

*---- PTAT pair ----------------------------------------------------------------
* Eight units against one set tap at UT ln 8 above VSS. The native cascode
* holds the pair's drains still as VC1 moves.
xma    ibias  ibias  vss    vss   sky130_fd_pr__nfet_01v8_lvt  w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58
xmcas  pbias  ibias  casc   vss   sky130_fd_pr__nfet_05v0_nvt  w=0.42 l=20   ad=0.122 as=0.122 pd=1.42  ps=1.42
xmb1   casc   ibias  tap    vss   sky130_fd_pr__nfet_01v8_lvt  w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58
xmb2   casc   ibias  tap    vss   sky130_fd_pr__nfet_01v8_lvt  w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58
xmb3   casc   ibias  tap    vss   sky130_fd_pr__nfet_01v8_lvt  w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58
xmb4   casc   ibias  tap    vss   sky130_fd_pr__nfet_01v8_lvt  w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58
xmb5   casc   ibias  tap    vss   sky130_fd_pr__nfet_01v8_lvt  w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58
xmb6   casc   ibias  tap    vss   sky130_fd_pr__nfet_01v8_lvt  w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58
xmb7   casc   ibias  tap    vss   sky130_fd_pr__nfet_01v8_lvt  w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58
xmb8   casc   ibias  tap    vss   sky130_fd_pr__nfet_01v8_lvt  w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58

*---- self-cascode -------------------------------------------------------------
* The element that sets the current. Native devices reach moderate
* inversion below 0.4 V of gate at every corner, where the tap voltage fixes
* the current through their specific current alone. The upper stack is
* twice as long as the lower, which carries both the tap branch and the
* upper one.
xm2a   scgate scgate sc1    vss   sky130_fd_pr__nfet_05v0_nvt  w=0.42 l=20   ad=0.122 as=0.122 pd=1.42  ps=1.42
xm2b   sc1    scgate sc2    vss   sky130_fd_pr__nfet_05v0_nvt  w=0.42 l=20   ad=0.122 as=0.122 pd=1.42  ps=1.42
xm2c   sc2    scgate sc3    vss   sky130_fd_pr__nfet_05v0_nvt  w=0.42 l=20   ad=0.122 as=0.122 pd=1.42  ps=1.42
xm2d   sc3    scgate tap    vss   sky130_fd_pr__nfet_05v0_nvt  w=0.42 l=20   ad=0.122 as=0.122 pd=1.42  ps=1.42
xm1a   tap    scgate sc4    vss   sky130_fd_pr__nfet_05v0_nvt  w=0.42 l=20   ad=0.122 as=0.122 pd=1.42  ps=1.42
xm1b   sc4    scgate vss    vss   sky130_fd_pr__nfet_05v0_nvt  w=0.42 l=20   ad=0.122 as=0.122 pd=1.42  ps=1.42

*---- start-up -----------------------------------------------------------------
* run is sourced by one mirror unit and held low by a weak latch device
* while kick is high. The kick device pulls pbias down until run trips, and
* the latch then stays released, since run is held by the core current
* alone. The MIMs set the state at power-up.
xpr    run    pbias  vc1    vc1   sky130_fd_pr__pfet_01v8_lvt  w=6    l=4    ad=1.74  as=1.74  pd=12.58 ps=12.58
xmrl   run    kick   rl     vss   sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=20   ad=0.122 as=0.122 pd=1.42  ps=1.42
xmrl2  rl     kick   vss    vss   sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=20   ad=0.122 as=0.122 pd=1.42  ps=1.42
* native leak keeps run low while the core is off
xmrk   run    vss    vss    vss   sky130_fd_pr__nfet_05v0_nvt  w=0.42 l=20   ad=0.122 as=0.122 pd=1.42  ps=1.42
xcrun  run    vss    sky130_fd_pr__cap_mim_m3_1  w=8  l=8
xckik  kick   vc1    sky130_fd_pr__cap_mim_m3_1  w=8  l=8
xikp   kick   run    vc1    vc1   sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=1    ad=0.122 as=0.122 pd=1.42  ps=1.42
xikn   kick   run    vss    vss   sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=1    ad=0.122 as=0.122 pd=1.42  ps=1.42
* A few nA of kick, four times the latch device, so that the core starts
* without the large overshoot of a hard kick, which decays only slowly.
xmkick pbias  kick   vss    vss   sky130_fd_pr__nfet_01v8_lvt  w=0.84 l=20   ad=0.244 as=0.244 pd=2.26  ps=2.26

*---- ready --------------------------------------------------------------------
* Once kick falls, one mirror unit charges 0.1 pF: ready follows about 10 us
* later, when the core, vref and the comparator's own nodes have settled.
* Released any earlier, a glitch above VL would be held by the hysteresis.
xpl    late   pbias  vc1    vc1   sky130_fd_pr__pfet_01v8_lvt  w=6    l=4    ad=1.74  as=1.74  pd=12.58 ps=12.58
xnl    late   kick   vss    vss   sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=1    ad=0.122 as=0.122 pd=1.42  ps=1.42
xcl    late   vss    sky130_fd_pr__cap_mim_m3_1  w=7  l=7
xilp   lateb  late   vc1    vc1   sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=1    ad=0.122 as=0.122 pd=1.42  ps=1.42
xiln   lateb  late   vss    vss   sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=1    ad=0.122 as=0.122 pd=1.42  ps=1.42
xirp   ready  lateb  vc1    vc1   sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=1    ad=0.122 as=0.122 pd=1.42  ps=1.42
xirn   ready  lateb  vss    vss   sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=1    ad=0.122 as=0.122 pd=1.42  ps=1.42

*---- threshold voltage --------------------------------------------------------
* vref is the gate-source difference of an LVT diode and a native follower
* at the core current, near 0.13 V. The density ratio of 4/5 against
* 0.84/20 cancels the drift of the threshold gap over 0 to 70 C.
xpv1   diode  pbias  vc1    vc1   sky130_fd_pr__pfet_01v8_lvt  w=6    l=4    ad=1.74  as=1.74  pd=12.58 ps=12.58
xpv2   diode  pbias  vc1    vc1   sky130_fd_pr__pfet_01v8_lvt  w=6    l=4    ad=1.74  as=1.74  pd=12.58 ps=12.58
xmv    diode  diode  vss    vss   sky130_fd_pr__nfet_01v8_lvt  w=4    l=5    ad=1.16  as=1.16  pd=8.58  ps=8.58
xmf    vc1    diode  vref   vss   sky130_fd_pr__nfet_05v0_nvt  w=0.84 l=20   ad=0.244 as=0.244 pd=2.26  ps=2.26
xmvs   vref   ibias  vss    vss   sky130_fd_pr__nfet_01v8_lvt  w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58
* shunts the carrier that the follower couples from VC1
xcvr   vref   vss    sky130_fd_pr__cap_mim_m3_1  w=5  l=5
* Until ready, vref is held at VC1, so it leads vsense at every VC1 and
* then falls onto its value on the sink current. L of 4 um keeps its
* leakage at ff_hot small against the 7 nA sink.
xpvu   vref   ready  vc1    vc1   sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=4    ad=0.122 as=0.122 pd=1.42  ps=1.42

*---- comparator bias ----------------------------------------------------------
* ibias is the NMOS diode gate, referred to VSS, which carries no ripple
xcnb   ibias  vss    sky130_fd_pr__cap_mim_m3_1  w=5  l=5

*---- stage-1 bias -------------------------------------------------------------
* Two NMOS units (twice the core branch) into a PMOS diode of two units,
* mirrored by ten: ib1 is five core branches, about 47 nA at tt. The series
* switch opens the path in Phase 1, when the diode and output fall idle.
xhbp   hb     hyst   vc1    vc1   sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=1    ad=0.122 as=0.122 pd=1.42  ps=1.42
xhbn   hb     hyst   vss    vss   sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=1    ad=0.122 as=0.122 pd=1.42  ps=1.42
xmi1   ibd    ibias  ibs    vss   sky130_fd_pr__nfet_01v8_lvt  w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58
xmi2   ibd    ibias  ibs    vss   sky130_fd_pr__nfet_01v8_lvt  w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58
xmis   ibs    hyst   vss    vss   sky130_fd_pr__nfet_01v8_lvt  w=2    l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58
xpd1   ibd    ibd    vc1    vc1   sky130_fd_pr__pfet_01v8_lvt  w=6    l=2    ad=1.74  as=1.74  pd=12.58 ps=12.58
xpd2   ibd    ibd    vc1    vc1   sky130_fd_pr__pfet_01v8_lvt  w=6    l=2    ad=1.74  as=1.74  pd=12.58 ps=12.58
xpo1   ib1    ibd    vc1    vc1   sky130_fd_pr__pfet_01v8_lvt  w=6    l=2    ad=1.74  as=1.74  pd=12.58 ps=12.58
xpo2   ib1    ibd    vc1    vc1   sky130_fd_pr__pfet_01v8_lvt  w=6    l=2    ad=1.74  as=1.74  pd=12.58 ps=12.58
xpo3   ib1    ibd    vc1    vc1   sky130_fd_pr__pfet_01v8_lvt  w=6    l=2    ad=1.74  as=1.74  pd=12.58 ps=12.58
xpo4   ib1    ibd    vc1    vc1   sky130_fd_pr__pfet_01v8_lvt  w=6    l=2    ad=1.74  as=1.74  pd=12.58 ps=12.58
xpo5   ib1    ibd    vc1    vc1   sky130_fd_pr__pfet_01v8_lvt  w=6    l=2    ad=1.74  as=1.74  pd=12.58 ps=12.58
xpo6   ib1    ibd    vc1    vc1   sky130_fd_pr__pfet_01v8_lvt  w=6    l=2    ad=1.74  as=1.74  pd=12.58 ps=12.58
xpo7   ib1    ibd    vc1    vc1   sky130_fd_pr__pfet_01v8_lvt  w=6    l=2    ad=1.74  as=1.74  pd=12.58 ps=12.58
xpo8   ib1    ibd    vc1    vc1   sky130_fd_pr__pfet_01v8_lvt  w=6    l=2    ad=1.74  as=1.74  pd=12.58 ps=12.58
xpo9   ib1    ibd    vc1    vc1   sky130_fd_pr__pfet_01v8_lvt  w=6    l=2    ad=1.74  as=1.74  pd=12.58 ps=12.58
xpo10  ib1    ibd    vc1    vc1   sky130_fd_pr__pfet_01v8_lvt  w=6    l=2    ad=1.74  as=1.74  pd=12.58 ps=12.58
* holds the diode off in Phase 1 against the switch's leakage
xpdo   ibd    hyst   vc1    vc1   sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=1    ad=0.122 as=0.122 pd=1.42  ps=1.42

*---- VC1 filter ---------------------------------------------------------------
* 100 kOhm and 1 pF, 0.1 us: far below the carrier, well above the divider's
* own band. Only the divider hangs on vfilt, so the drop is part of its ratio.
xrf    vc1    vfilt  vss    sky130_fd_pr__res_xhigh_po   w=0.35 l=13.6
xcf    vfilt  vss    sky130_fd_pr__cap_mim_m3_1  w=22.2 l=22.2

*---- divider ------------------------------------------------------------------
* res_xhigh_po at w=0.35 is 7.374 kOhm/um. With vref near 0.131 V at tt,
* VH = vref (1 + Rtop/rb), the hysteresis is vref rh/rb (80 mV), and one
* trim unit of 203.4 um is 30 mV of VH. About 20 nA at 0.60 V, code 4.
* Each segment carries a MIM of 2.5 us/R, so the tap ratio holds at every
* frequency; every switch shorts its MIM with its segment. The long fixed
* segment's MIM is about 45% larger, for the resistor's own capacitance to
* the substrate. vsense drives the comparator pair's high-gain side, so the
* bottom MIM is smaller by that gate and its Miller capacitance, about
* 110 fF at tt; at 12.9 um the tap lagged VC1 by about 0.5 us on a ramp.
* The Miller part exists only near balance, so far from the threshold the
* tap now leads VC1 by about 0.5 us at tt (trim's vsense_lag_us).
xrh    vfilt  d1     vss    sky130_fd_pr__res_xhigh_po   w=0.35 l=542.6
xch    vfilt  d1            sky130_fd_pr__cap_mim_m3_1   w=17.5 l=17.5
xrt2   d1     d2     vss    sky130_fd_pr__res_xhigh_po   w=0.35 l=813.6
xct2   d1     d2            sky130_fd_pr__cap_mim_m3_1   w=14.3 l=14.3
xrt1   d2     d3     vss    sky130_fd_pr__res_xhigh_po   w=0.35 l=406.8
xct1   d2     d3            sky130_fd_pr__cap_mim_m3_1   w=20.3 l=20.3
xrt0   d3     d4     vss    sky130_fd_pr__res_xhigh_po   w=0.35 l=203.4
xct0   d3     d4            sky130_fd_pr__cap_mim_m3_1   w=28.7 l=28.7
xrtf   d4     vsense vss    sky130_fd_pr__res_xhigh_po   w=0.35 l=2029
xctf   d4     vsense        sky130_fd_pr__cap_mim_m3_1   w=11   l=11
xrb    vsense vss    vss    sky130_fd_pr__res_xhigh_po   w=0.35 l=886.2
xcb    vsense vss           sky130_fd_pr__cap_mim_m3_1   w=10.5 l=10.5

*---- divider switches ---------------------------------------------------------
* a trim 1 (VAUX) shorts its segment and lowers VH by 1, 2 or 4 units
xsw0   d3     th0    d4     vss   sky130_fd_pr__nfet_01v8_lvt  w=1    l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
xsw1   d2     th1    d3     vss   sky130_fd_pr__nfet_01v8_lvt  w=1    l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
xsw2   d1     th2    d2     vss   sky130_fd_pr__nfet_01v8_lvt  w=1    l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
* Phase 2 shorts rh, so the tap jumps at once to the VL ratio; 4/0.5
* trades its resistance at ss_cold against its leakage at ff_hot
xswh   vfilt  hb     d1     vc1   sky130_fd_pr__pfet_01v8_lvt  w=4    l=0.5  ad=1.16  as=1.16  pd=8.58  ps=8.58

.ends
