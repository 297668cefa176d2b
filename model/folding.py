import numpy as np

BOLTZMANN = 1.380649e-23


def sinc_squared(frequency, window):
    """|H(f)|^2 of a box average over the integration window, unity at DC."""
    return np.sinc(np.asarray(frequency) * window) ** 2


def folded_psd(frequency, spectrum, window, rate, band_frequency, images=None):
    """One-sided PSD of the sampled sequence at band_frequency (below rate/2).

    spectrum is the one-sided input PSD (V^2/Hz) on the grid frequency, log-interpolated.
    Every image f + k*rate and its mirror k*rate - f is weighted by the window's sinc^2.
    """
    frequency, spectrum = np.asarray(frequency, float), np.asarray(spectrum, float)
    if frequency.ndim != 1 or frequency.shape != spectrum.shape or len(frequency) < 2:
        raise ValueError("the spectrum needs matching one-dimensional frequency and PSD arrays")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0 or np.any(spectrum < 0) or not np.all(np.isfinite(spectrum)):
        raise ValueError("the spectrum needs rising positive frequencies and finite non-negative PSD values")
    band_frequency = np.atleast_1d(np.asarray(band_frequency, float))
    if np.any(band_frequency >= rate / 2) or np.any(band_frequency <= 0):
        raise ValueError("band frequencies must lie between 0 and half the sample rate")
    if images is None:
        images = int(np.ceil(frequency[-1] / rate)) + 1

    log_f, log_s = np.log(frequency), np.log(np.maximum(spectrum, 1e-300))

    def psd(f):
        inside = (f >= frequency[0]) & (f <= frequency[-1])
        out = np.zeros_like(f)
        out[inside] = np.exp(np.interp(np.log(f[inside]), log_f, log_s))
        return out

    total = psd(band_frequency) * sinc_squared(band_frequency, window)
    for k in range(1, images + 1):
        for image in (k * rate - band_frequency, k * rate + band_frequency):
            total += psd(image) * sinc_squared(image, window)
    return total


def band_rms(frequency, spectrum, window, rate, low, high, points=400, images=None):
    """RMS of the sampled sequence between low and high (Hz), from a one-sided input PSD."""
    if not 0 < low < high < rate / 2:
        raise ValueError(f"the band {low}..{high} Hz must lie inside 0..{rate / 2} Hz")
    grid = np.geomspace(low, high, points)
    return float(np.sqrt(np.trapezoid(folded_psd(frequency, spectrum, window, rate, grid, images), grid)))


def sampled_white_rms(variance, rate, low, high):
    """Band RMS of a white sample sequence of the given variance per sample (a kT/C term)."""
    if not 0 <= low < high <= rate / 2:
        raise ValueError(f"the band {low}..{high} Hz must lie inside 0..{rate / 2} Hz")
    return float(np.sqrt(variance * (high - low) / (rate / 2)))


def ktc(capacitance, kelvin):
    return BOLTZMANN * kelvin / capacitance
