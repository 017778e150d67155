import argparse
import math
import os
import re
import subprocess
import sys
import threading
from dataclasses import replace
from pathlib import Path

import numpy as np

from measure import bench, generators, noise, noise_gain
from measure.bench import IF_HZ, LO_HZ, NS
from measure.waveform import MeasureError

ROOT = Path(__file__).resolve().parents[1]
MODULE = "measure.noise_bench"
MODES = {"lp": 0, "hl": 1}
PERIOD = 1.0 / LO_HZ
WARMUP_PERIODS = 92  # 40 ns, where the conversion bench's IF has settled
BALANCED_MODE = "hl"
BALANCED_IF_HZ = (20e6, 300e6)
BALANCED_TANK_HZ = (2.2e9, 2.4e9)

# The single core's decks serve the I/Q core with its own fixture and wire loads, whose I path
# drives if_p and if_n.
DECKS = {"bias": "noise_bias.sp", "run": "noise_run.sp", "gain": "noise_gain.sp", "balanced": "noise_balanced.sp"}
CELL_LINE = ".include cells/oshmix.sp"
CORES = {
    "oshmix": {},
    "oshmix_iq": {"benches/noise_fixture.sp": "benches/noise_fixture_iq.sp",
                  "benches/tank_wire_loads.sp": "benches/tank_wire_loads_iq.sp"},
}


class NoiseBenchError(MeasureError):
    pass


# DECKS

def localise(template, includes, core):
    """A bench deck with its cell include replaced by the run's and its bench includes made absolute."""
    lines = template.read_text().splitlines()
    if CELL_LINE not in (line.strip() for line in lines):
        raise NoiseBenchError(f"{template.name}: no '{CELL_LINE}' line")
    result = []
    for line in lines:
        words = line.split()
        if line.strip() == CELL_LINE:
            result += [f".include {path}" for path in includes]
        elif len(words) == 2 and words[0].lower() == ".include" and words[1].startswith("benches/"):
            result.append(f".include {ROOT / CORES[core].get(words[1], words[1])}")
        else:
            result.append(line)
    return "\n".join(result) + "\n"


def simulate(folder, deck, includes, core):
    """Runs one bench deck in the folder and returns its CPU seconds."""
    folder.mkdir(parents=True, exist_ok=True)
    template = ROOT / "benches" / DECKS[deck]
    path = folder / template.name
    path.write_text(localise(template, includes, core))
    log = path.with_suffix(".log")
    with log.open("w") as handle:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    text = log.read_text(errors="replace")
    trouble = [line for line in text.splitlines()
               if re.match(r"\s*(error|fatal)", line, re.I) or "aborted" in line.lower()]
    if code != 0 or trouble:
        reason = trouble[0].strip() if trouble else f"exit {code}"
        raise NoiseBenchError(f"ngspice failed on {path}: {reason}")
    return usage.ru_utime + usage.ru_stime


def setup(folder, mode, lo_on, lines=(), variables=None):
    """The run's own include: mode, LO state, generators or saves, and control variables."""
    text = [f".param hl={MODES[mode]}",
            ".param gm0={hl} quad0={hl} gm1={hl} quad1={hl} tsw=1",
            f".param lo_on={lo_on}", "", *lines]
    if variables:
        text += ["", ".control"]
        text += [f"set {name} = {value}" for name, value in variables.items()]
        text.append(".endc")
    (folder / "noise_setup.sp").write_text("\n".join(text) + "\n")


# RUNS

class Mode:
    """One mode's bias run, sizing and noise transient, in a folder of its own."""

    def __init__(self, options, environment, mode, lo_on, groups, source_kelvin):
        self.options = options
        self.core = options.core
        self.includes = [environment["HEADER"], environment["NETLIST"]]
        self.header = environment["HEADER"]
        self.folder = Path(environment["DIR"]) / (f"{mode}_balanced" if not lo_on else mode)
        self.mode = mode
        self.lo_on = lo_on
        self.groups = groups
        self.source_kelvin = source_kelvin
        self.cpu = {}
        self.error = None

    def generators(self):
        found = generators.core_generators(self.core)
        # At the balanced state the source is compared with .noise, which holds it at the circuit's
        # temperature, not at the noise figure's 290 K.
        return [replace(item, kelvin=None) if item.group == "source" and self.source_kelvin is None else item
                for item in found]

    def run(self):
        # The modes run in threads, so every failure is kept for the main thread to raise.
        try:
            self.steps()
        except Exception as error:
            self.error = error

    def steps(self):
        self.folder.mkdir(parents=True, exist_ok=True)
        found = self.generators()

        # PERIODIC OPERATING POINT
        nodes = " ".join(f"v({net})" for net in generators.nets(found))
        stop = WARMUP_PERIODS * PERIOD
        setup(self.folder, self.mode, self.lo_on, [generators.save_line(found).replace("save", ".save", 1)],
              {"ts": repr(generators.STEP), "bias_stop": repr(stop), "bias_nodes": f"( {nodes} )"})
        self.cpu["bias"] = simulate(self.folder, "bias", self.includes, self.core)

        # GENERATORS
        biases = generators.read_biases(self.folder / "noise_bias.txt", found)
        origin = f"the kit's .noise at the biases of {self.mode}/noise_bias.txt from {biases.start / NS:.3f} ns"
        sizing_folder = self.folder / "sizing"
        sizing_folder.mkdir(exist_ok=True)
        sizing = generators.size(found, biases, self.header, sizing_folder, origin)
        lines = generators.netlist(found, sizing, self.groups).splitlines()

        # NOISE TRANSIENT
        # The record's grid sits half a step after the generators' steps, so that no sample
        # falls on a step, where ngspice may hold either side's draw.
        start = WARMUP_PERIODS * PERIOD + generators.STEP / 2
        stop = start + round(self.options.record_ns * NS / PERIOD) * PERIOD
        setup(self.folder, self.mode, self.lo_on, lines,
              {"ts": repr(generators.STEP), "record_start": repr(start), "record_stop": repr(stop)})
        self.cpu["run"] = simulate(self.folder, "run", self.includes, self.core)


def in_parallel(jobs):
    threads = [threading.Thread(target=job) for job in jobs]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()


def gains(folder, options, environment):
    """EMF-to-IF power gains at 2.4 and 2.2 GHz of both modes, from one noiseless deck."""
    simulate(folder, "gain", [environment["HEADER"], environment["NETLIST"]], options.core)
    values = noise_gain.figures(folder)
    return {mode: (10 ** (values[f"gain_rf_{mode}_db"] / 10), 10 ** (values[f"gain_image_{mode}_db"] / 10))
            for mode in MODES}


# FIGURES

def noise_figures(options, environment, groups):
    folder = Path(environment["DIR"])
    modes = [Mode(options, environment, mode, 1, groups, generators.SOURCE_KELVIN) for mode in options.modes]
    found = {}

    def tones():
        try:
            found["gains"] = gains(folder / "gains", options, environment)
        except Exception as error:
            found["error"] = error

    in_parallel([mode.run for mode in modes] + [tones])
    for problem in [mode.error for mode in modes] + [found.get("error")]:
        if problem is not None:
            raise problem

    values = {"record_ns": options.record_ns}
    for mode in modes:
        gain_rf, gain_image = found["gains"][mode.mode]
        band = noise.band_psd(mode.folder / "noise_run.txt", "vif")
        figure = noise.noise_figure(band.psd, band.error, gain_rf, gain_image)
        name = mode.mode
        values[f"nf_dsb_{name}_db"] = figure["nf_dsb_db"]
        values[f"nf_ssb_{name}_db"] = figure["nf_ssb_db"]
        values[f"nf_error_{name}_db"] = figure["nf_dsb_error_db"]
        values[f"output_noise_{name}_nv"] = math.sqrt(band.psd) * 1e9
        values[f"gain_rf_{name}_db"] = noise.db(gain_rf)
        values[f"gain_image_{name}_db"] = noise.db(gain_image)
        values[f"noise_cpu_{name}_s"] = mode.cpu["run"]
        values[f"bias_cpu_{name}_s"] = mode.cpu["bias"]
    return values


def band_ratio(frequency, transient, reference_hz, reference, band):
    """Mean over a band of the transient's periodogram against .noise at the same bins, in dB,
    with its standard error."""
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if inside.sum() < noise.FEWEST_BINS:
        raise NoiseBenchError(f"{inside.sum()} bins in {band[0] / 1e6:g} to {band[1] / 1e6:g} MHz")
    if frequency[inside][0] < reference_hz[0] or frequency[inside][-1] > reference_hz[-1]:
        raise NoiseBenchError(f".noise does not span {band[0] / 1e6:g} to {band[1] / 1e6:g} MHz")
    ratio = transient[inside] / np.interp(frequency[inside], reference_hz, reference)
    error = np.std(ratio, ddof=1) / math.sqrt(ratio.size) / np.mean(ratio)
    return noise.db(np.mean(ratio)), 10.0 / math.log(10.0) * error


def noise_output(path):
    """Frequency, output PSD and the bias block's share of it, from a .noise plot with one
    vector a device and one a noise source of it."""
    plots = [(names, values) for names, values in generators.read_raw(path) if "onoise_spectrum" in names]
    if len(plots) != 1:
        raise NoiseBenchError(f"{path.name}: {len(plots)} noise spectra, one is needed")
    names, values = plots[0]
    if "frequency" not in names:
        raise NoiseBenchError(f"{path.name}: no frequency")
    total = values[:, names.index("onoise_spectrum")] ** 2

    # A device's own vector is the one whose name begins the names of its sources.
    devices = [number for number, name in enumerate(names) if name.startswith("onoise")
               and any(other.startswith(name + ".") or other.startswith(name + "_") for other in names)]
    bias = [number for number in devices if ".xdut.xbias." in names[number]]
    if not bias:
        raise NoiseBenchError(f"{path.name}: no bias block device among the noise contributions")
    share = np.sum(values[:, bias] ** 2, axis=1) / total
    return values[:, names.index("frequency")], total, share


def balanced_values(folder):
    """The transient against .noise at the balanced state, from the records in one folder."""
    if_hz, if_psd, if_share = noise_output(folder / "ac" / "noise_balanced_if.raw")
    tank_hz, tank_psd, tank_share = noise_output(folder / "ac" / "noise_balanced_tank.raw")
    values = {}
    for column, reference_hz, reference, band, name in (
            ("vif", if_hz, if_psd, BALANCED_IF_HZ, "if"), ("vtank", tank_hz, tank_psd, BALANCED_TANK_HZ, "tank")):
        frequency, psd = noise.spectrum(folder / "noise_run.txt", column)
        difference, error = band_ratio(frequency, psd, reference_hz, reference, band)
        values[f"{name}_error_db"] = abs(difference)
        values[f"{name}_difference_db"] = difference
        values[f"{name}_difference_error_db"] = error
    values["bias_share_if_pct"] = 100 * float(np.interp(IF_HZ, if_hz, if_share))
    values["bias_share_tank_pct"] = 100 * float(np.mean(tank_share[(tank_hz >= BALANCED_TANK_HZ[0])
                                                                  & (tank_hz <= BALANCED_TANK_HZ[1])]))
    values["bias_share_pct"] = max(values["bias_share_if_pct"], values["bias_share_tank_pct"])
    return values


def balanced_figures(options, environment):
    mode = Mode(options, environment, BALANCED_MODE, 0, None, None)
    mode.run()
    if mode.error is not None:
        raise mode.error
    # .noise runs in a folder of its own, so that the transient's setup stays beside its record.
    ac = mode.folder / "ac"
    ac.mkdir(exist_ok=True)
    setup(ac, BALANCED_MODE, 0)
    simulate(ac, "balanced", [environment["HEADER"], environment["NETLIST"]], options.core)
    values = balanced_values(mode.folder)
    values["record_ns"] = options.record_ns
    values["noise_cpu_s"] = mode.cpu["run"]
    return values


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(prog=f"python3 -m {MODULE}")
    parser.add_argument("--core", choices=sorted(CORES), default="oshmix")
    parser.add_argument("--modes", default="lp,hl", help="comma-separated modes (default: %(default)s)")
    parser.add_argument("--record-ns", type=float, default=1000.0, help="noise record after the 40 ns warm-up")
    parser.add_argument("--groups", help="comma-separated generator groups (default: all)")
    parser.add_argument("--balanced", action="store_true",
                        help="LO off, high-linearity mode: the transient against .noise of the whole core")
    options = parser.parse_args(argv)
    options.modes = options.modes.split(",")

    def measured():
        environment = bench.command_environment()
        unknown = [mode for mode in options.modes if mode not in MODES]
        if unknown:
            raise NoiseBenchError(f"unknown mode {', '.join(unknown)}")
        if options.record_ns * NS < 2 * PERIOD:
            raise NoiseBenchError(f"a record of {options.record_ns:g} ns is shorter than two LO periods")
        if options.balanced:
            return balanced_figures(options, environment)
        groups = None if options.groups is None else options.groups.split(",")
        return noise_figures(options, environment, groups)

    return bench.report(MODULE, measured)


if __name__ == "__main__":
    sys.exit(main())
