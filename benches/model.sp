* similarity cell against its behavioural model, Io at m = 1.25 and 4
Vdd vdd 0 {vdd}
Vinn inn 0 0.65
Vin inp inn 0

* the extracted cell
Iib vdd ib 12.5n
Iix vdd ix 10n
Vout iout 0 0.6
Xdut vdd 0 inp inn ib ix iout similarity

* the model with kappa at its 27 C value, and with kappa moving with temperature
Iibf vdd ibf 12.5n
Iixf vdd ixf 10n
Voutf ioutf 0 0.6
Nfixed vdd 0 inp inn ibf ixf ioutf similarity_fixed
Iibt vdd ibt 12.5n
Iixt vdd ixt 10n
Voutt ioutt 0 0.6
Ntemp vdd 0 inp inn ibt ixt ioutt similarity_temp
.model similarity_fixed similarity
.model similarity_temp similarity kappa_at_temp=1

.control
set wr_singlescale
set wr_vecnames
foreach ib 12.5n 40n
  alter iib dc = $ib
  alter iibf dc = $ib
  alter iibt dc = $ib
  if $ib = 12.5n
    set name = wide
  else
    set name = narrow
  end
  dc vin -0.15 0.15 1m
  let vin = v(inp) - v(inn)
  let io = -i(vout)
  let fixed = -i(voutf)
  let moving = -i(voutt)
  wrdata {$name}.txt vin io fixed moving
end
.endc
.end
