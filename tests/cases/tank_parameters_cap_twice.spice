* capacitor parameters with the MIM area defined twice
.param sw_cap_mim_ca = {2e-15}
.param sw_cap_mim_ca = {2.2e-15}
