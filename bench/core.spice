*-------------------------------------------------------------------------------
* core.spice   GURO with the phase driven by the bench
*-------------------------------------------------------------------------------
* Bench equipment. A copy of the top level whose comparator output is cut
* from `phase` and left on its own net, so the block benches set the phase
* through a pin while the comparator still draws its current from VC1.

.subckt guro_core rfp rfn vrect vc1 vaux vss t0 t1 t2 t3 th0 th1 th2 phase
xrect  rfp rfn y1 y2 vss vmax vc1 ib1 p1 bst               guro_rect
xtune  rfp rfn t0 t1 t2 t3 vss                             guro_tune
xaux   rfp rfn vaux vss                                    guro_aux
xref   vc1 vss th0 th1 th2 phase vref vsense ibias ib1 ready guro_ref
xcomp  vc1 vss vsense vref ibias ready decision            guro_comp
xctrl  vc1 vrect y1 y2 vss phase vmax p1 bst              guro_ctrl
cdecision decision vss 20f
.ends
