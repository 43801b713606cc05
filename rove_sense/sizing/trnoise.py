import math

import numpy as np

from .dac import SizingError

# A trnoise source of white amplitude NA at step NT has a one-sided density of 2 NA^2 NT, and
# one of 1/f amplitude NAMP has NAMP^2 / (pi f). Both were read off a source into a resistor.
FLICKER_SCALE = math.pi

STEP_S = 10e-9
STOP_S = 100e-6


def densities(frequencies, values):
    """Frequencies and one-sided densities as arrays, the frequencies positive and rising and
    the densities positive and finite."""
    frequencies = np.asarray(frequencies, dtype=float)
    values = np.asarray(values, dtype=float)
    if frequencies.ndim != 1 or frequencies.shape != values.shape or len(frequencies) < 2:
        raise SizingError("a density needs two points at least, one value a frequency")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(values))):
        raise SizingError("a density holds a value that is not finite")
    if np.any(frequencies <= 0) or np.any(np.diff(frequencies) <= 0):
        raise SizingError("the frequencies of a density must be positive and rise")
    if np.any(values <= 0):
        raise SizingError("a density must be positive at every frequency")
    return frequencies, values


def fit_white_flicker(frequencies, power, low, high):
    """The white part A (A^2/Hz) and the flicker part B (A^2) of a source of power A + B/f. B comes
    from a fit to the points in relative terms, so that the flat decades weigh as much as the
    steep ones. A then gives the source the density's own power from low to high, which a density
    that rises above the virtual ground's pole needs, since the source can't rise."""
    frequencies, power = densities(frequencies, power)
    basis = np.column_stack([1 / power, 1 / (frequencies * power)])
    (_, flicker), *_ = np.linalg.lstsq(basis, np.ones_like(power), rcond=None)
    in_band = band_rms(frequencies, power, low, high) ** 2
    flicker = min(max(flicker, 0.0), in_band / math.log(high / low))
    white = (in_band - flicker * math.log(high / low)) / (high - low)
    return max(white, 0.0), flicker


def trnoise_source(white, flicker, step=STEP_S):
    """NA and NAMP of trnoise(NA NT 1 NAMP) for one-sided power white + flicker/f."""
    if not (math.isfinite(white) and math.isfinite(flicker) and white >= 0 and flicker >= 0):
        raise SizingError(f"white {white!r} and flicker {flicker!r} must be finite and not negative")
    if not (math.isfinite(step) and step > 0):
        raise SizingError(f"a trnoise step of {step!r} s")
    return math.sqrt(white / (2 * step)), math.sqrt(FLICKER_SCALE * flicker)


def spans(frequencies, low, high):
    """Whether the points reach from low to high, give or take ngspice's rounding of the ends."""
    slack = 1 + 1e-9
    return frequencies[0] <= low * slack and low < high and high <= frequencies[-1] * slack


def band_rms(frequencies, power, low, high):
    """The rms of a density given at log-spaced points, from low to high: the density is taken
    as a straight line between points on log-log axes."""
    frequencies, power = densities(frequencies, power)
    if not spans(frequencies, low, high):
        raise SizingError(f"the band {low:g} to {high:g} Hz lies outside the points, "
                          f"{frequencies[0]:g} to {frequencies[-1]:g} Hz")
    grid = np.geomspace(max(low, frequencies[0]), min(high, frequencies[-1]), 4000)
    values = np.exp(np.interp(np.log(grid), np.log(frequencies), np.log(power)))
    return math.sqrt(float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(grid))))
