*-------------------------------------------------------------------------------
* guro_comp.spice   sub-100 nA threshold comparator, gated by ready
*-------------------------------------------------------------------------------
.subckt guro_comp vc1 vss vinp vinn ibias ready out

*---- tail ---------------------------------------------------------------------
* ibias is the reference's NMOS diode gate: twelve units, about 63 nA at tt
xmt1   tail   ibias  vss    vss   sky130_fd_pr__nfet_01v8_lvt  w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58
xmt2   tail   ibias  vss    vss   sky130_fd_pr__nfet_01v8_lvt  w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58
xmt3   tail   ibias  vss    vss   sky130_fd_pr__nfet_01v8_lvt  w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58
xmt4   tail   ibias  vss    vss   sky130_fd_pr__nfet_01v8_lvt  w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58
xmt5   tail   ibias  vss    vss   sky130_fd_pr__nfet_01v8_lvt  w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58
xmt6   tail   ibias  vss    vss   sky130_fd_pr__nfet_01v8_lvt  w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58
xmt7   tail   ibias  vss    vss   sky130_fd_pr__nfet_01v8_lvt  w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58
xmt8   tail   ibias  vss    vss   sky130_fd_pr__nfet_01v8_lvt  w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58
xmt9   tail   ibias  vss    vss   sky130_fd_pr__nfet_01v8_lvt  w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58
xmt10  tail   ibias  vss    vss   sky130_fd_pr__nfet_01v8_lvt  w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58
xmt11  tail   ibias  vss    vss   sky130_fd_pr__nfet_01v8_lvt  w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58
xmt12  tail   ibias  vss    vss   sky130_fd_pr__nfet_01v8_lvt  w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58

*---- input pair ---------------------------------------------------------------
* Native devices, because the inputs sit near 0.13 V: at 16/2 their
* gate-source drop leaves the tail near 0.1 V at tt and the pair saturated
* at ff_hot. 32 um2 a side for the offset, which the trim must absorb.
* vinp drives the mirror's output side, so x falls as vsense rises.
xm1    x1     vinn   tail   vss   sky130_fd_pr__nfet_05v0_nvt  w=16   l=2    ad=4.64  as=4.64  pd=32.58 ps=32.58
xm2    x      vinp   tail   vss   sky130_fd_pr__nfet_05v0_nvt  w=16   l=2    ad=4.64  as=4.64  pd=32.58 ps=32.58

*---- loads --------------------------------------------------------------------
* The decision is limited by the lag of each high-impedance node, its
* resistance times its capacitance, so a short L keeps the resistance at x
* low. At L of 0.5 um the diodes sit 66 mV from VC1 at ff_hot, and
* drain-induced lowering moved the decision by about 30 mV of vsense;
* at 0.75 um, with xp5 referred to x1, it stays within 1.5 mV. 2.25 um2 a
* device for the offset.
xp3a   x1     x1     vc1    vc1   sky130_fd_pr__pfet_01v8_lvt  w=3    l=0.75 ad=0.87  as=0.87  pd=6.58  ps=6.58
xp3b   x1     x1     vc1    vc1   sky130_fd_pr__pfet_01v8_lvt  w=3    l=0.75 ad=0.87  as=0.87  pd=6.58  ps=6.58
xp4a   x      x1     vc1    vc1   sky130_fd_pr__pfet_01v8_lvt  w=3    l=0.75 ad=0.87  as=0.87  pd=6.58  ps=6.58
xp4b   x      x1     vc1    vc1   sky130_fd_pr__pfet_01v8_lvt  w=3    l=0.75 ad=0.87  as=0.87  pd=6.58  ps=6.58

*---- gain stage ---------------------------------------------------------------
* xp5 against a copy of one load on x1, through a local NMOS mirror: y
* turns at balance at every corner, and its swing stays off ibias. With
* sinks on ibias, y's swing moved ibias and with it vref by about 1 mV.
* 1/0.75 is small on x and carries about 5 nA at tt.
xp5    y      x      vc1    vc1   sky130_fd_pr__pfet_01v8_lvt  w=1    l=0.75 ad=0.29  as=0.29  pd=2.58  ps=2.58
xp5r   yd     x1     vc1    vc1   sky130_fd_pr__pfet_01v8_lvt  w=1    l=0.75 ad=0.29  as=0.29  pd=2.58  ps=2.58
xm6d   yd     yd     vss    vss   sky130_fd_pr__nfet_01v8_lvt  w=1    l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58
xm6    y      yd     vss    vss   sky130_fd_pr__nfet_01v8_lvt  w=1    l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58

*---- ready gate ---------------------------------------------------------------
* NAND of y and ready: while ready is low, w is held high and out low.
* Minimum devices: y and w rest at the rails, so they draw only while y
* turns.
xp7    w      y      vc1    vc1   sky130_fd_pr__pfet_01v8_lvt  w=0.84 l=0.5  ad=0.244 as=0.244 pd=2.26  ps=2.26
xp7h   w      ready  vc1    vc1   sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=1    ad=0.122 as=0.122 pd=1.42  ps=1.42
xm7    w      y      ws     vss   sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42  ps=1.42
xm7r   ws     ready  vss    vss   sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42  ps=1.42

*---- output -------------------------------------------------------------------
* L of 0.5 um: at 0.35 um the PMOS leaks near 100 nA at ff_hot
xm9p   out    w      vc1    vc1   sky130_fd_pr__pfet_01v8_lvt  w=0.84 l=0.5  ad=0.244 as=0.244 pd=2.26  ps=2.26
xm9n   out    w      vss    vss   sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42  ps=1.42
* Weak default towards Phase 1: a native device conducts at zero gate
* voltage, so out stays low while VC1 is too low for the inverter to act.
* L of 4 um outweighs the output PMOS leakage at every corner and costs
* about 5 nA in Phase 2 at ff_hot.
xm10   out    vss    vss    vss   sky130_fd_pr__nfet_05v0_nvt  w=0.42 l=4    ad=0.122 as=0.122 pd=1.42  ps=1.42

.ends
