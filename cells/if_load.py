#!/usr/bin/env python3
import argparse
import sys

# Unit length and ripple MIM side for each load resistance, one and two times the single core's.
UNIT_LENGTH = {1: 7.8, 2: 16.85}
RIPPLE_SIDE = {1: 23.5, 2: 16.6}


def netlist(scale):
    name = "if_load" if scale == 1 else "if_load_double"
    length, side = UNIT_LENGTH[scale], RIPPLE_SIDE[scale]
    unit = f"sky130_fd_pr__res_high_po w=2.85 l={length:g}"
    lines = [f"* Typed out by cells/if_load.py at {scale} times the single core's resistance. "
             "Edit the script, not this file.",
             f".subckt {name} vdd ifc_p ifc_n", "",
             "* LOAD RESISTORS",
             "* The resistors sit over an n-well tied to vdd, so their body terminal is vdd.",
             "* The cell has no vss pin, and the body capacitance lands where the ripple capacitors go."]
    if scale == 1:
        lines += ["* Four 2.85 um by 7.8 um units a side keep the head mismatch near 0.3% and give about 260 ohm."]
    else:
        lines += ["* Four 2.85 um by 16.85 um units a side give about 520 ohm, twice the single core's load,",
                  "* for the half quad's half current. The heads weigh less in a longer unit."]
    lines += ["* Row order is dummy, p, n, p, n, p, n, p, n, dummy.",
              f"XRdummy_left vdd vdd vdd {unit}"]
    for index in range(1, 5):
        lines += [f"XRload_p{index} vdd ifc_p vdd {unit}", f"XRload_n{index} vdd ifc_n vdd {unit}"]
    lines += [f"XRdummy_right vdd vdd vdd {unit}", "", "* RIPPLE CAPACITORS"]
    if scale == 1:
        lines += ["* 1.1 pF plus about 0.12 pF of switch drain and follower gate puts the pole near 500 MHz"]
    else:
        lines += ["* half the single core's 1.1 pF on twice its resistance keeps the pole near 500 MHz"]
    lines += [f"XCripple_p ifc_p vdd sky130_fd_pr__cap_mim_m3_1 w={side:g} l={side:g}",
              f"XCripple_n ifc_n vdd sky130_fd_pr__cap_mim_m3_1 w={side:g} l={side:g}",
              f".ends {name}"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="the IF load at one or two times the single core's resistance")
    parser.add_argument("--scale", type=int, choices=sorted(UNIT_LENGTH), default=1)
    sys.stdout.write(netlist(parser.parse_args(argv).scale))
    return 0


if __name__ == "__main__":
    sys.exit(main())
