* correlator quad with its diodes, IOUT held at 0.6 V
Vdd vdd 0 {vdd}
Il vdd il 5n
Ir vdd ir 5n
Vout out 0 0.6
Xquad il ir out 0 quad_n

.control
op
let equal = -i(vout) * 1e9
echo "out_equal_na = $&equal"
alter il 2.5n
alter ir 7.5n
op
let split = -i(vout) * 1e9
echo "out_split_na = $&split"
.endc
.end
