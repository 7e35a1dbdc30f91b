from dataclasses import dataclass, field

import numpy as np


@dataclass
class BandPick:
    code: int
    f_low_ghz: float
    f_high_ghz: float
    margin_ghz: float   # negative when the window falls short
    covers: bool
    windows: dict = field(default_factory=dict)   # code: (f_low_ghz, f_high_ghz), in run order


def margin(window, low, high):
    f_low, f_high = window
    return min(low - f_low, f_high - high)


def pick(run, codes=range(8), start=4, low=2.38, high=2.50, most_runs=4):
    """Band code whose window (f at 0.2 V and 1.6 V tune) covers [low, high] with the
    largest margin, within most_runs calls of run(code). Code 0 is the highest frequency."""
    codes = list(codes)
    if start not in codes:
        raise ValueError(f"start code {start} is not among {codes}")
    if most_runs < 1:
        raise ValueError("most_runs must be at least 1")
    windows = {}

    def measure(code):
        f_low, f_high = (float(value) for value in run(code))
        if not f_low < f_high:
            raise ValueError(f"band code {code}: f_low {f_low} GHz is not below f_high {f_high} GHz")
        windows[code] = (f_low, f_high)

    measure(start)
    while len(windows) < most_runs:
        code = _next_code(windows, codes, low, high)
        if code is None:
            break
        measure(code)

    best = max(windows, key=lambda code: (margin(windows[code], low, high), -abs(code - start)))
    best_margin = margin(windows[best], low, high)
    return BandPick(best, *windows[best], best_margin, best_margin >= 0, windows)


def _next_code(windows, codes, low, high):
    best = max(windows, key=lambda code: margin(windows[code], low, high))
    f_low, f_high = windows[best]

    # A window short at its low end sits too high, and a higher code lowers it.
    toward = best + 1 if low - f_low < f_high - high else best - 1
    away = 2 * best - toward

    if len(windows) == 1:
        for code in (toward, away):
            if code in codes:
                return code
        return None

    # Jump by the measured step per code
    measured = sorted(windows)
    slope_low, offset_low = np.polyfit(measured, [windows[code][0] for code in measured], 1)
    slope_high, offset_high = np.polyfit(measured, [windows[code][1] for code in measured], 1)
    predicted = {code: margin((offset_low + slope_low * code, offset_high + slope_high * code), low, high)
                 for code in codes if code not in windows}
    if predicted:
        jump = max(predicted, key=predicted.get)
        if predicted[jump] > margin(windows[best], low, high):
            return jump

    # Then check the neighbour on the short side
    if toward in codes and toward not in windows:
        return toward
    return None
