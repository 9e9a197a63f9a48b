"""Operating figures of the similarity cell from ngspice: supply, replica match, headroom."""

import argparse
import sys
from dataclasses import dataclass

from hohgrid.measure import read_wrdata
from hohgrid.sizing.relation import thermal_voltage
from hohgrid.sizing.simulate import ROOT, SimulationError, header, probe, run, variant_files

IX = 10e-9
IB = {1.25: 12.5e-9, 2: 20e-9, 4: 40e-9}
# the headroom corners of the architecture
HOT = ("fs", 85, 1.08)
COLD = ("sf", -40, 1.08)
FOLDED_FRACTION = 0.15


@dataclass(frozen=True)
class Check:
    name: str
    value_mv: float
    limit_mv: float
    where: str

    @property
    def holds(self):
        return self.value_mv >= self.limit_mv

    def __str__(self):
        verdict = "holds" if self.holds else "FAILS"
        return (f"{self.name}: {self.value_mv:.1f} mV against at least {self.limit_mv:.1f} mV "
                f"at {self.where}, {verdict}")


def folder(cell, kind, corner, temp_c, vdd, m):
    return ROOT / "build" / "sizing" / kind / f"{cell.cell}_{corner}_{temp_c}_{vdd}_m{m}"


def point(cell, netlist, corner="tt", temp_c=27, vdd=1.2, m=4):
    """Operating point at Vin = 0: supply current and the replica and headroom voltages."""
    vdsat = probe(cell, "MPA", quantity="vdsat")
    deck = header(cell, netlist, corner, temp_c, vdd, IB[m] if m in IB else m * IX) + f"""
.control
op
let supply = -i(vdd) * 1e9
let vdsat = abs({vdsat})
echo "supply_na = $&supply"
echo "tail = $&v(xdut.tail)"
echo "nbh = $&v(xdut.nbh)"
echo "da = $&v(xdut.da)"
echo "vdsat_mpa = $&vdsat"
.endc
.end
"""
    names = ["supply_na", "tail", "nbh", "da", "vdsat_mpa"]
    return run(deck, folder(cell, "point", corner, temp_c, vdd, m), names)


def folded_sweep(cell, netlist, corner, temp_c, vdd, m):
    """IL, V(DA) and V(TAIL) over the Vin sweep of the architecture's bench."""
    il = probe(cell, "M3", quantity="id")
    where = folder(cell, "sweep", corner, temp_c, vdd, m)
    deck = header(cell, netlist, corner, temp_c, vdd, IB[m]) + f"""
.control
save all {il}
dc vin -0.2 0.2 0.002
let il = {il}
let vds = v(xdut.da) - v(xdut.tail)
set wr_singlescale
set wr_vecnames
wrdata folded.txt il vds
echo "done = 1"
.endc
.end
"""
    run(deck, where, ["done"])
    table = read_wrdata(where / "folded.txt")
    return table.column("v-sweep"), table.column("il"), table.column("vds")


def io_sweep(cell, netlist, corner="tt", temp_c=27, vdd=1.2, m=4):
    """Io over the Vin sweep of the architecture's bench, 2 mV steps."""
    where = folder(cell, "io", corner, temp_c, vdd, m)
    deck = header(cell, netlist, corner, temp_c, vdd, IB[m]) + """
.control
dc vin -0.2 0.2 0.002
let io = -i(vout)
set wr_singlescale
set wr_vecnames
wrdata io.txt io
echo "done = 1"
.endc
.end
"""
    run(deck, where, ["done"])
    table = read_wrdata(where / "io.txt")
    return table.column("v-sweep"), table.column("io")


def vds_at_folded(vin, il, vds, level):
    """VDS of MI1 where IL has fallen to level on the side of positive Vin."""
    start = max(range(len(il)), key=lambda index: il[index])
    for index in range(start, len(il) - 1):
        if il[index] >= level > il[index + 1]:
            fraction = (il[index] - level) / (il[index] - il[index + 1])
            return vds[index] + fraction * (vds[index + 1] - vds[index])
    raise SimulationError(f"IL never falls to {level:g} A on the positive side of the sweep")


def input_headroom(cell, netlist, m):
    corner, temp_c, vdd = HOT
    vin, il, vds = folded_sweep(cell, netlist, corner, temp_c, vdd, m)
    value = vds_at_folded(vin, il, vds, FOLDED_FRACTION * IX)
    return Check("VDS(MI1)", 1e3 * value, 4e3 * thermal_voltage(temp_c),
                 f"{corner} {temp_c} C {vdd} V, m = {m}, IL = {FOLDED_FRACTION} Ix")


def top_headroom(cell, netlist, m):
    corner, temp_c, vdd = COLD
    figures = point(cell, netlist, corner, temp_c, vdd, m)
    value = vdd - figures["da"]
    limit = figures["vdsat_mpa"] + 2 * thermal_voltage(temp_c)
    return Check("VSD(MPA)", 1e3 * value, 1e3 * limit,
                 f"{corner} {temp_c} C {vdd} V, m = {m}, Vin = 0")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hohgrid.sizing.operating")
    parser.add_argument("--variant", default="A", choices=["A", "B"])
    args = parser.parse_args(argv)
    cell, netlist = variant_files(args.variant)
    failed = False
    for m in (1.25, 4):
        figures = point(cell, netlist, m=m)
        print(f"m = {m}: supply_na = {figures['supply_na']:.2f}, "
              f"V(NBH) - V(TAIL) = {1e3 * (figures['nbh'] - figures['tail']):.2f} mV")
        for check in (input_headroom(cell, netlist, m), top_headroom(cell, netlist, m)):
            print(check)
            failed |= not check.holds
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
