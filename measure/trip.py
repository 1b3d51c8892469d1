"""Trip-point errors of the divider, mux and comparator"""

from measure.waveform import MeasureError

TARGET_V = 8.0


def center(up, down):
    """Middle of the rising and falling trip; a falling trip above the rising one is a swapped pair."""
    if down > up:
        raise MeasureError(f"falling trip {down:.4f} V lies above rising trip {up:.4f} V")
    return (up + down) / 2


def error_pct(volts, target=TARGET_V):
    return 100 * (volts / target - 1)


def untrimmed_error_pct(trip_0111, trip_1000, target=TARGET_V):
    """Error at zero correction, halfway between the two middle codes."""
    return error_pct((trip_0111 + trip_1000) / 2, target)


def hysteresis_pct(up, down, target=TARGET_V):
    return 100 * (up - down) / target
