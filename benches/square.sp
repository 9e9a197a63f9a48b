* similarity cell, Io at the largest currents that keep its devices saturated, for the square mode
Vdd vdd 0 {vdd}
Iib vdd ib 100n
Iix vdd ix 25n
Vinn inn 0 0.65
Vout iout 0 0.6
Xdut vdd 0 inp inn ib ix iout similarity

* Ib = 100 nA and Ix = 25 nA (m = 4). On the schematic every device stays in saturation at
* Vin = 0 at every corner of the row up to Ib = 125 nA, with 2 mV to spare at sf, -40 C, where
* MXHC leaves it first (square currents study). 100 nA keeps 20 mV for the extraction.
* Vin: 1 mV steps over +-60 mV, then 20 mV steps on to +-200 mV.
Vidx idx 0 0
Bin inp inn V = pwl(v(idx), 0,-0.2, 7,-0.06, 127,0.06, 134,0.2)

* One unit of the input pair outside the cell, for its inversion coefficient. At Vin = 0
* each of the eight units carries Ib/8 with its gate on INN, which Xbias repeats. Xunit
* then runs at the source voltage that Xbias found, with its gate swept from deep weak
* inversion to past INN, and the post script takes n VT from the least Id/gm.
Xbias vdd inn sbias 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=4
Ibias sbias 0 12.5n
Vunit vdd dunit 0
Xunit dunit gunit sunit 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=4
Vgate gunit 0 0.65
Vsource sunit 0 0

.control
set wr_singlescale
set wr_vecnames

dc vidx 0 134 1
let vin = v(inp) - v(inn)
let io = -i(vout)
wrdata square.txt vin io

op
let vs = v(sbias)
alter vsource dc = $&vs
dc vgate 0.2 0.7 2m
let vg = v(gunit)
let id = i(vunit)
let gm = deriv(id)
wrdata unit.txt vg id gm
.endc
.end
