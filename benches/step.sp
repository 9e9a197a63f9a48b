* similarity cell, Io after steps of Ib and Ix, at Vin = 0 and at the corner's own half-maximum point
Vdd vdd 0 {vdd}
Vinn inn 0 0.65
Vout iout 0 0.6
Xdut vdd 0 inp inn ib ix iout similarity

* Sequence, with 1.5 ms after each step for Io to settle and to show any ringing left.
* The run starts from its operating point, so the first step needs no lead-in.
*    0.2 ms  Ib 12.5 nA to 40 nA, Vin = 0     9.7 ms  Ib 12.5 nA to 40 nA, Vin = half
*    1.7 ms  Ix 10 nA to 12 nA               11.2 ms  Ix 10 nA to 12 nA
*    3.2 ms  Ix back to 10 nA                12.7 ms  Ix back to 10 nA
*    4.7 ms  Ib back to 12.5 nA              14.2 ms  Ib back to 12.5 nA
*    6.2 ms  Ix 10 nA to 12 nA               15.7 ms  Ix 10 nA to 12 nA
*    7.7 ms  Ix back to 10 nA                17.2 ms  Ix back to 10 nA
*    9.2 ms  Vin to half, the half-maximum point of m = 4 above the peak at this corner
* At Vin = 0 an Ib step leaves Io at the peak, so the post script reads those two as
* a disturbance and the others as steps of Io.
Iib vdd nib PWL(0 12.5n 0.2m 12.5n 0.201m 40n 4.7m 40n 4.701m 12.5n
+ 9.7m 12.5n 9.701m 40n 14.2m 40n 14.201m 12.5n)
Iix vdd nix PWL(0 10n 1.7m 10n 1.701m 12n 3.2m 12n 3.201m 10n 6.2m 10n 6.201m 12n 7.7m 12n 7.701m 10n
+ 11.2m 10n 11.201m 12n 12.7m 12n 12.701m 10n 15.7m 10n 15.701m 12n 17.2m 12n 17.201m 10n)
Vib nib ib 0
Vix nix ix 0

* half stays 0 unless the search below finds the point, and a run without a Vin step
* fails in the post script
.param half = 0
Vin inp inn PWL(0 0 9.2m 0 9.201m {half})

* KLU takes about 15 times the time points of Sparse on the extracted cell here
.option sparse

.control
set wr_singlescale
set wr_vecnames

* m = 4: the second sweep only holds Ib at 40 nA, Ix is at its PWL start of 10 nA
dc vin -24m 24m 1m iib 40n 40n 1n
let vin = v(inp) - v(inn)
let io = -i(vout)
wrdata half.txt vin io

* from the largest sample, up in Vin to the first sample at or below half of it
let n = length(io)
let top = 0
let k = 1
while k < n
  if io[k] > io[top]
    let top = k
  end
  let k = k + 1
end
let level = io[top] / 2
let k = top
while k < n - 1
  if io[k + 1] <= level
    break
  end
  let k = k + 1
end
if k < n - 1
  let point = vin[k] + (io[k] - level) / (io[k] - io[k + 1]) * (vin[k + 1] - vin[k])
  echo "Vin at the half-maximum point of m = 4: $&point V"
  alterparam half = $&point
  reset
else
  echo "no half-maximum point above the peak, Vin stays at 0"
end

tran 1u 18.7m 0 2u
let io = -i(vout)
let ib = i(vib)
let ix = i(vix)
let vin = v(inp) - v(inn)
wrdata step.txt io ib ix vin
.endc
.end
