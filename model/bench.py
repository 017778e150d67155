import argparse
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure import bench, twotone
from measure.bench import NS
from measure.waveform import MeasureError
from model import fit

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "model" / "oshmix.va"
SWEEP_DECK = ROOT / "benches" / "model_sweep.sp"
MIXED_DECK = ROOT / "benches" / "model_mixed.sp"
PAIR_DECK = ROOT / "benches" / "model_pair.sp"
TWOTONE_DECK = ROOT / "benches" / "twotone.sp"
CELL_INCLUDE = ".include cells/oshmix.sp"
FIXTURE_INCLUDE = ".include benches/fixture.sp"

MODES = ("lp", "hl")
MODE_RUNS = [[f"modes={mode}"] for mode in MODES]
MIXED = ("hg", "lg")
MIXED_WINDOW = (30 * NS, 40 * NS)  # one IF period after settling, as the conversion bench
PAIR_FINGERS = 30  # 8 um fingers a side, the pair deck's device is one
SWEEP_COLUMNS = ["emf", "vrf", "lo_emf", "vlo", "vif", "vcm", "idd", "icoil_p", "icoil_n", "viref"]
LO_DOWN_DB = (6, 12)
LO_HZ = bench.RF_HZ - bench.IF_HZ
CONVERSION_DBM = -30.0  # the conversion bench's RF level
FIT_SPAN_DB = 2.0  # sweep points kept for the fit, down from small-signal gain
LO_WEIGHT = 0.3  # the knee points must not pull the nominal-LO gain


class BenchError(MeasureError):
    pass


# DECKS

def localise(deck, includes, osdi=None):
    """The deck with its cell include replaced and any fixture include made absolute."""
    lines = deck.splitlines()
    for needed in (CELL_INCLUDE, ".control"):
        if needed not in (line.strip() for line in lines):
            raise BenchError(f"deck has no '{needed}' line")
    result = []
    for line in lines:
        stripped = line.strip()
        if stripped == CELL_INCLUDE:
            result.extend(f".include {path}" for path in includes)
        elif stripped == FIXTURE_INCLUDE:
            result.append(f".include {ROOT / 'benches' / 'fixture.sp'}")
        elif stripped == ".control" and osdi is not None:
            result.extend([line, f"pre_osdi {osdi}"])
        else:
            result.append(line)
    return "\n".join(result) + "\n"


def start(deck_path, includes, folder, osdi=None, runs=((),)):
    """Starts the localised deck once for each list of -D definitions."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / deck_path.name
    deck.write_text(localise(deck_path.read_text(), includes, osdi))
    started = []
    for definitions in runs:
        log = folder / "_".join([deck_path.stem, *(value.split("=")[-1] for value in definitions)])
        log = log.with_suffix(".log")
        command = ["ngspice", "-b", *(f"-D{value}" for value in definitions), deck.name]
        handle = log.open("w")
        started.append((deck, log, handle, subprocess.Popen(command, cwd=folder, stdout=handle,
                                                            stderr=subprocess.STDOUT)))
    return started


def finish(started):
    problems = []
    for deck, log, handle, process in started:
        status = process.wait()
        handle.close()
        text = log.read_text(errors="replace")
        failed = [line for line in text.splitlines() if line.lstrip().lower().startswith(("error", "fatal"))]
        if status != 0 or failed:
            tail = "\n".join(text.splitlines()[-8:])
            problems.append(f"ngspice failed on {deck} (exit {status}), see {log}\n{tail}")
    if problems:
        raise BenchError("\n".join(problems))


def simulate(deck_path, includes, folder, osdi=None, runs=((),)):
    finish(start(deck_path, includes, folder, osdi, runs))


def model_netlist(folder, card):
    path = folder / "oshmix_model.sp"
    path.write_text(
        ".subckt oshmix vdd vss rf_p rf_n lo_p lo_n tank_p tank_n if_p if_n iref mode_gm mode_quad\n"
        "Nmodel vdd vss rf_p rf_n lo_p lo_n tank_p tank_n if_p if_n iref mode_gm mode_quad oshmix_fit\n"
        ".ends oshmix\n" + card
    )
    return path


def compile_model(folder):
    osdi = folder / "oshmix.osdi"
    if shutil.which("openvaf") is None:
        raise BenchError("openvaf is not on the PATH")
    done = subprocess.run(["openvaf", str(SOURCE), "-o", str(osdi)], capture_output=True, text=True)
    if done.returncode != 0 or not osdi.is_file():
        raise BenchError(f"openvaf failed on {SOURCE}\n{done.stdout}{done.stderr}")
    return osdi


# MEASUREMENTS

def sweep_points(folder, mode, schedule):
    """RF amplitude, LO amplitude and gain of each step of one mode's RF sweep."""
    wave = bench.load(folder, f"model_sweep_{mode}.txt", SWEEP_COLUMNS)
    start, step, steps, window = schedule
    points = []
    for k in range(steps):
        end = start + (k + 1) * step
        points.append({
            "amplitude": bench.rf_amplitude(wave, end - window, end),
            "lo_amplitude": abs(wave.project("vlo", LO_HZ, end - window, end)),
            "gain_db": bench.gain_db(wave, end - window, end),
            "pin_dbm": bench.input_power_dbm(wave, end - window, end),
        })
    return wave, points


def lo_points(folder, mode, window):
    points = []
    for down in LO_DOWN_DB:
        wave = bench.load(folder, f"model_lo{down}_{mode}.txt", ["emf", "vrf", "lo_emf", "vlo", "vif"])
        stop = wave.time[-1]
        points.append({
            "amplitude": bench.rf_amplitude(wave, stop - window, stop),
            "lo_amplitude": abs(wave.project("vlo", LO_HZ, stop - window, stop)),
            "gain_db": bench.gain_db(wave, stop - window, stop),
        })
    return points


def pin_parameters(wave, schedule):
    """Pin capacitances, output common mode and supply currents from the first sweep step."""
    start, step, _, window = schedule
    first = (start + step - window, start + step)
    rf_ratio = bench.rf_amplitude(wave, *first) / wave.mean("emf", *first)
    lo_ratio = abs(wave.project("vlo", LO_HZ, *first)) / abs(wave.project("lo_emf", LO_HZ, *first))
    tank = (wave.mean("icoil_p", *first) + wave.mean("icoil_n", *first)) / 2
    core = wave.mean("idd", *first) - 2 * tank - fit.IREF_A
    if core <= 0 or tank <= 0:
        raise BenchError(f"{wave.path.name}: supply currents {core:.3g} A and {tank:.3g} A are not positive")
    return {
        "cin": fit.pin_capacitance(rf_ratio, bench.RF_HZ),
        "clo": fit.pin_capacitance(lo_ratio, LO_HZ),
        "vcm": wave.mean("vcm", *first),
        "itank": tank,
        "idd": core,
        "riref": wave.mean("viref", *first) / fit.IREF_A,
    }


def pair_curve(folder):
    """Drain current and transconductance of one pair finger over its gate sweep."""
    path = Path(folder) / "model_pair.txt"
    if not path.is_file():
        raise BenchError(f"{path}: file not found")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path.name}: {error}")
    if data.shape[0] < 3 or data.shape[1] != 2 or not np.all(np.isfinite(data)):
        raise BenchError(f"{path.name}: expected rows of gate voltage and drain current")
    gate, current = data.T
    if np.any(np.diff(gate) <= 0) or np.any(np.diff(current) <= 0):
        raise BenchError(f"{path.name}: drain current does not rise with the gate voltage")
    return current, np.gradient(current, gate)


def pair_step(curve, lp_current, hl_current):
    """Pair transconductance at the HL current over that at the LP current, both a side."""
    current, transconductance = curve
    finger = np.array([lp_current, hl_current]) / PAIR_FINGERS
    if np.any(finger < current[0]) or np.any(finger > current[-1]):
        raise BenchError(f"pair currents {lp_current:.3g} and {hl_current:.3g} A are outside the finger sweep")
    lp, hl = np.interp(finger, current, transconductance)
    return hl / lp


def mixed_gains(folder):
    """Conversion gain of each mixed setting over its window."""
    gains = {}
    for setting in MIXED:
        wave = bench.load(folder, f"model_mixed_{setting}.txt", ["vrf", "vif"])
        gains[setting] = bench.gain_db(wave, *MIXED_WINDOW)
    return gains


def mixed_errors(transistor, model):
    """Magnitude of model minus transistor gain for each mixed setting and the larger of them."""
    errors = {f"gain_error_{setting}_db": abs(model[setting] - transistor[setting]) for setting in MIXED}
    errors["gain_error_mixed_db"] = bench.larger_magnitude(errors.values())
    return errors


def fit_mode(points, lo):
    small = (points[0]["gain_db"] + points[1]["gain_db"]) / 2
    kept = [point for point in points if point["gain_db"] >= small - FIT_SPAN_DB]
    if len(kept) == len(points):
        raise BenchError(f"gain fell less than {FIT_SPAN_DB:g} dB over the sweep, so a3 is not bounded")
    chosen = kept + lo
    weights = [1.0] * len(kept) + [LO_WEIGHT] * len(lo)
    return fit.fit_gain([p["amplitude"] for p in chosen], [p["lo_amplitude"] for p in chosen],
                        [p["gain_db"] for p in chosen], weights)


def model_card(parameters, gm_step):
    values = {}
    for mode in MODES:
        for name, value in parameters[mode].items():
            if name not in ("rms_db", "riref"):
                values[f"{name}_{mode}"] = value
    values.update(fit.SHARED)
    values["riref"] = parameters["hl"]["riref"]
    values["gm_step"] = gm_step
    fields = " ".join(f"{name}={value:.6g}" for name, value in values.items())
    return f".model oshmix_fit oshmix_model {fields}\n"


def gain_error(transistor, model):
    """Largest model-minus-transistor gain magnitude over the steps up to the 1 dB point."""
    small = (transistor[0]["gain_db"] + transistor[1]["gain_db"]) / 2
    errors = [abs(m["gain_db"] - t["gain_db"]) for t, m in zip(transistor, model)
              if t["gain_db"] >= small - 1.0]
    return max(errors)


def conversion_step(points):
    return min(points, key=lambda point: abs(point["pin_dbm"] - CONVERSION_DBM))


# COMMAND

def figures(folder, header, netlist, vdd, temp, schedule, window):
    transistor_folder = folder / "transistor"
    includes = [header, netlist]
    finish(start(SWEEP_DECK, includes, transistor_folder, runs=MODE_RUNS)
           + start(MIXED_DECK, includes, transistor_folder))
    simulate(PAIR_DECK, includes, transistor_folder)

    # FIT EACH MODE
    parameters, transistor = {}, {}
    for mode in MODES:
        wave, points = sweep_points(transistor_folder, mode, schedule)
        transistor[mode] = points
        parameters[mode] = {**fit_mode(points, lo_points(transistor_folder, mode, window)),
                            **pin_parameters(wave, schedule)}

    # SPLIT OF THE GAIN STEP
    # mode_gm steps only the pair current, so it takes the pair's own transconductance step,
    # read off one finger's sweep at the two tank currents that the sweeps measured.
    gm_step = pair_step(pair_curve(transistor_folder), parameters["lp"]["itank"], parameters["hl"]["itank"])
    card = model_card(parameters, gm_step)
    (folder / "oshmix_fit.lib").write_text(
        "* Fitted by model/bench.py from the transistor sweeps of this run folder\n" + card)

    # MODEL IN THE SAME FIXTURE
    osdi = compile_model(folder)
    model_folder = folder / "model"
    model_folder.mkdir(exist_ok=True)
    supply = model_folder / "supply.sp"
    supply.write_text(f".param vdd={vdd}\n.temp {temp}\n")
    includes = [supply, model_netlist(model_folder, card)]
    finish(start(SWEEP_DECK, includes, model_folder, osdi, runs=MODE_RUNS)
           + start(MIXED_DECK, includes, model_folder, osdi))
    model = {mode: sweep_points(model_folder, mode, schedule)[1] for mode in MODES}

    # MODEL TWO-TONE
    twotone_folder = folder / "twotone"
    simulate(TWOTONE_DECK, includes, twotone_folder, osdi)
    record = bench.load(twotone_folder, "twotone_low.txt", ["vrf", "vif"])
    stop = record.time[-1]
    tones = twotone.intercept(record, stop - 100 * NS, stop)

    values = {f"gain_error_{mode}_db": gain_error(transistor[mode], model[mode]) for mode in MODES}
    for mode in MODES:
        values[f"gain_{mode}_db"] = conversion_step(model[mode])["gain_db"]
        values[f"gain_{mode}_transistor_db"] = conversion_step(transistor[mode])["gain_db"]
        values[f"fit_rms_{mode}_db"] = parameters[mode]["rms_db"]
    values["iip3_hl_dbm"] = tones["iip3_dbm"]
    values["iip3_hl_cubic_dbm"] = fit.intercept_dbm(parameters["hl"]["a1"], parameters["hl"]["a3"])

    # MIXED SETTINGS
    transistor_mixed, model_mixed = mixed_gains(transistor_folder), mixed_gains(model_folder)
    for setting in MIXED:
        values[f"gain_{setting}_db"] = model_mixed[setting]
        values[f"gain_{setting}_transistor_db"] = transistor_mixed[setting]
    values.update(mixed_errors(transistor_mixed, model_mixed))
    values["gm_step_db"] = 20 * math.log10(gm_step)
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.bench")
    parser.add_argument("--start-ns", type=float, default=15.0, help="start of the first step")
    parser.add_argument("--step-ns", type=float, default=15.0, help="length of each RF step")
    parser.add_argument("--steps", type=int, default=13, help="number of RF steps of the deck")
    parser.add_argument("--window-ns", type=float, default=10.0, help="window at the end of each step")
    options = parser.parse_args(argv)
    schedule = (options.start_ns * NS, options.step_ns * NS, options.steps, options.window_ns * NS)

    def measured():
        environment = bench.command_environment(("DIR", "HEADER", "NETLIST", "VDD", "TEMP"))
        return figures(Path(environment["DIR"]), environment["HEADER"], environment["NETLIST"],
                       environment["VDD"], environment["TEMP"], schedule, options.window_ns * NS)

    return bench.report("model.bench", measured)


if __name__ == "__main__":
    sys.exit(main())
