* guro_tune.spice   STUB, replaced when the block lands
.subckt guro_tune rfp rfn t0 t1 t2 t3 vss
rstub_rfp rfp vss 1g
rstub_rfn rfn vss 1g
rstub_t0 t0 vss 1g
rstub_t1 t1 vss 1g
rstub_t2 t2 vss 1g
rstub_t3 t3 vss 1g
.ends
