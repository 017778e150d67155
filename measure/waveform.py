import math
from pathlib import Path

import numpy as np
from scipy.integrate import trapezoid

RESAMPLE_STEP = 1e-12
POINTS_PER_PERIOD = 64

# ngspice prints times to nine digits, so a window edge may miss the last sample by a rounding step
EDGE_TOLERANCE = 1e-14


class MeasureError(Exception):
    pass


class Waveform:
    def __init__(self, path, time, columns):
        self.path = path
        self.time = time
        self.columns = columns

    def __getitem__(self, name):
        return self.columns[name]

    def check_window(self, start, stop):
        first, last = self.time[0], self.time[-1]
        if stop <= start or start < first - EDGE_TOLERANCE or stop > last + EDGE_TOLERANCE:
            raise MeasureError(
                f"{self.path.name}: window {start * 1e9:g} to {stop * 1e9:g} ns is not covered "
                f"by the data ({first * 1e9:g} to {last * 1e9:g} ns)"
            )

    def uniform(self, name, start, stop, highest_hz=0.0):
        self.check_window(start, stop)
        step = RESAMPLE_STEP
        if highest_hz > 0:
            step = min(step, 1.0 / (POINTS_PER_PERIOD * highest_hz))
        count = int(math.ceil((stop - start) / step)) + 1
        grid = np.linspace(start, stop, count)
        return grid, np.interp(grid, self.time, self[name])

    def segment(self, name, start, stop):
        """Samples inside the window plus the interpolated values at its edges."""
        self.check_window(start, stop)
        inside = (self.time > start) & (self.time < stop)
        edges = np.interp([start, stop], self.time, self[name])
        return np.concatenate([edges, self[name][inside]])

    def project(self, name, frequency, start, stop):
        """Complex peak amplitude of one tone over a window of whole periods."""
        time, values = self.uniform(name, start, stop, frequency)
        phasor = np.exp(-2j * np.pi * frequency * time)
        return 2.0 / (stop - start) * trapezoid(values * phasor, time)

    def mean(self, name, start, stop):
        time, values = self.uniform(name, start, stop)
        return trapezoid(values, time) / (stop - start)

    def lowest(self, name, start, stop):
        return float(np.min(self.segment(name, start, stop)))

    def highest(self, name, start, stop):
        return float(np.max(self.segment(name, start, stop)))


def read(path, names):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file not found")

    with path.open() as handle:
        header = handle.readline().split()
        if not header or header[0] != "time":
            raise MeasureError(f"{path.name}: first line must be a header of names starting with 'time'")
        missing = [name for name in names if name not in header]
        if missing:
            raise MeasureError(
                f"{path.name}: missing column {', '.join(missing)} (header: {' '.join(header)})"
            )

        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise MeasureError(
                    f"{path.name}:{number}: {len(fields)} fields where the header has {len(header)}"
                )
            try:
                row = [float(field) for field in fields]
            except ValueError:
                raise MeasureError(f"{path.name}:{number}: not a number in row '{line.strip()[:60]}'")
            if not all(math.isfinite(value) for value in row):
                raise MeasureError(f"{path.name}:{number}: NaN or infinite value")
            rows.append(row)

    if len(rows) < 2:
        raise MeasureError(f"{path.name}: fewer than two rows of data")
    data = np.array(rows)
    time = data[:, 0]
    backwards = np.flatnonzero(np.diff(time) < 0)
    if backwards.size:
        raise MeasureError(f"{path.name}: time goes backwards after {time[backwards[0]] * 1e9:g} ns")

    columns = {name: data[:, header.index(name)] for name in names}
    return Waveform(path, time, columns)
