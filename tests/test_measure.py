import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from luar_quad import measure
from luar_quad.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
PERIOD = 1 / 2.44e9

# Every test writes its input files under pytest's tmp_path.


# READERS

def test_wrdata_round_trip(tmp_path, signals):
    time = signals.uneven_time(2e-9)
    path = signals.write_wrdata(tmp_path / "run.txt", {"time": time, "v(tank_ip)": np.sin(time * 1e9)})
    waves = measure.read_wrdata(path)
    assert np.allclose(waves.time, time, rtol=1e-7)
    assert np.allclose(waves["tank_ip"], np.sin(time * 1e9), atol=1e-8)
    assert np.allclose(waves["V(TANK_IP)"], waves["tank_ip"])


GOOD = " time v(a)\n 0.0 1.0\n 1e-12 1.1\n 2e-12 1.2\n"


def test_wrdata_repeated_breakpoint(tmp_path):
    path = tmp_path / "breakpoint.txt"
    path.write_text(" time v(a)\n 0.0 1.0\n 1e-12 1.1\n 1e-12 1.2\n 2e-12 1.3\n")
    waves = measure.read_wrdata(path)
    assert list(waves.time) == [0.0, 1e-12, 2e-12]
    assert list(waves["a"]) == [1.0, 1.2, 1.3]


@pytest.mark.parametrize("text, problem", [
    ("", "file is empty"),
    ("\n  \n", "file is empty"),
    (" v(a) time\n 0.0 1.0\n 1e-12 1.1\n", "does not start with 'time'"),
    (GOOD + " 3e-12\n", "line 5 has 1 values, header has 2 columns"),
    (GOOD + " 3e-12 1.3 0.4\n", "line 5 has 3 values"),
    (GOOD + " 3e-12 1.3x\n", "line 5 holds a value that is not a number"),
    (GOOD + " 3e-12 nan\n", "line 5 holds a value that is not a finite number"),
    (GOOD + " 1e-12 1.3\n", "time goes back at line 5"),
    (" time v(a) time\n 0.0 1.0 0.0\n 1e-12 1.1 1e-12\n", "column 'time' appears twice"),
    (" time v(a)\n 0.0 1.0\n", "fewer than two rows"),
])
def test_wrdata_garbled(tmp_path, text, problem):
    path = tmp_path / "garbled.txt"
    path.write_text(text)
    with pytest.raises(MeasureError) as caught:
        measure.read_wrdata(path)
    assert str(path) in str(caught.value)
    assert problem in str(caught.value)


def test_missing_file_and_column(tmp_path):
    with pytest.raises(MeasureError, match="absent.txt: file not found"):
        measure.read_wrdata(tmp_path / "absent.txt")

    path = tmp_path / "run.txt"
    path.write_text(GOOD)
    waves = measure.read_wrdata(path)
    with pytest.raises(MeasureError, match=r"run.txt: no column 'tank_qn'"):
        waves["tank_qn"]


# CROSSINGS AND FREQUENCY

def test_crossings_on_uneven_samples(signals):
    time = signals.uneven_time(10e-9, mean_step=12e-12)
    offset = 0.137 * PERIOD
    wave = 0.7 * np.sin(2 * np.pi * (time - offset) / PERIOD)
    rising = measure.crossings(time, wave, "rising")
    falling = measure.crossings(time, wave, "falling")
    cycles = np.arange(len(rising))
    assert np.allclose(rising, offset + cycles * PERIOD, atol=0.05e-12)
    assert np.allclose(falling, offset + (np.arange(len(falling)) + 0.5) * PERIOD, atol=0.05e-12)


def test_crossings_window_and_edge_name(signals):
    time = signals.uneven_time(10e-9)
    wave = np.sin(2 * np.pi * time / PERIOD)
    inside = measure.crossings(time, wave, "rising", 2e-9, 4e-9)
    assert inside.min() >= 2e-9 and inside.max() <= 4e-9
    assert len(inside) == 5
    with pytest.raises(ValueError):
        measure.crossings(time, wave, "up")


def test_frequency(signals):
    time = signals.uneven_time(40e-9)
    for hertz in (2.38e9, 2.56e9):
        wave = np.sin(2 * np.pi * hertz * time + 1.0)
        assert measure.frequency(time, wave, 10e-9, 40e-9) == pytest.approx(hertz, rel=1e-5)
    with pytest.raises(MeasureError, match="no oscillation"):
        measure.frequency(time, np.zeros_like(time))


# QUADRATURE ERROR

@pytest.mark.parametrize("phi, error, sequence", [
    (92.0, 2.0, 1), (-88.0, 2.0, -1), (-92.0, -2.0, -1), (88.0, -2.0, 1),
])
def test_error_same_in_both_sequences(signals, phi, error, sequence):
    time = signals.uneven_time(20e-9)
    wave_i, wave_q = signals.quadrature_pair(time, phi)
    _, errors, sequences = measure.phase_errors(time, wave_i, wave_q)
    assert len(errors) > 40
    assert np.allclose(errors, error, atol=0.05)
    assert np.all(sequences == sequence)
    assert measure.quadrature(time, wave_i, wave_q) == (pytest.approx(abs(error), abs=0.01), sequence)


@pytest.mark.parametrize("sequence", [1, -1])
def test_error_from_both_edges(signals, sequence):
    # Offsets move each crossing of a sine by asin(offset), earlier on one edge and later on
    # the other, so Q alone reads e - 5.74 deg on rising edges and e + 5.74 on falling ones.
    time = signals.uneven_time(40e-9)
    wave_i, wave_q = signals.quadrature_pair(time, 90 * sequence + 2.0)
    wave_q = wave_q + 0.1
    rising = np.degrees(np.arcsin(0.1))
    _, only_rising = measure._edge_phases(time, wave_i, wave_q, "rising", None, None)
    _, only_falling = measure._edge_phases(time, wave_i, wave_q, "falling", None, None)
    assert measure.quadrature_error(only_rising)[0].mean() == pytest.approx(2.0 - rising, abs=0.02)
    assert measure.quadrature_error(only_falling)[0].mean() == pytest.approx(2.0 + rising, abs=0.02)

    _, errors, sequences = measure.phase_errors(time, wave_i, wave_q)
    assert np.allclose(errors, 2.0, atol=0.05)
    assert set(sequences) == {sequence}
    assert measure.quadrature(time, wave_i, wave_q) == (pytest.approx(2.0, abs=0.02), sequence)

    # The same offset on I moves both of its edges the other way.
    _, errors, _ = measure.phase_errors(time, wave_i - 0.1, wave_q - 0.1)
    assert np.allclose(errors, 2.0, atol=0.05)


def test_error_wraps_into_half_open_range():
    error, sequence = measure.quadrature_error([270.0, -270.0, 180.0, -180.0, 0.0, 450.0])
    assert np.allclose(error, [-0.0, 0.0, 90.0, 90.0, 90.0, 0.0])
    assert list(sequence) == [-1, 1, 1, 1, -1, 1]


def test_quadrature_uses_last_cycles(signals):
    time = signals.uneven_time(30e-9)
    phi = np.where(time < 20e-9, 100.0, 90.5)
    wave_i, wave_q = signals.quadrature_pair(time, phi)
    assert measure.quadrature(time, wave_i, wave_q, cycles=20)[0] == pytest.approx(0.5, abs=0.01)


def test_quadrature_rejects_changing_sequence(signals):
    time = signals.uneven_time(30e-9)
    phi = np.where(time < 25e-9, 90.0, -90.0)
    wave_i, wave_q = signals.quadrature_pair(time, phi)
    with pytest.raises(MeasureError, match="sequence changes"):
        measure.quadrature(time, wave_i, wave_q)


def test_quadrature_needs_enough_cycles(signals):
    time = signals.uneven_time(3e-9)
    wave_i, wave_q = signals.quadrature_pair(time, 90.0)
    with pytest.raises(MeasureError, match="cycles with a phase, 20 needed"):
        measure.quadrature(time, wave_i, wave_q)


# AMPLITUDE AND SWING

def test_swing_and_amplitude(signals):
    time = signals.uneven_time(20e-9)
    wave_i, _ = signals.quadrature_pair(time, 90.0, amplitude_i=0.5)
    assert measure.swing(time, wave_i) == pytest.approx(1.0, rel=0.01)
    assert measure.amplitude(time, wave_i) == pytest.approx(0.5, rel=0.01)


@pytest.mark.parametrize("larger", ["i", "q"])
def test_amplitude_imbalance_both_orders(signals, larger):
    time = signals.uneven_time(20e-9)
    amplitudes = (0.5, 0.45) if larger == "i" else (0.45, 0.5)
    wave_i, wave_q = signals.quadrature_pair(time, 90.0, *amplitudes)
    expected = 20 * np.log10(0.5 / 0.45)
    assert measure.amplitude_imbalance_db(time, wave_i, wave_q) == pytest.approx(expected, abs=0.02)


@pytest.mark.parametrize("order", [(1.6, 1.5, 1.45, 1.7), (1.45, 1.7, 1.6, 1.5)])
def test_buffer_swing_picks_smallest(signals, order):
    time = signals.uneven_time(20e-9)
    wave_i, wave_q = signals.quadrature_pair(time, 90.0)
    names = ("out_ip", "out_in", "out_qp", "out_qn")
    outputs = {}
    for name, vpp in zip(names, order):
        reference = wave_i if name.startswith("out_i") else wave_q
        sign = 1 if name.endswith("p") else -1
        outputs[name] = (0.9 + sign * vpp / 2 * np.tanh(5 * reference), reference)
    vpp, name = measure.buffer_swing(time, outputs, 5e-9, 20e-9)
    assert name == names[order.index(1.45)]
    assert vpp == pytest.approx(1.45 * np.tanh(5), rel=0.005)


# POWER

def test_power_is_time_weighted(signals):
    # Dense samples where the current is high, so a plain sample mean would read high.
    dense = np.linspace(0, 10e-9, 10001)
    sparse = np.linspace(10e-9, 80e-9, 1401)[1:]
    time = np.concatenate((dense, sparse))
    current = 5e-3 + 3e-3 * np.sin(2 * np.pi * time / 40e-9)
    volts = np.full_like(time, 1.8)
    reference = np.full_like(time, 0.1e-3)
    assert measure.power_mw(time, volts, current, reference) == pytest.approx(1.8 * 5.1, abs=0.01)
    assert measure.power_mw(time, volts, current, reference * 10) == pytest.approx(1.8 * 6.0, abs=0.01)
    assert measure.power_mw(time, volts, current, reference, 20e-9, 60e-9) == pytest.approx(1.8 * 5.1, abs=0.01)
    with pytest.raises(MeasureError, match="power is negative"):
        measure.power_mw(time, volts, -current, -reference)


def test_supply_mean_is_time_weighted():
    # a droop sampled densely must not pull the mean down more than its share of the window
    dense = np.linspace(0, 10e-9, 10001)
    sparse = np.linspace(10e-9, 100e-9, 91)[1:]
    time = np.concatenate((dense, sparse))
    volts = np.where(time < 10e-9, 1.7, 1.8)
    assert measure.mean_value(time, volts) == pytest.approx(1.79, abs=1e-3)
    assert measure.mean_value(time, volts, 20e-9) == pytest.approx(1.8, abs=1e-9)
    with pytest.raises(MeasureError, match="empty window"):
        measure.mean_value(time, volts, 50e-9, 40e-9)


# START-UP, SETTLING, PULL-IN AND WINDOW

def _run(signals, **options):
    columns = signals.qvco_columns(**options)
    time = columns["time"]
    tank_i = columns["tank_ip"] - columns["tank_in"]
    tank_q = columns["tank_qp"] - columns["tank_qn"]
    out_i = columns["out_ip"] - columns["out_in"]
    out_q = columns["out_qp"] - columns["out_qn"]
    return time, tank_i, tank_q, out_i, out_q


@pytest.mark.parametrize("sequence, sign", [(1, 1), (-1, 1), (1, -1), (-1, -1)])
def test_startup_set_by_phase(signals, sequence, sign):
    time, tank_i, tank_q, out_i, out_q = _run(signals, sequence=sequence, error_final=0.3 * sign,
                                               error_start=40.0 * sign)
    expected = 30 + 10 * np.log(40 / 4.7) - 5
    assert measure.startup_ns(time, tank_i, tank_q, out_i, out_q, 5.0) == pytest.approx(expected, abs=0.5)
    assert measure.pullin_ns(time, tank_i, tank_q, out_i, out_q, 5.0) == pytest.approx(10.0, rel=0.02)


def test_startup_set_by_swing(signals):
    time, tank_i, tank_q, out_i, out_q = _run(signals, growth_mid_ns=60.0, growth_ns=5.0,
                                               phase_start_ns=10.0, pullin_ns=2.0)
    expected = 60 + 5 * np.log(9) - 5
    assert measure.startup_ns(time, tank_i, tank_q, out_i, out_q, 5.0) == pytest.approx(expected, abs=0.5)


def test_startup_without_oscillation(signals):
    time, tank_i, tank_q, out_i, out_q = _run(signals)
    quiet = np.zeros_like(time)
    with pytest.raises(MeasureError, match="no oscillation: I tank"):
        measure.startup_ns(time, quiet, quiet, quiet, quiet, 5.0)

    # Oscillation that dies away leaves crossings but no swing.
    dying = tank_i * np.exp(-time / 10e-9)
    with pytest.raises(MeasureError, match="no oscillation: Q tank"):
        measure.startup_ns(time, tank_i, dying * 0.95, out_i, out_q, 5.0)


@pytest.mark.parametrize("error_final", [6.5, -6.5])
def test_static_error_settles_but_never_starts_up(signals, error_final):
    time, tank_i, tank_q, out_i, out_q = _run(signals, error_final=error_final, error_start=40.0 * np.sign(error_final))
    with pytest.raises(measure.SettlingError, match=r"phase error \(-?6\.\d+ deg in the last cycle, 5 deg allowed\) never"):
        measure.startup_ns(time, tank_i, tank_q, out_i, out_q, 5.0)

    expected = 30 + 10 * np.log(40 / 5) - 5
    assert measure.phase_settling_ns(time, out_i, out_q, 5.0) == pytest.approx(expected, abs=0.5)
    startup, problem, settled = measure.settling(time, tank_i, tank_q, out_i, out_q, 5.0)
    assert startup is None and "5 deg allowed" in problem
    assert settled == pytest.approx(expected, abs=0.5)


def test_startup_that_never_holds_its_swing(signals):
    time, tank_i, tank_q, out_i, out_q = _run(signals)
    fading = np.interp(time, [0, 235e-9, 255e-9], [1.0, 1.0, 0.7])
    with pytest.raises(measure.SettlingError, match="I tank swing .* never settles"):
        measure.startup_ns(time, tank_i * fading, tank_q, out_i, out_q, 5.0)


def test_phase_that_never_settles(signals):
    time = signals.uneven_time(30e-9)
    wave_i, wave_q = signals.quadrature_pair(time, 90.0 + 1.0 * 2.44e9 * time)
    with pytest.raises(measure.SettlingError, match=r"within 5 deg of 6\d\.\d+ deg needed\) never settles"):
        measure.phase_settling_ns(time, wave_i, wave_q, 0.0)


def test_settling_prefers_startup(signals):
    time, tank_i, tank_q, out_i, out_q = _run(signals, error_final=4.0)
    startup, problem, settled = measure.settling(time, tank_i, tank_q, out_i, out_q, 5.0)
    assert problem is None
    assert startup == settled == pytest.approx(30 + 10 * np.log(40 / 1.0) - 5, abs=0.5)


def _pullin_run(signals, slow_deg, pullin, swing_mid_ns=40.0, stop_ns=200.0):
    """A swing that holds 90% of final from about 46.6 ns, e that falls from 50 deg with 1 ns
    during growth, and from slow_deg with pullin once the swing holds."""
    held_ns = swing_mid_ns + 3.0 * np.log(9)

    def error_of(t_ns):
        fast = 50.0 * np.exp(-np.clip(t_ns - 30.0, 0, None) / 1.0)
        slow = slow_deg * np.exp(-np.clip(t_ns - held_ns, 0, None) / pullin)
        return -0.4 + fast + slow

    return _run(signals, stop_ns=stop_ns, growth_mid_ns=swing_mid_ns, growth_ns=3.0, error_of=error_of)


@pytest.mark.parametrize("pullin", [7.0, 14.0])
@pytest.mark.parametrize("slow_deg", [30.0, 10.0])
@pytest.mark.parametrize("sequence", [1, -1])
def test_pullin_leaves_out_growth(signals, pullin, slow_deg, sequence):
    # With 10 deg left once the swing holds, the 1 ns decay falls below 30 deg during growth,
    # so only the swing bound keeps it out of the fit.
    time, tank_i, tank_q, out_i, out_q = _pullin_run(signals, slow_deg, pullin)
    if sequence < 0:
        out_q = -out_q
    found = measure.pullin_ns(time, tank_i, tank_q, out_i, out_q, 5.0)
    assert found == pytest.approx(pullin, rel=0.05)


def test_pullin_held_once_the_swing_settled(signals):
    time, tank_i, tank_q, out_i, out_q = _run(signals, error_start=0.2)
    with pytest.raises(measure.HeldError, match=r"held within 0.3 deg .* settled at 24.51 ns \(0.2\d+ deg then\)"):
        measure.pullin_ns(time, tank_i, tank_q, out_i, out_q, 5.0)
    assert measure.fitted_pullin(time, tank_i, tank_q, out_i, out_q, 5.0) is None


def test_pullin_needs_three_cycles(signals):
    time, tank_i, tank_q, out_i, out_q = _run(signals, error_start=0.5, pullin_ns=0.5)
    with pytest.raises(measure.PullinError, match=r"1 cycles at least 0.3 deg from e_final after the swing "
                                                  r"settled at 24.51 ns, 3 needed; e was 0.4\d+ deg") as caught:
        measure.fitted_pullin(time, tank_i, tank_q, out_i, out_q, 5.0)
    assert not isinstance(caught.value, measure.HeldError)


def test_pullin_without_oscillation(signals):
    time, tank_i, tank_q, out_i, out_q = _run(signals)
    quiet = np.zeros_like(time)
    with pytest.raises(MeasureError, match="0 cycles with a phase, 20 needed"):
        measure.pullin_ns(time, tank_i, tank_q, quiet, quiet, 5.0)
    with pytest.raises(MeasureError, match="no oscillation: Q tank"):
        measure.pullin_ns(time, tank_i, quiet, out_i, out_q, 5.0)


@pytest.mark.parametrize("sequence", [1, -1])
def test_settled_from_startup_where_e_settles_first(signals, sequence):
    # e is within 0.3 deg of final before the swing holds, so the window may open at start-up.
    time, tank_i, tank_q, out_i, out_q = _run(signals, sequence=sequence, error_start=40.0, pullin_ns=1.0,
                                               phase_start_ns=10.0, growth_mid_ns=60.0, growth_ns=5.0)
    pullin = measure.fitted_pullin(time, tank_i, tank_q, out_i, out_q, 5.0)
    assert pullin is None
    startup = 60 + 5 * np.log(9) - 5
    found, problem, settled = measure.check_settled(time, tank_i, tank_q, out_i, out_q, 5.0, startup + 0.5, pullin)
    assert found == settled == pytest.approx(startup, abs=0.5) and problem is None
    with pytest.raises(measure.WindowError, match=r"before startup = 6\d\.\d\d ns \(e within 0.3 deg"):
        measure.check_settled(time, tank_i, tank_q, out_i, out_q, 5.0, startup - 1.0, pullin)


def test_settled_check_with_a_fitted_pullin(signals):
    time, tank_i, tank_q, out_i, out_q = _run(signals)
    startup = 30 + 10 * np.log(40 / 4.7) - 5
    measure.check_settled(time, tank_i, tank_q, out_i, out_q, 5.0, startup + 50.5, 10.0)
    with pytest.raises(measure.WindowError, match="before startup \\+ 5 T"):
        measure.check_settled(time, tank_i, tank_q, out_i, out_q, 5.0, startup + 49.5, 10.0)
    with pytest.raises(measure.WindowError, match="before startup \\+ 5 T"):
        measure.check_settled(time, tank_i, tank_q, out_i, out_q, 5.0, startup + 50.5, 20.0)


def test_window_check():
    measure.check_window(230.0, 46.4, 10.0)
    measure.check_window(96.4, 46.4, 10.0)
    with pytest.raises(measure.WindowError) as caught:
        measure.check_window(96.3, 46.4, 10.0)
    assert "starts too early: 96.30 ns after enable" in str(caught.value)
    assert "startup + 5 T = 46.40 + 5 x 10.00 = 96.40 ns" in str(caught.value)
    with pytest.raises(MeasureError, match="40.00 ns after the tune step, before phase settling "):
        measure.check_window(40.0, 1.0, 8.0, "phase settling", "the tune step")


# STEPPED TUNE

STEPS = [150.0, 250.0]


def _stepped(tmp_path, signals, last_pullin=4.0, **options):
    steps = [(150.0, -1.1, 0.5, 0.9), (250.0, 6.5, last_pullin, 1.06)]
    columns = signals.qvco_columns(stop_ns=350.0, error_final=0.4, steps=steps, **options)
    return signals.write_wrdata(tmp_path / "stepped.txt", columns)


@pytest.mark.parametrize("sequence", [1, -1])
def test_segments(tmp_path, signals, sequence):
    found = measure.segments(_stepped(tmp_path, signals, sequence=sequence), 5.0, STEPS)
    assert [(segment.start_ns, segment.stop_ns) for segment in found] == [
        (5.0, 150.0), (150.0, 250.0), (250.0, pytest.approx(350.0, abs=0.01))]
    assert [segment.error_deg for segment in found] == [
        pytest.approx(0.4, abs=0.03), pytest.approx(-1.1, abs=0.03), pytest.approx(6.5, abs=0.05)]
    assert [segment.sequence for segment in found] == [sequence] * 3
    assert [segment.imbalance_db for segment in found] == [
        pytest.approx(20 * np.log10(1 / 0.95), abs=0.005), pytest.approx(20 * np.log10(1 / 0.9), abs=0.005),
        pytest.approx(20 * np.log10(1.06), abs=0.005)]
    assert [segment.balance_db for segment in found] == [
        pytest.approx(20 * np.log10(1 / 0.95), abs=0.005), pytest.approx(20 * np.log10(1 / 0.9), abs=0.005),
        pytest.approx(-20 * np.log10(1.06), abs=0.005)]
    assert [segment.tank_error_deg for segment in found] == [
        pytest.approx(0.4, abs=0.03), pytest.approx(-1.1, abs=0.03), pytest.approx(6.5, abs=0.05)]

    # The second step leaves too few cycles to fit, so it borrows the start-up time constant.
    assert found[0].pullin_ns == pytest.approx(10.0, rel=0.02)
    assert found[1].pullin_ns == found[0].pullin_ns
    assert found[2].pullin_ns == pytest.approx(4.0, rel=0.05)

    # Start-up, then the first cycle after the small step, then e within 5 deg of 6.5. A cycle's
    # e is the mean of its rising and falling edges, which come up to half a period after the
    # cycle's start.
    assert found[0].settled_ns == pytest.approx(30 + 10 * np.log(40 / 4.6) - 5, abs=0.5)
    assert 0 < found[1].settled_ns < 0.45
    assert 4 * np.log(7.6 / 5) - PERIOD / 2 * 1e9 < found[2].settled_ns < 4 * np.log(7.6 / 5) + 0.45


def test_segment_window_too_early(tmp_path, signals):
    with pytest.raises(MeasureError) as caught:
        measure.segments(_stepped(tmp_path, signals, last_pullin=20.0), 5.0, STEPS)
    message = str(caught.value)
    assert "stepped.txt: segment 3 (250.00 to 350.00 ns): measuring window starts too early" in message
    assert "ns after the tune step, before phase settling + 5 T" in message


def test_segment_pullin_falls_back_to_the_first_only(tmp_path, signals):
    with pytest.raises(MeasureError, match=r"segment 1 \(5.00 to 150.00 ns\): pull-in time constant: 1 cycles"):
        measure.segments(_stepped(tmp_path, signals, error_start=0.5, pullin_ns=0.5), 5.0, STEPS)


def test_segment_held_from_its_start(tmp_path, signals):
    found = measure.segments(_stepped(tmp_path, signals, error_start=0.2), 5.0, STEPS)
    assert found[0].pullin_ns is None
    assert found[1].pullin_ns is None
    assert found[2].pullin_ns == pytest.approx(4.0, rel=0.05)


@pytest.mark.parametrize("boundaries", [[250.0, 150.0], [150.0, 400.0], [2.0]])
def test_segment_boundaries_must_rise(tmp_path, signals, boundaries):
    time = signals.uneven_time(20e-9)
    path = signals.write_wrdata(tmp_path / "short.txt", {"time": time, "tank_ip": time, "tank_in": time,
                                                         "tank_qp": time, "tank_qn": time, "out_ip": time,
                                                         "out_in": time, "out_qp": time, "out_qn": time})
    with pytest.raises(MeasureError, match="short.txt: tune steps at .* do not rise between the enable edge"):
        measure.segments(path, 5.0, boundaries)


# COMMAND LINE

def _figures(text):
    figures = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return figures


SWING_HELD_NS = 25 + 2 * np.log(9)     # qvco_columns' default growth, 90% of final


def _near_in_phase(signals, pullin=10.0, error_final=0.3, **options):
    """Columns of a pull-in run: e at 85 deg until the swing holds, then decaying with pullin."""
    def error_of(t_ns):
        return error_final + 85.0 * np.exp(-np.clip(t_ns - SWING_HELD_NS, 0, None) / pullin)
    return signals.qvco_columns(error_of=error_of, **options)


def _command(tmp_path, signals, capsys, pullin=None, **options):
    run = signals.write_wrdata(tmp_path / "qvco.txt", signals.qvco_columns(**options))
    near = signals.write_wrdata(tmp_path / "pullin.txt", pullin if pullin is not None else _near_in_phase(signals))
    status = measure.main(["qvco", str(run), "--pullin", str(near), "--enable-ns", "5"])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def test_qvco_command(tmp_path, signals, capsys):
    status, out, err = _command(tmp_path, signals, capsys, sequence=-1, pullin_ns=4.0,
                                pullin=_near_in_phase(signals, 7.0))
    assert status == 0 and err == ""
    figures = _figures(out)
    assert list(figures) == ["phase_error_deg", "sequence", "startup_ns", "frequency_ghz", "swing_i_v",
                             "swing_q_v", "buffer_swing_vpp", "power_mw", "supply_v", "pullin_ns", "near_startup_ns"]
    assert figures["phase_error_deg"] == pytest.approx(0.3, abs=0.02)
    assert figures["sequence"] == -1
    assert figures["startup_ns"] == pytest.approx(30 + 4 * np.log(40 / 4.7) - 5, abs=0.5)
    assert figures["frequency_ghz"] == pytest.approx(2.44, abs=1e-4)
    assert figures["swing_i_v"] == pytest.approx(2.0, rel=0.01)
    assert figures["swing_q_v"] == pytest.approx(1.9, rel=0.01)
    assert figures["buffer_swing_vpp"] == pytest.approx(1.52 * np.tanh(6), rel=0.005)
    assert figures["power_mw"] == pytest.approx(1.8 * 8.1, abs=0.02)
    assert figures["supply_v"] == pytest.approx(1.8, abs=1e-6)
    assert figures["pullin_ns"] == pytest.approx(7.0, rel=0.05)
    assert figures["near_startup_ns"] == pytest.approx(SWING_HELD_NS + 7 * np.log(85 / 4.7) - 5, abs=0.5)


@pytest.mark.parametrize("sequence", [1, -1])
def test_qvco_command_static_error(tmp_path, signals, capsys, sequence):
    # A reversed fixed trim copy in the I tank leaves about 6.5 deg.
    near = _near_in_phase(signals, error_final=6.5, sequence=sequence)
    status, out, err = _command(tmp_path, signals, capsys, sequence=sequence, error_final=6.5, pullin=near)
    assert status == 0
    figures = _figures(out)
    assert list(figures) == ["phase_error_deg", "sequence", "frequency_ghz", "swing_i_v",
                             "swing_q_v", "buffer_swing_vpp", "power_mw", "supply_v", "pullin_ns"]
    assert figures["phase_error_deg"] == pytest.approx(6.5, abs=0.05)
    assert figures["sequence"] == sequence
    assert figures["swing_q_v"] == pytest.approx(1.9, rel=0.01)
    assert figures["pullin_ns"] == pytest.approx(10.0, rel=0.05)
    lines = err.splitlines()
    assert lines[0].startswith("startup_ns not printed: phase error (") and "5 deg allowed) never settles" in lines[0]
    assert lines[1].startswith("near_startup_ns not printed: phase error (")


def test_qvco_command_window_takes_the_pullin_run(tmp_path, signals, capsys):
    # The main run's own 40 ns would put the window too early; the pull-in run's 10 ns does not.
    status, out, _ = _command(tmp_path, signals, capsys, pullin_ns=40.0)
    assert status == 0
    assert _figures(out)["pullin_ns"] == pytest.approx(10.0, rel=0.05)

    status, out, err = _command(tmp_path, signals, capsys, pullin=_near_in_phase(signals, 40.0, stop_ns=600.0))
    assert status != 0 and out == ""
    assert "measuring window starts too early" in err
    assert re.search(r"before startup \+ 5 T = 46\.\d+ \+ 5 x (39|40)\.\d+", err)


def test_qvco_command_held_pullin_run(tmp_path, signals, capsys):
    # e of the pull-in run settles while the swing still grows, so the window counts from start-up.
    near = signals.qvco_columns(phase_start_ns=10.0, pullin_ns=1.0)
    status, out, err = _command(tmp_path, signals, capsys, pullin=near)
    assert status == 0
    assert "pullin_ns" not in _figures(out)
    assert "pullin_ns not printed: e held within 0.3 deg" in err


def test_qvco_command_window_follows_startup(tmp_path, signals, capsys):
    # Slow growth sets start-up at about 121 ns, which leaves no room for 5 T after it,
    # though the phase alone settles at about 57 ns.
    status, out, err = _command(tmp_path, signals, capsys, growth_mid_ns=100.0, growth_ns=12.0,
                                phase_start_ns=10.0, pullin=_near_in_phase(signals, 25.0))
    assert status != 0 and out == ""
    assert "before startup + 5 T = 121." in err


def test_qvco_command_static_error_window_too_early(tmp_path, signals, capsys):
    near = _near_in_phase(signals, 40.0, error_final=6.5, stop_ns=600.0)
    status, out, err = _command(tmp_path, signals, capsys, error_final=6.5, pullin=near)
    assert status != 0 and out == ""
    assert "measuring window starts too early: 230.00 ns after enable, before phase settling + 5 T" in err


def test_qvco_command_without_oscillation(tmp_path, signals, capsys):
    columns = signals.qvco_columns()
    for name in ("tank_ip", "tank_in", "tank_qp", "tank_qn"):
        columns[name] = np.full_like(columns["time"], 1.8)
    for name in ("out_ip", "out_in", "out_qp", "out_qn"):
        columns[name] = np.full_like(columns["time"], 0.9)
    status, out, err = _command(tmp_path, signals, capsys, pullin=columns)
    assert status != 0 and out == ""
    assert "pullin.txt: no oscillation: I tank swings 0.0 mVpp" in err


@pytest.mark.parametrize("which", ["run", "pullin"])
@pytest.mark.parametrize("text, problem", [
    ("", "file is empty"),
    (GOOD + " 3e-12 1.3x\n", "line 5 holds a value that is not a number"),
    (GOOD, "no column 'tank_ip'"),
])
def test_qvco_command_bad_file(tmp_path, signals, capsys, which, text, problem):
    bad = tmp_path / "bad.txt"
    bad.write_text(text)
    good = signals.write_wrdata(tmp_path / "good.txt", _near_in_phase(signals))
    files = [str(bad), "--pullin", str(good)] if which == "run" else [str(good), "--pullin", str(bad)]
    assert measure.main(["qvco", *files, "--enable-ns", "5"]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert f"{bad}: {problem}" in captured.err


def test_qvco_command_needs_the_pullin_run(tmp_path, signals, capsys):
    run = signals.write_wrdata(tmp_path / "qvco.txt", signals.qvco_columns())
    missing = tmp_path / "pullin.txt"
    assert measure.main(["qvco", str(run), "--pullin", str(missing), "--enable-ns", "5"]) != 0
    assert f"{missing}: file not found" in capsys.readouterr().err
    with pytest.raises(SystemExit):
        measure.main(["qvco", str(run), "--enable-ns", "5"])


def test_qvco_module_entry(tmp_path):
    missing = tmp_path / "absent.txt"
    result = subprocess.run([sys.executable, "-m", "luar_quad.measure", "qvco", str(missing), "--pullin", str(missing),
                             "--enable-ns", "5"], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert result.stdout == ""
    assert f"{missing}: file not found" in result.stderr


# PHASE TRACE

@pytest.mark.parametrize("sequence", [1, -1])
def test_trace_follows_pull_in(tmp_path, signals, sequence):
    columns = signals.qvco_columns(stop_ns=120.0, sequence=sequence, error_final=2.0, error_start=40.0,
                                   pullin_ns=10.0, phase_start_ns=30.0)
    path = signals.write_wrdata(tmp_path / "trace.txt", columns)
    found = dict(measure.trace(path, 5.0))
    assert sorted(found) == [float(mark) for mark in range(15, 125, 10)]
    assert found[115.0] == pytest.approx(sequence * 90 + 2.0 + 40.0 * np.exp(-85 / 10), abs=0.1)
    assert found[45.0] == pytest.approx(sequence * 90 + 2.0 + 40.0 * np.exp(-15 / 10), abs=0.5)


def test_trace_without_oscillation(tmp_path, signals):
    columns = signals.qvco_columns(stop_ns=60.0)
    for name in ("out_ip", "out_in", "out_qp", "out_qn"):
        columns[name] = np.full_like(columns["time"], 0.9)
    path = signals.write_wrdata(tmp_path / "flat.txt", columns)
    with pytest.raises(measure.MeasureError, match="no oscillation"):
        measure.trace(path, 5.0)


@pytest.mark.parametrize("amplitude_i, amplitude_q", [(1.0, 0.95), (0.95, 1.0)])
def test_signed_figures(tmp_path, signals, amplitude_i, amplitude_q):
    columns = signals.qvco_columns(stop_ns=255.0, sequence=-1, error_final=-0.6,
                                   amplitude_i=amplitude_i, amplitude_q=amplitude_q)
    path = signals.write_wrdata(tmp_path / "run.txt", columns)
    figures = dict(measure.signed_figures(path, 5.0))
    assert figures["tank_error_deg"] == pytest.approx(-0.6, abs=0.03)
    assert figures["output_error_deg"] == pytest.approx(-0.6, abs=0.03)
    assert figures["imbalance_db"] == pytest.approx(20 * np.log10(amplitude_i / amplitude_q), abs=0.005)
    assert figures["sequence"] == -1
    assert figures["pullin_ns"] == pytest.approx(10.0, rel=0.05)
    assert figures["frequency_ghz"] == pytest.approx(2.44, rel=1e-3)
