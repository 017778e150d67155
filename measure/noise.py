import math
from collections import namedtuple
from pathlib import Path

import numpy as np

from measure.bench import IF_HZ, NS, RF_HZ, SOURCE_OHM
from measure.iip2 import check_periods
from measure.waveform import MeasureError, Waveform, read

BOLTZMANN = 1.380649e-23
SOURCE_KELVIN = 290.0
IMAGE_HZ = RF_HZ - 2 * IF_HZ
BAND_HZ = (60e6, 140e6)

# Every noise generator holds each value for one of 64 steps of the LO period, and the IF record
# must be written with exactly that step. Its first sample may sit anywhere in the step.
PHASES = 64
STEP = 6.7934783e-12

# The step of a record may differ from STEP by this share, so that a record written with
# 1 / (64 * 2.3 GHz) passes as well. Each time may lie GRID_TOLERANCE of a step off the record's
# own grid, plus PRINT_TOLERANCE of the time itself, because ngspice prints nine digits.
STEP_TOLERANCE = 1e-6
GRID_TOLERANCE = 0.01
PRINT_TOLERANCE = 1e-8

# The standard error comes from the spread of the band's bins, so a band needs this many.
FEWEST_BINS = 10
TONE_SHARE = 0.9  # least share of the EMF's power in the tone a gain is read from

Band = namedtuple("Band", "psd error bins")


class NoiseError(MeasureError):
    pass


# RECORDS

def load(path, names):
    try:
        return read(path, ["time", *names])
    except NoiseError:
        raise
    except MeasureError as error:
        raise NoiseError(str(error)) from error


def column_names(output):
    names = [output] if isinstance(output, str) else list(output)
    if len(names) not in (1, 2):
        raise NoiseError(f"output must name one differential column or two to subtract, not {names}")
    return names


def differential(wave, names):
    if len(names) == 1:
        return wave[names[0]]
    return wave[names[0]] - wave[names[1]]


def check_grid(wave):
    time = wave.time
    index = np.arange(time.size)
    step, start = np.polyfit(index, time, 1)
    if abs(step / STEP - 1.0) > STEP_TOLERANCE:
        raise NoiseError(
            f"{wave.path.name}: mean step {step * 1e12:.7g} ps, the generators hold each value "
            f"{STEP * 1e12:.7g} ps"
        )
    offset = np.abs(time - (start + step * index)) / (GRID_TOLERANCE * step + PRINT_TOLERANCE * np.abs(time))
    worst = int(np.argmax(offset))
    if offset[worst] > 1.0:
        raise NoiseError(
            f"{wave.path.name}: not on a uniform grid, the sample at {time[worst] / NS:.6g} ns lies "
            f"{abs(time[worst] - start - step * worst) / step:.3g} steps off it"
        )
    return step


def whole_periods(wave, values):
    """The record cut to whole LO periods. A record that runs from one grid time to another
    closes with the first phase again, and that last sample is dropped."""
    count = values.size
    if count % PHASES == 1:
        count -= 1
    if count % PHASES:
        raise NoiseError(
            f"{wave.path.name}: {values.size} samples are not a whole number of LO periods of {PHASES} steps"
        )
    if count < 2 * PHASES:
        raise NoiseError(f"{wave.path.name}: {values.size} samples, fewer than two LO periods")
    return values[:count]


def noise_record(path, output="vif"):
    """Grid step and IF samples of a noise run, checked and cut to whole LO periods."""
    names = column_names(output)
    wave = load(path, names)
    step = check_grid(wave)
    return step, whole_periods(wave, differential(wave, names))


# SPECTRUM

def remove_periodic(values):
    """Subtract the mean of each LO phase over the record. This takes out the LO feedthrough and
    every harmonic of it, and only the bins at multiples of the LO change."""
    table = values.reshape(-1, PHASES)
    return (table - table.mean(axis=0)).ravel()


def periodogram(values, step):
    """One-sided PSD of the whole record, rectangular window."""
    spectrum = np.fft.rfft(values)
    psd = 2.0 * step / values.size * np.abs(spectrum) ** 2
    psd[0] /= 2.0
    if values.size % 2 == 0:
        psd[-1] /= 2.0
    return np.fft.rfftfreq(values.size, step), psd


def spectrum(paths, output="vif"):
    """Frequencies and the averaged periodograms of one or more records of equal length."""
    if isinstance(paths, (str, Path)):
        paths = [paths]
    if not paths:
        raise NoiseError("no noise record given")
    frequency, spectra = None, []
    for path in paths:
        step, values = noise_record(path, output)
        bins, psd = periodogram(remove_periodic(values), step)
        if frequency is not None and (bins.size != frequency.size or not np.allclose(bins, frequency)):
            raise NoiseError(f"{Path(path).name}: not the length of the first record, {Path(paths[0]).name}")
        frequency = bins
        spectra.append(psd)
    return frequency, np.mean(spectra, axis=0)


def band_mean(frequency, psd, band_hz=BAND_HZ):
    """Mean PSD over a band with its standard error from the spread of the band's bins."""
    low, high = band_hz
    if not 0.0 < low < high:
        raise NoiseError(f"band {low / 1e6:g} to {high / 1e6:g} MHz is not a band")
    if high > frequency[-1]:
        raise NoiseError(f"band reaches {high / 1e6:g} MHz, past the records' {frequency[-1] / 1e6:g} MHz")
    inside = psd[(frequency >= low) & (frequency <= high)]
    if inside.size < FEWEST_BINS:
        raise NoiseError(
            f"{inside.size} bins in {low / 1e6:g} to {high / 1e6:g} MHz, at least {FEWEST_BINS} are needed "
            f"(records of {1.0 / frequency[1] / NS:g} ns)"
        )
    return Band(float(np.mean(inside)), float(np.std(inside, ddof=1) / math.sqrt(inside.size)), int(inside.size))


def band_psd(paths, output="vif", band_hz=BAND_HZ):
    """Mean PSD (V^2/Hz) over a band of the averaged periodograms of one or more records."""
    return band_mean(*spectrum(paths, output), band_hz)


# GAIN

def tone_gain(path, emf_hz, if_hz=IF_HZ, emf="vemf", output="vif", window_ns=None):
    """Power gain from a source EMF tone to the IF of a noiseless run, (|IF| / |EMF|)^2, over the
    last whole common periods of the record unless a window is given."""
    names = column_names(output)
    wave = load(path, [emf, *names])
    if window_ns is None:
        period = 1.0 / math.gcd(round(emf_hz), round(if_hz))
        periods = math.floor((wave.time[-1] - wave.time[0]) / period + 1e-6)
        if periods < 1:
            raise NoiseError(f"{wave.path.name}: shorter than one common period of {period / NS:g} ns")
        start, stop = wave.time[-1] - periods * period, wave.time[-1]
    else:
        start, stop = window_ns[0] * NS, window_ns[1] * NS

    columns = Waveform(wave.path, wave.time, {"emf": wave[emf], "if": differential(wave, names)})
    try:
        check_periods(start, stop, emf_hz, if_hz)
        source = abs(columns.project("emf", emf_hz, start, stop))
        response = abs(columns.project("if", if_hz, start, stop))
    except MeasureError as error:
        raise NoiseError(f"{wave.path.name}: {error}") from error
    # The EMF is one tone, so its projection must carry nearly all of its power. A tone at
    # another frequency projects to almost nothing, and would read as a huge gain.
    inside = (wave.time >= start) & (wave.time <= stop)
    if source == 0.0 or source**2 / 2 < TONE_SHARE * np.mean(wave[emf][inside] ** 2):
        raise NoiseError(f"{wave.path.name}: no {emf_hz / 1e9:g} GHz tone on {emf}")
    if response == 0.0:
        raise NoiseError(f"{wave.path.name}: no {if_hz / 1e6:g} MHz tone on {' - '.join(names)}")
    return (response / source) ** 2


# NOISE FIGURE

def db(ratio):
    return 10.0 * math.log10(ratio)


def noise_figure(psd, psd_error, gain_rf, gain_image, source_ohm=SOURCE_OHM, kelvin=SOURCE_KELVIN):
    """Double- and single-sideband noise figure from the IF PSD and the EMF-to-IF power gains of
    the RF and image bands. Source noise folded in from the LO harmonics stays in the PSD alone,
    as excess noise."""
    if not gain_rf > 0.0:
        raise NoiseError(f"RF gain {gain_rf:g} is not positive")
    if not gain_image >= 0.0:
        raise NoiseError(f"image gain {gain_image:g} is negative")
    if not psd > 0.0:
        raise NoiseError(f"IF noise PSD {psd:g} V^2/Hz is not positive")
    if not psd_error >= 0.0:
        raise NoiseError(f"standard error {psd_error:g} V^2/Hz is negative")

    source = 4.0 * BOLTZMANN * kelvin * source_ohm
    dsb = psd / (source * (gain_rf + gain_image))
    ssb = dsb * (gain_rf + gain_image) / gain_rf
    error_db = 10.0 / math.log(10.0) * psd_error / psd
    return {
        "nf_dsb": dsb,
        "nf_dsb_db": db(dsb),
        "nf_dsb_error_db": error_db,
        "nf_ssb": ssb,
        "nf_ssb_db": db(ssb),
        "nf_ssb_error_db": error_db,
    }


def figures(noise_paths, rf_path, image_path=None, rf_hz=RF_HZ, image_hz=IMAGE_HZ, if_hz=IF_HZ,
            output="vif", emf="vemf", band_hz=BAND_HZ):
    """Noise figures from noise records and noiseless tone runs at the RF and the image. Without
    an image run the image gain is taken as zero, as for a circuit without an LO."""
    band = band_psd(noise_paths, output, band_hz)
    gain_rf = tone_gain(rf_path, rf_hz, if_hz, emf, output)
    gain_image = 0.0 if image_path is None else tone_gain(image_path, image_hz, if_hz, emf, output)
    values = {
        "psd_v2_per_hz": band.psd,
        "psd_error_v2_per_hz": band.error,
        "bins": band.bins,
        "gain_rf_db": db(gain_rf),
    }
    if image_path is not None:
        values["gain_image_db"] = db(gain_image)
    values.update(noise_figure(band.psd, band.error, gain_rf, gain_image))
    return values
