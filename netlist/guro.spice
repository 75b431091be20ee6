*-------------------------------------------------------------------------------
* guro.spice   GURO top level, RF harvester front end
*-------------------------------------------------------------------------------
* Included by the benches; the leaf blocks come from their own files.

.subckt guro rfp rfn vrect vc1 vaux vss t0 t1 t2 t3 th0 th1 th2

*---- RF side ------------------------------------------------------------------
xrect  rfp rfn y1 y2 vss vmax vc1 ib1 p1 bst               guro_rect
xtune  rfp rfn t0 t1 t2 t3 vss                             guro_tune
xaux   rfp rfn vaux vss                                    guro_aux

*---- control ------------------------------------------------------------------
xref   vc1 vss th0 th1 th2 phase vref vsense ibias ib1 ready guro_ref
xcomp  vc1 vss vsense vref ibias ready phase               guro_comp

*---- switches -----------------------------------------------------------------
xctrl  vc1 vrect y1 y2 vss phase vmax p1 bst              guro_ctrl

*---- C1 -----------------------------------------------------------------------
* 200 pF: 110 plates of 30 um by 30 um
xc1    vc1 vss  sky130_fd_pr__cap_mim_m3_1  w=30 l=30 m=110

.ends
