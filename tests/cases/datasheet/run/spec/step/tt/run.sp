* run at tt, 1.2 V, 27 C
.option seed=1 klu noopiter
.temp 27
.param vdd=1.2
.include cells.spice
* the step bench
