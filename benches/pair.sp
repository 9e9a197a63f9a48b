* common-centroid pair, input offset at 20 nA of tail current
Vdd vdd 0 {vdd}
Vcm gb 0 0.65
Vin ga gb 0
Itail s 0 20n
VDA da 0 {vdd/2}
VDB db 0 {vdd/2}
Xpair da db ga gb s 0 pair_n

.control
dc vin -20m 20m 0.5m
set wr_singlescale
set wr_vecnames
wrdata pair_sweep.txt i(vda) i(vdb)
.endc
.end
