* centre of similarity_a at m = 1.25 (wide) and m = 4 (narrow)
Vdd vdd 0 {vdd}
Iib vdd ib 12.5n
Iix vdd ix 10n
Vinn inn 0 0.65
Vin inp inn 0
Vout iout 0 0.6
Xdut vdd 0 inp inn ib ix iout similarity_a

.control
set wr_singlescale
set wr_vecnames
dc vin -0.15 0.15 0.001
let io = -i(vout)
wrdata wide.txt io
alter iib dc = 40n
dc vin -0.06 0.06 0.0005
let io = -i(vout)
wrdata narrow.txt io
.endc
.end
