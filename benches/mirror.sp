* simple mirrors at 20 nA of reference, each output held at its diode voltage
Vdd vdd 0 {vdd}

* nfet mirror: the reference flows from vdd into the diode
Iref_n vdd dn 20n
Xn dn o1n o2n 0 mirror_n
Ehold1 h1 0 dn 0 1
Vsense1 h1 o1n 0
Ehold2 h2 0 dn 0 1
Vsense2 h2 o2n 0

* pfet mirror: the reference is sunk from the diode to ground
Iref_p dp 0 20n
Xp dp o1p o2p vdd mirror_p
Ehold3 h3 0 dp 0 1
Vsense3 o1p h3 0
Ehold4 h4 0 dp 0 1
Vsense4 o2p h4 0

.control
op
let error1 = (i(vsense1) / (1 * 20n) - 1) * 100
let error2 = (i(vsense2) / (2 * 20n) - 1) * 100
let error3 = (i(vsense3) / (1 * 20n) - 1) * 100
let error4 = (i(vsense4) / (2 * 20n) - 1) * 100
echo "ratio_error_pct = $&error1"
echo "ratio_error_pct = $&error2"
echo "ratio_error_pct = $&error3"
echo "ratio_error_pct = $&error4"
.endc
.end
