* similarity cell, half-maximum width at m = 2 from -40 C to 85 C, Ib proportional to absolute temperature and Ib constant
Vdd vdd 0 {vdd}
Iix vdd ix 10n
Vinn inn 0 0.65
Vout iout 0 0.6
Xdut vdd 0 inp inn ib ix iout similarity

* Ib is 20 nA at 27 C. With sel at 1 it follows the absolute temperature that each
* analysis runs at (15.5 nA at -40 C, 23.9 nA at 85 C), with sel at 0 it stays at 20 nA.
* Vib reads the current that reaches IB, and the post script checks its ratio.
Vsel sel 0 1
Bib vdd nib I = 20n * (v(sel) * (temper + 273.15) / 300.15 + 1 - v(sel))
Vib nib ib 0

* Vin follows an index: 2 mV steps over +-60 mV, which hold both half-maximum crossings
* at every temperature with either Ib, and one coarse step on to +-100 mV.
Vidx idx 0 0
Bin inp inn V = pwl(v(idx), 0,-0.1, 1,-0.06, 61,0.06, 62,0.1)

* KLU failed gmin stepping and then the transient fallback at some points at sf, 1.32 V
.option sparse

.control
set wr_singlescale
set wr_vecnames

* The sign-off sets the corner's temperature. Each analysis here runs at its own, which
* option temp sets for the devices and for temper in Bib alike.
foreach celsius -40 -10 27 55 85
  option temp = $celsius
  foreach follow 1 0
    alter vsel dc = $follow
    if $follow = 1
      set source = ptat
    else
      set source = const
    end
    dc vidx 0 62 1
    let vin = v(inp) - v(inn)
    let io = -i(vout)
    let ib = i(vib)
    wrdata {$source}_{$celsius}.txt vin io ib
  end
end
.endc
.end
