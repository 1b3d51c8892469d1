"""Trip-point error arithmetic"""

import pytest

from measure.trip import center, error_pct, hysteresis_pct, untrimmed_error_pct
from measure.waveform import MeasureError


def test_center_and_swapped_pair():
    assert center(8.04, 8.00) == pytest.approx(8.02)
    with pytest.raises(MeasureError):
        center(8.00, 8.04)


def test_error_known_answers():
    assert error_pct(8.08) == pytest.approx(1.0)
    assert error_pct(7.92) == pytest.approx(-1.0)
    # Codes 0111 and 1000 sit 0.25 % either side of zero correction
    assert untrimmed_error_pct(8.0 * 1.0175, 8.0 * 1.0225) == pytest.approx(2.0)
    assert untrimmed_error_pct(8.0 * 1.0225, 8.0 * 1.0175) == pytest.approx(2.0)
    assert untrimmed_error_pct(7.98, 8.02) == pytest.approx(0.0, abs=1e-12)


def test_hysteresis_sign():
    assert hysteresis_pct(8.04, 8.00) == pytest.approx(0.5)
    assert hysteresis_pct(8.00, 8.04) == pytest.approx(-0.5)
