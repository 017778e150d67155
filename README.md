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

The I/Q core `oshmix_iq` takes I and Q from one RF input for a receiver that mixes to a low or
zero IF. It hangs two half quads on the one transconductor's tank nodes, each with its own IF
load and IF buffer, and shares gm_pair and the bias block with `oshmix`. Each half quad is the
full quad's bottom switch row with half the sink and one 1 pF coupling unit a side, into a load
of twice the resistance, so each path keeps about the single core's gain, IF common mode and 1
dB point (10.5 against 9.5 dB of LP gain at tt, from the two whole runs below, extracted). The
I/Q paths read about 1 dB more in LP because the two quads' source ripples at twice the LO
cancel on the tank (Design notes, I/Q core). The I/Q buffer's sinks carry three quarters of
the single core's follower current (0.9 against 1.2 mA a side in HL, 0.45 against 0.6 mA in
LP), to hold the supply power under 26 mW.

                              lo_i_p/n
                                 v
                         +-->[ quad_half ]--[ if_load_double ]--[ if_buffer_iq ]--> if_i_p/n
    rf_p/n -->[ gm_pair ]-+ tank_p/n
                         +-->[ quad_half ]--[ if_load_double ]--[ if_buffer_iq ]--> if_q_p/n
                                 ^
                              lo_q_p/n
    [ bias ] shared: vb_gm and vb_cas to gm_pair, vb_lo and vb_sink to both quads, vb_buf to both buffers

## Results of the single core

The extracted figures below come from the whole `signoff run signoff/oshmix.toml` of `.ci/run`
on a clean clone of commit 732a5b2 (2026-12-25). signoff extracts the drawn top from its layout
(capacitance only) and simulates that netlist at every corner. The schematic figures beside them
are from the first whole run on the schematic netlists, before the layout, the tank retune, the
bias repairs and the low-power currents of today, and are kept for comparison. The model rows
compare the fitted Verilog-A model with the extracted transistors of the same run. The corners
are tt (1.8 V, 27 C), slow (ss, 1.5 V, -40 C, high resistor and MIM) and fast (ff, 1.95 V, 85 C,
low resistor and MIM).

| Row | Limit | tt | slow | fast | Source | Schematic, first light (tt / slow / fast) |
|---|---|---|---|---|---|---|
| Conversion gain, LP | at least 4 dB, own row 6 dB | 9.55 dB | 11.44 dB | 6.97 dB | extracted | 10.95 / 12.39 / 8.96 dB |
| Conversion gain, HL | | 13.47 dB | 15.29 dB | 10.88 dB | extracted | 12.38 / 13.90 / 10.22 dB |
| Input P1dB, HL | at least -20 dBm | -12.56 dBm | -13.99 dBm | -11.10 dBm | extracted | -11.51 / -13.16 / -10.32 dBm |
| IF offset, worst of 30 samples at -40 and 85 C, both modes | at most 30 mV | | 3.78 mV | | extracted | 5.85 mV |
| Mode settling, worse edge | at most 200 ns | 80 ns | 90 ns | 70 ns | extracted | 40 / 40 / 30 ns |
| Supply power, HL (coils included) | at most 26 mW | 22.18 mW | 17.26 mW | 25.31 mW | extracted | 22.75 / 18.03 / 25.80 mW |
| Supply power, LP | own row, at most 13 mW | 12.36 mW | 9.58 mW | 14.23 mW | extracted | 18.55 / 14.73 / 21.03 mW |
| Pair current over its mirror ratio | at most 1.10 | 0.992 | 0.926 | 1.069 | extracted | 0.996 / 0.962 / 1.052 |
| Lowest sink drain voltage, LO on, -20 dBm at the pins in HL | at least 0.15 V | 0.278 V | 0.274 V | 0.280 V | extracted | 0.226 / 0.206 / 0.231 V at -14 dBm |
| Lowest quad sink drain, offset samples | at least 0.15 V | | 0.337 V | | extracted | 0.357 V |
| Peak drain-source voltage of pair and cascodes up to P1dB | at most 1.95 V | 1.64 V | 1.24 V | 1.87 V | extracted | 1.65 / 1.40 / 1.85 V |
| Model gain against transistors, LP | at most 1 dB | 0.180 dB | 0.120 dB | 0.116 dB | model and extracted | |
| Model gain against transistors, HL | at most 1 dB | 0.101 dB | 0.178 dB | 0.201 dB | model and extracted | |
| Model gain against transistors, HG and LG | own row, at most 1 dB | 0.179 dB | 0.094 dB | 0.261 dB | model and extracted | |
| Model gain, LP | at least 4 dB | 9.59 dB | 11.46 dB | 6.99 dB | model | |
| IIP3, HL, from the model (stretch, tt only) | at least -8 dBm | -2.60 dBm | -4.86 dBm | -1.89 dBm | model | |
| LO-RF isolation, worse mode | own row, at least 40 dB | 118.5 dB | 119.8 dB | 116.7 dB | extracted | |
| LO-IF isolation, worse mode | own row, at least 40 dB | 85.6 dB | 86.5 dB | 85.4 dB | extracted | |
| RF-IF isolation, worse mode | | 64.8 dB | 63.3 dB | 66.9 dB | extracted | |
| Input impedance at 2.4 GHz, LP / HL, from the transient | | 6.22 / 6.74 kohm with 202.7 / 204.9 fF | | | extracted | |
| Input impedance, AC and transient apart | own row, at most 10% | 5.6% | | | extracted | |
| Absolute maximum RF input at the pins, worse mode (`make abs-max`) | | -8.64 dBm | -8.19 dBm | -8.60 dBm | extracted | |
| IIP2, HL, worst of 30 samples (pending) | own row, at least +40 dBm | 38.7 dBm | | | schematic with tank wire loads | |
| LO-RF isolation, worst of the 30 IIP2 samples | own row, at least 40 dB | 90.2 dB | | | schematic with tank wire loads | |
| LO-IF isolation, worst of the 30 IIP2 samples | own row, at least 40 dB | 66.8 dB | | | schematic with tank wire loads | |
| Noise figure DSB, LP, 1 us record (standard error 0.44 dB) | own row, at most 8 dB | 4.89 dB | | | schematic with tank wire loads | |
| Noise figure DSB, HL, 1 us record (standard error 0.45 dB) | own row, at most 8 dB | 3.54 dB | | | schematic with tank wire loads | |
| Noise figure SSB, LP / HL | | 7.29 / 6.32 dB | | | schematic with tank wire loads | |
| Noise tone gains against the extracted core's, worst of four | own rows, within 0.3 dB | +0.145 dB | | | schematic with tank wire loads | |
| Balanced state, transient against .noise, IF / tank | own rows, at most 0.5 dB | +0.04 / -0.40 dB | | | schematic with tank wire loads | |
| Bias block's share of the balanced state's .noise | own row, at most 2% | 0.0% | | | schematic with tank wire loads | |

The LP figures of the whole run of 2026-12-24, before the LP currents were cut back, were
12.54, 14.32 and 10.00 dB of gain and 18.44 mW at tt, and the HL figures moved by at most
0.14 dB and 0.33 mW with the wider replica cascode (`doc/design_notes.rst`, Low-power mode).

The noise rows come from `signoff/oshmix_noise.toml` in CI, on the schematic with each tank
net's extracted wiring capacitance as a load, at tt only. The corners, the contributors and the
I/Q core's I path, with records six times longer, are in the datasheet (`make noise-more`,
`make noise-iq`).

The three intercept rows are not from the whole run. They come from `make iip2-histogram` of
2026-12-25, on the schematic with each tank net's extracted wiring capacitance as a load, and the
IIP2 row is pending because two samples read 38.7 and 39.3 dBm (Design failures, Second-order
intercept failures).

The power limit applies at tt only. The fast-corner HL power is listed for reference. Before
the RF levels were named at the pins, the headroom bench ran 6 dB hotter than its name, so its
first-light figures are at -14 dBm at the pins. The absolute maximum row comes from
`make abs-max` on 2026-12-25, not from the whole run. It is the RF level at the pins at which
the first MOSFET passes 1.95 V between drain and source or gate and source (Oshmix datasheet,
Absolute maximum ratings).

The datasheet (`doc/datasheet.rst`) gives the ports, modes, application circuit and every row
with its plots. The corner crossings (`doc/crossings.rst`), the tank tuning (`doc/tuning.rst`),
the two-tone intercept (`doc/twotone.rst`) and the 300-sample offset run (`doc/offset.rst`) are
recorded in `doc/`. Three crossings are kept as rows of `signoff/oshmix_crossings.toml`, and
the I/Q core's LP gain at ff, 1.5 V, 85 C as a row of `signoff/oshmix_iq_crossings.toml`, both of
which CI runs. At that crossing the LP gain is 7.31 dB on `oshmix` and 8.09 dB on `oshmix_iq`
(extracted, same CI run), against the own 6 dB row. What is still open stands in
`signoff/pending`, which CI prints.

## Results of the I/Q core

The figures below come from the whole `signoff run signoff/oshmix_iq.toml` of the same
clean-clone `.ci/run` of commit 732a5b2 (2026-12-25), which extracts the drawn I/Q core from its
layout (capacitance only) and simulates that netlist at every corner. It ended SIGNOFF PASS, with
the lo_q swap fault caught. The limits of the rows that the specification also sets for `oshmix`
are the same, and the image rejection, isolation, impedance, LP power and LP margin rows are the
I/Q core's own.

| Row | Limit | tt | slow | fast | Source |
|---|---|---|---|---|---|
| Conversion gain, LP, lower path | at least 4 dB, own row 6 dB | 10.51 dB | 12.72 dB | 7.67 dB | extracted |
| Conversion gain, HL, lower path | | 14.14 dB | 16.17 dB | 11.39 dB | extracted |
| Gain imbalance Q over I, larger mode | | 0.00004 dB | 0.0002 dB | 0.00003 dB | extracted |
| Q minus I phase, LP / HL | | 90.004 / 90.004 deg | 90.004 / 90.004 deg | 90.004 / 90.004 deg | extracted |
| Image rejection from the I/Q balance, lower mode | own row, at least 60 dB | 69.46 dB (floor) | 69.46 dB (floor) | 69.46 dB (floor) | extracted |
| Image rejection, worst of 30 samples at -40 and 85 C, both modes | own row, at least 40 dB | | 49.1 dB | | extracted |
| LO-RF isolation, worse mode | own row, at least 40 dB | 126.0 dB | 129.1 dB | 122.9 dB | extracted |
| LO-IF isolation, worse mode and path | own row, at least 40 dB | 98.0 dB | 98.2 dB | 98.3 dB | extracted |
| RF-IF isolation, worse mode and path | | 66.7 dB | 67.2 dB | 67.9 dB | extracted |
| Input P1dB, HL, lower path | at least -20 dBm | -12.66 dBm | -14.37 dBm | -11.24 dBm | extracted |
| IF offset, worst of 30 samples at -40 and 85 C, both paths and modes | at most 30 mV | | 9.57 mV | | extracted |
| Supply power, HL (coils included) | at most 26 mW | 24.46 mW | 18.96 mW | 27.94 mW | extracted |
| Supply power, LP | own row, at most 15 mW | 13.53 mW | 10.45 mW | 15.56 mW | extracted |
| Pair current over its mirror ratio | at most 1.10 | 0.993 | 0.927 | 1.069 | extracted |
| Peak drain-source voltage of pair and cascodes up to P1dB | at most 1.95 V | 1.51 V | 1.26 V | 1.74 V | extracted |
| Lowest sink drain, HL, up to -20 dBm at the pins | at least 0.15 V | 0.338 V | 0.291 V | 0.343 V | extracted |
| Lowest quad sink drain, mismatch samples | at least 0.15 V | | 0.373 V | | extracted |
| Mode settling, worse edge and path | at most 200 ns | | 90 ns | | extracted |
| Input impedance at 2.4 GHz, LP / HL, from the transient | | 6.17 / 6.59 kohm with 202.4 / 205.2 fF | | | extracted |
| Input impedance, AC and transient apart | own row, at most 10% | 4.6% | | | extracted |
| Absolute maximum RF input at the pins, worse mode (`make abs-max`) | | -8.32 dBm | -8.16 dBm | -8.13 dBm | extracted |

Before the LP currents were cut back, the whole I/Q run of 2026-12-24 gave 13.64, 15.69 and
10.88 dB of LP gain and 20.74 mW in LP at tt. Before the I/Q balance was read settled (Design
failures, I/Q balance read before it had settled) the rejection rows read 57.9, 50.7 and
68.1 dB at tt, slow and fast and 42.6 dB worst of the 60 mismatch runs, the tail of the switch
gates' bias settling, and their limits were 40 and 35 dB.

The power limit applies at tt only, and the fast-corner HL power is listed for reference. The
image rejection is \|I - jQ\|^2 over \|I + jQ\|^2 with I and Q the complex IF amplitudes, and it keeps
its sign, so a core with its Q LO swapped reads negative. With lo_q lagging lo_i by 90 degrees
and the RF above the LO, the Q output leads the I output by 90 degrees. The direct image run
(`make iq-image`) and the I/Q crossings (`make iq-crossings`) are recorded in the datasheet and
in `doc/crossings.rst`.

The I/Q absolute maximum row comes from the I/Q bench of `make abs-max`, repeated on
2026-12-25 with the current I/Q fixture by `signoff sim sweeps/abs_max.toml iq_abs_max --corner
tt,slow,fast --at hl=0,1 -j 2`, which took 14.0 minutes (27.5 CPU-minutes).

## RF levels

A deck names its RF level as the power at the pins: the differential pin voltage referred to
100 ohm, as the specification defines input power and as every figure is measured. The pins
are nearly open at 2.4 GHz (they see 94% of the source EMF), so the fixture's `rf_emf(dbm)` is
the EMF that gives that pin voltage into an open circuit. The available power of the 100 ohm
source is 5.5 dB lower than the pin level.

## Layout

![Drawn core](doc/layout/oshmix.png)

The core is 313.1 um by 215.3 um (67,415 um2). Each cell is a short Magic Tcl script in
`layout/` that places the kit's device generators and joins them with straight metal, and
`layout/oshmix.tcl` places the five cells on a fixed floorplan. gm_pair sits at the left with
the quad to its right, joined by mirrored 13 um tank routes. The IF load and buffer sit right
of the quad, and the bias block runs along the bottom. The picture is drawn by
`tools/layout_png.py` from `build/layout/oshmix.gds`.

| Cell | Area | Matching |
|---|---|---|
| gm_pair | 8,953 um2 | pair and cascodes in 12 groups of five 8 um fingers, p n n p p n n p p n n p, cascode groups over pair groups, one guard ring |
| quad | 8,080 um2 | switch units in a common centroid (pp pn, np nn over nn np, pn pp) with dummies, sinks interdigitated, one guard ring round the whole quad |
| if_load | 2,641 um2 | ten units in one row, dummy, p n p n p n p n, dummy |
| if_buffer | 1,082 um2 | each follower beside its own sink, the n side mirrored below the p side |
| bias | 22,952 um2 | each PMOS mirror leg above the replica it feeds |

Every cell has its own configuration `signoff/CELL.toml` of kind analog, with drc, lvs and
one row on a bench that holds the cell alone, and the top has `signoff/oshmix_top.toml`.
The tank pins are labelled between gm_pair and the quad, inside the core, because a route to
the edge would add tank capacitance. The coils must reach them from above.

![Drawn I/Q core](doc/layout/oshmix_iq.png)

The I/Q core is 332.6 um by 295.9 um (98,419 um2), drawn by `layout/oshmix_iq.tcl` from the
same gm_pair and bias with three I/Q leaves. gm_pair sits on the axis of its tank pins, the I
path above the axis and the Q path, the same cells mirrored, below it. Each tank bus runs to a
trunk that climbs to the I quad and drops to the Q quad. The p and n routes of each path add
up to 108.1 um, and the two paths' p routes differ by 2.5 um, the spacing of gm_pair's tank
pins (`make layout` prints each route). The channel between the quads carries vb_lo, vb_sink, vb_buf and vss to straps that join
the facing pins of the I and Q cells. The bias block sits under gm_pair and clear of the Q quad's
LO pins. The LO ports are labelled on the quads' own pins, lo_i from above and lo_q from below,
and the IF ports on the right edge.

| I/Q leaf | Area | Drawn by |
|---|---|---|
| quad_half | 6,023 um2 | `layout/quad.tcl` with one switch row (`layout/quad_half.tcl`) |
| if_load_double | 2,052 um2 | `layout/if_load.tcl` with 16.85 um units and 16.6 um ripple MIMs |
| if_buffer_iq | 929 um2 | `layout/if_buffer.tcl` with 18 sink fingers |

Each I/Q leaf has its own analog configuration, and the I/Q top has
`signoff/oshmix_iq_top.toml`. The pictures are drawn by `make pictures`.

## Commands

    make sim     # main job: every bench of both cores at tt on the drawn layout, one table each
    make test    # pytest, the layout from source, then signoff run on every configuration

`make sim` builds the layout and runs four `signoff sim` calls at once, two jobs each: for each
core, its benches without mismatch rows at tt alone, and its mismatch bench with 6 samples at
each temperature, where CI draws 30. The wait is about the longest bench, the I/Q mode bench:
the whole `make sim` took 7.0 minutes on 8 cores on 2026-12-25. We saw that, given `--samples`,
`signoff sim` runs every bench of its call over the samples, including benches whose rows have
no samples (`signoff help spec` gives the option as `--samples 0|300` and does not say which
benches it applies to). One call for both kinds of bench took 37 minutes, hence the split. At the end
`make sim` prints one table of every figure for each core, with the range over the samples for
the mismatch benches, and it fails if any run failed. Each run's log and folder are in
`build/sim/`.

Both install the Python packages they need (`requirements.txt`) on first use. `.ci/run`
installs make if it is missing, prints `signoff/pending` and calls `make test`.

Longer runs stay outside CI, and each prints its figures:

| Target | Run | Record |
|---|---|---|
| `make layout` | every cell's Magic script into `build/layout/` | |
| `make gmid` | gm/ID sweep of the devices the cells use | `doc/gmid/` |
| `make tuning` | gain against RF frequency, 2.0 to 2.8 GHz, both modes, extracted top at tt | `doc/tuning.rst` |
| `make crossings` | conversion, headroom, power and compression at nine crossings, schematic and extracted | `doc/crossings.rst` |
| `make offset300` | the offset bench with 300 samples at slow, -40 and 85 C, schematic | `doc/offset.rst` |
| `make twotone` | two-tone of the extracted top at tt in HL, two levels, beside the model's IIP3 | `doc/twotone.rst` |
| `make twotone-lp` | the same two-tone in LP | `doc/twotone.rst` |
| `make modes` | gain, P1dB and power of HG and LG, both cores, extracted (`oshmix` at three corners, `oshmix_iq` at tt) | `doc/datasheet.rst` |
| `make mode-edges` | settling of the twelve changes among the four settings, extracted at slow | `doc/datasheet.rst` |
| `make gain-power` | gain against input power, both modes, three corners, extracted | `doc/datasheet.rst` |
| `make lo-power` | gain against LO power, -10 to +3 dBm, extracted at tt | `doc/datasheet.rst` |
| `make supply` | gain against supply, 1.3 to 1.95 V, extracted at tt | `doc/datasheet.rst` |
| `make block-currents` | supply current of each block, both modes, schematic at tt | `doc/datasheet.rst` |
| `make mode-windows` | gain windows after each mode change, extracted at tt | `doc/datasheet.rst` |
| `make model-twotone` | the model bench at tt, then the fitted model's two-tone from -40 to 0 dBm | `doc/datasheet.rst` |
| `make datasheet` | every datasheet target above, with `make tuning` and `make offset300` | `doc/datasheet/` |
| `make iq-image` | direct image run of the extracted I/Q core at tt, both modes | `doc/datasheet.rst` |
| `make iq-isolation` | each LO's leak to the RF pins and to both IF outputs, both modes, extracted I/Q core at three corners | `doc/datasheet.rst` |
| `make iq-crossings` | I/Q conversion and compression at four of the single core's worst crossings, extracted | `doc/crossings.rst` |
| `make iq-mismatch` | the 30 samples of the I/Q mismatch rows and their histograms | `doc/datasheet.rst` |
| `make abs-max` | RF input at which the first MOSFET passes 1.95 V drain-source or gate-source, both cores and modes, three corners, extracted | `doc/datasheet.rst` |
| `make iip2-histogram` | the 30 HL samples of the intercept and isolation rows at tt, schematic with tank wire loads, and their histogram | `doc/datasheet.rst` |
| `make iip2-more` | the LP intercept over the same samples, the extracted core's nominal intercept in both modes at three corners, and an extracted run without RF | `doc/datasheet.rst` |
| `make iip2-iq` | the intercept of the I/Q core's I path over 10 samples at tt, schematic with its tank wire loads | `doc/datasheet.rst` |
| `make wire-load-gain` | the nominal HL gain of the schematic with tank wire loads beside the extracted core's at tt, failing past 0.3 dB | `doc/datasheet.rst` |
| `make noise-more` | the noise figure with 6 us records, both modes at three corners, then one run a generator group in LP at tt, whose noise factors must add up to the all-generator run's, schematic with tank wire loads | `doc/datasheet.rst` |
| `make noise-iq` | the noise figure of the I/Q core's I path, both modes at tt, 6 us records, schematic with its tank wire loads | `doc/datasheet.rst` |
| `make noise-wire-loads` | the noise figure's tone gains at 2.4 and 2.2 GHz of the schematic with tank wire loads beside the extracted core's at tt, failing past 0.3 dB | `doc/datasheet.rst` |
| `make impedance-rc` | the impedance bench's drive and projection on an ideal 400 ohm and 300 fF | `tests/test_impedance.py` |
| `make netlists` | types out the quad, IF load and IF buffer netlists of both cores from their scripts | `cells/` |
| `make device-nets` | types out the save lines and device tables of the absolute maximum decks from the cells of both cores | `benches/` |
| `make pictures` | the layout pictures of both cores | `doc/layout/` |

Each datasheet target redraws its plot in `doc/datasheet/`.

## Ports of the core (`oshmix`)

| Port | Direction | Use |
|---|---|---|
| vdd, vss | supply | 1.5 to 1.95 V, one supply |
| rf_p, rf_n | in | RF from the LNA, AC-coupled inside |
| lo_p, lo_n | in | LO, 0 dBm from 100 ohm differential, AC-coupled inside |
| tank_p, tank_n | inout | cascode drains, off-core 6 nH coils to vdd, labelled inside the core |
| if_p, if_n | out | buffered IF into 1 kohm and 1 pF differential |
| iref | in | 50 uA reference current into the pin |
| mode_gm, mode_quad | in | static CMOS levels, 1 on mode_gm raises the transconductor current, 1 on mode_quad the quad and follower currents |

The two mode pins give four settings. mode_gm steps the pair current, and mode_quad steps the
quad sinks, the LO bias and the followers. The figures are extracted, at tt and 1.8 V, with the
gain at -30 dBm at the pins. LP and HL gain and power are from the whole run of
2026-12-25, their P1dB from `make gain-power`, and HG and LG from `make modes`, on the same
day. `doc/datasheet.rst` gives them at every corner.

| mode_gm | mode_quad | Setting | Pair, a side | Quad sink, a side | Follower, a side | Gain | Input P1dB | Power |
|---|---|---|---|---|---|---|---|---|
| 0 | 0 | low power (LP) | 2.0 mA | 0.6 mA | 0.6 mA | 9.55 dB | -14.34 dBm | 12.36 mW |
| 1 | 0 | high gain (HG) | 3.5 mA | 0.6 mA | 0.6 mA | 12.72 dB | -17.69 dBm | 17.55 mW |
| 0 | 1 | low gain (LG) | 2.0 mA | 1.2 mA | 1.2 mA | 10.26 dB | -8.86 dBm | 16.99 mW |
| 1 | 1 | high linearity (HL) | 3.5 mA | 1.2 mA | 1.2 mA | 13.47 dB | -12.56 dBm | 22.18 mW |

LP is the waiting mode. It gave up 3 dB of gain for 6 mW when its pair current went from 3.0
to 2.0 mA a side and its followers from 1.2 to 0.6 mA, and its P1dB and IIP3 rose by 2.5 and
2.6 dB (`doc/twotone.rst`). Every change among the four settings settles within 0.5 dB in at
most 90 ns at slow (`make mode-edges`).

## Ports of the I/Q core (`oshmix_iq`)

| Port | Direction | Use |
|---|---|---|
| vdd, vss | supply | 1.5 to 1.95 V, one supply |
| rf_p, rf_n | in | RF from the LNA, AC-coupled inside |
| lo_i_p, lo_i_n | in | I LO, 0 dBm from 100 ohm differential, AC-coupled inside, labelled on the I quad |
| lo_q_p, lo_q_n | in | Q LO, as lo_i and lagging it by 90 degrees, labelled on the Q quad |
| tank_p, tank_n | inout | cascode drains, off-core 6 nH coils to vdd, labelled inside the core |
| if_i_p, if_i_n | out | buffered I output into 1 kohm and 1 pF differential |
| if_q_p, if_q_n | out | buffered Q output into 1 kohm and 1 pF differential |
| iref | in | 50 uA reference current into the pin |
| mode_gm, mode_quad | in | as on `oshmix` |

The four settings are those of `oshmix`. The currents below are design values at tt and 1.8 V.
The power bench and `make modes` measure only the total.

| Current per side | LP | HG | LG | HL |
|---|---|---|---|---|
| gm_pair | 2.0 mA | 3.5 mA | 2.0 mA | 3.5 mA |
| each quad_half sink | 0.3 mA | 0.3 mA | 0.6 mA | 0.6 mA |
| each if_buffer_iq | 0.45 mA | 0.45 mA | 0.9 mA | 0.9 mA |

| Figure, tt, extracted, lower path | LP | HG | LG | HL |
|---|---|---|---|---|
| Gain | 10.49 dB | 13.69 dB | 10.92 dB | 14.13 dB |
| Input P1dB | | -18.51 dBm | -9.21 dBm | -12.66 dBm |
| Power | 13.53 mW | 18.71 mW | 19.28 mW | 24.46 mW |

LP and HL are from the whole I/Q run and HG and LG from `make modes`, both of 2026-12-25. The
LP P1dB of the I/Q core has not been run.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | one SPICE block a file and the tops `oshmix.sp` and `oshmix_iq.sp` that wire them. The quad, IF load and IF buffer of both cores are typed out by `quad.py`, `if_load.py` and `if_buffer.py`, the others are hand-written |
| `layout/` | one Magic Tcl script a cell and each top, with the helpers they share in `common.tcl` and the tops' own in `top.tcl` |
| `benches/` | ngspice decks, the application circuit shared by both cores (`application.sp`) and each core's fixture (`fixture.sp`, `fixture_iq.sp`) |
| `measure/` | tone projection and the figures each bench prints, run as the decks' post scripts |
| `model/` | the Verilog-A model `oshmix.va`, its fit and the model bench |
| `tests/` | pytest tests of `measure/`, `model/` and `tools/`, and the planted faults in `tests/cases/faults/` |
| `signoff/` | the sign-off configurations, the locked limits and corners, and the pending list |
| `sweeps/` | configurations of the long runs outside CI (crossings, tuning, two-tone, datasheet sweeps, the I/Q image and crossings) |
| `tools/` | gm/ID sweep, figure tables, datasheet plots, offset and I/Q mismatch histograms and layout pictures |
| `doc/` | datasheet, design notes, review table, failure log, and the crossing, tuning, two-tone and offset records |

## Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off. It runs the benches at every corner and judges each row. Only its last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that every failure is on the pending list |
| ngspice 45 | every simulation, one thread a run |
| SKY130 PDK (sky130A under `$PDK_ROOT`) | device models from `libs.tech/combined`, Magic's device generators |
| Magic 8.3 | the layout scripts, and signoff's extraction and DRC |
| Netgen and KLayout | signoff's LVS and DRC, and the layout picture (KLayout's Python module in `$PYTHON_EXE`) |
| OpenVAF | compiles the Verilog-A model to an OSDI library that ngspice loads |
| Python 3.11 with numpy, scipy, pytest and matplotlib | the measurement code, the model fit, the tests and the plots |
| GNU make | drives the above |

## CPU time

Each figure is the wall time of one run in the clean-clone `.ci/run` of commit 732a5b2
(2026-12-25), from its deck to its figures as the run folder's file times give them, while the
runs shared the eight cores and nothing else ran. Every ngspice process runs one thread, so a
time is close to the CPU time of its run, stretched by the sharing. The model bench runs three
transistor processes at once (the LP and HL sweeps and the mixed settings), so it holds three
cores while signoff counts one. On the extracted single core:

| Bench | tt | slow | fast |
|---|---|---|---|
| conversion | 87 s | 81 s | 80 s |
| compression | 263 s | 256 s | 278 s |
| mode | 539 s | 521 s | 563 s |
| power | 96 s | 107 s | 119 s |
| headroom | 108 s | 86 s | 101 s |
| impedance (tt only) | 76 s | | |
| model (three processes) | 330 s | 316 s | 322 s |
| offset (60 runs, slow only) | | 3,929 s | |

On the extracted I/Q core:

| Bench | tt | slow | fast |
|---|---|---|---|
| iq_conversion (90 ns records) | 231 s | 227 s | 237 s |
| iq_compression | 358 s | 334 s | 330 s |
| power | 99 s | 93 s | 103 s |
| iq_impedance (tt only) | 164 s | | |
| iq_mode (slow only) | | 455 s | |
| iq_offset (60 runs of 90 ns, slow only) | | 10,634 s | |

The intercept configuration (`signoff/oshmix_iip2.toml`) runs the schematic with its tank wire
loads 31 times at tt, the 30 samples and the nominal, in 955 s of runs and 131 s of wall time.
Alone, in `make iip2-histogram`, the same runs took 746 CPU-seconds, about 24 s each.

The noise configuration (`signoff/oshmix_noise.toml`) runs the schematic with its tank wire
loads at tt. In the clean-clone `.ci/run` of commit 8b78950 (below) its noise transients took
361 CPU-seconds (LP) and 384 CPU-seconds (HL) for 1 us of record each, the balanced state's 2 us
550 CPU-seconds, and the planted generator fault reruns the balanced state (1,248 s of wall time
for the fault). Alone, in `signoff run` earlier the same day, the same transients took 333, 340
and 545 CPU-seconds and gave the same figures. The noise bench runs its two modes and its tone
gains as three processes at once.

`.ci/run` on that clean clone with an empty HOME, with the layout built from source, the 15
configurations of both cores and all four planted faults, took 75.7 minutes on 8 cores
(431 CPU-minutes) with the configurations run one after another. Every configuration ended
SIGNOFF PASS except `signoff/oshmix_iip2.toml`, which ended SIGNOFF OPEN on its pending
intercept row. The I/Q mismatch runs alone took 177 CPU-minutes, so `make signoff` now runs the
I/Q configuration beside the others. The clean-clone `.ci/run` of commit 06ed22e, the same
circuits, benches and configurations with the two streams, took 67.3 minutes on 8 cores
(484 CPU-minutes, more than before because sixteen runs shared the eight cores), gave the same
figures and ended the same way.

The clean-clone `.ci/run` of commit 8b78950 on 2026-12-25, with an empty HOME, added the noise
configuration as a third stream beside the others. It took 68.2 minutes on 8 cores
(493 CPU-minutes). 500 pytest cases passed, the 15 other configurations ended as in the run of
06ed22e (14 SIGNOFF PASS, `signoff/oshmix_iip2.toml` SIGNOFF OPEN on its pending row), the noise
configuration ended SIGNOFF PASS, and all five planted faults were caught.
