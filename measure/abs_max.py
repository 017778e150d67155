import sys
from pathlib import Path

import numpy as np

from measure import bench
from measure.bench import NS
from measure.waveform import MeasureError

MODULE = "measure.abs_max"
GROUND = "0"
KINDS = ("vds", "vgs")


def read_table(path):
    """(device, drain, gate, source) rows of a table typed out by tools/device_nets.py."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: device table not found")
    devices = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 4:
            raise MeasureError(f"{path.name}:{number}: {len(fields)} fields where a device, drain, gate and source are needed")
        devices.append(tuple(fields))
    if not devices:
        raise MeasureError(f"{path.name}: no devices")
    return devices


def header(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file not found")
    with path.open() as handle:
        return [name.lower() for name in handle.readline().split()]


def column(names, net):
    """The record's column of a net. Once the core is extracted, ngspice names xdut.x1.n as xdut.x1_n."""
    first, _, rest = net.lower().partition(".")
    for name in (net.lower(), f"{first}.{rest.replace('.', '_')}"):
        if name in names:
            return name
    raise MeasureError(f"no column for net {net}")


def window_peak(time, values, start, stop):
    """Largest magnitude over a window, the values at its edges included."""
    inside = (time > start) & (time < stop)
    edges = np.interp([start, stop], time, values)
    return float(np.max(np.abs(np.concatenate([edges, values[inside]]))))


def step_peaks(wave, devices, columns, windows):
    """Peak |Vds| and |Vgs| of every device in every window, as {(row, kind): [peak per step]}."""
    zero = np.zeros_like(wave.time)

    def level(net):
        return zero if net == GROUND else wave[columns[net]]

    cache = {}
    peaks = {}
    for row, (_, drain, gate, source) in enumerate(devices):
        for kind, top in zip(KINDS, (drain, gate)):
            pair = (top, source)
            if pair not in cache:
                difference = level(top) - level(source)
                cache[pair] = [window_peak(wave.time, difference, start, stop) for start, stop in windows]
            peaks[row, kind] = cache[pair]
    return peaks


def crossing(powers, peaks, threshold):
    """First step whose peak passes the threshold, and the input power at which the peak reaches
    it, interpolated on the peak voltage from the step before."""
    over = next((k for k, peak in enumerate(peaks) if peak > threshold), None)
    if over is None:
        return None, None
    if over == 0:
        raise MeasureError(f"a peak of {peaks[0]:.3f} V is over {threshold:g} V at the first step")
    fraction = (threshold - peaks[over - 1]) / (peaks[over] - peaks[over - 1])
    return over, powers[over - 1] + fraction * (powers[over] - powers[over - 1])


def options(parser):
    bench.step_options(parser)
    parser.add_argument("--record", default="abs_max.txt", help="record in the run folder (default: %(default)s)")
    parser.add_argument("--table", required=True, help="device table typed out by tools/device_nets.py")
    parser.add_argument("--limit-v", type=float, default=1.95,
                        help="largest drain-source or gate-source magnitude allowed (default: %(default)s)")
    parser.add_argument("--resolution-mv", type=float, default=1.0,
                        help="a peak counts as over the limit once it passes it by more than this (default: %(default)s)")


def figures(folder, table, record="abs_max.txt", limit_v=1.95, resolution_mv=1.0, start_ns=15.0, step_ns=15.0,
            steps=None, window_ns=10.0):
    devices = read_table(table)
    names = header(Path(folder) / record)
    nets = sorted({net for device in devices for net in device[1:] if net != GROUND})
    columns = {}
    missing = []
    for net in nets:
        try:
            columns[net] = column(names, net)
        except MeasureError:
            missing.append(net)
    if missing:
        raise MeasureError(f"{record}: no column for net {', '.join(missing)}")
    wave = bench.load(folder, record, ["vrf", *sorted(set(columns.values()))])

    # PIN POWER AND PEAKS PER STEP
    windows = bench.step_windows(wave, start_ns, step_ns, steps, window_ns)
    powers = [bench.input_power_dbm(wave, start, stop) for start, stop in windows]
    falling = next((k for k in range(1, len(powers)) if powers[k] <= powers[k - 1]), None)
    if falling is not None:
        raise MeasureError(f"{record}: the pin power does not rise at step {falling + 1} "
                           f"({powers[falling - 1]:.2f} then {powers[falling]:.2f} dBm)")
    peaks = step_peaks(wave, devices, columns, windows)

    def label(key):
        row, kind = key
        return f"{devices[row][0]} {kind}"

    # FIRST CROSSING
    # At the fast corner the supply is 1.95 V, and the mode inverters across it read up to about
    # half a millivolt over the limit at the lowest step, so a peak counts as over only past the
    # resolution.
    threshold = limit_v + resolution_mv * 1e-3
    already = [key for key, values in peaks.items() if values[0] > threshold]
    if already:
        worst = max(already, key=lambda key: peaks[key][0])
        raise MeasureError(f"{label(worst)} is already at {peaks[worst][0]:.4f} V at the first step "
                           f"({powers[0]:.2f} dBm), over {limit_v:g} V: start the sweep lower")
    first = None
    for key, values in peaks.items():
        over, level = crossing(powers, values, threshold)
        if over is not None and (first is None or level < first[1]):
            first = (key, level, values[over])
    highest = max(peaks, key=lambda key: max(peaks[key]))
    if first is None:
        step = int(np.argmax(peaks[highest]))
        raise MeasureError(f"no device passed {limit_v:g} V up to {powers[-1]:.2f} dBm, the highest was "
                           f"{label(highest)} at {peaks[highest][step]:.4f} V at {powers[step]:.2f} dBm")

    (row, kind), level, past = first
    return {
        "abs_max_dbm": level,
        "abs_max_device": row + 1,
        "abs_max_vgs": KINDS.index(kind),
        "abs_max_step_v": past,
        "peak_first_v": max(values[0] for values in peaks.values()),
        "peak_last_v": max(values[-1] for values in peaks.values()),
        "power_first_dbm": powers[0],
        "power_last_dbm": powers[-1],
    }


def main(argv=None):
    return bench.run(MODULE, options, figures, argv)


if __name__ == "__main__":
    sys.exit(main())
