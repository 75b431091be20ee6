* guro_ref.spice   STUB, replaced when the block lands
.subckt guro_ref vc1 vss th0 th1 th2 hyst vref vsense ibias ib1
rstub_vc1 vc1 vss 1g
rstub_th0 th0 vss 1g
rstub_th1 th1 vss 1g
rstub_th2 th2 vss 1g
rstub_hyst hyst vss 1g
rstub_vref vref vss 1g
rstub_vsense vsense vss 1g
rstub_ibias ibias vss 1g
rstub_ib1 ib1 vss 1g
.ends
