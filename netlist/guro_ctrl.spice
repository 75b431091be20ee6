* guro_ctrl.spice   STUB, replaced when the block lands
.subckt guro_ctrl vc1 vrect y1 y2 vss phase vmax
rstub_vc1 vc1 vss 1g
rstub_vrect vrect vss 1g
rstub_y1 y1 vss 1g
rstub_y2 y2 vss 1g
rstub_phase phase vss 1g
rstub_vmax vmax vss 1g
.ends
