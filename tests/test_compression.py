import numpy as np
import pytest

from measure import compression
from measure.waveform import MeasureError
from synthetic import NS, IF_HZ, LO_HZ, RF_HZ, tone, uneven_time, write

A1 = 3.0
P1DB_AMPLITUDE = 0.05  # -19.03 dBm into 100 ohm
# y = a1 x - a3 x^3 has a fundamental of a1 A - 0.75 a3 A^3, 1 dB down at A^2 = (1 - 10^-0.05) a1 / (0.75 a3)
A3 = (1 - 10 ** -0.05) * A1 / (0.75 * P1DB_AMPLITUDE**2)
P1DB_DBM = 10 * np.log10(P1DB_AMPLITUDE**2 / 200 / 1e-3)
POWERS_DBM = np.arange(-40.0, -10.0, 2.0)


def sweep(path, powers_dbm, spike_step):
    stop = (15 + 15 * len(powers_dbm)) * NS
    time = uneven_time(stop, mean_step=4e-12)
    step = np.clip(((time - 15 * NS) // (15 * NS)).astype(int), 0, len(powers_dbm) - 1)
    amplitude = np.sqrt(2 * 100 * 1e-3 * 10 ** (powers_dbm[step] / 10))
    output = A1 * amplitude - 0.75 * A3 * amplitude**3

    # one drain peak inside the judged span and a higher one after it
    quiet = np.full_like(time, 0.5)
    inside = np.where(np.abs(time - (15 + 15 * spike_step) * NS) < 1 * NS, 1.2, quiet)
    after = np.where(time > stop - 5 * NS, 1.9, quiet)
    write(path, time,
          vrf=tone(time, amplitude, RF_HZ, 0.2),
          vif=tone(time, output, IF_HZ, 0.9) + tone(time, 0.01, LO_HZ),
          vds_pair_p=quiet, vds_pair_n=inside, vds_cas_p=after, vds_cas_n=quiet)


def test_p1db_of_cubic(tmp_path):
    sweep(tmp_path / "compression.txt", POWERS_DBM, spike_step=5)
    figures = compression.figures(tmp_path)
    assert figures["p1db_hl_dbm"] == pytest.approx(P1DB_DBM, abs=0.3)
    assert figures["gain_small_db"] == pytest.approx(20 * np.log10(A1), abs=0.05)
    assert figures["steps_past"] >= 2
    assert figures["vds_peak_v"] == pytest.approx(1.2)


def test_sweep_ending_one_step_past(tmp_path):
    first_below = int(np.argmax(POWERS_DBM > P1DB_DBM))
    sweep(tmp_path / "compression.txt", POWERS_DBM[: first_below + 1], spike_step=5)
    with pytest.raises(MeasureError, match="only 1 step"):
        compression.figures(tmp_path)

    sweep(tmp_path / "compression.txt", POWERS_DBM[: first_below + 2], spike_step=5)
    assert compression.figures(tmp_path)["steps_past"] == 2
