"""Draw every test instance: GDS, subcircuit, parameter schemas and a build report."""

import argparse
import json
import sys
import time
from pathlib import Path

import klayout.db as kdb

from hohgrid import export
from hohgrid.instances import INSTANCES
from hohgrid.primitives import cascode_mirror, mimcap, mirror, pair, quad, ring, tap
from hohgrid.tech.sky130 import LAYERS

PRIMITIVES = {
    "mirror": mirror, "cascode_mirror": cascode_mirror, "pair": pair, "quad": quad, "tap": tap,
    "ring": ring, "mimcap": mimcap,
}
SCHEMAS = {
    "mirror": mirror.MirrorParams,
    "tap": tap.TapParams,
    "ring": ring.RingParams,
    "pair": pair.PairParams,
    "cascode_mirror": cascode_mirror.CascodeMirrorParams,
    "quad": quad.QuadParams,
    "mimcap": mimcap.MimcapParams,
}
GENERATOR = "hohgrid.build"


class ReadBackError(Exception):
    pass


def read_back(path, drawn):
    """Read a written GDS and check it holds what the generator meant."""
    layout = kdb.Layout()
    layout.read(str(path))
    tops = [cell.name for cell in layout.top_cells()]
    if tops != [drawn.cellname]:
        raise ReadBackError(f"{path}: top cells {tops}, expected [{drawn.cellname}]")
    for cell in layout.each_cell():
        if cell.is_ghost_cell():
            raise ReadBackError(f"{path}: unresolved cell {cell.name}")
    if layout.cells() != 1:
        # the exporter flattens everything, so any second cell is a stray reference
        names = sorted(cell.name for cell in layout.each_cell())
        raise ReadBackError(f"{path}: cells {names}, expected the one flat cell")
    top = layout.top_cells()[0]

    def region(name):
        return kdb.Region(top.begin_shapes_rec(layout.layer(*LAYERS[(name, "drawing")])))

    gates = (region("poly") & region("diff")).merged().count()
    if gates != drawn.gates:
        raise ReadBackError(f"{path}: {gates} gates drawn, the netlist has {drawn.gates}")
    labels = set()
    for (name, purpose), (number, datatype) in LAYERS.items():
        if purpose == "label" and name.startswith("met"):
            for shape in top.shapes(layout.layer(number, datatype)).each():
                if shape.is_text():
                    labels.add(shape.text_string)
    missing = [port for port in drawn.ports if port not in labels]
    if missing:
        raise ReadBackError(f"{path}: ports without a metal label: {missing}")
    return gates


def draw(primitive, cellname, params, out):
    """Validate the parameters, then write out/gds/CELL.gds and
    out/netlist/CELL.spice. A bad parameter raises before anything is written."""
    module = PRIMITIVES[primitive]
    if not isinstance(params, SCHEMAS[primitive]):
        params = SCHEMAS[primitive].model_validate(params)
    drawn = module.generate(params, cellname)
    gds_dir = Path(out) / "gds"
    netlist_dir = Path(out) / "netlist"
    gds_dir.mkdir(parents=True, exist_ok=True)
    netlist_dir.mkdir(parents=True, exist_ok=True)
    gds = gds_dir / f"{cellname}.gds"
    counts = export.write(drawn.design, gds, boundary=drawn.boundary)
    gates = read_back(gds, drawn)
    (netlist_dir / f"{cellname}.spice").write_text(drawn.subckt(GENERATOR))
    x0, y0, x1, y1 = drawn.boundary
    return (f"| {cellname} | {primitive} | laygo2 | {gates} | {counts['virtual']} | "
            f"{counts['via']} | {(x1 - x0) / 1000:.2f} x {(y1 - y0) / 1000:.2f} |")


def build(names, out):
    rows = [draw(INSTANCES[name][0], name, INSTANCES[name][1], out) for name in names]
    report = ["| cell | primitive | path | gates | units | vias | size (um) |",
              "|---|---|---|---|---|---|---|"]
    (out / "report.md").write_text("\n".join(report + rows) + "\n")
    return rows


def write_schemas(folder):
    folder.mkdir(parents=True, exist_ok=True)
    for name, model in SCHEMAS.items():
        schema = {"$comment": f"written by {GENERATOR}", **model.model_json_schema()}
        text = json.dumps(schema, indent=2, sort_keys=True) + "\n"
        (folder / f"{name}.json").write_text(text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hohgrid.build")
    parser.add_argument("cells", nargs="*", help="test instances to draw (default: all)")
    parser.add_argument("--out", default="build", type=Path)
    parser.add_argument("--schemas", default="build/schemas", type=Path)
    args = parser.parse_args(argv)
    unknown = [name for name in args.cells if name not in INSTANCES]
    if unknown:
        parser.error(f"unknown test instances: {unknown}")
    start = time.monotonic()
    rows = build(args.cells or list(INSTANCES), args.out)
    write_schemas(args.schemas)
    print("\n".join(rows))
    print(f"drew {len(rows)} cells in {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
