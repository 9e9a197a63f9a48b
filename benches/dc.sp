* similarity cell, dc transfer at m = 1.25, 2 and 4, INN at 0.65 V and at both ends of its range
Vdd vdd 0 {vdd}
Iib vdd ib 12.5n
Iix vdd ix 10n
Vinn inn 0 0.65
Vout iout 0 0.6
Xdut vdd 0 inp inn ib ix iout similarity

* Vin follows an index, so one dc sweep can take coarse steps in the tails and fine ones
* over the peak and the half-maximum crossings. Index 0 to 122 is the m = 1.25 grid
* (20 mV, then 2 mV over +-110 mV), 200 to 286 the m = 2 grid (2 mV over +-70 mV),
* 400 to 492 the m = 4 grid (1 mV over +-36 mV) and 600 to 660 the short grid of the
* compliance runs (1 mV over +-30 mV).
Vidx idx 0 0
Bin inp inn V = pwl(v(idx), 0,-0.23, 6,-0.11, 116,0.11, 122,0.23,
+ 200,-0.23, 208,-0.07, 278,0.07, 286,0.23,
+ 400,-0.236, 410,-0.036, 482,0.036, 492,0.236,
+ 600,-0.03, 660,0.03)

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
  dc vidx 0 122 1
  let vin = v(inp) - v(inn)
  let io = -i(vout)
  wrdata {$name}_wide.txt vin io

  alter iib dc = 20n
  dc vidx 200 286 1
  let vin = v(inp) - v(inn)
  let io = -i(vout)
  wrdata {$name}_middle.txt vin io

  alter iib dc = 40n
  dc vidx 400 492 1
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
  dc vidx 600 660 1
  let vin = v(inp) - v(inn)
  let io = -i(vout)
  wrdata compliance_{$name}_wide.txt vin io

  alter iib dc = 40n
  dc vidx 600 660 1
  let vin = v(inp) - v(inn)
  let io = -i(vout)
  wrdata compliance_{$name}_narrow.txt vin io
end
.endc
.end
