* similarity cell over mismatch, dc transfer at m = 1.25 and 4, and the loop control voltage
Vdd vdd 0 {vdd}
Iib vdd ib 12.5n
Iix vdd ix 10n
Vinn inn 0 0.65
Vout iout 0 0.6
Xdut vdd 0 inp inn ib ix iout similarity

* the grids of the dc bench at m = 1.25 (index 0 to 122) and m = 4 (400 to 492)
Vidx idx 0 0
Bin inp inn V = pwl(v(idx), 0,-0.23, 6,-0.11, 116,0.11, 122,0.23,
+ 400,-0.236, 410,-0.036, 482,0.036, 492,0.236)

.control
set wr_singlescale
set wr_vecnames

* V(NS) drives the loop device of the held sum, a sample at its limit shows here
alter vidx dc = 61
op
let loop = v(xdut.ns)
echo "loop_wide_v = $&loop"
dc vidx 0 122 1
let vin = v(inp) - v(inn)
let io = -i(vout)
wrdata mc_wide.txt vin io

alter iib dc = 40n
alter vidx dc = 446
op
let loop = v(xdut.ns)
echo "loop_narrow_v = $&loop"
dc vidx 400 492 1
let vin = v(inp) - v(inn)
let io = -i(vout)
wrdata mc_narrow.txt vin io
.endc
.end
