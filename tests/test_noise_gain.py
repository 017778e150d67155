import math

import numpy as np
import pytest

from measure import noise_gain
from measure.waveform import MeasureError

STEP = 5e-12


def write(folder, gains_db, missing=None):
    """Tone records of 25 to 40 ns with the given EMF-to-IF gain for each mode and tone."""
    time = np.arange(25e-9, 40e-9 + STEP / 2, STEP)
    for (mode, band), gain_db in gains_db.items():
        if (mode, band) == missing:
            continue
        tone_hz = noise_gain.TONES[band]
        emf = 0.02 * np.sin(2 * np.pi * tone_hz * time)
        output = 0.02 * 10 ** (gain_db / 20) * np.cos(2 * np.pi * 100e6 * time) + 1e-4 * np.sin(2 * np.pi * 2.3e9 * time)
        rows = np.column_stack([time, emf, output])
        np.savetxt(folder / f"noise_gain_{mode}_{band}.txt", rows, header="time vemf vif", comments="")


GAINS = {("lp", "rf"): 9.1, ("lp", "image"): 7.8, ("hl", "rf"): 13.0, ("hl", "image"): 12.5}


def test_gains_are_read_in_db(tmp_path):
    write(tmp_path, GAINS)
    values = noise_gain.figures(tmp_path)
    for (mode, band), gain_db in GAINS.items():
        assert values[f"gain_{band}_{mode}_db"] == pytest.approx(gain_db, abs=0.01)


def test_image_and_rf_are_not_swapped(tmp_path):
    swapped = {(mode, "rf" if band == "image" else "image"): value for (mode, band), value in GAINS.items()}
    write(tmp_path, swapped)
    values = noise_gain.figures(tmp_path)
    assert values["gain_rf_lp_db"] == pytest.approx(7.8, abs=0.01)
    assert values["gain_image_lp_db"] == pytest.approx(9.1, abs=0.01)


def test_tone_at_the_wrong_frequency_reads_no_gain(tmp_path):
    write(tmp_path, GAINS)
    time = np.arange(25e-9, 40e-9 + STEP / 2, STEP)
    rows = np.column_stack([time, 0.02 * np.sin(2 * np.pi * 2.4e9 * time), 0.04 * np.cos(2 * np.pi * 100e6 * time)])
    np.savetxt(tmp_path / "noise_gain_lp_image.txt", rows, header="time vemf vif", comments="")
    with pytest.raises(MeasureError):
        noise_gain.figures(tmp_path)


def test_missing_record_fails(tmp_path):
    write(tmp_path, GAINS, missing=("hl", "image"))
    with pytest.raises(MeasureError):
        noise_gain.figures(tmp_path)
