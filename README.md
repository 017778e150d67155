# Oshmix

Oshmix is a 2.4 GHz doubly balanced down-conversion mixer core for SKY130, built as an LC-tank
folded Gilbert cell that runs from 1.5 to 1.95 V. It sits in the receive path of a 2.4 GHz
transceiver between an off-core LNA and the IF chain. The RF at 2.4 GHz and the LO at 2.3 GHz
give a 100 MHz IF.

The transconductor pair has grounded sources and draws its current from the supply through
off-core coils, so it needs no headroom of its own. Cascodes hold the pair's drains where the
bias replica expects them. Coupling capacitors carry the RF current into the sources of an NMOS
switching quad that sits on its own current sinks, so the only stack is the IF load, one switch
and one sink. NMOS source followers drive the IF load, and a mirror bias block turns the 50 uA
reference into every bias voltage and switches the two mode currents.

    tank_p  tank_n           vdd
      |       |               |
    [ gm_pair ]--tank_p/n-->[ quad ]--ifc_p/n--[ if_load ]
      ^ rf_p/n                ^ lo_p/n   |
      |                       |        [ if_buffer ]--> if_p/n
    [ bias ] --vb_gm, vb_cas-- vb_lo, vb_sink ---- vb_buf
      ^ iref, mode_gm, mode_quad

## Results

Every figure below comes from one whole run of `signoff run signoff/oshmix.toml` on the
committed tree (2026-12-24), on the schematic netlists with junction areas and estimated wire
loads. Nothing here is drawn or extracted yet, and the Verilog-A model is not built yet, so the
model rows are not measured. The corners are tt (1.8 V, 27 C), slow (ss, 1.5 V, -40 C, high
resistor and MIM) and fast (ff, 1.95 V, 85 C, low resistor and MIM).

| Row | Limit | tt | slow | fast | Source |
|---|---|---|---|---|---|
| Conversion gain, LP | at least 4 dB | 10.95 dB | 12.39 dB | 8.96 dB | schematic |
| Conversion gain, HL | | 12.38 dB | 13.90 dB | 10.22 dB | schematic |
| Input P1dB, HL | at least -20 dBm | -11.51 dBm | -13.16 dBm | -10.32 dBm | schematic |
| IF offset, worst of 30 samples at -40 and 85 C, both modes | at most 30 mV | | 5.85 mV | | schematic |
| Mode settling, worse edge | at most 200 ns | 40 ns | 40 ns | 30 ns | schematic |
| Supply power, HL (coils included) | at most 26 mW | 22.75 mW | 18.03 mW | 25.80 mW | schematic |
| Supply power, LP | | 18.55 mW | 14.73 mW | 21.03 mW | schematic |
| Pair current over its mirror ratio | at most 1.10 | 0.996 | 0.962 | 1.052 | schematic |
| Lowest sink drain voltage, LO on, -20 dBm in HL | at least 0.15 V | 0.226 V | 0.206 V | 0.231 V | schematic |
| Lowest quad sink drain, offset samples | at least 0.15 V | | 0.357 V | | schematic |
| Peak drain-source voltage of pair and cascodes up to P1dB | at most 1.95 V | 1.65 V | 1.40 V | 1.85 V | schematic |
| Model gain against transistors, LP and HL | at most 1 dB | | | | not built |
| IIP3, HL, from the model (stretch) | at least -8 dBm | | | | not built |

The power limit applies at tt only. The fast-corner HL power is listed for reference.
What is still open stands in `signoff/pending`, which CI prints.

## Commands

    make sim     # main job: every bench at the typical corner, printing its figures
    make test    # pytest of the measurement code, then signoff run on every configuration

Both install the Python packages they need (`requirements.txt`) on first use. `make gmid`
reruns the gm/ID sweep in `doc/gmid/`. `.ci/run` installs make if it is missing, prints
`signoff/pending` and calls `make test`.

## Ports of the core (`oshmix`)

| Port | Direction | Use |
|---|---|---|
| vdd, vss | supply | 1.5 to 1.95 V, one supply |
| rf_p, rf_n | in | RF from the LNA, AC-coupled inside |
| lo_p, lo_n | in | LO, 0 dBm from 100 ohm differential, AC-coupled inside |
| tank_p, tank_n | inout | cascode drains, off-core 6 nH coils to vdd |
| if_p, if_n | out | buffered IF into 1 kohm and 1 pF differential |
| iref | in | 50 uA reference current into the pin |
| mode_gm, mode_quad | in | static CMOS levels, 1 raises the transconductor or quad current |

Low-power mode (LP) has both mode pins at 0 and high-linearity mode (HL) both at 1. The two mixed
settings are extra modes and are not characterised.

| Current per side | LP | HL |
|---|---|---|
| gm_pair | 3.0 mA | 3.5 mA |
| quad sink | 0.6 mA | 1.2 mA |
| if_buffer | 1.2 mA | 1.2 mA |

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | one hand-written SPICE block a file, and the top `oshmix.sp` that wires them |
| `benches/` | ngspice decks and the application fixture (coils, sources, IF load) |
| `measure/` | tone projection and the figures each bench prints, run as the decks' post scripts |
| `tests/` | pytest tests of `measure/`, and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configuration, the locked limits and corners, and the pending list |
| `tools/gmid.py` | gm/ID sweep of the devices the cells use |
| `doc/` | design notes, the design review table and the failure log |

## Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off. It runs the benches at every corner and judges each row. Only its last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that every failure is on the pending list |
| ngspice 45 | every simulation, one thread a run |
| SKY130 PDK (sky130A under `$PDK_ROOT`) | device models from `libs.tech/combined` |
| Python 3.11 with numpy, scipy, pytest and matplotlib | the measurement code, its tests and the gm/ID plot |
| GNU make | drives the above |

## CPU time

Measured with `signoff sim` on one thread a run, user time including the post script, on the
committed circuit.

| Bench | tt | slow | fast |
|---|---|---|---|
| conversion | 7 s | 9 s | 11 s |
| compression | 21 s | 22 s | 23 s |
| mode | 65 s | 68 s | 76 s |
| power | 7 s | 8 s | 11 s |
| headroom | 7 s | 8 s | 10 s |
| offset (60 runs, slow only) | | 513 s | |

A whole `signoff run signoff/oshmix.toml` with its planted fault took about 2 minutes on 8
cores.
