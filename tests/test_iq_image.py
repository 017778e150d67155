import cmath
import math

import pytest

from measure import iq_image
from synthetic import NS, garble_row, iq_record, rename_column, uneven_time

IMAGE_HZ = 2.2e9


def rejection_db(wanted, image):
    """Wanted sideband I - jQ per volt of each tone, with Q leading I for the wanted tone and lagging for the image."""
    gain_i, gain_q, error, amplitude = wanted
    wanted_gain = abs(gain_i + gain_q * cmath.exp(1j * math.radians(error)))
    gain_i, gain_q, error, amplitude = image
    image_gain = abs(gain_i - gain_q * cmath.exp(1j * math.radians(error)))
    return 20 * math.log10(wanted_gain / image_gain)


def records(folder, mode, wanted, image):
    time = uneven_time(70 * NS)
    gain_i, gain_q, error, amplitude = wanted
    iq_record(folder / f"iq_image_wanted_{mode}.txt", time, gain_i, gain_q, error, rf_amplitude=amplitude)
    gain_i, gain_q, error, amplitude = image
    iq_record(folder / f"iq_image_image_{mode}.txt", time, gain_i, gain_q, error, lead_deg=-90.0,
              rf_amplitude=amplitude, rf_hz=IMAGE_HZ)


# gain I, gain Q, phase error in degrees, RF amplitude
WANTED = (2.5, 2.4, 0.5, 0.05)
CLOSE = (2.3, 2.25, 1.5, 0.03)
WIDE = (2.3, 2.0, 2.0, 0.04)


def test_known_rejection(tmp_path):
    records(tmp_path, "lp", WANTED, CLOSE)
    records(tmp_path, "hl", WANTED, WIDE)
    figures = iq_image.figures(tmp_path)
    assert figures["image_rejection_lp_db"] == pytest.approx(rejection_db(WANTED, CLOSE), abs=0.05)
    assert figures["image_rejection_hl_db"] == pytest.approx(rejection_db(WANTED, WIDE), abs=0.05)
    assert figures["gain_image_i_lp_db"] == pytest.approx(20 * math.log10(2.3), abs=0.03)


@pytest.mark.parametrize("image_lp, image_hl", [(CLOSE, WIDE), (WIDE, CLOSE)])
def test_lower_mode_either_order(tmp_path, image_lp, image_hl):
    records(tmp_path, "lp", WANTED, image_lp)
    records(tmp_path, "hl", WANTED, image_hl)
    figures = iq_image.figures(tmp_path)
    assert figures["image_rejection_db"] == pytest.approx(rejection_db(WANTED, WIDE), abs=0.05)


def test_image_on_the_wanted_side_reads_negative(tmp_path):
    # swapped LOs, so the wanted tone comes out with Q lagging and the image with Q leading
    time = uneven_time(70 * NS)
    for mode in ("lp", "hl"):
        iq_record(tmp_path / f"iq_image_wanted_{mode}.txt", time, 2.5, 2.5, 1.0, lead_deg=-90.0)
        iq_record(tmp_path / f"iq_image_image_{mode}.txt", time, 2.5, 2.5, 1.0, rf_hz=IMAGE_HZ)
    figures = iq_image.figures(tmp_path)
    assert figures["image_rejection_db"] == pytest.approx(-rejection_db((2.5, 2.5, 1.0, 0), (2.5, 2.5, 1.0, 0)),
                                                          abs=0.05)


@pytest.mark.parametrize("fault, words", [
    ("file", ["iq_image_image_hl.txt", "file not found"]),
    ("column", ["iq_image_wanted_lp.txt", "missing column vrf"]),
    ("row", ["iq_image_image_lp.txt:900", "not a number"]),
])
def test_bad_record_fails(tmp_path, capsys, fault, words):
    records(tmp_path, "lp", WANTED, CLOSE)
    records(tmp_path, "hl", WANTED, WIDE)
    if fault == "file":
        (tmp_path / "iq_image_image_hl.txt").unlink()
    elif fault == "column":
        rename_column(tmp_path / "iq_image_wanted_lp.txt", "vrf", "vin")
    else:
        garble_row(tmp_path / "iq_image_image_lp.txt", 900)
    assert iq_image.main(["--dir", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert all(word in captured.err for word in words)


def test_unsettled_image_run_fails(tmp_path, capsys):
    records(tmp_path, "lp", WANTED, CLOSE)
    records(tmp_path, "hl", WANTED, WIDE)
    time = uneven_time(70 * NS)
    iq_record(tmp_path / "iq_image_image_lp.txt", time, 2.3, 2.25, 1.5, lead_deg=-90.0, rf_amplitude=0.03,
              rf_hz=IMAGE_HZ, tail_deg=10.0, tau=10 * NS)
    assert iq_image.main(["--dir", str(tmp_path)]) == 1
    assert "iq_image_image_lp.txt: I/Q balance not settled" in capsys.readouterr().err
