import math
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


def _read_lines(path):
    try:
        return Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error


def _parse_number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{where}: {text!r} is not a finite number")
    return value


def read_wrdata(path, required=()):
    lines = _read_lines(path)
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise MeasureError(f"{path}: empty file")

    # HEADER
    names = lines[0].split()
    if len(names) < 2:
        raise MeasureError(f"{path}: header needs a scale and at least one vector")
    try:
        float(names[0])
    except ValueError:
        pass
    else:
        raise MeasureError(f"{path}: first line holds numbers, not vector names (wr_vecnames unset)")
    # A complex vector is written as two columns under one name, so a repeated name is refused.
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated vector name in header {' '.join(names)}")
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data rows")

    # ROWS
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields where {len(names)} are expected")
        rows.append([_parse_number(field, f"{path}:{number}") for field in fields])
    table = np.array(rows)
    data = {name: table[:, column] for column, name in enumerate(names)}

    missing = [name for name in required if name not in data]
    if missing:
        raise MeasureError(f"{path}: no vector {', '.join(missing)} among {', '.join(names)}")
    return data


def read_values(path, keys):
    values = {}
    for number, line in enumerate(_read_lines(path), start=1):
        if not line.strip():
            continue
        key, equals, text = line.partition("=")
        key = key.strip()
        if not equals or key not in keys or key in values:
            raise MeasureError(f"{path}:{number}: unexpected line {line!r}")
        values[key] = _parse_number(text.strip(), f"{path}:{number}")
    for key in keys:
        if key not in values:
            raise MeasureError(f"{path}: no '{key} = ' line")
    return values


def read_noise_totals(path, devices=("nsg13_lv_nmos", "nsg13_lv_pmos", "nr1")):
    """Integrated input noise of the whole circuit and of each device, from ngspice's noise2 plot."""
    total = None
    parts = {}
    for number, line in enumerate(_read_lines(path), start=1):
        if not line.startswith("inoise_total"):
            continue
        name, equals, text = line.partition(" = ")
        if not equals:
            raise MeasureError(f"{path}:{number}: unexpected line {line!r}")
        value = _parse_number(text.strip(), f"{path}:{number}")
        if name == "inoise_total":
            total = value
        elif name.rsplit(".", 1)[-1] in devices:
            parts[name.removeprefix("inoise_total_")] = value
    if total is None:
        raise MeasureError(f"{path}: no inoise_total line")
    if not parts:
        raise MeasureError(f"{path}: no device noise lines")
    return total, parts
