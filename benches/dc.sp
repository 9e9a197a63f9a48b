* similarity cell, dc transfer at m = 1.25, 2 and 4, INN at 0.65 V and at both ends of its range
Vdd vdd 0 {vdd}
Iib vdd ib 12.5n
Iix vdd ix 10n
Vinn inn 0 0.65
Vout iout 0 0.6
Xdut vdd 0 inp inn ib ix iout similarity

* Vin follows an index, so one dc sweep takes coarse steps where Io is flat and fine
* ones over the peak and the half-maximum crossings. The fine windows hold every crossing
* of the 45 corner points at INN 0.46, 0.65 and 0.70 V with 5 mV to spare:
*   index   0 to  62, m = 1.25: 2 mV over +-8 mV and +-28 to +-58 mV
*   index 200 to 246, m = 2:    2 mV over +-6 mV and +-14 to +-40 mV
*   index 400 to 454, m = 4:    1 mV over +-22 mV
*   index 600 to 616, compliance, which needs only the peak: 1 mV over +-8 mV
* Every grid reaches +-230 mV (+-236 mV at m = 4), so the tail at 200 mV either side of
* the centre lies between two points.
Vidx idx 0 0
Bin inp inn V = pwl(v(idx), 0,-0.23, 3,-0.17, 5,-0.11, 7,-0.07, 8,-0.058, 23,-0.028,
+ 27,-0.008, 35,0.008, 39,0.028, 54,0.058, 55,0.07, 57,0.11, 59,0.17, 62,0.23,
+ 200,-0.23, 203,-0.11, 205,-0.04, 218,-0.014, 220,-0.006, 226,0.006, 228,0.014, 241,0.04,
+ 243,0.11, 246,0.23,
+ 400,-0.236, 403,-0.116, 405,-0.022, 449,0.022, 451,0.116, 454,0.236,
+ 600,-0.008, 616,0.008)

.control
set wr_singlescale
set wr_vecnames

* INN at 0.65 V, then at the low and the high end of its range (0.46 V to 0.70 V)
foreach group 1 2 3
  if $group = 1
    set name = nominal
    alter vinn dc = 0.65
  end
  if $group = 2
    set name = low
    alter vinn dc = 0.46
  end
  if $group = 3
    set name = high
    alter vinn dc = 0.70
  end

  alter iib dc = 12.5n
  dc vidx 0 62 1
  let vin = v(inp) - v(inn)
  let io = -i(vout)
  wrdata {$name}_wide.txt vin io

  * m = 2 at INN 0.65 V only: the rows compare the widest setting with the narrowest
  if $group = 1
    alter iib dc = 20n
    dc vidx 200 246 1
    let vin = v(inp) - v(inn)
    let io = -i(vout)
    wrdata {$name}_middle.txt vin io
  end

  alter iib dc = 40n
  dc vidx 400 454 1
  let vin = v(inp) - v(inn)
  let io = -i(vout)
  let supply = -i(vdd)
  wrdata {$name}_narrow.txt vin io supply
end

* compliance, IOUT held at 0.35 V and at VDD, INN at 0.65 V
alter vinn dc = 0.65
op
let vtop = v(vdd)
set top = $&vtop
foreach held 1 2
  if $held = 1
    set name = low
    alter vout dc = 0.35
  end
  if $held = 2
    set name = top
    alter vout dc = $top
  end

  alter iib dc = 12.5n
  dc vidx 600 616 1
  let vin = v(inp) - v(inn)
  let io = -i(vout)
  wrdata compliance_{$name}_wide.txt vin io

  alter iib dc = 40n
  dc vidx 600 616 1
  let vin = v(inp) - v(inn)
  let io = -i(vout)
  wrdata compliance_{$name}_narrow.txt vin io
end
.endc
.end
