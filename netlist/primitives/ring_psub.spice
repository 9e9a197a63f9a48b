* ring_psub, written by hohgrid.build
.subckt ring_psub VSS
.ends ring_psub
