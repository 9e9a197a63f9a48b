* cascoded mirrors at 20 nA of reference, every output held at vdd/2
Vdd vdd 0 {vdd}

* nfet mirror: the reference flows from vdd into D
Iref_n vdd dn 20n
Xn dn o1n o2n 0 cascode_n
Vsense1 o1n 0 {vdd/2}
Vsense2 o2n 0 {vdd/2}

* pfet mirror: the reference is sunk from D to ground
Iref_p dp 0 20n
Xp dp o1p o2p vdd cascode_p
Vsense3 o1p 0 {vdd/2}
Vsense4 o2p 0 {vdd/2}

* stacked nfet mirror: 2 reference units of 2 um, O1 1 x 2 um, O2 2 x 2.2 um,
* so the drawn ratios are 0.5 and 1.1. O2 differs from the reference in W, and the
* kit's W dependence of the threshold puts it off the drawn ratio by more than the
* locked row allows, so it prints under a figure of its own (a stretch row). X is only probed.
Iref_s vdd ds 20n
Xs ds xs o1s o2s 0 cascode_n_stacked
Vsense5 o1s 0 {vdd/2}
Vsense6 o2s 0 {vdd/2}

.control
op
let error1 = (-i(vsense1) / (1 * 20n) - 1) * 100
let error2 = (-i(vsense2) / (2 * 20n) - 1) * 100
let error3 = (i(vsense3) / (1 * 20n) - 1) * 100
let error4 = (i(vsense4) / (2 * 20n) - 1) * 100
let error5 = (-i(vsense5) / (0.5 * 20n) - 1) * 100
let error6 = (-i(vsense6) / (1.1 * 20n) - 1) * 100
echo "ratio_error_pct = $&error1"
echo "ratio_error_pct = $&error2"
echo "ratio_error_pct = $&error3"
echo "ratio_error_pct = $&error4"
echo "ratio_error_pct = $&error5"
echo "stacked_ratio_error_pct = $&error6"
.endc
.end
