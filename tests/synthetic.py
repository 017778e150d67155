import numpy as np

RF_HZ = 2.4e9
LO_HZ = 2.3e9
IF_HZ = 100e6
NS = 1e-9


def uneven_time(stop, mean_step=2e-12, seed=1):
    """Time points with steps spread from 0.3 to 1.7 times the mean, like a simulator's."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.3, 1.7, size=int(1.2 * stop / mean_step) + 10) * mean_step
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < stop - 0.1 * mean_step], stop)


def tone(time, amplitude, frequency, phase=0.0):
    return amplitude * np.cos(2 * np.pi * frequency * time + phase)


def write(path, time, **columns):
    names = ["time", *columns]
    table = np.column_stack([time, *columns.values()])
    np.savetxt(path, table, fmt="%.9e", header=" ".join(names), comments="")


def mixer_record(path, time, gain, rf_amplitude=0.05, lo_rf=1e-3, lo_if=0.02, rf_if=1e-3, **columns):
    """RF in and IF out with LO leakage at both, RF at the output and a DC level on it, gain linear
    (scalar or per sample), leaks as peak amplitudes."""
    vrf = tone(time, rf_amplitude, RF_HZ, 0.3) + tone(time, lo_rf, LO_HZ, 2.2)
    vif = tone(time, gain * rf_amplitude, IF_HZ, -1.1) + tone(time, lo_if, LO_HZ) + tone(time, rf_if, RF_HZ, -0.4) + 0.01
    write(path, time, vrf=vrf, vif=vif, **columns)


def iq_record(path, time, gain_i, gain_q, phase_error_deg=0.0, lead_deg=90.0, offset_i=0.01, offset_q=-0.004,
              rf_amplitude=0.05, rf_hz=RF_HZ, lo_rf=1e-3, lo_if=(0.02, 0.015), rf_if=(1e-3, 2e-3),
              tail_db=0.0, tail_deg=0.0, tau=6 * NS, **columns):
    """RF in and I and Q IF out, Q leading I by lead_deg plus phase_error_deg, each output with
    LO and RF leakage and its own DC level, gains linear (scalar or per sample). The Q gain and
    phase may start off by tail_db and tail_deg and settle exponentially with tau."""
    settling = np.exp(-time / tau)
    lead = np.radians(lead_deg + phase_error_deg + tail_deg * settling)
    gain_q = gain_q * 10 ** (tail_db * settling / 20)
    vrf = tone(time, rf_amplitude, rf_hz, 0.3) + tone(time, lo_rf, LO_HZ, 2.2)
    vif_i = (tone(time, gain_i * rf_amplitude, IF_HZ, -1.1) + tone(time, lo_if[0], LO_HZ)
             + tone(time, rf_if[0], RF_HZ, -0.4) + offset_i)
    vif_q = (tone(time, gain_q * rf_amplitude, IF_HZ, -1.1 + lead) + tone(time, lo_if[1], LO_HZ, 1.9)
             + tone(time, rf_if[1], RF_HZ, 0.8) + offset_q)
    write(path, time, vrf=vrf, vif_i=vif_i, vif_q=vif_q, **columns)


def settling_gain(time, before, after, settle_ns, edge=50 * NS, tau=20 * NS):
    """Gain that steps from before to after at the edge and then settles exponentially. Its 10 ns
    window averages cross 0.5 dB midway between the window that ends settle_ns after the edge and
    the next one (28% clear of the line either side)."""
    threshold = 0.0576
    last_out = (settle_ns - 10) * NS
    window_average = np.exp(-last_out / tau) * tau / (10 * NS) * (1 - np.exp(-10 * NS / tau))
    deviation = threshold * np.exp(5 * NS / tau) / window_average
    sign = -1 if after > before else 1
    settling = after * (1 + sign * deviation * np.exp(-(time - edge) / tau))
    return np.where(time < edge, before, settling)


def rename_column(path, old, new):
    lines = path.read_text().splitlines(keepends=True)
    lines[0] = " ".join(new if name == old else name for name in lines[0].split()) + "\n"
    path.write_text("".join(lines))


def garble_row(path, number):
    """Put a word in place of the last number on a line, counted from 1 with the header."""
    lines = path.read_text().splitlines()
    lines[number - 1] = " ".join([*lines[number - 1].split()[:-1], "oops"])
    path.write_text("\n".join(lines) + "\n")


# INPUT IMPEDANCE

SOURCE_OHM = 100.0


def parallel_rc(resistance, capacitance, frequency=RF_HZ):
    return 1.0 / (1.0 / resistance + 2j * np.pi * frequency * capacitance)


def source_columns(time, resistance, capacitance, emf=0.015):
    """Source and pin nodes of a differential EMF at 2.4 GHz behind 100 ohm into a parallel R and
    C across the pins, with differential LO leakage and a common DC level on the pins."""
    load = parallel_rc(resistance, capacitance)
    pin = emf * load / (load + SOURCE_OHM)
    leakage = tone(time, 0.004, LO_HZ, 0.7)
    return {
        "vpin_p": tone(time, abs(pin) / 2, RF_HZ, np.angle(pin)) + leakage + 0.02,
        "vpin_n": tone(time, -abs(pin) / 2, RF_HZ, np.angle(pin)) - leakage + 0.02,
        "vsrc_p": tone(time, emf / 2, RF_HZ),
        "vsrc_n": tone(time, -emf / 2, RF_HZ),
    }


def ac_record(path, resistance, capacitance, drive=1.0, frequencies=(2.3e9, 2.4e9, 2.5e9)):
    """An ngspice AC record, each complex column written twice (real, imaginary), of a current
    drive into rf_p and out of rf_n across a parallel R and C and the 100 ohm source, with a
    common-mode level on both pins."""
    names = ["vpin_p", "vpin_n", "vsrc_p", "vsrc_n", "idrive"]
    rows = []
    for frequency in frequencies:
        load = parallel_rc(resistance, capacitance, frequency)
        pin = drive * load * SOURCE_OHM / (load + SOURCE_OHM)
        common = 0.3 - 0.1j
        values = [pin / 2 + common, -pin / 2 + common, 0j, 0j, complex(drive)]
        rows.append([frequency, *[part for value in values for part in (value.real, value.imag)]])
    header = " ".join(["frequency", *[name for name in names for _ in range(2)]])
    np.savetxt(path, np.array(rows), fmt="%.9e", header=header, comments="")
