* tt
.param corner_factor=1
.include tests/cases/tank_parameters_cap_case.spice
.include tests/cases/tank_models_case.spice
.temp 27
