* guro_aux.spice   STUB, replaced when the block lands
.subckt guro_aux rfp rfn vaux vss
rstub_rfp rfp vss 1g
rstub_rfn rfn vss 1g
rstub_vaux vaux vss 1g
.ends
