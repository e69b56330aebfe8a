import math

import numpy as np

MIN_LENGTH = 4096


def _is_prime(number):
    return number >= 2 and all(number % divisor for divisor in range(2, math.isqrt(number) + 1))


def coherent_cycles(length, fraction):
    """Largest prime number of cycles at or below fraction * length, for a coherent record of length samples."""
    if not 0 < fraction < 0.5:
        raise ValueError(f"signal fraction {fraction} of the sample rate is not between 0 and Nyquist")
    cycles = int(fraction * length)
    while cycles >= 3 and not _is_prime(cycles):
        cycles -= 1
    if cycles < 3:
        raise ValueError(f"no prime number of cycles below {fraction} x {length}")
    return cycles


def sine_inputs(length, cycles, amplitude, phase=0.0):
    """Samples of amplitude sin(2 pi cycles n / length + phase), n = 0 .. length - 1."""
    samples = np.arange(length)
    return amplitude * np.sin(2 * np.pi * cycles * samples / length + phase)


def power_spectrum(codes):
    """One-sided power of each bin from DC to Nyquist, scaled so that a sine of amplitude A reads A^2 / 2."""
    values = np.asarray(codes, dtype=float)
    if values.ndim != 1:
        raise ValueError("the record must be one-dimensional")
    length = values.size
    if length < MIN_LENGTH:
        raise ValueError(f"record of {length} samples is shorter than {MIN_LENGTH}")
    if length & (length - 1):
        raise ValueError(f"record length {length} is not a power of two")
    if not np.all(np.isfinite(values)):
        raise ValueError("the record holds a value that is not finite")
    power = np.abs(np.fft.rfft(values)) ** 2 / length ** 2
    power[1:-1] *= 2
    return power


def sndr_db(codes, signal_bin):
    """Signal bin against every other bin from the first to Nyquist; DC is left out and no window is applied."""
    power = power_spectrum(codes)
    nyquist = power.size - 1
    if int(signal_bin) != signal_bin or not 0 < signal_bin < nyquist:
        raise ValueError(f"signal bin {signal_bin} is not between DC and Nyquist ({nyquist})")
    signal_bin = int(signal_bin)
    tones = power[1:]
    if int(np.argmax(tones)) + 1 != signal_bin:
        raise ValueError(f"bin {signal_bin} does not hold the largest tone (bin {int(np.argmax(tones)) + 1} does)")
    noise = tones.sum() - power[signal_bin]
    if noise <= 0:
        raise ValueError("the record has no noise or distortion to measure")
    return 10 * math.log10(power[signal_bin] / noise)


def largest_spur(codes, signal_bin):
    """(bin, level in dB below the signal) of the largest bin other than DC and the signal."""
    power = power_spectrum(codes)
    others = power.copy()
    others[[0, int(signal_bin)]] = 0
    spur = int(np.argmax(others))
    return spur, 10 * math.log10(power[int(signal_bin)] / others[spur])
