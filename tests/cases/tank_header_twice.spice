* tt
.include tests/cases/tank_parameters_cap_twice.spice
