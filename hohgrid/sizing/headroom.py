"""Headroom asserts of the sizing code on any netlist of the cell, extracted or not."""

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from hohgrid.measure import MeasureError, read_wrdata
from hohgrid.sizing.operating import FOLDED_FRACTION, IB, IX, vds_at_folded
from hohgrid.sizing.relation import thermal_voltage
from hohgrid.sizing.simulate import SimulationError, require, run

CELL = "similarity"
# the cell's ports in order, and the bench's nodes on them
PORTS = ("vdd", "vss", "inp", "inn", "ib", "ix", "iout")
OUTSIDE = ("vdd", "0", "inp", "inn", "ib", "ix", "iout")
SETTINGS = {1.25: "wide", 4: "narrow"}
# a hang guard; the four runs take a few seconds on the extracted cell
TIMEOUT_S = 600


class NetlistError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str

    @property
    def channel(self):
        return (self.drain, self.source)

    @property
    def kind(self):
        for kind in ("nfet", "pfet"):
            if kind in self.model:
                return kind
        return None

    def probe(self, quantity):
        """ngspice name of a quantity of this device inside Xdut."""
        return f"@m.xdut.{self.name}.m{self.model}[{quantity}]"


@dataclass
class Netlist:
    ports: tuple
    devices: tuple
    parent: dict

    def net(self, node):
        """The net of a node, with the pieces that wiring resistors join counted as one."""
        return find(self.parent, node.lower())

    def nets(self, device):
        return {self.net(node) for node in device.channel}

    def port(self, name):
        if name.lower() not in self.ports:
            raise NetlistError(f"subcircuit {CELL} has no port {name}")
        return self.net(name)


def logical_lines(text):
    """(line number, text) of each element or dot line, continuations joined."""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: a continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def read_netlist(text, cell=CELL):
    """Devices, ports and wiring of one subcircuit. Every line inside it must be a
    subcircuit instance of a fet or of the kit's MIM, a resistor or a capacitor."""
    ports, devices, parent = None, [], {}
    inside = False
    for number, line in logical_lines(text):
        fields = line.lower().split()
        if fields[0] == ".subckt":
            if inside:
                raise NetlistError(f"line {number}: .subckt inside {cell}")
            if len(fields) > 1 and fields[1] == cell:
                if ports is not None:
                    raise NetlistError(f"line {number}: a second subcircuit {cell}")
                inside = True
                ports = tuple(field for field in fields[2:] if "=" not in field)
            continue
        if not inside:
            continue
        if fields[0] == ".ends":
            inside = False
            continue

        # wiring resistors join the pieces of a net
        letter = fields[0][0]
        if letter in "rc":
            if len(fields) < 4:
                raise NetlistError(f"line {number}: {fields[0]} needs two nodes and a value")
            if letter == "r":
                first, second = (find(parent, node) for node in fields[1:3])
                if first != second:
                    parent[max(first, second)] = min(first, second)
            continue
        if letter != "x":
            raise NetlistError(f"line {number}: element {fields[0]} is not a fet instance, "
                               "a resistor or a capacitor")

        # the kit's MIM carries no DC current, like a wiring capacitor
        plain = [field for field in fields[1:] if "=" not in field]
        if len(plain) == 3 and plain[2].startswith("sky130_fd_pr__cap_mim"):
            continue

        # a fet: four nodes, then its model, then parameters
        if len(plain) != 5 or "fet" not in plain[4]:
            raise NetlistError(f"line {number}: instance {fields[0]} is not a fet with "
                               "drain, gate, source and body")
        devices.append(Device(fields[0], *plain))
    if ports is None:
        raise NetlistError(f"no subcircuit {cell}")
    if inside:
        raise NetlistError(f"subcircuit {cell} has no .ends")
    return Netlist(ports, tuple(devices), parent)


def find(parent, node):
    while parent.get(node, node) != node:
        node = parent[node]
    return node


@dataclass(frozen=True)
class Nodes:
    inputs: tuple
    drain: str
    tail: str
    top: Device
    top_source: str
    top_drain: str
    diodes: tuple


def terminal_on(netlist, device, net):
    return next(node for node in device.channel if netlist.net(node) == net)


def find_nodes(netlist):
    """The extracted netlist names only the ports and NS, so the nodes come from the
    connections. The nfets gated by INP are MI1, MPA is the pfet from their drain net to
    VDD, and IL flows in the nfet diode that the folding pfet feeds."""
    if netlist.ports != PORTS:
        raise NetlistError(f"the ports of {CELL} are {' '.join(netlist.ports)}, the bench "
                           f"connects {' '.join(PORTS)}")
    inp, vdd, vss = (netlist.port(name) for name in ("INP", "VDD", "VSS"))
    devices = netlist.devices

    # input devices and their two nets
    inputs = [device for device in devices
              if device.kind == "nfet" and netlist.net(device.gate) == inp]
    if not inputs:
        raise NetlistError("no nfet is gated by INP")
    pairs = {frozenset(netlist.nets(device)) for device in inputs}
    if len(pairs) != 1 or len(next(iter(pairs))) != 2:
        raise NetlistError("the nfets gated by INP do not share one drain net and one "
                           "source net")
    pair = next(iter(pairs))
    touched = {net for device in devices if device.kind == "pfet"
               for net in netlist.nets(device)}
    drains = [net for net in pair if net in touched]
    if len(drains) != 1:
        raise NetlistError(f"{len(drains)} of the input devices' two nets reach a pfet, "
                           "expected one (the drain)")
    drain = drains[0]
    tail = next(net for net in pair if net != drain)

    # the top source and the folding device on the drain net
    tops = [device for device in devices
            if device.kind == "pfet" and netlist.nets(device) == {drain, vdd}]
    if not tops:
        raise NetlistError("no pfet lies between the input drain net and VDD")
    folds = {net for device in devices
             if device.kind == "pfet" and drain in netlist.nets(device)
             and vdd not in netlist.nets(device) for net in netlist.nets(device)} - {drain}
    if len(folds) != 1:
        raise NetlistError(f"the folding pfets on the input drain net lead to {len(folds)} "
                           "nets, expected one")
    folded = folds.pop()
    diodes = [device for device in devices
              if device.kind == "nfet" and netlist.net(device.gate) == folded
              and netlist.nets(device) == {folded, vss}]
    if not diodes:
        raise NetlistError("no nfet diode sinks the folded current")

    first, top = inputs[0], tops[0]
    return Nodes(tuple(inputs), terminal_on(netlist, first, drain),
                 terminal_on(netlist, first, tail), top, terminal_on(netlist, top, vdd),
                 terminal_on(netlist, top, drain), tuple(diodes))


def voltage(node):
    """A node of the cell as the bench names it. A port is the bench's own node."""
    if node in PORTS:
        return f"v({OUTSIDE[PORTS.index(node)]})"
    return f"v(xdut.{node})"


def deck(nodes, header, netlist):
    folded = " + ".join(device.probe("id") for device in nodes.diodes)
    lines = [f"* {CELL}, VDS(MI1) and VSD(MPA) from the extracted netlist",
             f".include {header}", f".include {netlist}",
             "Vdd vdd 0 {vdd}", f"Iib vdd ib {IB[1.25]:g}", f"Iix vdd ix {IX:g}",
             "Vinn inn 0 0.65", "Vin inp inn 0", "Vout iout 0 0.6",
             f"Xdut vdd 0 inp inn ib ix iout {CELL}",
             ".control", "set wr_singlescale", "set wr_vecnames",
             "save all " + " ".join(device.probe("id") for device in nodes.diodes)]
    for m, tag in SETTINGS.items():
        lines += [f"alter iib dc = {IB[m]:g}",
                  "op",
                  f"let vsd = {voltage(nodes.top_source)} - {voltage(nodes.top_drain)}",
                  f"let vdsat = abs({nodes.top.probe('vdsat')})",
                  f'echo "vsd_{tag} = $&vsd"',
                  f'echo "vdsat_{tag} = $&vdsat"',
                  "dc vin -0.2 0.2 0.002",
                  f"let il = {folded}",
                  f"let vds = {voltage(nodes.drain)} - {voltage(nodes.tail)}",
                  f"wrdata folded_{tag}.txt il vds"]
    return "\n".join(lines + [".endc", ".end", ""])


def simulate(text, folder):
    """Run a deck in folder and return the figures it echoes. The start-up file is the
    caller's (sign-off sets SPICE_USERINIT_DIR), so none is written here."""
    return run(text, folder, startup=False, timeout=TIMEOUT_S)


@dataclass(frozen=True)
class Headroom:
    m: float
    vds_mi1: float
    vsd_mpa: float
    vdsat_mpa: float
    temp_c: float

    @property
    def input_limit(self):
        return 4 * thermal_voltage(self.temp_c)

    @property
    def top_limit(self):
        return self.vdsat_mpa + 2 * thermal_voltage(self.temp_c)

    def lines(self):
        values = {"vds_mi1_mv": self.vds_mi1, "input_margin_mv": self.vds_mi1 - self.input_limit,
                  "vsd_mpa_mv": self.vsd_mpa, "top_margin_mv": self.vsd_mpa - self.top_limit}
        return [f"{name} = {1e3 * value:.2f}" for name, value in values.items()]


def measure(figures, folder, temp_c):
    names = [f"{name}_{tag}" for tag in SETTINGS.values() for name in ("vsd", "vdsat")]
    figures = require(figures, names)

    found = []
    for m, tag in SETTINGS.items():
        table = read_wrdata(folder / f"folded_{tag}.txt")
        vds = vds_at_folded(table.column("v-sweep"), table.column("il"), table.column("vds"),
                            FOLDED_FRACTION * IX)
        found.append(Headroom(m, vds, figures[f"vsd_{tag}"], figures[f"vdsat_{tag}"], temp_c))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hohgrid.sizing.headroom")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="netlist holding the cell (default $SIGNOFF_NETLIST)")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"),
                        help="models, temperature and .param vdd (default $SIGNOFF_HEADER)")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."),
                        help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--temp", type=float,
                        default=os.environ.get("SIGNOFF_TEMP"),
                        help="temperature in C (default $SIGNOFF_TEMP)")
    parser.add_argument("--nodes", action="store_true",
                        help="print the nodes found and run nothing")
    args = parser.parse_args(argv)

    try:
        if not args.netlist:
            raise NetlistError("no netlist, give --netlist or set SIGNOFF_NETLIST")
        path = Path(args.netlist)
        if not path.is_file():
            raise NetlistError(f"{path}: no such file")
        nodes = find_nodes(read_netlist(path.read_text()))
        print(f"headroom: input devices {' '.join(device.name for device in nodes.inputs)}, "
              f"drain {nodes.drain}, tail {nodes.tail}, top source {nodes.top.name} "
              f"({nodes.top_source} to {nodes.top_drain}), folded diode "
              f"{' '.join(device.name for device in nodes.diodes)}")
        if args.nodes:
            return 0

        if not args.header or not Path(args.header).is_file():
            raise SimulationError("no header file, give --header or set SIGNOFF_HEADER")
        if args.temp is None:
            raise SimulationError("no temperature, give --temp or set SIGNOFF_TEMP")
        folder = Path(args.folder)
        text = deck(nodes, Path(args.header).resolve(), path.resolve())
        found = measure(simulate(text, folder), folder, float(args.temp))
    except (NetlistError, SimulationError, MeasureError) as error:
        print(f"headroom: {error}", file=sys.stderr)
        return 1

    for headroom in found:
        print("\n".join(headroom.lines()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
