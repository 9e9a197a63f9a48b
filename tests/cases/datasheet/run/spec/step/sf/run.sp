* run at sf, 1.08 V, -40 C
.option seed=1 klu noopiter
.temp -40
.param vdd=1.08
.include cells.spice
* the step bench
