*-------------------------------------------------------------------------------
* guro_comp.spice   sub-100 nA threshold comparator
*-------------------------------------------------------------------------------
.subckt guro_comp vc1 vss vinp vinn ibias out

*---- input stage --------------------------------------------------------------
* Narrow PMOS pair, because vref sits near 0.15 V: its gate-source drop
* lifts the tail clear of the wide NMOS loads. The pair shares its well
* with the tail node to avoid the body effect at VC1 of 0.52 V.
xmt    tail  ibias vc1   vc1   sky130_fd_pr__pfet_01v8_lvt  w=10   l=1    ad=2.9  as=2.9  pd=20.58 ps=20.58 m=4
xm1    x1    vinp  tail  tail  sky130_fd_pr__pfet_01v8_lvt  w=2    l=4    ad=0.58 as=0.58 pd=4.58  ps=4.58
xm2    x     vinn  tail  tail  sky130_fd_pr__pfet_01v8_lvt  w=2    l=4    ad=0.58 as=0.58 pd=4.58  ps=4.58
xm3    x1    x1    vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=4    l=1    ad=1.16 as=1.16 pd=8.58  ps=8.58
xm4    x     x1    vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=4    l=1    ad=1.16 as=1.16 pd=8.58  ps=8.58

*---- gain stage ---------------------------------------------------------------
* half the current of xm4 at the same size, so y falls just below balance
xm5    y     x     vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=4    l=1    ad=1.16 as=1.16 pd=8.58  ps=8.58
xm6    y     ibias vc1   vc1   sky130_fd_pr__pfet_01v8_lvt  w=10   l=1    ad=2.9  as=2.9  pd=20.58 ps=20.58
* weak default: y high (out low, Phase 1) while no bias exists
xm7    y     vss   vc1   vc1   sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=20   ad=0.12 as=0.12 pd=1.42  ps=1.42

*---- output -------------------------------------------------------------------
xm8    out   y     vc1   vc1   sky130_fd_pr__pfet_01v8_lvt  w=1    l=0.35 ad=0.29 as=0.29 pd=2.58  ps=2.58
xm9    out   y     vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42  ps=1.42

.ends
