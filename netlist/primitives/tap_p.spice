* tap_p, written by hohgrid.build
.subckt tap_p VSS
.ends tap_p
