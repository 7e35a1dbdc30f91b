import json

import pytest

from luar_quad import records


def _record(folder, run, name, status="done", failure=None, log=None, **fields):
    where = folder / "spec" / name / run
    where.mkdir(parents=True)
    (where / "record.json").write_text(json.dumps({"record": name, **fields, "status": status, "failure": failure}))
    if log is not None:
        (where / "command.log").write_text(log)
    return where


def _levels(band, failing=()):
    levels = []
    for tune in records.TUNE_LEVELS:
        level = {"tune": tune, "window_ns": [0.0, 20.0]}
        if tune in failing:
            level["failure"] = "the Q tank swing still moves"
        else:
            level["frequency_ghz"] = 2.7 - 0.05 * band - 0.1 * tune
            level["swing_v"] = 2.2
            level["end_error_deg"], level["end_sequence"] = 0.1 * band, 1
        levels.append(level)
    return levels


def _quadrature(folder, name, key, value, error=None, failure=None):
    figures = {} if failure else {"error_deg": error, "sequence": 1 if error > 0 else -1, "pullin_ns": 17.0,
                                  "settled_ns": 40.0, "tank_error_deg": error / 2, "balance_db": 0.01,
                                  "stop_ns": 360.0}
    _record(folder, f"tt_{key}_{value}", name, status="failed" if failure else "done", failure=failure,
            **{key: value}, **figures)


# TUNE CURVE

def test_tune_curve_keeps_every_code(tmp_path, capsys):
    for band in range(6):
        failing = (0.4,) if band == 2 else ()
        failure = {"stage": "measurement", "reason": "no frequency at 0.4 V tune"} if failing else None
        _record(tmp_path, f"tt_band_code_{band}", "tune_curve", status="failed" if failing else "done",
                failure=failure, band=band, trim=8, levels=_levels(band, failing))
    _record(tmp_path, "tt_band_code_6", "tune_curve", status="failed", band=6, trim=8,
            failure={"stage": "simulation", "reason": "ngspice failed: Timestep too small"})
    _record(tmp_path, "tt_band_code_7", "other", band=7)

    assert records.main(["summary", "tune_curve", str(tmp_path)]) == 1
    summary = json.loads((tmp_path / "summary.json").read_text())
    codes = {entry["band"]: entry for entry in summary["codes"]}
    assert sorted(codes) == list(range(8))
    assert codes[0]["points"][0] == [0.2, pytest.approx(2.68)]
    assert len(codes[0]["points"]) == 8 and codes[0]["failures"] == []
    assert len(codes[2]["points"]) == 7
    assert codes[2]["failures"] == [{"tune": 0.4, "reason": "the Q tank swing still moves"}]
    assert codes[6]["failure"]["stage"] == "simulation" and codes[6]["points"] == []
    assert codes[7]["failure"]["stage"] == "missing"

    printed = capsys.readouterr()
    assert "0.4 V failed: the Q tank swing still moves" in printed.out
    assert "failed (simulation) at band 6: ngspice failed: Timestep too small" in printed.err


def test_unfinished_run_reads_its_log(tmp_path):
    _record(tmp_path, "tt_band_code_3", "tune_curve", status="running", band=3, trim=8,
            log="frequency_0p2_ghz = 2.5\nterminated after 40 minutes\n")
    found = records.gather("tune_curve", tmp_path)
    assert found[3]["failure"]["stage"] == "unfinished"
    assert found[3]["failure"]["reason"].endswith("(last line of its log: terminated after 40 minutes)")


def test_two_records_of_one_key(tmp_path):
    _record(tmp_path, "a", "tune_curve", band=3, trim=8, levels=[])
    _record(tmp_path, "b", "tune_curve", band=3, trim=8, levels=[])
    with pytest.raises(records.RecordError, match="two records of tune_curve for band 3"):
        records.gather("tune_curve", tmp_path)


# TRIM CURVE

def test_trim_curve_keeps_a_code_that_did_not_settle(tmp_path, capsys):
    for trim in records.TRIMS:
        if trim == 11:
            _quadrature(tmp_path, "trim_curve", "trim", trim, failure={
                "stage": "measurement", "reason": "measuring window starts too early"})
        else:
            _quadrature(tmp_path, "trim_curve", "trim", trim, error=2.1 * (trim - 8) + 0.3)

    assert records.main(["summary", "trim_curve", str(tmp_path)]) == 0
    codes = json.loads((tmp_path / "summary.json").read_text())["codes"]
    assert [entry["trim"] for entry in codes] == list(records.TRIMS)
    assert codes[11] == {"trim": 11, "failure": {"stage": "measurement",
                                                 "reason": "measuring window starts too early"}}
    assert codes[8]["error_deg"] == pytest.approx(0.3)
    assert codes[0]["sequence"] == -1 and codes[0]["stop_ns"] == 360.0
    assert "   11  failed (measurement): measuring window starts too early" in capsys.readouterr().out


# PUSHING

def _pushing(folder, vdd, frequency=None, failure=None):
    fields = {"frequency_ghz": frequency, "window_ns": [85.0, 105.0],
              "startup": {"enable_ns": 5.05, "start_ns": 0.0, "step_ps": 10.0, "tank_i_v": [0.0, 0.1], "tank_q_v": [0.0, -0.1]}}
    _record(folder, f"tt_vdd_{vdd}", "pushing", status="failed" if failure else "done", failure=failure, vdd=vdd,
            **({} if failure else fields))


def test_pushing_slopes(tmp_path, capsys):
    for vdd, frequency in ((1.7, 2.4460), (1.8, 2.4400), (1.9, 2.4320)):
        _pushing(tmp_path, vdd, frequency)
    assert records.main(["summary", "pushing", str(tmp_path)]) == 0
    summary = json.loads((tmp_path / "summary.json").read_text())
    assert [entry["vdd"] for entry in summary["supplies"]] == [1.7, 1.8, 1.9]
    assert summary["pushing"]["ends_mhz_per_v"] == pytest.approx(-70.0)
    assert summary["pushing"]["fit_mhz_per_v"] == pytest.approx(-70.0)
    assert summary["startup"]["vdd"] == 1.8 and summary["startup"]["enable_ns"] == 5.05
    assert summary["startup"]["tank_q_v"] == [0.0, -0.1]
    assert "pushing -70.0 MHz/V (fit), -70.0 MHz/V (ends)" in capsys.readouterr().out


def test_pushing_fit_of_three_even_supplies_is_the_end_slope(tmp_path):
    for vdd, frequency in ((1.7, 2.4460), (1.8, 2.4430), (1.9, 2.4320)):
        _pushing(tmp_path, vdd, frequency)
    pushing = records.summarize("pushing", tmp_path)["pushing"]
    assert pushing["ends_mhz_per_v"] == pytest.approx(-70.0)
    assert pushing["fit_mhz_per_v"] == pytest.approx(-70.0)


def test_pushing_without_one_supply(tmp_path, capsys):
    _pushing(tmp_path, 1.7, 2.446)
    _pushing(tmp_path, 1.8, failure={"stage": "simulation", "reason": "ngspice failed"})
    assert records.main(["summary", "pushing", str(tmp_path)]) == 1
    summary = json.loads((tmp_path / "summary.json").read_text())
    assert summary["pushing"] == {"failure": "no frequency at 1.8, 1.9 V"}
    assert summary["startup"] == {"vdd": 1.8, "failure": {"stage": "simulation", "reason": "ngspice failed"}}
    assert summary["supplies"][2]["failure"]["stage"] == "missing"
    assert "failed (simulation) at 1.8 V: ngspice failed" in capsys.readouterr().err


# UNTRIMMED SPREAD

def test_untrimmed_spread_over_the_settled_seeds(tmp_path, capsys):
    errors = {1: 1.0, 2: -3.0, 3: 2.0, 4: 4.0}
    for seed, error in errors.items():
        _quadrature(tmp_path, "untrimmed_spread", "seed", seed, error=error)
    _quadrature(tmp_path, "untrimmed_spread", "seed", 5, failure={
        "stage": "measurement", "reason": "phase error never settles"})

    summary = records.untrimmed_summary(records.gather("untrimmed_spread", tmp_path), seeds=range(1, 7))
    assert summary["settled"] == 4
    assert summary["failed_seeds"] == [5, 6]
    assert summary["seeds"][4]["failure"]["reason"] == "phase error never settles"
    assert summary["seeds"][5]["failure"]["stage"] == "missing"
    spread = summary["spread"]
    assert spread["mean_deg"] == pytest.approx(1.0)
    assert spread["sigma_deg"] == pytest.approx((26 / 3) ** 0.5)
    assert (spread["min_deg"], spread["min_seed"], spread["max_deg"], spread["max_seed"]) == (-3.0, 2, 4.0, 4)

    printed = "\n".join(records.table(summary))
    assert "4 of 6 seeds settled: e mean +1.000 deg, sigma 2.944 deg" in printed
    assert "not settled: 5, 6" in printed


def test_untrimmed_spread_with_no_settled_seed(tmp_path):
    _quadrature(tmp_path, "untrimmed_spread", "seed", 1, failure={"stage": "measurement", "reason": "late"})
    summary = records.untrimmed_summary(records.gather("untrimmed_spread", tmp_path), seeds=(1,))
    assert summary["spread"] == {"failure": "no seed settled"}
    assert summary["failed_seeds"] == [1]


# BAND QUADRATURE

def _point(folder, corner, band, tune, error=None, failure=None, pullin=12.0, startup=40.0, commit="abc123"):
    figures = {} if failure else {"error_deg": error, "sequence": 1 if error > 0 else -1, "pullin_ns": pullin,
                                  "startup_ns": startup, "settled_ns": startup, "amplitude_v": 1.05,
                                  "amplitude_q_v": 1.04, "frequency_ghz": 2.6 - 0.05 * band,
                                  "buffer_swing_vpp": 1.8, "stop_ns": 300.0}
    _record(folder, f"{corner}_band_code_{band}_tune_{tune}", "band_quadrature", status="failed" if failure else "done",
            failure=failure, corner=corner, band=band, tune=tune, trim=8, commit=commit, **figures)


def test_band_quadrature_summary_lists_every_miss(tmp_path, capsys):
    _point(tmp_path, "tt", 4, 1.0, error=0.4)
    _point(tmp_path, "tt", 3, 1.6, failure={"stage": "not settled", "reason": "600 ns: window starts too early"})
    _point(tmp_path, "ss_hot", 3, 1.6, error=-1.3, pullin=None, startup=None)
    _point(tmp_path, "ss_hot", 4, 1.0, error=1.3)

    summary = records.band_quadrature_summary(records.gather("band_quadrature", tmp_path),
                                              corners=("tt", "ss_hot"), bands=(3, 4), tunes=(1.0, 1.6))
    assert summary["commits"] == ["abc123"]
    tt, ss_hot = summary["corners"]
    assert [(entry["band"], entry["tune"]) for entry in tt["points"]] == [(3, 1.0), (3, 1.6), (4, 1.0), (4, 1.6)]
    assert tt["points"][2]["error_deg"] == 0.4 and tt["points"][2]["pullin_ns"] == 12.0
    assert ss_hot["points"][1]["pullin_ns"] is None
    assert summary["misses"] == [
        {"corner": "tt", "band": 3, "tune": 1.0, "reason": "missing: no record.json of band_quadrature at tt, band code 3, 1.0 V"},
        {"corner": "tt", "band": 3, "tune": 1.6, "reason": "not settled: 600 ns: window starts too early"},
        {"corner": "tt", "band": 4, "tune": 1.6, "reason": "missing: no record.json of band_quadrature at tt, band code 4, 1.6 V"},
        {"corner": "ss_hot", "band": 3, "tune": 1.0, "reason": "missing: no record.json of band_quadrature at ss_hot, band code 3, 1.0 V"},
        {"corner": "ss_hot", "band": 3, "tune": 1.6, "reason": "|e| 1.30 deg"},
        {"corner": "ss_hot", "band": 4, "tune": 1.0, "reason": "|e| 1.30 deg"},
        {"corner": "ss_hot", "band": 4, "tune": 1.6, "reason": "missing: no record.json of band_quadrature at ss_hot, band code 4, 1.6 V"},
    ]

    lines = records.table(summary)
    assert lines[0] == "tt"
    assert any(line.split()[:3] == ["3", "1.6", "not"] for line in lines)
    assert any(line.split()[:7] == ["3", "1.6", "-1.300", "-1", "held", "not", "met"] for line in lines)


def test_band_quadrature_summary_command(tmp_path, capsys):
    for corner in records.CORNERS:
        for band in records.BANDS:
            for tune in records.TUNE_LEVELS:
                _point(tmp_path, corner, band, tune, error=0.2 if band else 1.01)
    assert records.main(["summary", "band_quadrature", str(tmp_path)]) == 0
    summary = json.loads((tmp_path / "summary.json").read_text())
    assert len(summary["misses"]) == 4 * 8
    assert {miss["band"] for miss in summary["misses"]} == {0}

    (tmp_path / "spec" / "band_quadrature" / "ff_cold_band_code_7_tune_1.6" / "record.json").unlink()
    assert records.main(["summary", "band_quadrature", str(tmp_path)]) == 1
    assert "failed (missing) at ff_cold, band 7 at 1.6 V" in capsys.readouterr().err


def test_band_quadrature_two_records_of_one_point(tmp_path):
    _point(tmp_path, "tt", 4, 1.0, error=0.4)
    _record(tmp_path, "again", "band_quadrature", corner="tt", band=4, tune=1.0, error_deg=0.3)
    with pytest.raises(records.RecordError, match=r"two records of band_quadrature for .*\('tt', 4, 1.0\)"):
        records.gather("band_quadrature", tmp_path)


def _fake_points(monkeypatch, outcomes):
    stops = []

    def simulate(text, folder, name):
        stops.append(text.split("t_stop=")[1].split()[0])
        assert "noise_pair=1" in text and "noise_delay=11.4f" in text and "tune_a=1.6" in text
        return ""

    def reading(path):
        outcome = outcomes[len(stops) - 1]
        if isinstance(outcome, Exception):
            raise outcome
        return outcome

    monkeypatch.setattr(records, "simulate", simulate)
    monkeypatch.setattr(records, "deck", lambda values: " ".join(f"{key}={value}" for key, value in values.items()))
    monkeypatch.setattr(records.run, "band_reading", reading)
    return stops


def _band_reading(error=-0.45):
    return records.run.BandReading(2.51, 1.8, error, -1, 14.5, 60.0, 60.0, 1.12, 1.11)


def test_band_quadrature_point_run_again_longer(tmp_path, monkeypatch, capsys):
    stops = _fake_points(monkeypatch, [records.measure.WindowError("measuring window starts too early"),
                                       _band_reading()])
    point = records.band_quadrature_work(3, 1.6)(tmp_path)
    assert stops == ["300n", "600n"]
    assert point["error_deg"] == -0.45 and point["stop_ns"] == 600.0 and point["pullin_ns"] == 14.5
    captured = capsys.readouterr()
    assert "band code 3 at 1.6 V not settled in 300 ns: measuring window starts too early" in captured.err
    printed = dict(line.split(" = ") for line in captured.out.splitlines())
    assert printed == {"error_deg": "-0.45", "sequence": "-1", "pullin_ns": "14.5", "startup_ns": "60",
                       "amplitude_v": "1.12", "frequency_ghz": "2.51"}


def test_band_quadrature_point_never_read_early(tmp_path, monkeypatch, capsys):
    late = records.measure.SettlingError("sequence changes within the last 20 cycles")
    stops = _fake_points(monkeypatch, [late, late])
    point = records.band_quadrature_work(3, 1.6)(tmp_path)
    assert stops == ["300n", "600n"]
    assert point == {"failure": {"stage": "not settled", "reason": "300 ns: sequence changes within the last 20 "
                                                                   "cycles; 600 ns: sequence changes within the last 20 cycles"}}
    assert capsys.readouterr().out == ""


def test_band_quadrature_point_needs_its_tune(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_BAND_CODE", "3")
    monkeypatch.setenv("SIGNOFF_TUNE", "0.9")
    assert records.main(["band_quadrature"]) == 1
    assert "SIGNOFF_TUNE = 0.9 is not one of the tune levels" in capsys.readouterr().err
    assert records.tune_from("SIGNOFF_TUNE", (0.2, 0.9)) == 0.9
    monkeypatch.delenv("SIGNOFF_TUNE")
    with pytest.raises(records.BenchError, match="SIGNOFF_TUNE is not set"):
        records.tune_from("SIGNOFF_TUNE")


def test_band_quadrature_document(tmp_path):
    _point(tmp_path, "tt", 4, 1.0, error=0.4)
    _point(tmp_path, "tt", 3, 1.6, failure={"stage": "not settled", "reason": "600 ns: too early"})
    summary = records.band_quadrature_summary(records.gather("band_quadrature", tmp_path),
                                              corners=("tt",), bands=(3, 4), tunes=(1.0, 1.6))
    text = records.band_quadrature_document(summary)
    lines = text.splitlines()
    assert lines[0] == "Quadrature over band and tune"
    assert ".. Generated by python3 -m luar_quad.records document" in text
    assert "make band_quadrature (records/band_quadrature.toml) at commit abc123." in " ".join(lines)
    assert "3 of 4 points have |e| above 1.0 deg, did not settle or left no result:" in " ".join(lines)
    assert "- tt, band code 3, 1.6 V: not settled: 600 ns: too early" in text
    rule = lines.index("tt") + 3
    assert lines[rule].startswith("====")
    assert lines[rule + 1].split()[:3] == ["Band", "Tune", "(V)"]
    assert ["4", "1.0", "+0.400", "+1", "12.0", "40.0", "1.050", "2.4000", "300"] in [line.split() for line in lines]
    assert ["3", "1.6", "not", "settled", "-", "-", "-", "-", "-", "-"] in [line.split() for line in lines]


def test_band_quadrature_document_command(tmp_path, capsys):
    out = tmp_path / "band_quadrature.rst"
    assert records.main(["document", str(tmp_path / "absent.json"), str(out)]) == 1
    assert "absent.json: cannot read" in capsys.readouterr().err
    other = tmp_path / "other.json"
    other.write_text(json.dumps({"record": "tune_curve"}))
    assert records.main(["document", str(other), str(out)]) == 1
    assert "a band_quadrature summary is needed" in capsys.readouterr().err
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{\"record\": ")
    assert records.main(["document", str(garbled), str(out)]) == 1
    assert not out.exists()


# SWING CEILING

DIODES = """.subckt lq_bias iref en bias_t bias_c bias_v vdd vss
XMdt bias_t bias_t vss vss sky130_fd_pr__nfet_01v8 l=0.75 w=10 nf=2 ad=1
XMdc bias_c bias_c vss vss sky130_fd_pr__nfet_01v8 l=0.75 w=10 nf=2 ad=1
.ends
"""


@pytest.mark.parametrize("scale, width", [(0.5, "w=20 "), (2.0, "w=5 "), (1.5, "w=6.66667 ")])
def test_scaled_tails_widens_only_the_tail_diode(scale, width):
    scaled = records.scaled_tails(DIODES, scale)
    tail, coupling = [line for line in scaled.splitlines() if line.startswith("XMd")]
    assert width in tail
    assert "w=10 " in coupling


@pytest.mark.parametrize("text", [DIODES.replace("XMdt", "XMdx"), DIODES + DIODES])
def test_scaled_tails_needs_exactly_one_diode(text):
    with pytest.raises(records.BenchError, match="bias_t diodes"):
        records.scaled_tails(text, 0.5)


def test_swing_ceiling_summary_lists_a_missing_run():
    done = {"failure": None, "error_deg": 0.03, "sequence": 1, "pullin_ns": 5.8, "startup_ns": 60.2,
            "amplitude_v": 1.06, "frequency_ghz": 2.78}
    summary = records.swing_ceiling_summary({("tt", 1.0): done}, corners=("tt",), scales=(0.5, 1.0))
    first, second = summary["rows"]
    assert first["failure"]["stage"] == "missing" and first["tail_ma"] == pytest.approx(0.4)
    assert second["pullin_ns"] == 5.8 and second["tail_ma"] == pytest.approx(0.8)
    assert records.failures(summary) == [("tt, tails 0.4 mA", "missing", first["failure"]["reason"])]
    assert "held" not in "\n".join(records.table(summary))
