import math
from dataclasses import dataclass

import numpy as np
from scipy import signal

from .transfer import closed_loop, error_transfer, fine_transfer, response

BAND_HZ = (10e3, 25e6)
SEGMENT = 8192


@dataclass(frozen=True)
class DcoNoise:
    """Free-running DCO phase noise.

    Either L(f) = L(1 MHz) (1 MHz / f)^2 (1 + fc / f) / (1 + fc / 1 MHz), or,
    when a table of (offset, L) is given, straight lines between its points on
    log axes, continued at the end slopes.
    """
    l1mhz_dbc: float
    flicker_corner_hz: float = 0.0
    table: tuple = ()

    def l_dbc(self, frequency):
        frequency = np.asarray(frequency, dtype=float)
        if self.table:
            offsets = np.log10([point[0] for point in self.table])
            levels = np.array([point[1] for point in self.table])
            where = np.log10(frequency)
            inside = np.interp(where, offsets, levels)
            low = levels[0] + (where - offsets[0]) * (levels[1] - levels[0]) / (offsets[1] - offsets[0])
            high = levels[-1] + (where - offsets[-1]) * (levels[-1] - levels[-2]) / (offsets[-1] - offsets[-2])
            return np.where(where < offsets[0], low, np.where(where > offsets[-1], high, inside))
        shape = (1e6 / frequency) ** 2 * (1 + self.flicker_corner_hz / frequency)
        return self.l1mhz_dbc + 10 * np.log10(shape / (1 + self.flicker_corner_hz / 1e6))

    def time_psd(self, frequency, f_out):
        """One-sided PSD of the DCO's edge time, s^2/Hz."""
        phase = 2 * 10 ** (self.l_dbc(frequency) / 10)
        return phase / (2 * math.pi * f_out) ** 2


def sequence_psd(sequence, f_ref, segment=SEGMENT):
    """One-sided PSD of a sequence sampled at the reference rate, units^2/Hz."""
    sequence = np.asarray(sequence, dtype=float)
    segment = min(segment, len(sequence))
    return signal.welch(sequence, fs=f_ref, window="hann", nperseg=segment,
                        detrend="constant", scaling="density")


def band_rms(frequency, psd, band=BAND_HZ):
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(inside) < 2:
        raise ValueError("the integration band holds fewer than two frequencies")
    return float(math.sqrt(np.trapezoid(psd[inside], frequency[inside])))


def output_psd_by_source(params, run, dco, settle):
    """Output edge-time PSD of each source, ps^2/Hz, on the Welch frequency grid.

    Every decode error reaches the output through H = L / (1 + L), the fine
    word's rounding through the DCO path over 1 + L, and the DCO's own noise
    through 1 / (1 + L).
    """
    p = params
    frequency = None
    result = {}
    tdc = closed_loop(p)
    for name in ("plain", "vernier", "inl", "realign", "odd", "modulator"):
        frequency, psd = sequence_psd(run[f"source_{name}"][settle:], p.f_ref)
        result[name] = psd * np.abs(response(tdc, frequency, p.f_ref)) ** 2
    frequency, psd = sequence_psd(run["source_fine"][settle:], p.f_ref)
    gain = np.abs(response(fine_transfer(p), frequency[1:], p.f_ref)) * p.t_dco_ps
    result["fine"] = np.concatenate([[0.0], psd[1:] * gain ** 2])
    if dco is not None:
        shaped = np.abs(response(error_transfer(p), frequency[1:], p.f_ref)) ** 2
        result["dco"] = np.concatenate([[0.0], dco.time_psd(frequency[1:], p.f_out) * 1e24 * shaped])
    return frequency, result


def jitter_by_source(params, run, dco, settle=2000, band=BAND_HZ):
    """Integrated jitter of each source and their total as powers, ps rms."""
    frequency, psds = output_psd_by_source(params, run, dco, settle)
    figures = {name: band_rms(frequency, psd, band) for name, psd in psds.items()}
    figures["total"] = math.sqrt(sum(value ** 2 for value in figures.values()))
    return figures


def spur_dbc(error_ps, f_ref, f_out, lowest=100e3):
    """Largest tone of the output phase at offsets from `lowest` up to half the reference.

    A flat-top window keeps a tone between bins within 0.1 dB. A phase tone of
    peak theta radians gives sidebands of theta / 2 each.
    """
    error = np.asarray(error_ps, dtype=float)
    error = error - np.mean(error)
    window = signal.windows.flattop(len(error), sym=False)
    spectrum = np.abs(np.fft.rfft(error * window)) * 2 / np.sum(window)
    frequency = np.fft.rfftfreq(len(error), 1 / f_ref)
    inside = frequency >= lowest
    peak = np.max(spectrum[inside]) * 1e-12 * 2 * math.pi * f_out
    top = frequency[inside][np.argmax(spectrum[inside])]
    return 20 * math.log10(max(peak / 2, 1e-30)), float(top)
