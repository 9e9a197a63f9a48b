* similarity cell, Io after steps of Ib and Ix, at Vin = 0 and at a half-maximum point
Vdd vdd 0 {vdd}
Vinn inn 0 0.65
Vout iout 0 0.6
Xdut vdd 0 inp inn ib ix iout similarity

* Sequence, with 2 ms after each step for Io to settle and to show any ringing left:
*   0.5 ms  Ib 12.5 nA to 40 nA, Vin = 0     9.5 ms  Ib 12.5 nA to 40 nA, Vin = 13 mV
*   2.5 ms  Ix 10 nA to 12 nA                11.5 ms  Ix 10 nA to 12 nA
*   4.5 ms  Ix back to 10 nA                 13.5 ms  Ix back to 10 nA
*   6.5 ms  Ib back to 12.5 nA               15.5 ms  Ib back to 12.5 nA
*   8.5 ms  Vin to 13 mV, the half-maximum point of the narrowest setting at tt
* At Vin = 0 an Ib step leaves Io at the peak, so the post script reads those two as
* a disturbance and the others as steps of Io.
Iib vdd nib PWL(0 12.5n 0.5m 12.5n 0.501m 40n 6.5m 40n 6.501m 12.5n
+ 9.5m 12.5n 9.501m 40n 15.5m 40n 15.501m 12.5n)
Iix vdd nix PWL(0 10n 2.5m 10n 2.501m 12n 4.5m 12n 4.501m 10n
+ 11.5m 10n 11.501m 12n 13.5m 12n 13.501m 10n)
Vib nib ib 0
Vix nix ix 0
Vin inp inn PWL(0 0 8.5m 0 8.501m 13m)

* KLU takes about 15 times the time points of Sparse on the extracted cell here
.option sparse

.control
set wr_singlescale
set wr_vecnames
tran 1u 17.5m 0 2u
let io = -i(vout)
let ib = i(vib)
let ix = i(vix)
let vin = v(inp) - v(inn)
wrdata step.txt io ib ix vin
.endc
.end
