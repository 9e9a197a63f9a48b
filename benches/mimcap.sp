* MIM capacitor test instance: capacitance between its plates from the plate current at 1 kHz
Vtop top 0 dc 0 ac 1
Vbot bot 0 dc 0
Xcap top bot mimcap

* the bottom plate is held at ground through Vbot, so Vbot carries the plate-to-plate
* current only and what either plate couples to the substrate stays out of the figure
.control
ac lin 1 1e3 1e3
let cap = imag(i(vbot)) / (2 * pi * 1e3) * 1e15
echo "cap_ff = $&cap"
.endc
.end
