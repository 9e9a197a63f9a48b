| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| peak output current against Ix = 10 nA, at both width settings | at least -10, at most 10 | 4.5 | % | sf | -3 | 4.5 | met |
| half-maximum width at the widest over the narrowest Ib setting, Ix fixed | at least 3 | 3.01 |  | sf | 3.01 | 3.2 | met |
| current from VDD plus the IB and IX reference currents, at m = 4 | at most 150 | 141 | nA | sf | 130 | 141 | met |
| centre offset, mean plus and minus three sigma, at the widest setting | at least -15, at most 15 | 5.4772 | mV | tt, 3sigma of 4 samples | -5.4772 | 5.4772 | met |
| centre offset, mean plus and minus three sigma, at the narrowest setting | at least -15, at most 15 | 2.7386 | mV | tt, 3sigma of 4 samples | -2.7386 | 2.7386 | met |
| bounding box of the whole cell, guard rings included | at most 2500 | 2455.1 | um2 | the bounding box of similarity | 2455.1 | 2455.1 | met |
| strong-inversion output against the best-fit parabola, largest error over full scale | at most 4 |  | % |  |  |  | not measured (stretch) |
| peak output current against Ix at m = 4, mean plus and minus three sigma over mismatch | at least -10, at most 10 | 27.386 | % | tt, 3sigma of 4 samples | -27.386 | 27.386 | missed (stretch) |
| Io at Vin 200 mV either side of the centre over the peak, at every setting | at most 2 | 2.2 | % | sf | 0.5 | 2.2 | missed |
| half-maximum width change against the typical corner | no limit | -7.5 | % | tt | -7.5 | 6 | measured (stretch) |
| overshoot of Io after an Ib or Ix step, over the step of Io | at most 10 | 6.5 | % | sf | 2 | 6.5 | met |
| time from an Ib or Ix step until Io stays within 1 % of its final value | at most 1 | 0.2 | ms | sf | 0.05 | 0.2 | met |
| largest excursion of Io after an Ib step at Vin = 0, over its final value | no limit | 20 | % | sf | 12 | 20 | measured (stretch) |
