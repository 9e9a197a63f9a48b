* similarity cell, current of the loop device ML at Vin = 0, m = 1.25 and 4
Vdd vdd 0 {vdd}
Iib vdd ib 12.5n
Iix vdd ix 10n
Vinn inn 0 0.65
Vinp inp 0 0.65
Vout iout 0 0.6
Xdut vdd 0 inp inn ib ix iout similarity

.control
* ML reads by its schematic name, so this deck needs --schematic
op
let loop = @m.xdut.xml_1.msky130_fd_pr__nfet_01v8_lvt[id] * 1e9
let limit = v(xdut.nll)
echo "loop_wide_na = $&loop"
echo "limit_node_wide_v = $&limit"

alter iib dc = 40n
op
let loop = @m.xdut.xml_1.msky130_fd_pr__nfet_01v8_lvt[id] * 1e9
let limit = v(xdut.nll)
echo "loop_narrow_na = $&loop"
echo "limit_node_narrow_v = $&limit"
.endc
.end
