import json
import re

import numpy as np
import pytest

from luar_quad import measure, run, table
from luar_quad.bench import BenchError


def _result(folder, seed, digest="abc", trim=9):
    (folder / f"seed_{seed}.json").write_text(json.dumps(
        {"digest": digest, "seed": seed, "band": 4, "trim": trim, "worst_deg": 0.1 * seed, "calls": []}))


def test_merge_writes_every_seed(tmp_path):
    for seed in (1, 2, 3):
        _result(tmp_path, seed, trim=6 + seed)
    codes = tmp_path / "codes.json"
    assert run.main(["merge", "--seeds", "3", "--results", str(tmp_path), "--table", str(codes)]) == 0
    stored = table.load(codes)
    assert stored["digest"] == "abc"
    assert table.lookup(stored, 2, "abc") == {"band": 4, "trim": 8, "worst_deg": pytest.approx(0.2)}


def test_merge_refuses_a_missing_seed(tmp_path, capsys):
    for seed in (1, 3):
        _result(tmp_path, seed)
    codes = tmp_path / "codes.json"
    assert run.main(["merge", "--seeds", "3", "--results", str(tmp_path), "--table", str(codes)]) == 1
    assert "cover seeds [1, 3], not 1 to 3" in capsys.readouterr().err
    assert not codes.exists()


def test_merge_refuses_mixed_netlists(tmp_path, capsys):
    _result(tmp_path, 1, digest="abc")
    _result(tmp_path, 2, digest="def")
    codes = tmp_path / "codes.json"
    assert run.main(["merge", "--seeds", "2", "--results", str(tmp_path), "--table", str(codes)]) == 1
    assert "different netlists" in capsys.readouterr().err


def test_trimmed_without_signoff_fails(tmp_path, monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_SEED", "1")
    assert run.main(["trimmed"]) == 1
    assert "run this bench through signoff" in capsys.readouterr().err


def test_trimmed_needs_a_seed(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    assert run.main(["trimmed"]) == 1
    assert "needs a mismatch seed" in capsys.readouterr().err


def test_partial_merge_names_the_missing_seeds(tmp_path, capsys):
    for seed in (1, 3):
        _result(tmp_path, seed)
    codes = tmp_path / "codes.json"
    assert run.main(["merge", "--seeds", "3", "--partial", "--results", str(tmp_path), "--table", str(codes)]) == 0
    assert "no search result for seeds [2]" in capsys.readouterr().err
    with pytest.raises(table.TableError, match="no stored trim code for seed 2"):
        table.lookup(table.load(codes), 2, "abc")


def _untrimmed(folder, seed, balances, slopes, offset):
    tunes = {}
    for tune, balance, slope in zip(("0.9", "0.2", "1.6"), balances, slopes):
        tunes[tune] = {"error_deg": offset + slope * balance, "tank_error_deg": slope * balance,
                       "balance_db": balance, "sequence": 1, "pullin_ns": 15.0}
    where = folder / f"s{seed}"
    where.mkdir()
    (where / "untrimmed.json").write_text(json.dumps({"seed": seed, "band": 4, "trim": 8, "tunes": tunes}))


def test_untrimmed_summary(tmp_path, capsys):
    # tank e follows the imbalance at -19, +13 and -4 deg/dB at 0.9, 0.2 and 1.6 V
    for seed, balance, offset in ((1, 0.10, 0.5), (2, -0.05, -1.0), (3, 0.02, 2.0), (4, -0.12, 0.0)):
        _untrimmed(tmp_path, seed, (balance, balance, balance), (-19.0, 13.0, -4.0), offset)
    assert run.main(["untrimmed-summary", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "0.2 V: e mean" in printed and "tank e +13.0 deg/dB (correlation +1.00)" in printed
    assert "tank e -19.0 deg/dB (correlation -1.00)" in printed
    assert "tank e -4.0 deg/dB" in printed
    # seed 1 reads 0.5 + 1.3, 0.5 - 1.9 and 0.5 - 0.4 at 0.2, 0.9 and 1.6 V
    assert "   1      +1.80      -1.40      +0.10       3.20" in printed


def test_untrimmed_summary_without_records(tmp_path, capsys):
    assert run.main(["untrimmed-summary", str(tmp_path)]) == 1
    assert "no untrimmed.json" in capsys.readouterr().err


# LATE SETTLING
def _fake_runs(monkeypatch, outcomes):
    stops = []

    def simulate(text, folder, name):
        stops.append(re.search(r"t_stop=(\S+)", text).group(1))
        return ""

    def segments(path, enable_ns, boundaries_ns):
        outcome = outcomes[len(stops) - 1]
        if isinstance(outcome, Exception):
            raise outcome
        return [outcome]

    run.tune_run.cache_clear()
    monkeypatch.setattr(run, "simulate", simulate)
    monkeypatch.setattr(run, "deck", lambda values: " ".join(f"{key}={value}" for key, value in values.items()))
    monkeypatch.setattr(run.measure, "segments", segments)
    monkeypatch.setattr(run, "peak_device", lambda log: 1.5)
    return stops


def test_late_window_is_run_again_longer(tmp_path, monkeypatch):
    late = measure.WindowError("measuring window starts too early")
    stops = _fake_runs(monkeypatch, [late, "settled"])
    assert run.tune_run(3, 9, 0.9, tmp_path) == ("settled", 1.5)
    assert stops == [run.TRIM_STOP, run.TRIM_STOP_LONG]


def test_late_window_in_the_long_run_fails(tmp_path, monkeypatch):
    late = measure.WindowError("measuring window starts too early")
    _fake_runs(monkeypatch, [late, late])
    with pytest.raises(measure.WindowError):
        run.tune_run(3, 9, 0.9, tmp_path)


def test_other_failures_are_not_run_again(tmp_path, monkeypatch):
    stops = _fake_runs(monkeypatch, [measure.MeasureError("no oscillation")])
    with pytest.raises(measure.MeasureError, match="no oscillation"):
        run.tune_run(3, 9, 0.9, tmp_path)
    assert stops == [run.TRIM_STOP]


# BAND RUNS

def _band_file(tmp_path, signals, **options):
    return signals.write_wrdata(tmp_path / "qvco.txt", signals.qvco_columns(stop_ns=115.0, **options))


@pytest.mark.parametrize("sequence, error", [(1, 0.6), (-1, -0.6)])
def test_band_reading_in_settled_quadrature(tmp_path, signals, sequence, error):
    reading = run.band_reading(_band_file(tmp_path, signals, sequence=sequence, error_final=error, pullin_ns=5.0))
    assert reading.frequency_ghz == pytest.approx(2.44, abs=1e-4)
    assert reading.buffer_swing_vpp == pytest.approx(1.52 * np.tanh(6), rel=0.005)
    assert reading.error_deg == pytest.approx(error, abs=0.03)
    assert reading.sequence == sequence
    assert reading.pullin_ns == pytest.approx(5.0, rel=0.05)
    assert reading.startup_ns == reading.settled_ns == pytest.approx(30 + 5 * np.log(40 / (5 - error)) - 5, abs=0.5)
    assert (reading.amplitude_i_v, reading.amplitude_q_v) == (pytest.approx(1.0, rel=0.01), pytest.approx(0.95, rel=0.01))


def test_band_reading_held_from_startup(tmp_path, signals):
    reading = run.band_reading(_band_file(tmp_path, signals, phase_start_ns=10.0, pullin_ns=1.0))
    assert reading.pullin_ns is None
    assert reading.settled_ns == pytest.approx(25 + 2 * np.log(9) - 5, abs=0.5)


def test_band_reading_refuses_an_early_window(tmp_path, signals):
    # start-up at about 46 ns plus 5 x 10 ns comes after the window opens at 90 ns
    with pytest.raises(measure.WindowError, match="before startup \\+ 5 T"):
        run.band_reading(_band_file(tmp_path, signals, pullin_ns=10.0))


@pytest.mark.parametrize("text, problem", [("", "file is empty"), (" time v(a)\n 0 1\n 1e-12 1\n", "no column")])
def test_band_reading_bad_file(tmp_path, text, problem):
    path = tmp_path / "qvco.dat"
    path.write_text(text)
    with pytest.raises(measure.MeasureError, match=problem):
        run.band_reading(path)


def _fake_band(monkeypatch, outcomes):
    stops = []

    def simulate(text, folder, name):
        stops.append(re.search(r"t_stop=(\S+)", text).group(1))
        return "peak_device_v = 1.6\n"

    def reading(path):
        outcome = outcomes[len(stops) - 1]
        if isinstance(outcome, Exception):
            raise outcome
        return outcome

    monkeypatch.setattr(run, "simulate", simulate)
    monkeypatch.setattr(run, "deck", lambda values: " ".join(f"{key}={value}" for key, value in values.items()))
    monkeypatch.setattr(run, "band_reading", reading)
    return stops


@pytest.mark.parametrize("late", [measure.WindowError("measuring window starts too early"),
                                  measure.SettlingError("sequence changes within the last 20 cycles"),
                                  measure.PullinError("pull-in time constant: 2 cycles")])
def test_band_run_not_settled_is_run_again_longer(tmp_path, monkeypatch, late):
    stops = _fake_band(monkeypatch, [late, "settled"])
    assert run.band_tune_run(3, 1.6, tmp_path) == ("settled", 1.6)
    assert stops == [run.BAND_STOP, run.BAND_STOP_LONG]


def test_band_run_still_not_settled_fails(tmp_path, monkeypatch):
    late = measure.WindowError("measuring window starts too early")
    _fake_band(monkeypatch, [late, late])
    with pytest.raises(BenchError, match="band code 3 at 1.6 V is not in settled quadrature .* of 115n or of 300n, "
                                         "so no frequency or swing is read from it"):
        run.band_tune_run(3, 1.6, tmp_path)


def test_band_run_other_failures_are_not_run_again(tmp_path, monkeypatch):
    stops = _fake_band(monkeypatch, [measure.MeasureError("no oscillation: I tank swings 0.0 mVpp")])
    with pytest.raises(BenchError, match="band code 3 at 0.2 V: no oscillation"):
        run.band_tune_run(3, 0.2, tmp_path)
    assert stops == [run.BAND_STOP]


def _reading(frequency, error, swing=1.5):
    return run.BandReading(frequency, swing, error, 1 if error > 0 else -1, 12.0, 40.0, 40.0, 1.1, 1.1)


@pytest.mark.parametrize("errors", [(-0.8, 0.5), (0.5, -0.8)])
def test_band_bench_prints_the_larger_error(tmp_path, monkeypatch, capsys, errors):
    def band_run(code, where):
        low = 2.30 + 0.02 * (4 - code)
        readings = {0.2: _reading(low, errors[0], 1.52), 1.6: _reading(low + 0.25, errors[1], 1.47)}
        return run.BandRun(low, low + 0.25, 1.47, 1.8, readings)

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(run, "band_run", band_run)
    assert run.main(["band"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["band_code"] == "3"
    assert float(printed["error_0p2_deg"]) == errors[0]
    assert float(printed["error_1p6_deg"]) == errors[1]
    assert float(printed["phase_error_deg"]) == 0.8
    assert float(printed["buffer_swing_vpp"]) == 1.47


def test_band_bench_fails_without_settled_quadrature(tmp_path, monkeypatch, capsys):
    def band_run(code, where):
        raise BenchError(f"band code {code} at 1.6 V is not in settled quadrature")

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(run, "band_run", band_run)
    assert run.main(["band"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "band code 4 at 1.6 V is not in settled quadrature" in captured.err
