"""Weak-inversion relation of the similarity cell, Io = Ix (1 - m^2 tanh^2(kappa Vin / 2VT))."""

import math
import re
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
ZERO_CELSIUS = 273.15


def thermal_voltage(temp_c):
    temp_c = _finite(temp_c, "temp_c")
    if temp_c <= -ZERO_CELSIUS:
        raise ValueError(f"temp_c = {temp_c} is at or below absolute zero")
    return BOLTZMANN * (temp_c + ZERO_CELSIUS) / CHARGE


def checked_kappa(kappa, name="kappa"):
    """kappa as a float, refused unless it is a finite number in (0, 1]."""
    value = _finite(kappa, name)
    if not 0 < value <= 1:
        raise ValueError(f"{name} = {value} is outside 0 < {name} <= 1")
    return value


def checked_m(m, name="m"):
    value = _finite(m, name)
    if value < 1:
        raise ValueError(f"{name} = {value:g} is below 1, the folded currents would never "
                         "reach zero")
    return value


def _finite(value, name):
    # bool converts to 0 or 1 without complaint, which hides a swapped argument
    if isinstance(value, (bool, np.bool_)):
        raise ValueError(f"{name} = {value!r} is not a number")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} = {value!r} is not a number") from None
    if not math.isfinite(number):
        raise ValueError(f"{name} = {value!r} is not finite")
    return number


def _sweep(vin, name="vin"):
    if isinstance(vin, (bool, np.bool_)):
        raise ValueError(f"{name} = {vin!r} is not a number")
    try:
        values = np.asarray(vin, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} holds a value that is not a number") from None
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} holds a value that is not finite")
    return values


def _currents(ix, ib):
    ix = _finite(ix, "ix")
    ib = _finite(ib, "ib")
    if ix <= 0:
        raise ValueError(f"ix = {ix:g} must be positive")
    if ib < 0:
        raise ValueError(f"ib = {ib:g} must not be negative")
    return ix, ib


def _result(values, vin):
    return float(values) if np.ndim(vin) == 0 else values


def io(vin, ix, ib, kappa, temp_c, vc=0.0):
    """Output current of the ideal cell, in the unit of ix, for vin and vc in V."""
    ix, ib = _currents(ix, ib)
    checked_m(ib / ix, name="m = ib/ix")
    kappa = checked_kappa(kappa)
    vt = thermal_voltage(temp_c)
    x = _sweep(vin) - _finite(vc, "vc")

    # m tanh above 1 drives a folded current negative, which cuts its device off
    m = ib / ix
    current = ix * (1 - (m * np.tanh(kappa * x / (2 * vt))) ** 2)
    return _result(np.clip(current, 0.0, None), vin)


def half_width(m, kappa, temp_c):
    """Half of the width at half maximum, in V."""
    m = checked_m(m)
    kappa = checked_kappa(kappa)
    return 2 * thermal_voltage(temp_c) / kappa * math.atanh(1 / (m * math.sqrt(2)))


def fwhm(m, kappa, temp_c):
    return 2 * half_width(m, kappa, temp_c)


def width_ratio(first, second):
    """The larger of two widths over the smaller."""
    first = _finite(first, "first")
    second = _finite(second, "second")
    for name, value in (("first", first), ("second", second)):
        if value <= 0:
            raise ValueError(f"{name} width = {value:g} must be positive")
    return max(first, second) / min(first, second)


def settings_ratio(m1, m2):
    """Width ratio of two m settings. kappa and VT cancel, so neither is needed."""
    m1 = checked_m(m1, "m1")
    m2 = checked_m(m2, "m2")
    small, large = sorted((m1, m2))
    return math.atanh(1 / (small * math.sqrt(2))) / math.atanh(1 / (large * math.sqrt(2)))


def folded(vin, ix, ib, kappa, temp_c, top_a=1.0, top_b=1.0):
    """Folded currents (IL, IR) for top sources that deliver top_a and top_b times
    (Ib + Ix)/2. Negative values are kept, since correlator() decides the cut-off."""
    ix, ib = _currents(ix, ib)
    kappa = checked_kappa(kappa)
    vt = thermal_voltage(temp_c)
    x = _sweep(vin)
    top_a = _finite(top_a, "top_a")
    top_b = _finite(top_b, "top_b")
    for name, value in (("top_a", top_a), ("top_b", top_b)):
        if value <= 0:
            raise ValueError(f"{name} = {value:g} must be positive")

    # pair split, I1 + I2 = Ib
    split = ib * np.tanh(kappa * x / (2 * vt))
    first = (ib + split) / 2
    second = (ib - split) / 2

    top = (ib + ix) / 2
    left = top_a * top - first
    right = top_b * top - second
    return _result(left, vin), _result(right, vin)


def correlator(il, ir, a=2):
    """Current of the two crossed stacks, 2 a IL IR / (IL + IR), zero where either
    folded current is not positive."""
    a = _finite(a, "a")
    if a <= 0:
        raise ValueError(f"a = {a:g} must be positive")
    left = _sweep(il, "il")
    right = _sweep(ir, "ir")
    if left.shape != right.shape:
        raise ValueError(f"il and ir differ in shape ({left.shape}, {right.shape})")

    on = (left > 0) & (right > 0)
    total = np.where(on, left + right, 1.0)
    current = np.where(on, 2 * a * left * right / total, 0.0)
    return _result(current, il)


# the calibrated form, with the behavioural model's parameters

PARAMS = Path(__file__).resolve().parents[2] / "models" / "similarity_params.vams"
MODEL_PARAMS = ("KAPPA", "KAPPA_TC", "GAIN", "VC", "IB_IS", "IB_N", "IX_IS", "IX_N",
                "SUPPLY_IB", "SUPPLY_IX", "SUPPLY_0")
DEFINE = re.compile(r"`define SIMILARITY_(\w+) (\S+)")


class ModelParamsError(ValueError):
    pass


def read_model_params(path=PARAMS):
    """The model's parameters from the generated Verilog-A include, by name."""
    path = Path(path)
    if not path.is_file():
        raise ModelParamsError(f"{path}: no such file")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("//"):
            continue
        match = DEFINE.fullmatch(line.strip())
        if not match:
            raise ModelParamsError(f"{path}:{number}: not a `define SIMILARITY_NAME value line")
        name, text = match.groups()
        if name not in MODEL_PARAMS:
            raise ModelParamsError(f"{path}:{number}: unknown parameter {name}")
        if name in values:
            raise ModelParamsError(f"{path}:{number}: {name} is defined twice")
        try:
            value = float(text)
        except ValueError:
            raise ModelParamsError(f"{path}:{number}: {text!r} is not a number") from None
        if not math.isfinite(value):
            raise ModelParamsError(f"{path}:{number}: {text!r} is not finite")
        values[name] = value
    missing = [name for name in MODEL_PARAMS if name not in values]
    if missing:
        raise ModelParamsError(f"{path}: no value for {', '.join(missing)}")
    return values


def calibrated_io(vin, ix, ib, temp_c=27.0, params=None, kappa_at_temp=False):
    """Io of the cell as the behavioural model gives it: the relation with the calibrated
    kappa, peak gain and centre. kappa_at_temp moves kappa with temperature as the
    extracted cell's did from -40 C to 85 C."""
    params = read_model_params() if params is None else params
    kappa = params["KAPPA"]
    if kappa_at_temp:
        kappa *= 1 + params["KAPPA_TC"] * (_finite(temp_c, "temp_c") - 27.0)
    return params["GAIN"] * io(vin, ix, ib, kappa, temp_c, params["VC"])
