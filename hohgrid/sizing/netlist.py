"""Parameter sets of the similarity cell and the netlists written from them."""

import argparse
import sys
import tomllib
from pathlib import Path
from typing import Dict, List, Literal

from pydantic import BaseModel, ConfigDict, ValidationError, field_validator

from hohgrid.primitives.base import DeviceParams
from hohgrid.primitives.mimcap import MimcapParams
from hohgrid.tech.sky130 import FLAVOURS, um_to_nm

HERE = Path(__file__).resolve().parent
VARIANTS = {"A": HERE / "variant_a.toml", "B": HERE / "variant_b.toml"}
# the variant signed off as the cell `similarity`, chosen in doc/sizing.md; its
# netlist is written with the layout by hohgrid.cells.similarity
CHOSEN = "B"
CELL = "similarity"
GENERATOR = "hohgrid.sizing.netlist"
TERMINALS = ("d", "g", "s", "b")
PLATES = ("top", "bottom")


class SizingError(Exception):
    pass


class Device(BaseModel):
    model_config = ConfigDict(extra="forbid", frozen=True)

    name: str
    role: str
    model: Literal["nfet_01v8_lvt", "pfet_01v8_lvt"]
    w: float
    l: float
    units: int
    segments: int = 1
    nets: Dict[str, str]

    @field_validator("units")
    @classmethod
    def _units(cls, value):
        if value < 1:
            raise ValueError(f"units must be at least 1, got {value}")
        return value

    @field_validator("nets")
    @classmethod
    def _nets(cls, value):
        if sorted(value) != sorted(TERMINALS) or not all(value.values()):
            raise ValueError(f"nets must name d, g, s and b, got {value}")
        return value

    def sized(self):
        # the primitives' own checks of W, L and the model bins
        return DeviceParams(device=self.model, w=self.w, l=self.l, segments=self.segments)

    @property
    def polarity(self):
        return FLAVOURS[self.model]["polarity"]


class Capacitor(BaseModel):
    """A MIM capacitor of the kit, one plate of W by L um."""

    model_config = ConfigDict(extra="forbid", frozen=True)

    name: str
    role: str
    model: Literal["cap_mim_m3_2"]
    w: float
    l: float
    nets: Dict[str, str]

    @field_validator("nets")
    @classmethod
    def _plates(cls, value):
        if sorted(value) != sorted(PLATES) or not all(value.values()):
            raise ValueError(f"nets must name top and bottom, got {value}")
        return value

    def drawn(self):
        # the primitive's own checks of the sides, the aspect and the two nets
        return MimcapParams(w=self.w, l=self.l, top=self.nets["top"], bottom=self.nets["bottom"])


class Cell(BaseModel):
    model_config = ConfigDict(extra="forbid", frozen=True)

    cell: str
    variant: Literal["A", "B"]
    ports: List[str]
    a: int
    devices: List[Device]
    capacitors: List[Capacitor] = []
    source: str

    def device(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        raise SizingError(f"{self.cell}: no device {name}")

    def capacitor(self, name):
        for capacitor in self.capacitors:
            if capacitor.name == name:
                return capacitor
        raise SizingError(f"{self.cell}: no capacitor {name}")


def load(path):
    """Read one variant's parameter set, following its base file."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SizingError(f"{path}: {error}") from error
    devices = data.pop("device", [])
    capacitors = data.pop("capacitor", [])
    base = data.pop("base", None)
    drop = data.pop("drop", [])
    if base:
        parent = load(path.parent / base)
        known = {part.name for part in parent.devices + parent.capacitors}
        missing = [name for name in drop if name not in known]
        if missing:
            raise SizingError(f"{path}: drop names devices the base lacks: {missing}")
        devices = [d.model_dump() for d in parent.devices if d.name not in drop] + devices
        capacitors = ([c.model_dump() for c in parent.capacitors if c.name not in drop]
                      + capacitors)
        data = {"ports": parent.ports, "a": parent.a, **data}
    elif drop:
        raise SizingError(f"{path}: drop without a base")
    try:
        cell = Cell(**data, devices=devices, capacitors=capacitors, source=path.name)
        for device in cell.devices:
            device.sized()
        for capacitor in cell.capacitors:
            capacitor.drawn()
    except ValidationError as error:
        raise SizingError(f"{path}: {error}") from error
    names = [part.name for part in cell.devices + cell.capacitors]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise SizingError(f"{path}: devices named twice: {twice}")
    return cell


def subckt(cell, name=None):
    """The cell's SPICE subcircuit, under its own name or another. Each unit is an
    instance of its own, and a device longer than one model bin is split into series
    segments."""
    name = name or cell.cell
    lines = [f"* {name}, written by {GENERATOR} from hohgrid/sizing/{cell.source}",
             f".subckt {name} {' '.join(cell.ports)}"]
    for device in cell.devices:
        model = FLAVOURS[device.model]["model"]
        nets = device.nets
        length = um_to_nm(device.l) // device.segments / 1000
        lines.append(f"* {device.name}: {device.role}")
        for unit in range(1, device.units + 1):
            instance = f"X{device.name}_{unit}"
            chain = ([nets["s"]] + [f"{instance}_n{k}" for k in range(1, device.segments)]
                     + [nets["d"]])
            for segment in range(device.segments):
                suffix = f"_s{segment}" if device.segments > 1 else ""
                lines.append(f"{instance}{suffix} {chain[segment + 1]} {nets['g']} {chain[segment]} "
                             f"{nets['b']} {model} W={device.w:g} L={length:g}")
    for capacitor in cell.capacitors:
        lines.append(f"* {capacitor.name}: {capacitor.role}")
        lines.append(f"X{capacitor.name}_1 {capacitor.nets['top']} {capacitor.nets['bottom']} "
                     f"sky130_fd_pr__{capacitor.model} W={capacitor.w:g} L={capacitor.l:g}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hohgrid.sizing.netlist")
    parser.add_argument("--out", default="netlist", type=Path)
    parser.add_argument("--variant", choices=sorted(VARIANTS), action="append",
                        help="write only this variant (default: all)")
    parser.add_argument("--name", help="subcircuit and file name, for one variant")
    args = parser.parse_args(argv)
    if args.name and len(args.variant or ()) != 1:
        parser.error("--name needs exactly one --variant")
    args.out.mkdir(parents=True, exist_ok=True)
    for variant in args.variant or VARIANTS:
        cell = load(VARIANTS[variant])
        name = args.name or cell.cell
        target = args.out / f"{name}.spice"
        target.write_text(subckt(cell, name))
        count = sum(d.units * d.segments for d in cell.devices) + len(cell.capacitors)
        print(f"wrote {target} ({count} devices)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
