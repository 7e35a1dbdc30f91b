import pytest

from luar_quad import measure, trim


class Circuit:
    """Stub of the trimmed bench. It returns e measured from I and Q sines whose phase
    follows e = slope * (code - null) + part[tune], in the sequence of that run."""

    def __init__(self, signals, null=5.4, slope=0.93, part=None, alternate=False):
        self.signals = signals
        self.null = null
        self.slope = slope
        self.part = part or {0.2: 0.3, 0.9: 0.0, 1.6: -0.2}
        self.alternate = alternate
        self.sequences = []
        self.time = signals.uneven_time(10e-9, mean_step=4e-12)

    def error(self, code, tune):
        return self.slope * (code - self.null) + self.part[tune]

    def __call__(self, code):
        sequence = -1 if self.alternate and len(self.sequences) % 2 else 1
        self.sequences.append(sequence)
        errors = {}
        for tune in trim.TUNES:
            wave_i, wave_q = self.signals.quadrature_pair(self.time, 90 * sequence + self.error(code, tune))
            errors[tune], measured = measure.settled_error(self.time, wave_i, wave_q)
            assert measured == sequence
        return errors

    def best(self, bits=4):
        codes = range(1 << bits)
        return min(codes, key=lambda code: max(abs(self.error(code, tune)) for tune in trim.TUNES))


def test_search_finds_best_code(signals):
    circuit = Circuit(signals)
    result = trim.search(circuit)
    assert result.code == circuit.best() == 5
    assert result.worst_deg == pytest.approx(0.572, abs=0.01)
    codes = [code for code, _ in result.calls]
    assert codes[0] == 8
    assert len(codes) == len(set(codes)) <= 7
    assert all(set(errors) == set(trim.TUNES) for _, errors in result.calls)
    assert len(circuit.sequences) == len(codes)


@pytest.mark.parametrize("null", [0.3, 2.6, 5.4, 5.6, 7.5, 11.2, 14.8])
def test_search_ignores_sequence(signals, null):
    steady = Circuit(signals, null=null)
    alternating = Circuit(signals, null=null, alternate=True)
    result = trim.search(alternating)
    assert set(alternating.sequences) == {1, -1}
    assert result.code == trim.search(steady).code == steady.best()


@pytest.mark.parametrize("null, end_part, expected", [(5.4, 2.0, 4), (5.4, -1.2, 6), (6.4, 2.0, 5)])
def test_search_prefers_neighbour_both_sides(signals, null, end_part, expected):
    # The tune ends pull the best code one step below or above the 0.9 V null.
    circuit = Circuit(signals, null=null, slope=1.0, part={0.2: end_part, 0.9: 0.0, 1.6: end_part})
    result = trim.search(circuit)
    assert circuit.best() == expected
    assert result.code == expected


def test_search_out_of_range(signals):
    assert trim.search(Circuit(signals, null=-3.0)).code == 0
    assert trim.search(Circuit(signals, null=19.0)).code == 15


def test_search_rejects_missing_tune():
    with pytest.raises(ValueError, match="no error at 0.9 V tune"):
        trim.search(lambda code: {0.2: 0.1, 1.6: 0.2})


def test_short_runs_for_the_approximation(signals):
    circuit = Circuit(signals, null=9.6)
    centre = []

    def at_centre(code):
        centre.append(code)
        return circuit.error(code, trim.SEARCH_TUNE)

    result = trim.search(circuit, at_centre=at_centre)
    assert result.code == circuit.best() == 10
    assert centre == [8, 12, 10, 9]
    full = [code for code, errors in result.calls if len(errors) == len(trim.TUNES)]
    assert sorted(full) == [8, 9, 10]
    assert len(circuit.sequences) == 3


def test_short_runs_with_alternating_sequence(signals):
    steady = trim.search(Circuit(signals, null=3.3), at_centre=lambda code: 0.93 * (code - 3.3))
    alternating = Circuit(signals, null=3.3, alternate=True)
    assert trim.search(alternating, at_centre=lambda code: 0.93 * (code - 3.3)).code == steady.code


def test_unmeasured_short_run_is_run_in_full(signals):
    circuit = Circuit(signals, null=9.6)
    result = trim.search(circuit, at_centre=lambda code: None if code == 12 else circuit.error(code, trim.SEARCH_TUNE))
    assert result.code == circuit.best() == 10
    full = sorted(code for code, errors in result.calls if len(errors) == len(trim.TUNES))
    assert full == [8, 9, 10, 12]
    assert len(circuit.sequences) == 4
