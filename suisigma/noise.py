import numpy as np

BAND = (20.0, 22e3)
MIN_POINTS = 8


class NoiseError(ValueError):
    pass


def spectrum(frequency, psd):
    frequency = np.asarray(frequency, float)
    psd = np.asarray(psd, float)
    if frequency.ndim != 1 or psd.shape != frequency.shape:
        raise NoiseError(f"a spectrum needs one density for each frequency, not shapes {frequency.shape} and {psd.shape}")
    if frequency.size < MIN_POINTS:
        raise NoiseError(f"a spectrum of {frequency.size} points is too short; at least {MIN_POINTS} are needed")
    if not (np.isfinite(frequency).all() and np.isfinite(psd).all()):
        raise NoiseError("the spectrum holds a value that is not a number")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise NoiseError("the frequencies must be positive and rise from point to point")
    if np.any(psd < 0):
        raise NoiseError(f"negative density at {frequency[np.flatnonzero(psd < 0)[0]]:.6g} Hz")
    return frequency, psd


def loglog(frequency, psd, at):
    at = np.asarray(at, float)
    if at.size and (at.min() < frequency[0] * (1 - 1e-9) or at.max() > frequency[-1] * (1 + 1e-9)):
        raise NoiseError(f"the spectrum runs from {frequency[0]:.6g} to {frequency[-1]:.6g} Hz, but is read from {at.min():.6g} to {at.max():.6g} Hz")

    # a zero density is kept near zero instead of breaking the logarithm
    floor = np.log(np.maximum(psd, np.finfo(float).tiny))
    return np.exp(np.interp(np.log(at), np.log(frequency), floor))


def band_grid(frequency, low, high):
    inside = frequency[(frequency > low) & (frequency < high)]
    return np.concatenate([[low], inside, [high]])


def integrate(grid, values):
    # exact area under the straight lines of a log-log plot
    f1, f2 = grid[:-1], grid[1:]
    s1, s2 = values[:-1], values[1:]
    ratio = f2 / f1
    with np.errstate(divide="ignore", invalid="ignore"):
        slope = np.log(s2 / s1) / np.log(ratio)
        power = s1 * f1 * (ratio ** (slope + 1) - 1) / (slope + 1)
    logarithmic = s1 * f1 * np.log(ratio)
    trapezoid = (s1 + s2) / 2 * (f2 - f1)
    area = np.where(np.abs(slope + 1) < 1e-9, logarithmic, power)
    area = np.where((s1 > 0) & (s2 > 0), area, trapezoid)
    return float(np.sum(area))


def band_power(frequency, psd, band=BAND):
    frequency, psd = spectrum(frequency, psd)
    grid = band_grid(frequency, *band)
    return integrate(grid, loglog(frequency, psd, grid))
