from .files import MeasureError, read_noise_totals, read_values, read_wrdata
from .measure import (Burst, band_min_db, empty_level, envelope, noise_average, noise_shares, ppm_decode, rising_edges,
                      settle_time, slot_holds, startup_time, window_mean, worst)

__all__ = [
    "Burst", "MeasureError", "band_min_db", "empty_level", "envelope", "noise_average", "noise_shares", "ppm_decode",
    "read_noise_totals", "read_values", "read_wrdata", "rising_edges", "settle_time", "slot_holds",
    "startup_time", "window_mean", "worst",
]
