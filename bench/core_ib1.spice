*-------------------------------------------------------------------------------
* core_ib1.spice   GURO core with the stage-1 bias fed by the bench
*-------------------------------------------------------------------------------
* Bench equipment. A copy of guro_core whose guro_rect ib1 is the pin ib1,
* fed by the bench. The reference's own ib1 output sinks into a diode of the
* same kind as guro_rect's input, so the reference runs at its usual point.

.subckt guro_core_ib1 rfp rfn vrect vc1 vaux vss t0 t1 t2 t3 th0 th1 th2 phase ib1
xrect  rfp rfn y1 y2 vss vmax vc1 ib1 p1 bst               guro_rect
xtune  rfp rfn t0 t1 t2 t3 vss                             guro_tune
xaux   rfp rfn vaux vss                                    guro_aux
xref   vc1 vss th0 th1 th2 phase vref vsense ibias ibref ready guro_ref
xcomp  vc1 vss vsense vref ibias ready decision            guro_comp
xctrl  vc1 vrect y1 y2 vss phase vmax p1 bst              guro_ctrl
cdecision decision vss 20f

*---- reference load -----------------------------------------------------------
xmload ibref ibref vss vss sky130_fd_pr__nfet_01v8_lvt  w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
.ends
