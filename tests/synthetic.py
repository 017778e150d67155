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


def mixer_record(path, time, gain, rf_amplitude=0.05, **columns):
    """RF in and IF out with LO leakage and a DC level on the output, gain linear (scalar or per sample)."""
    vrf = tone(time, rf_amplitude, RF_HZ, 0.3)
    vif = tone(time, gain * rf_amplitude, IF_HZ, -1.1) + tone(time, 0.02, LO_HZ) + 0.01
    write(path, time, vrf=vrf, vif=vif, **columns)
