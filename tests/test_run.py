import json
import re

import pytest

from luar_quad import measure, run, table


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
