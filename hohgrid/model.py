"""Behavioural model of the similarity cell: its parameters from the extracted cell, and the
check that the compiled model and the relation track the extracted cell.

    python -m hohgrid.model calibrate     writes models/similarity_params.vams
    python -m hohgrid.model check         make check-model
    python -m hohgrid.model faults        errors of the planted model faults
"""

import argparse
import math
import os
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from hohgrid.measure import MeasureError, centre, peak, read_wrdata
from hohgrid.sizing.headroom import NetlistError, find_nodes, read_netlist
from hohgrid.sizing.relation import (PARAMS, ModelParamsError, calibrated_io,
                                     read_model_params, thermal_voltage)
from hohgrid.sizing.simulate import SimulationError, library, run

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "models" / "similarity.va"
OSDI = ROOT / "build" / "models" / "similarity.osdi"
EXTRACTED = ROOT / "build" / "extracted" / "similarity.spice"
RUNS = ROOT / "build" / "model"
FAULTS = ROOT / "tests" / "cases" / "faults"
RECORD = ROOT / "models" / "tracking.txt"

IX = 10e-9
SETTINGS = {"wide": 12.5e-9, "narrow": 40e-9}
CENTRE = 0.65
INN = {"low": 0.63, "high": 0.67}
SWEEP = (0.50, 0.80, 1e-3)
VDD = 1.2
TEMP_C = 27

# The model and the relation keep within 16.0 % of Ix of the extracted cell, and the
# smallest planted fault (model_kappa) moves the model by 76.4 % (models/tracking.txt).
# The tolerance lies between twice the one and half the other, and tests/test_model.py
# fails when that window is empty.
TOLERANCE = 0.35
# a hang guard only; the four sweeps of the extracted cell take about 20 s
TIMEOUT_S = 900


class ModelError(Exception):
    pass


# decks

def spiceinit(folder):
    # the kit loads without the HSPICE mode, and a dc sweep then continues from its last point
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=a\nset ng_nomodcheck\n")


def simulate(deck, folder, names=None):
    spiceinit(folder)
    return run(deck, folder, names, startup=False, timeout=TIMEOUT_S)


def bench(instance):
    """The bench around the cell or the model, one instance line or more."""
    return f""".temp {TEMP_C}
.option num_threads=1
Vdd vdd 0 {VDD}
Vinn inn 0 {CENTRE}
Vinp inp 0 {CENTRE}
Iib vdd ib {SETTINGS['wide']:g}
Iix vdd ix {IX:g}
Vout iout 0 0.6
{instance}
"""


def cell_head(netlist, title):
    return (f"* {title}\n.lib {library()} tt\n.include {Path(netlist).resolve()}\n"
            + bench("Xdut vdd 0 inp inn ib ix iout similarity"))


def model_head(osdi, title):
    return (f"* {title}\n.control\npre_osdi {Path(osdi).resolve()}\n.endc\n"
            + bench("Ndut vdd 0 inp inn ib ix iout similarity_model\n"
                    ".model similarity_model similarity"))


def sweeps(centres):
    """Control lines for an Io sweep of INP at each setting and INN, written to tables."""
    low, high, step = SWEEP
    lines = [".control", "set wr_singlescale", "set wr_vecnames"]
    for place, inn in centres.items():
        lines.append(f"alter vinn dc = {inn}")
        for setting, ib in SETTINGS.items():
            lines += [f"alter iib dc = {ib:g}", f"dc vinp {low} {high} {step}",
                      "let io = -i(vout)", f"wrdata {setting}_{place}.txt io"]
    return lines + [".endc", ".end", ""]


def read_curves(folder, centres):
    curves = {}
    for place in centres:
        for setting in SETTINGS:
            table = read_wrdata(folder / f"{setting}_{place}.txt")
            curves[setting, place] = (table.column(table.scale), table.column("io"))
    return curves


# calibration

@dataclass(frozen=True)
class Point:
    ib: float
    ix: float
    vib: float
    vix: float
    supply: float


POINTS = ((12.5e-9, 10e-9), (40e-9, 10e-9), (20e-9, 20e-9))
KAPPA_TEMPS = {"m40": -40, "27": 27, "85": 85}


def operating_deck(netlist, inputs):
    gm = " + ".join(device.probe("gm") for device in inputs)
    current = " + ".join(device.probe("id") for device in inputs)
    lines = [".control"]
    for label, temp in KAPPA_TEMPS.items():
        lines += [f"option temp = {temp}", "alter iib dc = 20n", "alter iix dc = 10n", "op",
                  f"let gm = {gm}", f"let id = {current}",
                  f'echo "gm_{label} = $&gm"', f'echo "id_{label} = $&id"']
    lines.append(f"option temp = {TEMP_C}")
    for index, (ib, ix) in enumerate(POINTS):
        lines += [f"alter iib dc = {ib:g}", f"alter iix dc = {ix:g}", "op",
                  "let supply = -i(vdd)",
                  f'echo "vib_{index} = $&v(ib)"', f'echo "vix_{index} = $&v(ix)"',
                  f'echo "supply_{index} = $&supply"']
    return cell_head(netlist, "similarity, operating points for the model") + "\n".join(
        lines + [".endc", ".end", ""])


def kappa_at(figures, label, temp):
    if figures[f"id_{label}"] <= 0:
        raise ModelError(f"the input devices carry {figures[f'id_{label}']:g} A at {temp} C")
    return figures[f"gm_{label}"] * thermal_voltage(temp) / figures[f"id_{label}"]


def diode(first, second):
    """(Is, n) of I = Is exp(V / (n VT)) through two (current, voltage) points."""
    (i1, v1), (i2, v2) = first, second
    if i1 <= 0 or i2 <= 0 or i1 == i2 or v1 == v2:
        raise ModelError(f"no diode through ({i1:g} A, {v1:g} V) and ({i2:g} A, {v2:g} V)")
    vt = thermal_voltage(TEMP_C)
    n = (v2 - v1) / (vt * math.log(i2 / i1))
    if n <= 0:
        raise ModelError(f"the input voltage falls as its current rises ({v1:g} V, {v2:g} V)")
    return i1 / math.exp(v1 / (n * vt)), n


def supply_terms(points):
    """(a, b, c) of a Ib + b Ix + c through three operating points, by Cramer's rule."""
    rows = [(point.ib, point.ix, 1.0, point.supply) for point in points]

    def det(matrix):
        (a, b, c), (d, e, f), (g, h, i) = matrix
        return a * (e * i - f * h) - b * (d * i - f * g) + c * (d * h - e * g)

    base = det([row[:3] for row in rows])
    if abs(base) < 1e-30:
        raise ModelError("the three supply points do not fix a Ib + b Ix + c")
    terms = []
    for column in range(3):
        matrix = [list(row[:3]) for row in rows]
        for line, row in zip(matrix, rows):
            line[column] = row[3]
        terms.append(det(matrix) / base)
    return tuple(terms)


def calibrate(netlist=EXTRACTED, folder=RUNS / "calibrate"):
    nodes = find_nodes(read_netlist(Path(netlist).read_text()))
    figures = simulate(operating_deck(netlist, nodes.inputs), folder / "op")
    kappas = {temp: kappa_at(figures, label, temp) for label, temp in KAPPA_TEMPS.items()}
    points = [Point(ib, ix, figures[f"vib_{index}"], figures[f"vix_{index}"],
                    figures[f"supply_{index}"]) for index, (ib, ix) in enumerate(POINTS)]

    curves_folder = folder / "curves"
    simulate(cell_head(netlist, "similarity, Io for the model's gain and centre")
             + "\n".join(sweeps({"centre": CENTRE})), curves_folder, names=[])
    curves = read_curves(curves_folder, {"centre": CENTRE})
    peaks = [peak(*curves[setting, "centre"])[1] for setting in SETTINGS]
    centres = [centre(*curves[setting, "centre"]) - CENTRE for setting in SETTINGS]

    ib_is, ib_n = diode((points[0].ib, points[0].vib), (points[1].ib, points[1].vib))
    ix_is, ix_n = diode((points[0].ix, points[0].vix), (points[2].ix, points[2].vix))
    supply_ib, supply_ix, supply_0 = supply_terms(points)
    # kappa's relative change per kelvin, the slope of a straight line through its three
    # temperatures, against its value at 27 C
    temps = list(kappas)
    mean_t = sum(temps) / len(temps)
    mean_k = sum(kappas.values()) / len(temps)
    slope = (sum((t - mean_t) * (k - mean_k) for t, k in kappas.items())
             / sum((t - mean_t) ** 2 for t in temps))
    return {"KAPPA": kappas[TEMP_C], "KAPPA_TC": slope / kappas[TEMP_C],
            "GAIN": sum(peaks) / len(peaks) / IX, "VC": sum(centres) / len(centres),
            "IB_IS": ib_is, "IB_N": ib_n, "IX_IS": ix_is, "IX_N": ix_n,
            "SUPPLY_IB": supply_ib, "SUPPLY_IX": supply_ix, "SUPPLY_0": supply_0}


def write_params(values, path=PARAMS):
    lines = ["// Parameters of the similarity cell's behavioural model, read by models/similarity.va",
             "// and by hohgrid.sizing.relation. Generated by python -m hohgrid.model calibrate",
             "// from the extracted cell at tt, 27 C, 1.2 V; rerun it rather than edit.",
             "// kappa of MI1 from gm VT / Id at Vin = 0, Ib = 20 nA (KAPPA_TC per kelvin, from",
             "// -40, 27 and 85 C); GAIN the mean peak over Ix and VC the mean centre at m = 1.25",
             "// and 4, INN 0.65 V; the IB and IX diodes and the supply from operating points."]
    lines += [f"`define SIMILARITY_{name} {value:.6e}" for name, value in values.items()]
    Path(path).write_text("\n".join(lines) + "\n")


# tracking

@dataclass(frozen=True)
class Tracking:
    setting: str
    place: str
    model: float
    relation: float

    def line(self):
        return (f"m = {SETTINGS[self.setting] / IX:g}, INN {INN[self.place]} V: "
                f"model {100 * self.model:.2f} %, relation {100 * self.relation:.2f} % of Ix")


def largest_gap(first, second):
    if len(first) != len(second) or not first:
        raise ModelError(f"curves of {len(first)} and {len(second)} points")
    return max(abs(a - b) for a, b in zip(first, second))


def tracking(cell, model, params):
    """Largest |Io(model) - Io(cell)| and |Io(relation) - Io(cell)| over Ix, per setting."""
    found = []
    for (setting, place), (vinp, io_cell) in cell.items():
        model_vinp, io_model = model[setting, place]
        if any(abs(a - b) > 1e-9 for a, b in zip(vinp, model_vinp)) or len(vinp) != len(
                model_vinp):
            raise ModelError(f"the model's and the cell's sweeps differ at {setting}, {place}")
        vin = [value - INN[place] for value in vinp]
        io_relation = calibrated_io(vin, IX, SETTINGS[setting], TEMP_C, params=params)
        found.append(Tracking(setting, place, largest_gap(io_model, io_cell) / IX,
                              largest_gap(list(io_relation), io_cell) / IX))
    return found


def model_curves(osdi, folder):
    simulate(model_head(osdi, "similarity model, Io at both settings and INN values")
             + "\n".join(sweeps(INN)), folder, names=[])
    return read_curves(folder, INN)


def cell_curves(netlist, folder):
    simulate(cell_head(netlist, "similarity, Io at both settings and INN values")
             + "\n".join(sweeps(INN)), folder, names=[])
    return read_curves(folder, INN)


def compile_model(source, osdi):
    osdi.parent.mkdir(parents=True, exist_ok=True)
    try:
        result = subprocess.run(["openvaf", str(source), "-o", str(osdi)], capture_output=True,
                                text=True, timeout=TIMEOUT_S)
    except FileNotFoundError as error:
        raise ModelError("openvaf is not on the PATH") from error
    if result.returncode or not osdi.is_file():
        raise ModelError(f"openvaf failed on {source}: {(result.stdout + result.stderr).strip()}")


def check(netlist=EXTRACTED, osdi=OSDI, params_path=PARAMS, tolerance=TOLERANCE):
    params = read_model_params(params_path)
    for path, what in ((netlist, "extracted netlist"), (osdi, "compiled model")):
        if not Path(path).is_file():
            raise ModelError(f"no {what} at {path}")
    found = tracking(cell_curves(netlist, RUNS / "check" / "cell"),
                     model_curves(osdi, RUNS / "check" / "model"), params)
    return found, [item for item in found if max(item.model, item.relation) > tolerance]


def fault_errors(netlist=EXTRACTED, params_path=PARAMS):
    """Largest model error of each planted model fault, on a patched copy of models/."""
    params = read_model_params(params_path)
    cell = cell_curves(netlist, RUNS / "faults" / "cell")
    errors = {}
    # the clean model is compiled here too, so that a stale build cannot stand in for it
    for patch in [None, *sorted(FAULTS.glob("model_*.patch"))]:
        name = "clean" if patch is None else patch.stem
        with tempfile.TemporaryDirectory() as scratch:
            copy = Path(scratch)
            shutil.copytree(ROOT / "models", copy / "models")
            if patch is not None:
                result = subprocess.run(["patch", "-p1", "-d", str(copy), "-i", str(patch)],
                                        capture_output=True, text=True)
                if result.returncode:
                    raise ModelError(f"{patch.name} does not apply: "
                                     f"{result.stdout}{result.stderr}")
            osdi = copy / "similarity.osdi"
            compile_model(copy / "models" / "similarity.va", osdi)
            found = tracking(cell, model_curves(osdi, RUNS / "faults" / name), params)
        errors[name] = max(max(item.model, item.relation) if patch is None else item.model
                           for item in found)
    return errors


def write_record(errors, path=RECORD):
    lines = ["# Largest |Io - Io(extracted cell)| over Ix of the clean model and relation, and of",
             "# the model under each planted fault, at tt, 27 C, 1.2 V, m = 1.25 and 4, INN 0.63 V",
             "# and 0.67 V. Generated by python -m hohgrid.model faults; rerun it rather than edit."]
    lines += [f"{name} {value:.6f}" for name, value in errors.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def read_record(path=RECORD):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such file")
    errors = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 2:
            raise ModelError(f"{path}:{number}: expected a name and a value")
        try:
            value = float(fields[1])
        except ValueError:
            raise ModelError(f"{path}:{number}: {fields[1]!r} is not a number") from None
        if not math.isfinite(value) or value < 0:
            raise ModelError(f"{path}:{number}: {fields[1]} is not a positive error")
        if fields[0] in errors:
            raise ModelError(f"{path}:{number}: {fields[0]} appears twice")
        errors[fields[0]] = value
    if "clean" not in errors or len(errors) < 2:
        raise ModelError(f"{path}: needs the clean error and at least one fault")
    return errors


def window(errors):
    """(least, greatest) tolerance that tells the clean model from every fault."""
    faults = [value for name, value in errors.items() if name != "clean"]
    return 2 * errors["clean"], min(faults) / 2


def second(folder, temp_c, params_path=PARAMS):
    """The model bench's figures at one corner computed again from the relation in Python:
    (setting, column, model's figure, relation's figure) in percent of Ix."""
    params = read_model_params(params_path)
    rows = []
    for setting, ib in SETTINGS.items():
        table = read_wrdata(Path(folder) / f"{setting}.txt")
        vin, cell = table.column("vin"), table.column("io")
        for column, moving in (("fixed", False), ("moving", True)):
            relation = calibrated_io(vin, IX, ib, temp_c, params=params, kappa_at_temp=moving)
            rows.append((setting, column, 100 * largest_gap(table.column(column), cell) / IX,
                         100 * largest_gap(list(relation), cell) / IX))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hohgrid.model")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("calibrate", help="write the model's parameters from the extracted cell")
    command = commands.add_parser("check", help="the model and the relation against the "
                                                "extracted cell (make check-model)")
    command.add_argument("--netlist", default=os.environ.get("MODEL_NETLIST", EXTRACTED))
    command.add_argument("--osdi", default=OSDI)
    commands.add_parser("faults", help="errors of the planted model faults, written to "
                                       "models/tracking.txt")
    command = commands.add_parser("second", help="the model bench's figures at one corner "
                                                 "from the relation in Python")
    command.add_argument("folder", help="a run folder of the model bench")
    command.add_argument("temp", type=float, help="its temperature in C")
    args = parser.parse_args(argv)

    try:
        if args.command == "calibrate":
            values = calibrate()
            write_params(values)
            for name, value in values.items():
                print(f"{name.lower()} = {value:.6g}")
            return 0
        if args.command == "faults":
            errors = fault_errors()
            write_record(errors)
            for name, value in errors.items():
                print(f"{name}: {100 * value:.2f} % of Ix")
            least, greatest = window(errors)
            print(f"tolerance window {100 * least:.2f} % to {100 * greatest:.2f} %, "
                  f"tolerance {100 * TOLERANCE:.2f} %")
            return 0
        if args.command == "second":
            for setting, column, model, relation in second(args.folder, args.temp):
                print(f"{setting} {column}: model {model:.4f} %, relation {relation:.4f} % "
                      "of Ix")
            return 0
        found, misses = check(args.netlist, args.osdi)
    except (ModelError, ModelParamsError, SimulationError, MeasureError, NetlistError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for item in found:
        print(item.line())
    if misses:
        for item in misses:
            print(f"model tracking: {item.line()}, past the tolerance of "
                  f"{100 * TOLERANCE:g} % of Ix")
        return 1
    print(f"the model and the relation keep within {100 * TOLERANCE:g} % of Ix at every setting")
    return 0


if __name__ == "__main__":
    sys.exit(main())
