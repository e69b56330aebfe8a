import math

import numpy as np
import pytest

from wimbex_host.spectrum import coherent_cycles, largest_spur, sine_inputs, sndr_db

LENGTH = 4096
CYCLES = 401
LEVEL_DB = -1.0
AMPLITUDE = 512 * 10 ** (LEVEL_DB / 20)


def quantized(amplitude, cycles=CYCLES, length=LENGTH, sign=1):
    return np.clip(np.floor(512 + sign * sine_inputs(length, cycles, amplitude) + 0.5), 0, 1023)


def test_ideal_ten_bit_sine_reads_its_quantization_limit():
    expected = 6.02 * 10 + 1.76 + LEVEL_DB
    assert sndr_db(quantized(AMPLITUDE), CYCLES) == pytest.approx(expected, abs=0.15)


def test_amplitude_error_is_not_hidden():
    # A sine of half the amplitude loses 6 dB against the same quantization noise.
    expected = 6.02 * 10 + 1.76 + LEVEL_DB
    assert sndr_db(quantized(AMPLITUDE / 2), CYCLES) == pytest.approx(expected - 6.02, abs=0.3)


def test_swapped_sign_reads_the_same():
    assert sndr_db(quantized(AMPLITUDE, sign=-1), CYCLES) == pytest.approx(sndr_db(quantized(AMPLITUDE), CYCLES),
                                                                            abs=1e-9)


@pytest.mark.parametrize("tone_bin", [1203, 7, LENGTH // 2])
def test_added_tone_sets_the_sndr(tone_bin):
    # At Nyquist a tone of amplitude a alternates in sign and carries a^2, not a^2 / 2.
    signal, tone = 400.0, 0.4
    record = sine_inputs(LENGTH, CYCLES, signal) + tone * np.cos(np.pi * 2 * tone_bin * np.arange(LENGTH) / LENGTH)
    tone_power = tone ** 2 if tone_bin == LENGTH // 2 else tone ** 2 / 2
    assert sndr_db(record + 3.0, CYCLES) == pytest.approx(10 * math.log10(signal ** 2 / 2 / tone_power), abs=1e-6)
    assert largest_spur(record, CYCLES)[0] == tone_bin


@pytest.mark.parametrize("signal_bin", [CYCLES + 1, 0, LENGTH // 2, LENGTH // 2 + 5, 2.5])
def test_wrong_bin_fails(signal_bin):
    with pytest.raises(ValueError):
        sndr_db(quantized(AMPLITUDE), signal_bin)


def test_short_or_broken_record_fails():
    with pytest.raises(ValueError, match="shorter"):
        sndr_db(quantized(AMPLITUDE, cycles=199, length=2048), 199)
    with pytest.raises(ValueError, match="power of two"):
        sndr_db(np.concatenate([quantized(AMPLITUDE), np.zeros(10)]), CYCLES)
    record = quantized(AMPLITUDE)
    record[17] = np.nan
    with pytest.raises(ValueError, match="finite"):
        sndr_db(record, CYCLES)


def test_coherent_cycles_are_prime():
    assert coherent_cycles(LENGTH, 0.1) == 409
    with pytest.raises(ValueError):
        coherent_cycles(LENGTH, 0.5)
