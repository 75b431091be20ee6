* guro_rect.spice   STUB, replaced when the block lands
.subckt guro_rect rfp rfn y1 y2 vss vmax ib1
rstub_rfp rfp vss 1g
rstub_rfn rfn vss 1g
rstub_y1 y1 vss 1g
rstub_y2 y2 vss 1g
rstub_vmax vmax vss 1g
rstub_ib1 ib1 vss 1g
.ends
