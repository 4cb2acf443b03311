import numpy as np
import pytest

from epistep.spectrum import sndr_db
from epistep.waves import MeasurementError

POINTS, CYCLES = 32, 15
LSB = 2.0 / 1024
AMPLITUDE = 10 ** (-1 / 20)

# 6.02 * 10 + 1.76 dB at full scale, 1 dB less at -1 dBFS
IDEAL_DB = 6.02 * 10 + 1.76 - 1


def record(amplitude=AMPLITUDE, phase=0.3):
    level = amplitude * np.sin(2 * np.pi * CYCLES * np.arange(POINTS) / POINTS + phase)
    return np.floor((level + 1.0) / LSB).astype(int)


def test_ideal_quantizer_near_limit():
    # a 32-point record holds only 32 quantization errors, so over random phases the figure
    # spreads from 59.1 to 65.8 dB. at this fixed phase 1 dB still catches a factor of 2 in power
    assert sndr_db(record(), CYCLES) == pytest.approx(IDEAL_DB, abs=1.0)


def test_half_amplitude_reads_lower():
    assert sndr_db(record(AMPLITUDE / 2), CYCLES) < sndr_db(record(), CYCLES) - 4


def test_dropped_bit_reads_lower():
    assert sndr_db(record() & ~(1 << 4), CYCLES) < 45


def test_wrong_bin_reads_low():
    assert sndr_db(record(), CYCLES - 2) < 0


@pytest.mark.parametrize("codes, cycles, message", [
    (record(), 16, "whole number between"),
    (record(), 4, "not coherent"),
    (record()[:8], 3, "at least 16"),
    (np.full(32, 512), CYCLES, "no signal"),
    (np.where(np.arange(32) == 3, np.nan, record()), CYCLES, "not finite"),
    (record(), 7.5, "whole number"),
])
def test_rejects(codes, cycles, message):
    with pytest.raises(MeasurementError, match=message):
        sndr_db(codes, cycles)
