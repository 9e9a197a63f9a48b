"""ngspice runs of the similarity cell for the sizing code, outside sign-off.

Each run writes its deck into a folder of its own under build/sizing and reads
back only lines of the form "name = number" that the deck echoes. A run that
exits non-zero, prints an ngspice error or leaves a figure out raises.
"""

import math
import os
import re
import subprocess
from pathlib import Path

from hohgrid.sizing.netlist import load

ROOT = Path(__file__).resolve().parents[2]
# the combined models, which sign-off simulates with too
LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)
MODEL = {"nfet_01v8_lvt": "msky130_fd_pr__nfet_01v8_lvt",
         "pfet_01v8_lvt": "msky130_fd_pr__pfet_01v8_lvt"}
# a hang guard only; a whole sweep takes a few seconds
TIMEOUT_S = 300


class SimulationError(Exception):
    pass


def library():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SimulationError("PDK_ROOT is not set")
    path = Path(pdk) / LIBRARY
    if not path.is_file():
        raise SimulationError(f"no ngspice library at {path}")
    return path


def probe(cell, device, unit=1, quantity="id"):
    """ngspice name of a quantity of one unit of a cell device, inside Xdut."""
    model = MODEL[cell.device(device).model]
    return f"@m.xdut.x{device.lower()}_{unit}.{model}[{quantity}]"


def run(deck, folder, names=None, startup=True, timeout=TIMEOUT_S):
    """Run a deck in folder and return the named figures it echoes, or all of them
    when names is None. Under the sign-off, which brings its own start-up file, startup
    is False."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck)
    # the kit's start-up settings, which also skip its slow model check
    if startup:
        (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                                text=True, timeout=timeout)
    except FileNotFoundError as error:
        raise SimulationError("ngspice is not on the PATH") from error
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{folder}: ngspice did not finish in {timeout} s") from error
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode:
        raise SimulationError(f"{folder}: ngspice exited with {result.returncode}")
    errors = [line.strip() for line in log.splitlines()
              if line.strip().lower().startswith("error")]
    if errors:
        raise SimulationError(f"{folder}: {errors[0]}")
    figures = {}
    for name, value in FIGURE.findall(log):
        try:
            figures[name] = float(value)
        except ValueError as error:
            raise SimulationError(f"{folder}: {name} = {value} is not a number") from error
    return require(figures, list(figures) if names is None else names, f"{folder}: ")


def require(figures, names, where=""):
    """The named figures, each present and finite."""
    missing = [name for name in names if name not in figures]
    if missing:
        raise SimulationError(f"{where}no figure for {', '.join(missing)}")
    bad = [name for name in names if not math.isfinite(figures[name])]
    if bad:
        raise SimulationError(f"{where}{', '.join(bad)} not finite")
    return {name: figures[name] for name in names}


def header(cell, netlist, corner, temp_c, vdd, ib, ix=10e-9, inn=0.65, iout=0.6):
    """Deck head: the kit at a corner, the cell, and the bench of the architecture."""
    return f"""* {cell.cell} at {corner}, {temp_c} C, {vdd} V, Ib = {ib:g} A
.lib {library()} {corner}
.include {Path(netlist).resolve()}
.temp {temp_c}
.option num_threads=1
Vdd vdd 0 {vdd}
Iib vdd ib {ib:g}
Iix vdd ix {ix:g}
Vinn inn 0 {inn}
Vin inp inn 0
Vout iout 0 {iout}
Xdut vdd 0 inp inn ib ix iout {cell.cell}
"""


def variant_files(variant):
    cell = load(ROOT / "hohgrid" / "sizing" / f"variant_{variant.lower()}.toml")
    return cell, ROOT / "netlist" / f"{cell.cell}.spice"
