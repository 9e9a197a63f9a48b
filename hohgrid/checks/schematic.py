"""LVS of the hand-drawn similarity cell schematics against the sizing and layout netlists."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

from hohgrid.sizing.netlist import CELL, CHOSEN

ROOT = Path(__file__).resolve().parents[2]
XSCHEM_DIR = ROOT / "xschem"
RCFILE = XSCHEM_DIR / "xschemrc"
SYMBOL = XSCHEM_DIR / "similarity.sym"
OUT = ROOT / "build" / "check_schematic"
VARIANTS = {
    "A": (XSCHEM_DIR / "similarity_a.sch", ROOT / "netlist" / "similarity_a.spice"),
    "B": (XSCHEM_DIR / "similarity_b.sch", ROOT / "netlist" / "similarity_b.spice"),
    # the cell itself, the chosen variant drawn again under the cell name
    "chosen": (XSCHEM_DIR / f"{CELL}.sch", ROOT / "netlist" / f"{CELL}.spice"),
}

PDK_SETUP = Path("sky130A/libs.tech/netgen/sky130A_setup.tcl")
PDK_SYMBOLS = Path("sky130A/libs.tech/xschem/sky130_fd_pr")
# model: number of terminals
MODELS = {"sky130_fd_pr__nfet_01v8_lvt": 4, "sky130_fd_pr__pfet_01v8_lvt": 4,
          "sky130_fd_pr__cap_mim_m3_2": 2}
PARAMETERS = {"w", "l", "nf", "m", "mf"}
TIMEOUT = 120

# lines every xschem start prints, from its own rc and the PDK's
XSCHEM_BANNER = re.compile(
    r"Using run time directory XSCHEM_SHAREDIR = .*"
    r"|Sourcing .* init file"
    r"|open_pdks installation: using .*"
    r"|SKYWATER_(MODELS|STDCELLS): .*"
    r"|Created .*/home/\.xschem dir with template xschemrc")

NETGEN_TROUBLE = re.compile(r"^Error|errors reading|Cannot|does not exist|No cells in queue"
                            r"|same netlist", re.MULTILINE)

# The PDK's setup merges parallel units and allows 1 % on W and L, so a unit
# that is off by a few nm, or four units drawn as one wide device, pass it. We
# run netgen a second time with this setup, which keeps every unit apart and
# compares W and L exactly. Per device, netgen takes "parallel disable" and
# silently ignores "parallel none". Write the tolerance as 0.0, since given a
# bare 0 netgen takes its integer branch and leaves the tolerance of W and L unset.
UNITS_SETUP = """\
source {{{setup}}}
foreach model {{{models}}} {{
    foreach circuit {{-circuit1 -circuit2}} {{
        if {{[lsearch [cells list -all $circuit] $model] >= 0}} {{
            property "$circuit $model" parallel disable
            property "$circuit $model" tolerance {{w 0.0}} {{l 0.0}}
        }}
    }}
}}
"""


class CheckError(Exception):
    pass


@dataclass(frozen=True)
class Unit:
    name: str
    nets: tuple
    model: str
    params: dict


@dataclass
class Subckt:
    path: Path
    name: str
    ports: list
    units: list = field(default_factory=list)


@dataclass(frozen=True)
class Comparison:
    devices: tuple
    nets: tuple


@dataclass(frozen=True)
class Result:
    units: int
    nets: int
    dummies: int = 0


def read_subckt(path):
    """The one subcircuit of a SPICE file, with every line accounted for."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such file")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"{path}: unreadable ({error})") from error

    # continuation lines
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))

    cell = None
    closed = False
    for number, line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        where = f"{path}:{number}"
        if keyword == ".subckt":
            if cell is not None:
                raise CheckError(f"{where}: a second .subckt")
            if len(words) < 2 or any("=" in word for word in words[1:]):
                raise CheckError(f"{where}: .subckt needs a name and ports only: {line.strip()}")
            cell = Subckt(path, words[1], words[2:])
        elif keyword == ".ends":
            if cell is None or closed:
                raise CheckError(f"{where}: .ends without a .subckt")
            closed = True
        elif keyword == ".end" and closed:
            continue
        elif keyword.startswith("x") and cell is not None and not closed:
            cell.units.append(read_unit(words, where))
        else:
            raise CheckError(f"{where}: unexpected line: {line.strip()}")

    if cell is None:
        raise CheckError(f"{path}: no .subckt")
    if not closed:
        raise CheckError(f"{path}: .subckt {cell.name} has no .ends")
    if not cell.ports:
        raise CheckError(f"{path}: .subckt {cell.name} has no ports")
    if not cell.units:
        raise CheckError(f"{path}: .subckt {cell.name} holds no device")
    for kind, names in (("port", cell.ports), ("instance", [unit.name for unit in cell.units])):
        twice = sorted({name for name in names if names.count(name) > 1})
        if twice:
            raise CheckError(f"{path}: {kind} named twice: {', '.join(twice)}")
    return cell


def read_unit(words, where):
    positional = [word for word in words[1:] if "=" not in word]
    assignments = [word for word in words[1:] if "=" in word]
    if words[1:len(positional) + 1] != positional:
        raise CheckError(f"{where}: parameters before the model: {' '.join(words)}")
    model = positional[-1] if positional else ""
    if model not in MODELS:
        raise CheckError(f"{where}: unknown model {model or 'missing'}: {' '.join(words)}")
    nets = positional[:-1]
    if len(nets) != MODELS[model]:
        raise CheckError(f"{where}: expected {MODELS[model]} nets and a model: {' '.join(words)}")

    params = {}
    for assignment in assignments:
        key, _, value = assignment.partition("=")
        key = key.lower()
        if key not in PARAMETERS:
            raise CheckError(f"{where}: unexpected parameter {assignment}")
        try:
            params[key] = float(value)
        except ValueError:
            raise CheckError(f"{where}: {assignment} is not a number") from None
    for key in ("w", "l"):
        if key not in params:
            raise CheckError(f"{where}: {words[0]} has no {key.upper()}")
        if params[key] <= 0:
            raise CheckError(f"{where}: {words[0]} has {key.upper()}={params[key]:g}")

    # one instance per unit, as the sizing netlist writes them
    for key in ("nf", "m", "mf"):
        if params.get(key, 1) != 1:
            raise CheckError(f"{where}: {words[0]} has {key}={params[key]:g}, "
                             "but every unit must be an instance of its own")
    return Unit(words[0], tuple(nets), model, params)


def symbol_pins(path):
    """Pin names of an xschem symbol, in the order xschem netlists them."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such file")
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"{path}: unreadable ({error})") from error
    if not lines or not lines[0].startswith("v {xschem version="):
        raise CheckError(f"{path}: not an xschem file")
    pins = []
    for number, line in enumerate(lines, 1):
        if not line.startswith("B 5 "):
            continue
        match = re.fullmatch(r"B 5( \S+){4} \{(.*)\}", line)
        name = re.search(r"(?:^|\s)name=(\S+)", match.group(2)) if match else None
        if name is None:
            raise CheckError(f"{path}:{number}: pin without a name: {line}")
        pins.append(name.group(1))
    if not pins:
        raise CheckError(f"{path}: no pins")
    return pins


def shown(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def pdk_root():
    value = os.environ.get("PDK_ROOT", "")
    if not value:
        raise CheckError("PDK_ROOT is not set")
    root = Path(value)
    for needed in (PDK_SETUP, PDK_SYMBOLS / "nfet_01v8_lvt.sym", PDK_SYMBOLS / "pfet_01v8_lvt.sym"):
        if not (root / needed).is_file():
            raise CheckError(f"PDK_ROOT={value}: no {needed}")
    return root


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise CheckError(f"{name} is not on the PATH")
    return path


def run_tool(command, cwd, log, env=None):
    try:
        result = subprocess.run(command, cwd=cwd, stdin=subprocess.DEVNULL, env=env,
                                capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise CheckError(f"{Path(command[0]).name} did not finish within {TIMEOUT} s") from None
    except OSError as error:
        raise CheckError(f"{Path(command[0]).name} did not start ({error})") from error
    output = result.stdout + result.stderr
    log.write_text(" ".join(command) + "\n\n" + output)
    return result.returncode, output


def netlist_schematic(schematic, run):
    """Netlist the schematic for LVS (top level as a .subckt) into run/schematic.spice."""
    schematic = Path(schematic)
    if not schematic.is_file():
        raise CheckError(f"{schematic}: no such file")
    xschem = tool("xschem")
    target = run / "schematic.spice"
    target.unlink(missing_ok=True)

    command = [xschem, "-n", "-s", "-q", "-x", "-r", "--rcfile", str(RCFILE),
               "--tcl", "set lvs_netlist 1",
               "--netlist_path", str(run), "--netlist_filename", target.name,
               str(schematic.resolve())]
    # xschem keeps its own files under HOME, so it gets a fresh one in the run folder,
    # where it announces the .xschem folder it makes
    home = run / "home"
    shutil.rmtree(home, ignore_errors=True)
    home.mkdir()
    status, output = run_tool(command, run, run / "xschem.log",
                              env={**os.environ, "HOME": str(home)})

    # xschem exits 0 on a garbled file, so anything it says beyond its banner fails
    complaints = [line.strip() for line in output.splitlines()
                  if line.strip() and not XSCHEM_BANNER.fullmatch(line.strip())]
    if status != 0 or complaints:
        said = "; ".join(complaints[:3]) or "nothing"
        raise CheckError(f"xschem failed on {schematic} (exit {status}, said: {said})")
    if not target.is_file() or target.stat().st_size == 0:
        raise CheckError(f"xschem wrote no netlist for {schematic}")
    return target


def compare(schematic, netlist, setup, name, run):
    """One netgen LVS run in the run folder. Returns the device and net counts of both sides."""
    netgen = tool("netgen")
    report = run / f"{name}.out"
    report.unlink(missing_ok=True)
    command = [netgen, "-batch", "lvs",
               f"{schematic.path.name} {schematic.name}", f"{netlist.path.name} {netlist.name}",
               str(setup), report.name]
    status, output = run_tool(command, run, run / f"{name}.log")
    if status != 0:
        raise CheckError(f"netgen ({name}) exited with {status}")
    trouble = NETGEN_TROUBLE.search(output)
    if trouble or "LVS Done." not in output:
        line = output[trouble.start():].splitlines()[0] if trouble else "no 'LVS Done.'"
        raise CheckError(f"netgen ({name}) did not run cleanly: {line}")
    return read_report(report, name)


def read_report(report, name="lvs"):
    report = Path(report)
    if not report.is_file() or report.stat().st_size == 0:
        raise CheckError(f"netgen ({name}) wrote no report")
    text = report.read_text(errors="replace")

    counts = {}
    for key in ("devices", "nets"):
        rows = re.findall(rf"^Number of {key}: *(\d+)[^|\n]*\|Number of {key}: *(\d+)", text,
                          re.MULTILINE)
        if rows:
            counts[key] = tuple(int(count) for count in rows[-1])
    sizes = ", ".join(f"{key} {left}/{right}" for key, (left, right) in counts.items())

    finals = list(re.finditer(r"^Final result:(.*)$", text, re.MULTILINE))
    if len(finals) != 1:
        raise CheckError(f"netgen ({name}): {len(finals)} final results in {report}")
    verdict = finals[0].group(1).strip()
    if not verdict:
        rest = [line.strip() for line in text[finals[0].end():].splitlines() if line.strip()]
        verdict = rest[0] if rest else ""
    if verdict != "Circuits match uniquely.":
        counted = f"schematic/netlist {sizes}; " if sizes else ""
        raise CheckError(f"netgen ({name}): {verdict or 'no verdict'} ({counted}see {report})")

    if re.search(r"property error", text, re.IGNORECASE):
        lines = text.splitlines()
        details = [" ".join(f"{lines[index - 1]} {line}".split())
                   for index, line in enumerate(lines)
                   if index and "circuit1:" in line and "circuit2:" in line]
        raise CheckError(f"netgen ({name}): property errors: {'; '.join(details[:4]) or report}")

    for key in ("devices", "nets"):
        if key not in counts:
            raise CheckError(f"netgen ({name}): no count of {key} in {report}")
    return Comparison(counts["devices"], counts["nets"])


def expect_units(comparison, units):
    """The unit-by-unit run must see every unit on both sides, none merged."""
    if comparison.devices != (units, units):
        schematic, netlist = comparison.devices
        raise CheckError(f"netgen (units) compared {schematic} schematic devices with "
                         f"{netlist} netlist devices, expected {units} each")


def check(schematic, netlist, run, symbol=SYMBOL):
    """Compare one schematic with one sizing netlist. Raises CheckError on any difference."""
    run = Path(run)
    run.mkdir(parents=True, exist_ok=True)
    root = pdk_root()

    sizing = read_subckt(netlist)
    pins = symbol_pins(symbol)
    if pins != sizing.ports:
        raise CheckError(f"{symbol}: pins {' '.join(pins)}, netlist ports {' '.join(sizing.ports)}")

    drawn = read_subckt(netlist_schematic(schematic, run))
    if drawn.ports != sizing.ports:
        raise CheckError(f"{schematic}: ports {' '.join(drawn.ports)}, "
                         f"netlist ports {' '.join(sizing.ports)}")

    # netgen runs in the run folder on a copy, so no path goes into its Tcl lists. The
    # layout's dummies (drain, gate and source on one net) stay out of the copy, since a
    # schematic does not draw them.
    dummies = {unit.name for unit in sizing.units
               if len(unit.nets) == 4 and len(set(unit.nets[:3])) == 1}
    copy = run / "netlist.spice"
    kept = [line for line in sizing.path.read_text().splitlines(keepends=True)
            if not line.split() or line.split()[0] not in dummies]
    copy.write_text("".join(kept))
    sizing = replace(sizing, path=copy,
                     units=[unit for unit in sizing.units if unit.name not in dummies])

    compare(drawn, sizing, root / PDK_SETUP, "pdk", run)

    setup = run / "units_setup.tcl"
    setup.write_text(UNITS_SETUP.format(setup=root / PDK_SETUP, models=" ".join(MODELS)))
    units = compare(drawn, sizing, setup, "units", run)
    expect_units(units, len(sizing.units))
    return Result(len(sizing.units), units.nets[1], len(dummies))


def title(variant):
    if variant == "chosen":
        return f"cell {CELL} (variant {CHOSEN})"
    return f"variant {variant}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hohgrid.checks.schematic")
    parser.add_argument("--variant", choices=sorted(VARIANTS), action="append",
                        help="variant to check, or chosen for the cell (default: all)")
    parser.add_argument("--schematic", type=Path, help="schematic to check, with --netlist")
    parser.add_argument("--netlist", type=Path, help="sizing netlist to check it against")
    parser.add_argument("--symbol", type=Path, default=SYMBOL)
    parser.add_argument("--out", type=Path, default=OUT, help="parent of the run folders")
    args = parser.parse_args(argv)

    if (args.schematic is None) != (args.netlist is None):
        parser.error("--schematic and --netlist go together")
    if args.schematic and args.variant:
        parser.error("give --variant or --schematic with --netlist, not both")
    if args.schematic:
        jobs = [(args.schematic.stem, args.schematic.stem, args.schematic, args.netlist)]
    else:
        jobs = [(title(variant), variant, *VARIANTS[variant])
                for variant in args.variant or sorted(VARIANTS)]

    failed = 0
    for label, folder, schematic, netlist in jobs:
        try:
            result = check(schematic, netlist, args.out / folder, args.symbol)
        except CheckError as error:
            print(f"FAIL {label}: {error}")
            failed += 1
            continue
        dropped = f", {result.dummies} dummies left out" if result.dummies else ""
        print(f"PASS {label}: {shown(schematic)} matches {shown(netlist)} ({result.units} units, "
              f"{result.nets} nets{dropped}, with the PDK setup and unit by unit)")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
