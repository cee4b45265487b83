"""Reading of ngspice wrdata files for the benches' scripts"""

import math
import re
from pathlib import Path


class MeasurementError(Exception):
    pass


def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"no simulation data in {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasurementError(f"{path} holds fewer than two time points")
    names = [normalise(name) for name in lines[0]]
    columns = {name: [] for name in names}
    if len(columns) != len(names):
        raise MeasurementError(f"{path} names a column twice")
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise MeasurementError(f"{path}:{number}: {len(words)} values, {len(names)} expected")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number in {' '.join(words)}") from None
        if not all(map(math.isfinite, values)):
            raise MeasurementError(f"{path}:{number}: a value is not finite")
        for name, value in zip(names, values):
            columns[name].append(value)
    time = columns[names[0]]
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise MeasurementError(f"{path}: time does not increase")
    return columns


def normalise(name):
    name = name.lower()
    match = re.fullmatch(r"v\((.*)\)", name)
    return match[1] if match else name


def column(data, name):
    if name not in data:
        raise MeasurementError(f"no trace {name} in the simulation data")
    return data[name]
