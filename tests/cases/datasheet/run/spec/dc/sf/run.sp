* run at sf, 1.08 V, -40 C
.option seed=1 klu noopiter
.temp -40
.param vdd=1.08
.include cells.spice
Vdd vdd 0 {vdd}
Iib vdd ib 12.5n
Iix vdd ix 10n
Vinn inn 0 0.65
Vout iout 0 0.6
Xdut vdd 0 inp inn ib ix iout similarity
Vidx idx 0 0
Bin inp inn V = pwl(v(idx), 0,-0.23, 32,0.23)
.control
set wr_singlescale
set wr_vecnames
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
dc vidx 0 32 1
wrdata {$name}_wide.txt vin io
if $group = 1
alter iib dc = 20n
dc vidx 0 32 1
wrdata {$name}_middle.txt vin io
end
alter iib dc = 40n
dc vidx 0 32 1
wrdata {$name}_narrow.txt vin io supply
end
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
dc vidx 0 4 1
wrdata compliance_{$name}_wide.txt vin io
alter iib dc = 40n
dc vidx 0 4 1
wrdata compliance_{$name}_narrow.txt vin io
end
.endc
.end
