#!/usr/bin/env python3
import argparse
import sys

from devices import junctions

SWITCH = "sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16"
DUMMY = "sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58"
CAP = "sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4"

# ifc_p takes lo_p from the rf_p side and lo_n from the rf_n side
SWITCHES = [("pp", "ifc_p", "gate_p", "src_p"), ("pn", "ifc_n", "gate_n", "src_p"),
            ("np", "ifc_p", "gate_n", "src_n"), ("nn", "ifc_n", "gate_p", "src_n")]


def netlist(rows):
    name = "quad" if rows == 2 else "quad_half"
    sink_width, sink_fingers = 120 * rows, 12 * rows
    sink_current = 0.6 * rows
    lines = [f"* Typed out by cells/quad.py with {rows} switch row{'s' * (rows > 1)}. Edit the script, not this file.",
             f".subckt {name} tank_p tank_n lo_p lo_n ifc_p ifc_n vb_lo vb_sink vss", ""]

    lines += ["* RF COUPLING"]
    if rows == 2:
        lines += ["* 2 pF a side in two 1 pF units, 33 ohm at 2.4 GHz against the switch sources"]
    else:
        lines += ["* One 1 pF unit a side. Two half quads on one tank then load it as one full quad does."]
    for side in "pn":
        lines += [f"XCrf_{side}{unit} src_{side} tank_{side} {CAP}" for unit in range(1, rows + 1)]

    lines += ["", "* LO COUPLING"]
    if rows == 2:
        lines += ["* 1 pF against about 60 fF of gate, so 0.42 V of the 0.45 V reaches the gate"]
    else:
        lines += ["* The full quad's 1 pF against half its gate, so the gate swing is a little larger"]
    lines += [f"XClo_p gate_p lo_p {CAP}", f"XClo_n gate_n lo_n {CAP}"]

    lines += ["", "* LO GATE BIAS", "* 10 kohm into 1 pF puts the LO coupling corner near 16 MHz",
              "XRlo_p gate_p vb_lo vss sky130_fd_pr__res_high_po w=0.35 l=9.1",
              "XRlo_n gate_n vb_lo vss sky130_fd_pr__res_high_po w=0.35 l=9.1"]

    lines += ["", "* SWITCHES", "* ifc_p takes lo_p from the rf_p side and lo_n from the rf_n side"]
    if rows == 2:
        lines += ["* 20 um a switch for about 30 uA/um at the HL crossing, small enough to keep the LO load light.",
                  "* Each switch is two 10 um units of two 5 um fingers on a common centroid, one unit in each",
                  "* row and half of the array, so every unit has its own mismatch draw."]
    else:
        lines += ["* One 10 um unit a switch, the full quad's bottom row, at the full quad's current density."]
    for switch, drain, gate, source in SWITCHES:
        lines += [f"XMsw_{switch}_{unit} {drain} {gate} {source} vss {SWITCH}" for unit in range(1, rows + 1)]

    lines += ["", "* SWITCH DUMMIES",
              "* One finger at each end of every half row, gate on vss, both diffusions on that row's source."]
    for side in "pn":
        lines += [f"XMdummy_{side}{unit} src_{side} vss src_{side} vss {DUMMY}" for unit in range(1, 2 * rows + 1)]

    lines += ["", "* SINKS",
              f"* {sink_width} um / 0.5 um runs 5 uA/um at {sink_current:.1f} mA and stays saturated from 0.15 V.",
              f"* Both sinks are drawn as one row of {2 * sink_fingers} fingers whose drains alternate p n n p."]
    for side in "pn":
        lines += [f"XMsink_{side} src_{side} vb_sink vss vss sky130_fd_pr__nfet_01v8 L=0.5 "
                  f"W={sink_width} nf={sink_fingers} {junctions(sink_width, sink_fingers)}"]

    lines += ["", f".ends {name}"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="the switching quad, full (two rows) or half (one row)")
    parser.add_argument("--rows", type=int, choices=(1, 2), default=2, help="switch rows")
    sys.stdout.write(netlist(parser.parse_args(argv).rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
