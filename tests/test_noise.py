import math
import resource
import shutil
import subprocess
from collections import namedtuple
from pathlib import Path

import numpy as np
import pytest

from measure import noise
from measure.bench import SOURCE_OHM
from measure.noise import IMAGE_HZ, PHASES, STEP, NoiseError
from synthetic import IF_HZ, LO_HZ, NS, RF_HZ, garble_row, rename_column, tone, uneven_time, write

CASES = Path(__file__).resolve().parent / "cases"
SOURCE_PSD = 4 * noise.BOLTZMANN * noise.SOURCE_KELVIN * SOURCE_OHM
PSD = 1e-16
WIDE_BAND = (20e6, 2.2e9)
PERIODS = 1150


def grid(periods=PERIODS, closing=False):
    return (0.5 + np.arange(periods * PHASES + int(closing))) * STEP


def white(count, psd=PSD, seed=1):
    return np.random.default_rng(seed).standard_normal(count) * math.sqrt(psd / (2 * STEP))


def noise_file(path, periods=PERIODS, closing=False, seed=1, extra=None, psd=PSD):
    time = grid(periods, closing)
    values = white(time.size, psd, seed)
    if extra is not None:
        values = values + extra(time)
    write(path, time, vif=values)
    return path


def tone_file(path, emf_hz, gain, amplitude=0.01, pair=False):
    """EMF tone and its IF tone at a power gain, with LO and RF leakage and a DC level at the IF."""
    time = uneven_time(40 * NS)
    vemf = tone(time, amplitude, emf_hz, 0.4)
    vif = (tone(time, math.sqrt(gain) * amplitude, IF_HZ, -1.2) + tone(time, 0.02, LO_HZ, 0.3)
           + tone(time, 1e-3, emf_hz) + 0.05)
    if pair:
        write(path, time, vemf=vemf, vif_p=vif / 2 + 0.9, vif_n=-vif / 2 + 0.9)
    else:
        write(path, time, vemf=vemf, vif=vif)
    return path


def within(measured, expected, error, spread=3.0):
    return abs(measured - expected) <= spread * error


# SPECTRUM

@pytest.mark.parametrize("band", [noise.BAND_HZ, WIDE_BAND])
def test_white_noise_of_known_psd(tmp_path, band):
    band_psd = noise.band_psd(noise_file(tmp_path / "noise.txt"), band_hz=band)
    record = PERIODS * PHASES * STEP
    assert abs(band_psd.bins - (band[1] - band[0]) * record) <= 1
    assert within(band_psd.psd, PSD, band_psd.error)
    assert band_psd.error == pytest.approx(PSD / math.sqrt(band_psd.bins), rel=0.25)


def test_closing_sample_is_dropped(tmp_path):
    whole = noise.band_psd(noise_file(tmp_path / "whole.txt"))
    closed = noise.band_psd(noise_file(tmp_path / "closed.txt", closing=True))
    assert closed.bins == whole.bins
    assert closed.psd == pytest.approx(whole.psd, rel=1e-6)


def test_two_columns_subtracted(tmp_path):
    time = grid()
    values = white(time.size)
    common = white(time.size, psd=100 * PSD, seed=2)
    write(tmp_path / "noise.txt", time, vif=values, vif_p=values / 2 + common, vif_n=-values / 2 + common)
    single = noise.band_psd(tmp_path / "noise.txt", band_hz=WIDE_BAND)
    pair = noise.band_psd(tmp_path / "noise.txt", output=("vif_p", "vif_n"), band_hz=WIDE_BAND)
    assert pair.psd == pytest.approx(single.psd, rel=1e-6)


def test_records_are_averaged(tmp_path):
    paths = [noise_file(tmp_path / f"noise_{seed}.txt", seed=seed) for seed in (1, 2)]
    one = noise.band_psd(paths[0], band_hz=WIDE_BAND)
    two = noise.band_psd(paths, band_hz=WIDE_BAND)
    assert two.bins == one.bins
    assert within(two.psd, PSD, two.error)
    assert two.error == pytest.approx(one.error / math.sqrt(2), rel=0.2)


def lo_feedthrough(time):
    return 0.05 * np.cos(2 * np.pi * LO_HZ * time + 0.3) + 0.01 * np.cos(4 * np.pi * LO_HZ * time) + 0.7


def test_lo_feedthrough_is_removed(tmp_path):
    # the band holds the LO's own bin, where the 50 mV leak stands seven decades above the noise
    band = (2.0e9, 2.6e9)
    clean = noise.band_psd(noise_file(tmp_path / "clean.txt"), band_hz=band)
    leaky = noise.band_psd(noise_file(tmp_path / "leaky.txt", extra=lo_feedthrough), band_hz=band)
    assert within(leaky.psd, PSD, leaky.error)
    assert leaky.psd == pytest.approx(clean.psd, rel=1e-3)


def test_removal_leaves_the_band_alone():
    time = grid()
    values = white(time.size) + lo_feedthrough(time) + tone(time, 1e-4, IF_HZ, 0.5) + tone(time, 1e-4, 87e6)
    removed = noise.remove_periodic(values)
    frequency, before = noise.periodogram(values, STEP)
    _, after = noise.periodogram(removed, STEP)
    inside = (frequency >= 60e6) & (frequency <= 140e6)
    np.testing.assert_allclose(after[inside], before[inside], rtol=1e-9)
    lo_bins = np.arange(0, frequency.size, PERIODS)
    assert np.all(after[lo_bins] < 0.01 * PSD)
    assert np.all(before[lo_bins[:3]] > 1e4 * PSD)


# GAIN AND NOISE FIGURE

@pytest.mark.parametrize("output", ["vif", ("vif_p", "vif_n")])
def test_tone_gain(tmp_path, output):
    path = tone_file(tmp_path / "rf.txt", RF_HZ, 6.5, pair=output != "vif")
    assert noise.db(noise.tone_gain(path, RF_HZ, output=output)) == pytest.approx(noise.db(6.5), abs=2e-3)


def test_noise_figure_of_known_psd():
    figures = noise.noise_figure(2 * SOURCE_PSD, 0.05 * 2 * SOURCE_PSD, 1.0, 0.0)
    assert figures["nf_dsb_db"] == pytest.approx(10 * math.log10(2), abs=1e-9)
    assert figures["nf_ssb_db"] == pytest.approx(10 * math.log10(2), abs=1e-9)
    assert figures["nf_dsb_error_db"] == pytest.approx(10 / math.log(10) * 0.05, rel=1e-9)


@pytest.mark.parametrize("gains, ssb", [((2.0, 1.0), 1.5), ((1.0, 2.0), 3.0)])
def test_single_sideband_uses_the_rf_gain(tmp_path, gains, ssb):
    # three times the source noise over a total gain of three
    rf = tone_file(tmp_path / "rf.txt", RF_HZ, gains[0])
    image = tone_file(tmp_path / "image.txt", IMAGE_HZ, gains[1])
    records = noise_file(tmp_path / "noise.txt", psd=3 * SOURCE_PSD)
    figures = noise.figures(records, rf, image, band_hz=WIDE_BAND)
    assert figures["gain_rf_db"] == pytest.approx(noise.db(gains[0]), abs=1e-3)
    assert figures["gain_image_db"] == pytest.approx(noise.db(gains[1]), abs=1e-3)
    assert within(figures["nf_dsb_db"], 0.0, figures["nf_dsb_error_db"])
    assert figures["nf_ssb"] / figures["nf_dsb"] == pytest.approx(ssb, rel=1e-3)


# FAULTY INPUT

def test_missing_record(tmp_path):
    with pytest.raises(NoiseError, match="file not found"):
        noise.band_psd(tmp_path / "noise.txt")


def test_empty_record(tmp_path):
    (tmp_path / "noise.txt").write_text("")
    with pytest.raises(NoiseError, match="header"):
        noise.band_psd(tmp_path / "noise.txt")


def test_garbled_record(tmp_path):
    garble_row(noise_file(tmp_path / "noise.txt"), 500)
    with pytest.raises(NoiseError, match="noise.txt:500"):
        noise.band_psd(tmp_path / "noise.txt")


def test_missing_column(tmp_path):
    rename_column(noise_file(tmp_path / "noise.txt"), "vif", "vout")
    with pytest.raises(NoiseError, match="missing column vif"):
        noise.band_psd(tmp_path / "noise.txt")


def test_non_uniform_grid(tmp_path):
    path = noise_file(tmp_path / "noise.txt")
    rows = np.loadtxt(path.read_text().splitlines()[1:])
    rows[1000, 0] += 0.1 * STEP
    write(path, rows[:, 0], vif=rows[:, 1])
    with pytest.raises(NoiseError, match="not on a uniform grid"):
        noise.band_psd(path)


def test_simulator_time_points(tmp_path):
    time = uneven_time(PERIODS * PHASES * STEP, mean_step=STEP)
    write(tmp_path / "noise.txt", time, vif=white(time.size))
    with pytest.raises(NoiseError, match="uniform grid|mean step"):
        noise.band_psd(tmp_path / "noise.txt")


def test_wrong_step(tmp_path):
    time = np.arange(PERIODS * PHASES) * 1e-12
    write(tmp_path / "noise.txt", time, vif=white(time.size))
    with pytest.raises(NoiseError, match="mean step 1 ps"):
        noise.band_psd(tmp_path / "noise.txt")


def test_not_whole_periods(tmp_path):
    time = grid()[:-5]
    write(tmp_path / "noise.txt", time, vif=white(time.size))
    with pytest.raises(NoiseError, match="not a whole number of LO periods"):
        noise.band_psd(tmp_path / "noise.txt")


@pytest.mark.parametrize("periods, message", [(1, "fewer than two LO periods"), (20, "1 bins in 60 to 140 MHz, at least 10")])
def test_short_record(tmp_path, periods, message):
    with pytest.raises(NoiseError, match=message):
        noise.band_psd(noise_file(tmp_path / "noise.txt", periods=periods))


@pytest.mark.parametrize("band", [(140e6, 60e6), (0.0, 140e6), (60e6, 80e9)])
def test_band_outside_the_record(tmp_path, band):
    with pytest.raises(NoiseError, match="band"):
        noise.band_psd(noise_file(tmp_path / "noise.txt"), band_hz=band)


def test_records_of_unequal_length(tmp_path):
    paths = [noise_file(tmp_path / "long.txt"), noise_file(tmp_path / "short.txt", periods=PERIODS - 1)]
    with pytest.raises(NoiseError, match="short.txt: not the length of the first record"):
        noise.band_psd(paths)


def test_missing_tone(tmp_path):
    path = tone_file(tmp_path / "rf.txt", RF_HZ, 2.0, amplitude=0.0)
    with pytest.raises(NoiseError, match="no 2.4 GHz tone on vemf"):
        noise.tone_gain(path, RF_HZ)


def test_tone_window_not_whole_periods(tmp_path):
    path = tone_file(tmp_path / "rf.txt", RF_HZ, 2.0)
    with pytest.raises(NoiseError, match="not a whole number of periods"):
        noise.tone_gain(path, RF_HZ, window_ns=(20.0, 35.0))


def test_tone_record_too_short(tmp_path):
    path = tone_file(tmp_path / "rf.txt", RF_HZ, 2.0)
    rows = np.loadtxt(path.read_text().splitlines()[1:])
    rows = rows[rows[:, 0] < 8 * NS]
    write(path, rows[:, 0], vemf=rows[:, 1], vif=rows[:, 2])
    with pytest.raises(NoiseError, match="shorter than one common period of 10 ns"):
        noise.tone_gain(path, RF_HZ)


@pytest.mark.parametrize("psd, gains, message", [
    (SOURCE_PSD, (0.0, 1.0), "RF gain"),
    (SOURCE_PSD, (1.0, -1.0), "image gain"),
    (0.0, (1.0, 1.0), "not positive"),
])
def test_impossible_figures(psd, gains, message):
    with pytest.raises(NoiseError, match=message):
        noise.noise_figure(psd, 0.0, *gains)


# KNOWN ANSWERS FROM NGSPICE
# The ideal circuits are white at the IF, so their 1 us records are read over 20 to 2200 MHz,
# which gives about 0.1 dB. The default band must agree within its own, wider, error.

DECK_BAND_HZ = (20e6, 2.2e9)
SERIES_OHM = 100.0
LOAD_OHM = 1e6
MIDSTEP = (np.arange(PHASES) + 0.5) / PHASES  # LO phase of each sample, the decks write mid-step
RECORD_STOP = "1.00043139163205e-6"  # 63.5 + 2300 * 64 steps
SHORT_RECORD_STOP = "2.5043138731205e-7"  # 63.5 + 575 * 64 steps

Run = namedtuple("Run", "name folder cpu record_ns wide default gains")


def simulate(name, folder, rf_hz, image, text=None):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on the path")
    deck = CASES / f"{name}.sp"
    if text is not None:
        deck = folder / f"{name}.sp"
        deck.write_text(text)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run([ngspice, "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if result.returncode != 0:
        pytest.fail(f"ngspice failed on {deck.name}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime

    frequency, psd = noise.spectrum(folder / f"{name}_noise.txt")
    gains = (noise.tone_gain(folder / f"{name}_rf.txt", rf_hz),
             noise.tone_gain(folder / f"{name}_image.txt", IMAGE_HZ) if image else 0.0)
    wide = noise.band_mean(frequency, psd, DECK_BAND_HZ)
    default = noise.band_mean(frequency, psd)
    return Run(name, folder, cpu, 1.0 / frequency[1] / NS, wide, default, gains)


def deck_fixture(name, rf_hz, image):
    @pytest.fixture(scope="module")
    def run(tmp_path_factory):
        return simulate(name, tmp_path_factory.mktemp(name), rf_hz, image)
    return run


# the resistor's tone is at the IF, and it has no image
resistor = deck_fixture("noise_resistor", IF_HZ, image=False)
multiplier = deck_fixture("noise_multiplier", RF_HZ, image=True)
commutator = deck_fixture("noise_commutator", RF_HZ, image=True)


def projection_loss(frequency):
    """Linear interpolation between samples one step apart reads a tone's amplitude low by this."""
    return np.sinc(frequency * STEP) ** 2


def folded_hold(frequency, terms=100_000):
    """The held generator's spectrum, S sinc^2(f TS), folded at the grid rate, over S. It sums to
    one, so a held generator is white at S in a record on its own grid."""
    return float(np.sum(np.sinc(frequency * STEP + np.arange(-terms, terms + 1)) ** 2))


def resistor_answer():
    divider = LOAD_OHM / (LOAD_OHM + SOURCE_OHM + SERIES_OHM)
    figure = 1 + SERIES_OHM / SOURCE_OHM
    return {"psd": figure * SOURCE_PSD * divider**2 * folded_hold(IF_HZ), "gains": (divider**2, 0.0),
            "nf_dsb_db": noise.db(figure), "nf_ssb_db": noise.db(figure)}


def mixer_answer(lo, gain=2.0):
    """A mixer that multiplies the source by gain times a 64-step LO sees the source noise through
    every harmonic of the LO table, and the RF and image convert through the first. The gains
    are as the projection reads them."""
    harmonics = np.fft.fft(lo) / PHASES
    psd = gain**2 * SOURCE_PSD * folded_hold(IF_HZ) * np.sum(np.abs(harmonics) ** 2)
    conversion = gain**2 * abs(harmonics[1]) ** 2
    gains = tuple(conversion * (projection_loss(IF_HZ) / projection_loss(frequency)) ** 2
                  for frequency in (RF_HZ, IMAGE_HZ))
    return {"psd": psd, "gains": gains, "nf_dsb_db": noise.db(psd / (SOURCE_PSD * sum(gains))),
            "nf_ssb_db": noise.db(psd / (SOURCE_PSD * gains[0]))}


ANSWERS = {
    "resistor": resistor_answer(),
    "multiplier": mixer_answer(np.cos(2 * np.pi * MIDSTEP)),
    "commutator": mixer_answer(np.sign(np.cos(2 * np.pi * MIDSTEP))),
}


def test_commutator_answer():
    # 64 samples of the square wave carry 2 / (64 sin(pi / 64)) in the first harmonic, against
    # 2 / pi for the continuous wave, so F_DSB is (64 sin(pi / 64))^2 / 8 and not pi^2 / 8. The
    # gains read 0.006 to 0.008 dB high through the projection.
    answer = mixer_answer(np.sign(np.cos(2 * np.pi * MIDSTEP)), gain=1.0)
    first = 2 / (64 * math.sin(math.pi / 64))
    assert answer["psd"] == pytest.approx(SOURCE_PSD, rel=1e-5)
    assert answer["psd"] / (SOURCE_PSD * 2 * first**2) == pytest.approx((64 * math.sin(math.pi / 64)) ** 2 / 8, rel=1e-5)
    assert answer["nf_dsb_db"] == pytest.approx(0.9086 - 0.0070, abs=5e-4)


def figures_of(run, band, psd_scale=1.0):
    return noise.noise_figure(band.psd * psd_scale, band.error * psd_scale, *run.gains)


def report(run, figures, answer):
    print(f"{run.name}: F_DSB {figures['nf_dsb_db']:.3f} dB, expected {answer['nf_dsb_db']:.3f} dB, "
          f"F_SSB {figures['nf_ssb_db']:.3f} dB, expected {answer['nf_ssb_db']:.3f} dB, standard error "
          f"{figures['nf_dsb_error_db']:.3f} dB over {run.wide.bins} bins, record {run.record_ns:g} ns, "
          f"ngspice CPU {run.cpu:.1f} s")


@pytest.mark.parametrize("deck", ANSWERS)
def test_known_answer(request, deck):
    run = request.getfixturevalue(deck)
    answer = ANSWERS[deck]
    figures = figures_of(run, run.wide)
    report(run, figures, answer)

    assert run.record_ns == pytest.approx(1000.0, rel=1e-3)
    assert figures["nf_dsb_error_db"] < 0.15
    for measured, expected in zip(run.gains, answer["gains"]):
        if expected:
            assert noise.db(measured) == pytest.approx(noise.db(expected), abs=3e-3)
        else:
            assert measured == 0.0
    assert within(run.wide.psd, answer["psd"], run.wide.error)
    for name in ("nf_dsb_db", "nf_ssb_db"):
        assert within(figures[name], answer[name], figures["nf_dsb_error_db"])

    default = figures_of(run, run.default)
    for name in ("nf_dsb_db", "nf_ssb_db"):
        assert within(default[name], answer[name], default["nf_dsb_error_db"])


MISTAKES = {
    "generator sized without the 2": 2.0,
    "generator amplitude doubled": 4.0,
    "generator without 1 / sqrt(2 TS)": 2 * STEP,
    "periodogram two-sided": 0.5,
}


@pytest.mark.parametrize("scale", MISTAKES.values(), ids=MISTAKES.keys())
@pytest.mark.parametrize("deck", ANSWERS)
def test_mistake_misses_the_known_answer(request, deck, scale):
    run = request.getfixturevalue(deck)
    answer = ANSWERS[deck]
    wrong = figures_of(run, run.wide, scale)
    assert not within(wrong["nf_dsb_db"], answer["nf_dsb_db"], wrong["nf_dsb_error_db"])


def test_source_only_denominator_misses(commutator):
    # Taking the denominator from a run with only the source's generators counts the noise that
    # the LO's harmonics fold in as signal. Every generator of this deck is the source's, so that
    # run is this one, and the figure reads 0 dB.
    answer = ANSWERS["commutator"]
    wrong = noise.noise_figure(commutator.wide.psd, commutator.wide.error, commutator.wide.psd / SOURCE_PSD, 0.0)
    assert wrong["nf_dsb_db"] == pytest.approx(0.0, abs=1e-9)
    assert not within(wrong["nf_dsb_db"], answer["nf_dsb_db"], wrong["nf_dsb_error_db"])


def test_deck_without_the_2_misses(tmp_path):
    # a quarter of the record, 575 LO periods, is plenty for a 3 dB error
    text = (CASES / "noise_resistor.sp").read_text()
    assert text.count("/(2*ts))}") == 2
    assert text.count(RECORD_STOP) == 1
    text = text.replace("/(2*ts))}", "/ts)}").replace(RECORD_STOP, SHORT_RECORD_STOP)
    run = simulate("noise_resistor", tmp_path, IF_HZ, False, text)
    assert run.record_ns == pytest.approx(250.0, rel=1e-3)
    figures = figures_of(run, run.wide)
    answer = ANSWERS["resistor"]
    report(run, figures, answer)
    assert not within(figures["nf_dsb_db"], answer["nf_dsb_db"], figures["nf_dsb_error_db"])
    assert within(figures["nf_dsb_db"], answer["nf_dsb_db"] + noise.db(2), figures["nf_dsb_error_db"])
