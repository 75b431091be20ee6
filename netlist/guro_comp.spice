* guro_comp.spice   STUB, replaced when the block lands
.subckt guro_comp vc1 vss vinp vinn ibias out
rstub_vc1 vc1 vss 1g
rstub_vinp vinp vss 1g
rstub_vinn vinn vss 1g
rstub_ibias ibias vss 1g
rstub_out out vss 1g
.ends
