*-------------------------------------------------------------------------------
* guro_comp.spice   sub-100 nA threshold comparator, gated by ready
*-------------------------------------------------------------------------------
.subckt guro_comp vc1 vss vinp vinn ibias ready out

*---- tail ---------------------------------------------------------------------
* ibias is the reference's NMOS diode gate: four units, about 21 nA at tt
xmt1   tail   ibias  vss    vss   sky130_fd_pr__nfet_01v8_lvt  w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58
xmt2   tail   ibias  vss    vss   sky130_fd_pr__nfet_01v8_lvt  w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58
xmt3   tail   ibias  vss    vss   sky130_fd_pr__nfet_01v8_lvt  w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58
xmt4   tail   ibias  vss    vss   sky130_fd_pr__nfet_01v8_lvt  w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58

*---- input pair ---------------------------------------------------------------
* Native devices, because the inputs sit near 0.13 V: at 16/2 their
* gate-source drop lies between -0.15 and 0.05 V over the corners, which
* leaves the tail above 70 mV at ss_cold and the pair saturated at ff_hot.
* 32 um2 a side for the offset, which the trim must absorb.
xm1    x1     vinp   tail   vss   sky130_fd_pr__nfet_05v0_nvt  w=16   l=2    ad=4.64  as=4.64  pd=32.58 ps=32.58
xm2    x      vinn   tail   vss   sky130_fd_pr__nfet_05v0_nvt  w=16   l=2    ad=4.64  as=4.64  pd=32.58 ps=32.58

*---- loads --------------------------------------------------------------------
* 8 sq a side keeps the diode under 0.37 V at ss_cold, VC1 of 0.52 V
xp3a   x1     x1     vc1    vc1   sky130_fd_pr__pfet_01v8_lvt  w=4    l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58
xp3b   x1     x1     vc1    vc1   sky130_fd_pr__pfet_01v8_lvt  w=4    l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58
xp4a   x      x1     vc1    vc1   sky130_fd_pr__pfet_01v8_lvt  w=4    l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58
xp4b   x      x1     vc1    vc1   sky130_fd_pr__pfet_01v8_lvt  w=4    l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58

*---- gain stage ---------------------------------------------------------------
* The PMOS matches the loads and its sink is half the tail, so y turns at
* balance. While ready is low the sink is cut and y is held high.
xp5a   y      x      vc1    vc1   sky130_fd_pr__pfet_01v8_lvt  w=4    l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58
xp5b   y      x      vc1    vc1   sky130_fd_pr__pfet_01v8_lvt  w=4    l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58
xm6a   ys     ibias  vss    vss   sky130_fd_pr__nfet_01v8_lvt  w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58
xm6b   ys     ibias  vss    vss   sky130_fd_pr__nfet_01v8_lvt  w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58
xm6r   y      ready  ys     vss   sky130_fd_pr__nfet_01v8_lvt  w=1    l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
xp7    y      ready  vc1    vc1   sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=1    ad=0.122 as=0.122 pd=1.42  ps=1.42

*---- output -------------------------------------------------------------------
* Small, so that y moves fast on 10 nA. L of 0.5 um: at 0.35 um the PMOS
* leaks near 100 nA at ff_hot.
xm8    out    y      vc1    vc1   sky130_fd_pr__pfet_01v8_lvt  w=0.84 l=0.5  ad=0.244 as=0.244 pd=2.26  ps=2.26
xm9    out    y      vss    vss   sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42  ps=1.42
* Weak default towards Phase 1: a native device conducts at zero gate
* voltage, so out stays low while VC1 is too low for the inverter to act.
* L of 4 um outweighs the output PMOS leakage at every corner and costs
* about 5 nA in Phase 2 at ff_hot.
xm10   out    vss    vss    vss   sky130_fd_pr__nfet_05v0_nvt  w=0.42 l=4    ad=0.122 as=0.122 pd=1.42  ps=1.42

.ends
