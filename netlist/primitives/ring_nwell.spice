* ring_nwell, written by hohgrid.build
.subckt ring_nwell VDD
.ends ring_nwell
