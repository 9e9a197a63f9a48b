* tap_n, written by hohgrid.build
.subckt tap_n VDD
.ends tap_n
