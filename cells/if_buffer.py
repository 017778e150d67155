#!/usr/bin/env python3
import argparse
import sys

from devices import junctions

FOLLOWER = "sky130_fd_pr__nfet_01v8_lvt L=0.15 W=180 nf=18 ad=26.1 as=29 pd=185.22 ps=205.8"


def netlist(sink_fingers):
    name = "if_buffer" if sink_fingers == 24 else "if_buffer_iq"
    width = 10 * sink_fingers
    current = 0.05 * sink_fingers
    sink = (f"sky130_fd_pr__nfet_01v8 L=0.5 W={width} nf={sink_fingers} "
            f"{junctions(width, sink_fingers)}")
    lines = [f"* Typed out by cells/if_buffer.py with {sink_fingers} sink fingers. Edit the script, not this file.",
             f".subckt {name} vdd ifc_p ifc_n if_p if_n vb_buf vss", "",
             "* FOLLOWERS"]
    if sink_fingers == 24:
        lines += ["* 180 um / 0.15 um needs only about 0.07 V of overdrive at 1.2 mA, so the output stays high at slow"]
    else:
        lines += ["* the single core's 180 um / 0.15 um, at 0.9 mA with still less overdrive"]
    lines += [f"XMfollow_p vdd ifc_p if_p vss {FOLLOWER}", f"XMfollow_n vdd ifc_n if_n vss {FOLLOWER}",
              "", "* SINKS"]
    if sink_fingers == 24:
        lines += ["* same 240 um / 0.5 um as the quad sinks, saturated from 0.15 V at 1.2 mA"]
    else:
        lines += [f"* {width} um / 0.5 um for {current:.1f} mA from the same vb_buf. Two paths at 1.2 mA a side",
                  "* would take the I/Q core over 26 mW, and 0.9 mA still carries 1 kohm and 1 pF",
                  "* about 4 dB past the slow 1 dB point (Design review, IQ2)."]
    lines += [f"XMsink_p if_p vb_buf vss vss {sink}", f"XMsink_n if_n vb_buf vss vss {sink}",
              "", f".ends {name}"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="the IF source-follower buffer")
    parser.add_argument("--sink-fingers", type=int, choices=(18, 24), default=24,
                        help="10 um sink fingers a side, 50 uA each")
    sys.stdout.write(netlist(parser.parse_args(argv).sink_fingers))
    return 0


if __name__ == "__main__":
    sys.exit(main())
