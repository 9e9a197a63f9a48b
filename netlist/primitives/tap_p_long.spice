* tap_p_long, written by hohgrid.build
.subckt tap_p_long VSS
.ends tap_p_long
