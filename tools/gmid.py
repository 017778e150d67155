#!/usr/bin/env python3
import argparse
import os
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
OUTPUT = ROOT / "doc" / "gmid"
GENERATOR = "tools/gmid.py"

# corner: (process, resistor and MIM parameter set, resistor and MIM model set, temperature in C)
CORNERS = {
    "tt": ("tt", "nom", "typical", 27),
    "ss": ("ss", "high", "high", -40),
    "ff": ("ff", "low", "low", 85),
}

# device: (model, L um, |Vds| V, polarity)
DEVICES = {
    "nfet_01v8_lvt": ("sky130_fd_pr__nfet_01v8_lvt", 0.15, 0.4, 1),
    "nfet_01v8": ("sky130_fd_pr__nfet_01v8", 0.5, 0.3, 1),
    "pfet_01v8": ("sky130_fd_pr__pfet_01v8", 0.5, 0.4, -1),
}
WIDTH_UM = 10.0  # one finger, the width of a sink finger
VGS_STEP = 0.005
VGS_MAX = 1.8
CSV_POINTS = 40
CSV_LOWEST_UA_PER_UM = 0.01


class SweepError(Exception):
    pass


# DECK

def model_header(corner):
    process, parameter_set, model_set, _ = CORNERS[corner]
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SweepError("PDK_ROOT is not set")
    combined = Path(pdk_root) / "sky130A" / "libs.tech" / "combined"
    if not combined.is_dir():
        raise SweepError(f"{combined}: kit models not found")

    # the model files are included one by one because a .lib call costs about 12 s
    files = [
        f"continuous/parameters_fet_{process}.spice",
        f"continuous/parameters_res_{parameter_set}.spice",
        f"continuous/parameters_cap_{parameter_set}.spice",
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
        "continuous/models_bjt.spice",
        "continuous/models_diodes.spice",
        "continuous/models_resistors.spice",
        "continuous/models_capacitors.spice",
        f"corners/{process}.spice",
        f"corners/{process}/specialized_cells.spice",
        f"rescap/res_{model_set}__cap_{model_set}.spice",
        f"rescap/res_{model_set}__cap_{model_set}__lin.spice",
    ]
    parameters = ["MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1",
                  "process_mc_factor=1", "mismatch_factor=1"]
    lines = [f".param {parameter}" for parameter in parameters]
    lines += [f".include {combined / name}" for name in files]
    return "\n".join(lines)


def junctions(width, fingers=1):
    finger = width / fingers
    drain_strips = (fingers + 1) // 2
    source_strips = (fingers + 2) // 2
    return (f"ad={drain_strips * finger * 0.29:.4g} pd={2 * drain_strips * (finger + 0.29):.4g} "
            f"as={source_strips * finger * 0.29:.4g} ps={2 * source_strips * (finger + 0.29):.4g}")


def deck(corner, data_file):
    temperature = CORNERS[corner][3]
    lines = [f"gm/ID sweep, {corner} corner", model_header(corner), f".temp {temperature}", ""]

    vectors = []
    for name, (model, length, vds, polarity) in DEVICES.items():
        gate = "gn" if polarity > 0 else "gp"
        lines += [
            f"Vd_{name} d_{name} 0 {polarity * vds}",
            f"X{name} d_{name} {gate} 0 0 {model} L={length} W={WIDTH_UM} nf=1 {junctions(WIDTH_UM)}",
        ]
        vectors.append(f"id_{name}")

    # the PMOS gate follows the swept NMOS gate with the opposite sign
    lines += [
        "Vg gn 0 0",
        "Eg gp 0 gn 0 -1",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc Vg 0 {VGS_MAX} {VGS_STEP}",
    ]
    lines += [f"let id_{name} = abs(i(Vd_{name}))" for name in DEVICES]
    lines += [f"wrdata {data_file} {' '.join(vectors)}", ".endc", ".end", ""]
    return "\n".join(lines)


# SIMULATION

def simulate(corner, folder):
    deck_file = folder / f"gmid_{corner}.sp"
    data_file = folder / f"gmid_{corner}.txt"
    log_file = folder / f"gmid_{corner}.log"
    deck_file.write_text(deck(corner, data_file.name))

    result = subprocess.run(["ngspice", "-b", "-o", log_file.name, deck_file.name],
                            cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        tail = log_file.read_text().strip().splitlines()[-5:] if log_file.exists() else []
        raise SweepError(f"ngspice failed at {corner} (exit {result.returncode}): " + " | ".join(tail))
    if not data_file.exists():
        raise SweepError(f"ngspice wrote no data at {corner}")

    data = np.loadtxt(data_file, skiprows=1, ndmin=2)
    if data.shape[0] < 10 or data.shape[1] != len(DEVICES) + 1 or not np.all(np.isfinite(data)):
        raise SweepError(f"ngspice wrote no usable data at {corner} ({data.shape[0]} rows)")
    return {name: (data[:, 0], data[:, 1 + index]) for index, name in enumerate(DEVICES)}


# GM/ID

def curve(vgs, current):
    density = current / WIDTH_UM * 1e6  # uA/um
    gm_over_id = np.gradient(np.log(np.maximum(current, 1e-30)), vgs)
    usable = density >= CSV_LOWEST_UA_PER_UM / 2
    if np.any(np.diff(density[usable]) <= 0):
        raise SweepError("drain current does not rise with Vgs over the sweep")
    return vgs[usable], density[usable], gm_over_id[usable]


def at_density(curve_points, density, values):
    _, densities, _ = curve_points
    if not densities[0] <= density <= densities[-1]:
        return float("nan")
    return float(np.interp(np.log(density), np.log(densities), values))


def resampled(curve_points):
    vgs, density, gm_over_id = curve_points
    grid = np.geomspace(CSV_LOWEST_UA_PER_UM, density[-1], CSV_POINTS)
    return (np.interp(np.log(grid), np.log(density), vgs), grid,
            np.interp(np.log(grid), np.log(density), gm_over_id))


# OUTPUTS

def write_csv(path, curves):
    lines = [f"# generated by {GENERATOR}", "device,corner,vgs_v,id_ua_per_um,gm_over_id_per_v"]
    for (device, corner), points in curves.items():
        for vgs, density, gm_over_id in zip(*resampled(points)):
            lines.append(f"{device},{corner},{vgs:.4f},{density:.4g},{gm_over_id:.4g}")
    path.write_text("\n".join(lines) + "\n")


def write_plot(path, curves):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    colors = dict(zip(DEVICES, ["tab:blue", "tab:red", "tab:green"]))
    styles = {"tt": "-", "ss": "--", "ff": ":"}
    figure, axes = plt.subplots(figsize=(7, 4.5), dpi=80)
    for (device, corner), points in curves.items():
        _, density, gm_over_id = resampled(points)
        axes.semilogx(density, gm_over_id, styles[corner], color=colors[device],
                      label=f"{device} {corner}")
    axes.set_xlabel("drain current density (uA/um)")
    axes.set_ylabel("gm/ID (1/V)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, ncol=3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def print_table(curves):
    print(f"{'device':<15}{'corner':<8}{'gm/ID@10':>10}{'gm/ID@25':>10}{'Vgs@15':>9}")
    for (device, corner), points in curves.items():
        vgs, _, gm_over_id = points
        print(f"{device:<15}{corner:<8}"
              f"{at_density(points, 10, gm_over_id):>10.2f}"
              f"{at_density(points, 25, gm_over_id):>10.2f}"
              f"{at_density(points, 15, vgs):>9.3f}")
    print("gm/ID in 1/V at 10 and 25 uA/um, |Vgs| in V at 15 uA/um")


def main():
    parser = argparse.ArgumentParser(description="gm/ID sweep of the kit's devices at tt, ss and ff")
    parser.add_argument("--jobs", type=int, default=3, choices=[1, 2, 3],
                        help="ngspice runs at once (default: 3)")
    parser.add_argument("--keep", type=Path, help="folder for the decks and logs (default: a temporary one)")
    arguments = parser.parse_args()

    try:
        with tempfile.TemporaryDirectory(prefix="gmid_") as temporary:
            folder = arguments.keep or Path(temporary)
            folder.mkdir(parents=True, exist_ok=True)
            with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
                sweeps = dict(zip(CORNERS, pool.map(lambda corner: simulate(corner, folder), CORNERS)))

        curves = {(device, corner): curve(*sweeps[corner][device])
                  for device in DEVICES for corner in CORNERS}
        OUTPUT.mkdir(parents=True, exist_ok=True)
        write_csv(OUTPUT / "gmid.csv", curves)
        write_plot(OUTPUT / "gmid.png", curves)
    except (SweepError, OSError, ValueError) as error:
        print(f"gmid: error: {error}", file=sys.stderr)
        return 1

    print_table(curves)
    return 0


if __name__ == "__main__":
    sys.exit(main())
