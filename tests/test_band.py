import math

import pytest

from luar_quad import band


class Bank:
    """Stub tank whose capacitance grows by one step per code, f = f_ref sqrt(C_ref / C)."""

    def __init__(self, shift=1.0, step=0.045, span=0.19):
        self.shift = shift   # corner capacitance factor
        self.step = step     # per code, relative to C_ref
        self.span = span     # varactor swing from 1.6 V to 0.2 V tune
        self.calls = []

    def frequency(self, code, tune):
        capacitance = self.shift * (0.725 + self.step * code) + self.span * (1.6 - tune) / 1.4
        return 2.44 * math.sqrt(1.0 / capacitance)

    def __call__(self, code):
        self.calls.append(code)
        return self.frequency(code, 0.2), self.frequency(code, 1.6)

    def best(self, codes=range(8)):
        return max(codes, key=lambda code: band.margin(self(code), 2.38, 2.50))


@pytest.mark.parametrize("shift", [0.85, 0.88, 0.94, 0.97, 1.0, 1.03, 1.09, 1.15, 1.18])
@pytest.mark.parametrize("start", [3, 4])
def test_pick_finds_best_code(shift, start):
    bank = Bank(shift)
    expected = Bank(shift).best()
    result = band.pick(bank, start=start)
    assert len(bank.calls) <= 4
    assert len(set(bank.calls)) == len(bank.calls)
    assert bank.calls[0] == start
    assert result.code == expected
    assert result.covers
    assert result.windows[result.code] == bank(result.code)
    assert result.margin_ghz == pytest.approx(band.margin(bank(expected), 2.38, 2.50))


class Table:
    def __init__(self, windows):
        self.windows = windows
        self.calls = []

    def __call__(self, code):
        self.calls.append(code)
        return self.windows[code]


# Narrow steps, so codes 4 and 5 both cover, with unequal margins either way round.
@pytest.mark.parametrize("low_at_start, expected", [(2.36, 4), (2.37, 5)])
def test_pick_larger_margin_both_orders(low_at_start, expected):
    table = Table({code: (low_at_start - 0.03 * (code - 4), low_at_start - 0.03 * (code - 4) + 0.18)
                   for code in range(8)})
    result = band.pick(table, start=4)
    assert result.code == expected
    assert result.margin_ghz == pytest.approx(0.02)
    assert {4, 5} <= set(result.windows)


def test_pick_checks_neighbour_against_prediction():
    # Steps shrink above code 5, so the measured step undersells code 6.
    lows = {0: 2.56, 1: 2.52, 2: 2.48, 3: 2.44, 4: 2.40, 5: 2.36, 6: 2.335, 7: 2.31}
    table = Table({code: (low, low + 0.2) for code, low in lows.items()})
    result = band.pick(table, start=4)
    assert table.calls == [4, 5, 6]
    assert result.code == 6
    assert result.margin_ghz == pytest.approx(0.035)


def test_pick_flags_no_cover():
    bank = Bank(step=0.045, span=0.05)
    result = band.pick(bank)
    assert not result.covers
    assert result.margin_ghz < 0
    assert result.code == max(result.windows, key=lambda code: band.margin(result.windows[code], 2.38, 2.50))


@pytest.mark.parametrize("most_runs", [1, 2, 3, 4])
def test_pick_never_exceeds_run_count(most_runs):
    # Windows that follow no trend, so every prediction misses.
    windows = {code: (2.30 + 0.03 * ((code * 5) % 8), 2.45 + 0.03 * ((code * 3) % 8)) for code in range(8)}
    table = Table(windows)
    result = band.pick(table, most_runs=most_runs)
    assert 1 <= len(table.calls) <= most_runs
    assert set(result.windows) == set(table.calls)


def test_pick_at_the_end_of_the_range():
    bank = Bank(shift=0.7)
    result = band.pick(bank, start=7)
    assert bank.calls[:2] == [7, 6]
    assert len(bank.calls) <= 4


def test_pick_rejects_bad_window():
    with pytest.raises(ValueError, match="band code 4"):
        band.pick(lambda code: (2.5, 2.4))
