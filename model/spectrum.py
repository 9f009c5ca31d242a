import numpy as np


class SpectrumError(ValueError):
    pass


def coherent_bin(count, fraction):
    """The odd bin nearest that fraction of the sample rate, so every sample value differs"""
    if count < 8 or count & (count - 1):
        raise SpectrumError("the record must be a power of two of at least 8 samples")
    if not 0 < fraction < 0.5:
        raise SpectrumError("the tone must lie between 0 and half the sample rate")
    found = int(round(fraction * count))
    return found if found % 2 else found + 1


def coherent_sine(amplitude, count, tone, record, start=0, phase=0.1):
    """amplitude sin(2 pi tone k / record + phase) for samples k = start .. start + count - 1"""
    return amplitude * np.sin(2 * np.pi * tone / record * (start + np.arange(count)) + phase)


def sndr_sfdr(codes, tone):
    """SNDR and SFDR in dB of a coherent record, the tone in bin tone and DC left out"""
    codes = np.asarray(codes, float)
    count = len(codes)
    if codes.ndim != 1 or count < 8 or count & (count - 1):
        raise SpectrumError("the record must be a power of two of at least 8 samples")
    if not np.all(np.isfinite(codes)):
        raise SpectrumError("the record holds a value that is not finite")
    if not 0 < tone < count // 2:
        raise SpectrumError(f"bin {tone} is not inside the first Nyquist zone")
    power = np.abs(np.fft.rfft(codes)) ** 2
    power[1:-1] *= 2
    signal = power[tone]
    others = np.delete(power[1:], tone - 1)
    if signal <= 0 or not np.any(others > 0):
        raise SpectrumError("the record holds no tone or nothing beside it")
    return 10 * np.log10(signal / np.sum(others)), 10 * np.log10(signal / np.max(others))
