* similarity cell over mismatch, dc transfer at m = 1.25 and 4, and the loop control voltage
Vdd vdd 0 {vdd}

* Sparse instead of the configuration's KLU: on the extracted cell with the input device
* MI1 widened (fault pair_double_w), KLU failed gmin stepping at every point and a sample
* took about 10 minutes, or gave points far off the curve where the transient op took
* over; Sparse solved the same sample in 5 s (tt, seed 2)
.option sparse
Iib vdd ib 12.5n
Iix vdd ix 10n
Vinn inn 0 0.65
Vout iout 0 0.6
Xdut vdd 0 inp inn ib ix iout similarity

* Vin follows an index as in the dc bench. The fine steps span the whole region where
* the centre and the half-maximum crossings of a mismatched sample can fall: 2 mV over
* +-64 mV at m = 1.25 (index 0 to 74) and 1 mV over +-32 mV at m = 4 (index 400 to 474).
Vidx idx 0 0
Bin inp inn V = pwl(v(idx), 0,-0.23, 3,-0.11, 5,-0.064, 69,0.064, 71,0.11, 74,0.23,
+ 400,-0.236, 403,-0.116, 405,-0.032, 469,0.032, 471,0.116, 474,0.236)

.control
set wr_singlescale
set wr_vecnames

* V(NS) drives the loop device of the held sum, a sample at its limit shows here
alter vidx dc = 37
op
let loop = v(xdut.ns)
echo "loop_wide_v = $&loop"
dc vidx 0 74 1
let vin = v(inp) - v(inn)
let io = -i(vout)
wrdata mc_wide.txt vin io

alter iib dc = 40n
alter vidx dc = 437
op
let loop = v(xdut.ns)
echo "loop_narrow_v = $&loop"
dc vidx 400 474 1
let vin = v(inp) - v(inn)
let io = -i(vout)
wrdata mc_narrow.txt vin io
.endc
.end
