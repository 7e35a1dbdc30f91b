import argparse
import json
import os
import re
import subprocess
import sys
import textwrap
from pathlib import Path

import numpy as np

from . import measure, run
from .bench import ROOT, BenchError, deck, environment_file, simulate

RECORD = "record.json"
SUMMARY = "summary.json"
NAMES = ("tune_curve", "trim_curve", "pushing", "untrimmed_spread", "band_quadrature", "swing_ceiling")
KEYS = {"tune_curve": "band", "trim_curve": "trim", "pushing": "vdd", "untrimmed_spread": "seed",
        "band_quadrature": ("corner", "band", "tune"), "swing_ceiling": ("corner", "tail_scale")}

# TUNE CURVE
# One run from the enable edge at each fixed tune, read over its last 20 ns. Tune steps inside
# one run read up to 10 MHz low, because the varactor gates follow a step with a 40 ns time
# constant.
BANDS = tuple(range(8))
CURVE_TRIM = 8
TUNE_LEVELS = (0.2, 0.4, 0.6, 0.8, 1.0, 1.2, 1.4, 1.6)
CURVE_STOP_NS = 115.0
WINDOW_NS = 20.0

# QUADRATURE RUNS
QUADRATURE_BAND = run.UNTRIMMED_BAND
QUADRATURE_TUNE = 0.9
TRIMS = tuple(range(16))
UNTRIMMED_TRIM = run.UNTRIMMED_TRIM
SEEDS = tuple(range(1, 31))

# BAND QUADRATURE
# Every band code at every tune level at the four corners, one run from the enable edge per
# point with the tune held. The Q tank takes the I tank's start-up noise 11.4 fs later, so e
# leaves the in-phase point only once the swing holds and each run fits its own pull-in
# constant. A point whose last 20 ns start before start-up plus five pull-in constants is run
# again at the longer stop.
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
BAND_STOPS_NS = (300.0, 600.0)
NEAR_IN_PHASE = {"noise_pair": 1, "noise_delay": "11.4f"}
QUADRATURE_LIMIT_DEG = 1.0
POINT_FIELDS = ("error_deg", "sequence", "pullin_ns", "startup_ns", "settled_ns", "amplitude_v",
                "amplitude_q_v", "frequency_ghz", "buffer_swing_vpp", "stop_ns")

# PUSHING
SUPPLIES = (1.7, 1.8, 1.9)
NOMINAL_VDD = 1.8
PUSHING_STOP_NS = 105.0
STARTUP_NS = 60.0
STARTUP_STEP_PS = 10.0


class RecordError(Exception):
    pass


# RUN RECORDS

def write_json(path, content, indent=None):
    Path(path).write_text(json.dumps(content, indent=indent) + "\n")


def recorded(name, fields, work):
    """Run work in this bench's folder and keep its outcome in record.json there.

    The record is written as running before the simulation, so that a run stopped from
    outside is still found by the summary."""
    where = run.folder()
    where.mkdir(parents=True, exist_ok=True)
    record = {"record": name, **fields, "status": "running", "failure": None}
    write_json(where / RECORD, record)
    try:
        record.update(work(where))
    except BenchError as error:
        record["failure"] = {"stage": "simulation", "reason": _relative(error, where)}
    except measure.MeasureError as error:
        record["failure"] = {"stage": "measurement", "reason": _relative(error, where)}
    record["status"] = "failed" if record["failure"] else "done"
    write_json(where / RECORD, record)
    if record["failure"]:
        print(f"error: {record['failure']['reason']}", file=sys.stderr)
        return 1
    return 0


def _relative(error, where):
    return str(error).replace(f"{where}/", "")


def code_from(variable, what, allowed=None):
    value = os.environ.get(variable)
    if not value:
        raise BenchError(f"{variable} is not set, so this run has no {what}")
    number = float(value)
    if number != int(number) or (allowed is not None and int(number) not in allowed) or number < 0:
        raise BenchError(f"{variable} = {value} is not a {what}")
    return int(number)


def corner_from(variable):
    corner = os.environ.get(variable)
    if not corner:
        raise BenchError(f"{variable} is not set, so this run has no corner")
    return corner


def tune_from(variable, allowed=TUNE_LEVELS):
    value = os.environ.get(variable)
    if not value:
        raise BenchError(f"{variable} is not set, so this run has no tune level")
    tune = float(value)
    if not any(abs(tune - level) < 1e-9 for level in allowed):
        raise BenchError(f"{variable} = {value} is not one of the tune levels {', '.join(f'{level:g}' for level in allowed)} V")
    return round(tune, 3)


def commit():
    """Commit of the project that a run simulates, marked where tracked files differ from it."""
    def git(*words):
        done = subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True)
        if done.returncode != 0:
            raise RecordError(f"git {' '.join(words)} failed in {ROOT}: {done.stderr.strip()}")
        return done.stdout.strip()

    head = git("rev-parse", "--short=12", "HEAD")
    return head + (" with uncommitted changes" if git("status", "--porcelain", "--untracked-files=no") else "")


def _tag(tune):
    return f"{tune:g}".replace(".", "p")


# TUNE CURVE BENCH

def tune_curve_work(band):
    def work(where):
        levels, failed = [], []
        for tune in TUNE_LEVELS:
            stimulus = {"tune_a": tune, "tune_b": tune, "tune_c": tune, "t_stop": f"{CURVE_STOP_NS:g}n"}
            run_folder = where / f"tune_{_tag(tune)}"
            simulate(deck({"band_code": band, "trim_code": CURVE_TRIM, **stimulus}), run_folder, "tune_curve")
            waves = measure.read_wrdata(run_folder / "qvco.dat")
            tank_i, tank_q, out_i, out_q = measure.macro_signals(waves)
            start, stop = CURVE_STOP_NS - WINDOW_NS, CURVE_STOP_NS
            level = {"tune": tune, "window_ns": [start, stop]}
            try:
                measure.steady_swing(waves.time, {"I": tank_i, "Q": tank_q}, start * 1e-9, stop * 1e-9)
                level["frequency_ghz"] = measure.frequency(waves.time, tank_i, start * 1e-9, stop * 1e-9) * 1e-9
                level["swing_v"] = measure.swing(waves.time, tank_i, start * 1e-9, stop * 1e-9)
                # e at the run's end, with no settling check, to show which runs reach quadrature
                level["end_error_deg"], level["end_sequence"] = measure.settled_error(
                    waves.time, out_i, out_q, start=start * 1e-9, stop=stop * 1e-9)
                print(f"frequency_{_tag(tune)}_ghz = {level['frequency_ghz']:.6g}")
            except measure.MeasureError as error:
                level["failure"] = str(error)
                failed.append(f"{tune:g} V")
            levels.append(level)
        result = {"levels": levels}
        if failed:
            reasons = "; ".join(f"{level['tune']:g} V: {level['failure']}" for level in levels if "failure" in level)
            result["failure"] = {"stage": "measurement", "reason": f"no frequency at {', '.join(failed)} tune ({reasons})"}
        return result
    return work


# QUADRATURE BENCHES

def quadrature_work(trim_code):
    """e at the buffer outputs of one trimmed-bench run, 360 ns or else 720 ns long."""
    def work(where):
        segment, _ = run.tune_run(QUADRATURE_BAND, trim_code, QUADRATURE_TUNE, where)
        figures = {"error_deg": segment.error_deg, "sequence": segment.sequence, "pullin_ns": segment.pullin_ns,
                   "settled_ns": segment.settled_ns, "tank_error_deg": segment.tank_error_deg,
                   "balance_db": segment.balance_db, "stop_ns": round(segment.stop_ns, 1)}
        for name, value in figures.items():
            if value is not None:
                print(f"{name} = {value:d}" if isinstance(value, int) else f"{name} = {value:.6g}")
        return figures
    return work


# BAND QUADRATURE BENCH

def first_settled(where, name, make_deck):
    """(stop in ns, band reading, []) of the first of BAND_STOPS_NS whose run from the enable
    edge ends in settled quadrature, or (None, None, why each was not)."""
    late = []
    for stop in BAND_STOPS_NS:
        run_folder = where / f"run_{stop:g}"
        simulate(make_deck(f"{stop:g}n"), run_folder, name)
        try:
            return stop, run.band_reading(run_folder / "qvco.dat"), late
        except run.NOT_SETTLED as problem:
            late.append(f"{stop:g} ns: {problem}")
    return None, None, late


def band_quadrature_work(band, tune):
    def work(where):
        stimulus = {"band_code": band, "trim_code": CURVE_TRIM, "tune_a": tune, "tune_b": tune, "tune_c": tune,
                    **NEAR_IN_PHASE}
        stop, reading, late = first_settled(where, "band_quadrature", lambda stop: deck({**stimulus, "t_stop": stop}))
        for problem in late:
            print(f"band code {band} at {tune:g} V not settled in {problem}", file=sys.stderr)
        if reading is not None:
            point = {"error_deg": reading.error_deg, "sequence": reading.sequence, "pullin_ns": reading.pullin_ns,
                     "startup_ns": reading.startup_ns, "settled_ns": reading.settled_ns,
                     "amplitude_v": reading.amplitude_i_v, "amplitude_q_v": reading.amplitude_q_v,
                     "frequency_ghz": reading.frequency_ghz, "buffer_swing_vpp": reading.buffer_swing_vpp,
                     "stop_ns": stop}
            point = {name: value if value is None or isinstance(value, int) else float(value)
                     for name, value in point.items()}
            for name in ("error_deg", "sequence", "pullin_ns", "startup_ns", "amplitude_v", "frequency_ghz"):
                value = point[name]
                if value is not None:
                    print(f"{name} = {value:d}" if isinstance(value, int) else f"{name} = {value:.6g}")
            return point
        return {"failure": {"stage": "not settled", "reason": "; ".join(late)}}
    return work


# SWING CEILING BENCH
# The pull-in constant against core current at the highest swing of the band, band code 0 at
# 1.6 V tune, from the near-in-phase start. The tails follow the width of the bias block's
# bias_t diode, so a scratch copy of the cell netlist scales that width by 1 / tail_scale;
# the coupling share stays as built.
CEILING_BAND = 0
CEILING_TUNE = 1.6
TAIL_SCALES = (0.5, 1.0, 1.5, 2.0)
TAIL_MA = 0.8
DIODE = re.compile(r"(?mi)^(xmdt\s+bias_t\s+bias_t\s+\S+\s+\S+\s+sky130_fd_pr__nfet_01v8\b.*?\bw=)([0-9.]+)")


def scaled_tails(netlist, scale):
    """The cell netlist with the tail bias diode of lq_bias widened by 1 / scale."""
    found = DIODE.findall(netlist)
    if len(found) != 1:
        raise BenchError(f"the cell netlist holds {len(found)} bias_t diodes of lq_bias, not one")
    return DIODE.sub(lambda match: f"{match[1]}{float(match[2]) / scale:.6g}", netlist)


def swing_ceiling_work(scale):
    def work(where):
        netlist = scaled_tails(environment_file("SIGNOFF_NETLIST").read_text(), scale)
        stimulus = {"band_code": CEILING_BAND, "trim_code": CURVE_TRIM, "tune_a": CEILING_TUNE,
                    "tune_b": CEILING_TUNE, "tune_c": CEILING_TUNE, **NEAR_IN_PHASE}
        stop, reading, late = first_settled(where, "swing_ceiling",
                                            lambda stop: deck({**stimulus, "t_stop": stop}, netlist=netlist))
        if reading is not None:
            point = {"tail_ma": TAIL_MA * scale, "error_deg": float(reading.error_deg), "sequence": reading.sequence,
                     "pullin_ns": None if reading.pullin_ns is None else float(reading.pullin_ns),
                     "startup_ns": None if reading.startup_ns is None else float(reading.startup_ns),
                     "amplitude_v": float(reading.amplitude_i_v), "frequency_ghz": float(reading.frequency_ghz),
                     "stop_ns": stop}
            for name, value in point.items():
                if value is not None:
                    print(f"{name} = {value:d}" if isinstance(value, int) else f"{name} = {value:.6g}")
            return point
        return {"tail_ma": TAIL_MA * scale, "failure": {"stage": "not settled", "reason": "; ".join(late)}}
    return work


def swing_ceiling_summary(records, corners=CORNERS, scales=TAIL_SCALES):
    rows = []
    for corner in corners:
        for scale in scales:
            record = records.get((corner, scale))
            entry = {"corner": corner, "tail_scale": scale, "tail_ma": TAIL_MA * scale}
            if record is None:
                entry["failure"] = {"stage": "missing", "reason": f"no {RECORD} of swing_ceiling at {corner}, "
                                                                  f"tail scale {scale:g}"}
            elif record["failure"]:
                entry["failure"] = record["failure"]
            else:
                entry.update({name: record[name] for name in ("error_deg", "sequence", "pullin_ns", "startup_ns",
                                                              "amplitude_v", "frequency_ghz")})
            rows.append(entry)
    return {"record": "swing_ceiling", "band": CEILING_BAND, "tune_v": CEILING_TUNE, "rows": rows}


# PUSHING BENCH

def pushing_work(vdd):
    def work(where):
        stimulus = {"tune_a": QUADRATURE_TUNE, "tune_b": QUADRATURE_TUNE, "tune_c": QUADRATURE_TUNE}
        text = deck({"vdd": vdd, "band_code": QUADRATURE_BAND, "trim_code": CURVE_TRIM, **stimulus,
                     "t_stop": f"{PUSHING_STOP_NS:g}n"})
        simulate(text, where / "pushing", "pushing")
        waves = measure.read_wrdata(where / "pushing" / "qvco.dat")
        time = waves.time
        tank_i, tank_q, _, _ = measure.macro_signals(waves)

        grid = np.arange(0.0, STARTUP_NS * 1e-9 + 1e-15, STARTUP_STEP_PS * 1e-12)
        startup = {"enable_ns": run.ENABLE_NS, "start_ns": 0.0, "step_ps": STARTUP_STEP_PS,
                   "tank_i_v": [round(value, 6) for value in np.interp(grid, time, tank_i).tolist()],
                   "tank_q_v": [round(value, 6) for value in np.interp(grid, time, tank_q).tolist()]}

        stop = time[-1]
        start = stop - WINDOW_NS * 1e-9
        measure.steady_swing(time, {"I": tank_i, "Q": tank_q}, start, stop)
        frequency = measure.frequency(time, tank_i, start, stop) * 1e-9
        print(f"frequency_ghz = {frequency:.6g}")
        return {"frequency_ghz": frequency, "window_ns": [start * 1e9, stop * 1e9], "startup": startup}
    return work


# SUMMARIES

def gather(name, folder):
    """Records of one name under folder, by key. A record left running is a failure."""
    found = {}
    for path in sorted(Path(folder).rglob(RECORD)):
        try:
            record = json.loads(path.read_text())
        except (OSError, ValueError) as error:
            raise RecordError(f"{path}: cannot read ({error})") from None
        if record.get("record") != name:
            continue
        keys = KEYS[name]
        key = tuple(record[field] for field in keys) if isinstance(keys, tuple) else record[keys]
        if key in found:
            raise RecordError(f"two records of {name} for {KEYS[name]} {key}: {found[key]['path']} and {path}")
        if record["status"] == "running":
            record["failure"] = {"stage": "unfinished",
                                 "reason": "the run stopped before its result was written" + _last_line(path.parent)}
        record["path"] = str(path.parent)
        found[key] = record
    return found


def _last_line(where):
    log = where / "command.log"
    lines = [line.strip() for line in log.read_text(errors="replace").splitlines() if line.strip()] if log.exists() else []
    return f" (last line of its log: {lines[-1]})" if lines else ""


def _missing(name, key):
    return {"stage": "missing", "reason": f"no {RECORD} of {name} for {KEYS[name]} {key}"}


def tune_curve_summary(records, bands=BANDS):
    codes = []
    for band in bands:
        record = records.get(band)
        entry = {"band": band, "points": [], "failures": []}
        if record is None:
            entry["failure"] = _missing("tune_curve", band)
        elif not record.get("levels"):
            entry["failure"] = record["failure"]
        else:
            for level in record["levels"]:
                if "failure" in level:
                    entry["failures"].append({"tune": level["tune"], "reason": level["failure"]})
                else:
                    entry["points"].append([level["tune"], level["frequency_ghz"]])
                    entry.setdefault("end_error_deg", []).append([level["tune"], level["end_error_deg"]])
        codes.append(entry)
    return {"record": "tune_curve", "trim": CURVE_TRIM, "unit": "GHz", "codes": codes}


def _quadrature_entry(record, fields):
    if record["failure"]:
        return {**fields, "failure": record["failure"]}
    return {**fields, **{name: record[name] for name in ("error_deg", "sequence", "pullin_ns", "settled_ns",
                                                          "tank_error_deg", "balance_db", "stop_ns")}}


def trim_curve_summary(records, trims=TRIMS):
    codes = [_quadrature_entry(records[trim], {"trim": trim}) if trim in records
             else {"trim": trim, "failure": _missing("trim_curve", trim)} for trim in trims]
    return {"record": "trim_curve", "band": QUADRATURE_BAND, "tune_v": QUADRATURE_TUNE, "codes": codes}


def pushing_summary(records, supplies=SUPPLIES, nominal=NOMINAL_VDD):
    by_supply = {round(float(vdd), 3): record for vdd, record in records.items()}
    entries = []
    for vdd in supplies:
        record = by_supply.get(round(vdd, 3))
        if record is None:
            entries.append({"vdd": vdd, "failure": _missing("pushing", vdd)})
        elif record["failure"]:
            entries.append({"vdd": vdd, "failure": record["failure"]})
        else:
            entries.append({"vdd": vdd, "frequency_ghz": record["frequency_ghz"]})

    missing = [entry["vdd"] for entry in entries if "failure" in entry]
    if missing:
        pushing = {"failure": f"no frequency at {', '.join(f'{vdd:g}' for vdd in missing)} V"}
    else:
        volts = [entry["vdd"] for entry in entries]
        megahertz = [entry["frequency_ghz"] * 1e3 for entry in entries]
        ends = (megahertz[-1] - megahertz[0]) / (volts[-1] - volts[0])
        pushing = {"fit_mhz_per_v": float(np.polyfit(volts, megahertz, 1)[0]), "ends_mhz_per_v": ends}

    record = by_supply.get(round(nominal, 3))
    if record is not None and "startup" in record:
        startup = {"vdd": nominal, **record["startup"]}
    else:
        startup = {"vdd": nominal, "failure": record["failure"] if record else _missing("pushing", nominal)}
    return {"record": "pushing", "band": QUADRATURE_BAND, "trim": CURVE_TRIM, "tune_v": QUADRATURE_TUNE,
            "supplies": entries, "pushing": pushing, "startup": startup}


def untrimmed_summary(records, seeds=SEEDS):
    entries = [_quadrature_entry(records[seed], {"seed": seed}) if seed in records
               else {"seed": seed, "failure": _missing("untrimmed_spread", seed)} for seed in seeds]
    settled = [entry for entry in entries if "failure" not in entry]
    summary = {"record": "untrimmed_spread", "band": QUADRATURE_BAND, "trim": UNTRIMMED_TRIM,
               "tune_v": QUADRATURE_TUNE, "seeds": entries, "settled": len(settled),
               "failed_seeds": [entry["seed"] for entry in entries if "failure" in entry]}
    if settled:
        errors = [entry["error_deg"] for entry in settled]
        lowest = min(settled, key=lambda entry: entry["error_deg"])
        highest = max(settled, key=lambda entry: entry["error_deg"])
        summary["spread"] = {"mean_deg": sum(errors) / len(errors), "sigma_deg": run._sigma(errors),
                             "min_deg": lowest["error_deg"], "min_seed": lowest["seed"],
                             "max_deg": highest["error_deg"], "max_seed": highest["seed"]}
    else:
        summary["spread"] = {"failure": "no seed settled"}
    return summary


def band_quadrature_summary(records, corners=CORNERS, bands=BANDS, tunes=TUNE_LEVELS):
    by_point = {(corner, band, round(float(tune), 3)): record for (corner, band, tune), record in records.items()}
    tables, misses, commits = [], [], set()
    for corner in corners:
        points = []
        for band in bands:
            for tune in tunes:
                record = by_point.get((corner, band, round(tune, 3)))
                entry = {"band": band, "tune": tune}
                if record is None:
                    entry["failure"] = {"stage": "missing", "reason": f"no {RECORD} of band_quadrature at {corner}, "
                                                                      f"band code {band}, {tune:.1f} V"}
                else:
                    commits.add(record.get("commit") or "unrecorded")
                    if record["failure"]:
                        entry["failure"] = record["failure"]
                    else:
                        entry.update({name: record[name] for name in POINT_FIELDS})
                if "failure" in entry:
                    reason = f"{entry['failure']['stage']}: {entry['failure']['reason']}"
                elif abs(entry["error_deg"]) > QUADRATURE_LIMIT_DEG:
                    reason = f"|e| {abs(entry['error_deg']):.2f} deg"
                else:
                    reason = None
                if reason:
                    misses.append({"corner": corner, "band": band, "tune": tune, "reason": reason})
                points.append(entry)
        tables.append({"corner": corner, "points": points})
    return {"record": "band_quadrature", "trim": CURVE_TRIM, "limit_deg": QUADRATURE_LIMIT_DEG,
            "stops_ns": list(BAND_STOPS_NS), "commits": sorted(commits), "corners": tables, "misses": misses}


SUMMARIES = {"swing_ceiling": swing_ceiling_summary, "tune_curve": tune_curve_summary, "trim_curve": trim_curve_summary,
             "pushing": pushing_summary, "untrimmed_spread": untrimmed_summary,
             "band_quadrature": band_quadrature_summary}


def failures(summary):
    """Every failure of a summary as (where, stage, reason)."""
    name = summary["record"]
    found = []
    if name == "tune_curve":
        for entry in summary["codes"]:
            if "failure" in entry:
                found.append((f"band {entry['band']}", entry["failure"]["stage"], entry["failure"]["reason"]))
            for level in entry["failures"]:
                found.append((f"band {entry['band']} at {level['tune']:g} V", "measurement", level["reason"]))
    elif name == "band_quadrature":
        for corner_table in summary["corners"]:
            for entry in corner_table["points"]:
                if "failure" in entry:
                    found.append((f"{corner_table['corner']}, band {entry['band']} at {entry['tune']:g} V",
                                  entry["failure"]["stage"], entry["failure"]["reason"]))
    elif name == "swing_ceiling":
        for entry in summary["rows"]:
            if "failure" in entry:
                found.append((f"{entry['corner']}, tails {entry['tail_ma']:g} mA", entry["failure"]["stage"],
                              entry["failure"]["reason"]))
    elif name in ("trim_curve", "untrimmed_spread"):
        key = KEYS[name]
        for entry in summary["codes" if name == "trim_curve" else "seeds"]:
            if "failure" in entry:
                found.append((f"{key} {entry[key]}", entry["failure"]["stage"], entry["failure"]["reason"]))
    else:
        for entry in summary["supplies"]:
            if "failure" in entry:
                found.append((f"{entry['vdd']:g} V", entry["failure"]["stage"], entry["failure"]["reason"]))
    return found


# TABLES

def _pullin_text(pullin):
    """A pull-in constant, or 'held' where e held within 0.3 deg of final once the swing settled."""
    return "held" if pullin is None else f"{pullin:.1f}"


def _quadrature_rows(entries, key):
    lines = [f"{key:>5}  {'e (deg)':>9}  {'sequence':>8}  {'pull-in (ns)':>12}  {'run (ns)':>8}"]
    for entry in entries:
        if "failure" in entry:
            lines.append(f"{entry[key]:5d}  failed ({entry['failure']['stage']}): {entry['failure']['reason']}")
        else:
            lines.append(f"{entry[key]:5d}  {entry['error_deg']:+9.3f}  {entry['sequence']:+8d}  "
                         f"{_pullin_text(entry['pullin_ns']):>12}  {entry['stop_ns']:8.0f}")
    return lines


POINT_HEADINGS = ("Band", "Tune (V)", "e (deg)", "Sequence", "Pull-in (ns)", "Start-up (ns)", "Amplitude (V)",
                  "Frequency (GHz)", "Run (ns)")


def _point_row(entry):
    """Cells of one band quadrature point, in the order of POINT_HEADINGS."""
    if "failure" in entry:
        state = "not settled" if entry["failure"]["stage"] == "not settled" else "no result"
        return [str(entry["band"]), f"{entry['tune']:.1f}", state] + ["-"] * 6
    startup = "not met" if entry["startup_ns"] is None else f"{entry['startup_ns']:.1f}"
    return [str(entry["band"]), f"{entry['tune']:.1f}", f"{entry['error_deg']:+.3f}", f"{entry['sequence']:+d}",
            _pullin_text(entry["pullin_ns"]), startup, f"{entry['amplitude_v']:.3f}",
            f"{entry['frequency_ghz']:.4f}", f"{entry['stop_ns']:.0f}"]


def table(summary):
    name = summary["record"]
    if name == "band_quadrature":
        lines = []
        for corner_table in summary["corners"]:
            lines.append(corner_table["corner"])
            rows = [POINT_HEADINGS] + [_point_row(entry) for entry in corner_table["points"]]
            widths = [max(len(row[column]) for row in rows) for column in range(len(POINT_HEADINGS))]
            lines += ["  ".join(cell.rjust(width) for cell, width in zip(row, widths)) for row in rows]
        lines.append(f"{len(summary['misses'])} points have |e| above {summary['limit_deg']:g} deg, did not settle "
                     "or left no result")
        return lines
    if name == "swing_ceiling":
        lines = [f"band code {summary['band']} at {summary['tune_v']:g} V, near-in-phase start"]
        for entry in summary["rows"]:
            head = f"{entry['corner']:8s} tails {entry['tail_ma']:4.2f} mA  "
            if "failure" in entry:
                lines.append(head + f"failed ({entry['failure']['stage']}): {entry['failure']['reason']}")
            else:
                lines.append(head + f"amplitude {entry['amplitude_v']:.3f} V  pull-in "
                             f"{_pullin_text(entry['pullin_ns'])}  e {entry['error_deg']:+.3f} deg  "
                             f"{entry['frequency_ghz']:.4f} GHz")
        return lines
    if name == "tune_curve":
        lines = ["band  " + "  ".join(f"{tune:>6g} V" for tune in TUNE_LEVELS) + "  (GHz)"]
        for entry in summary["codes"]:
            if "failure" in entry:
                lines.append(f"{entry['band']:4d}  failed ({entry['failure']['stage']}): {entry['failure']['reason']}")
                continue
            read = dict((tune, frequency) for tune, frequency in entry["points"])
            lines.append(f"{entry['band']:4d}  " + "  ".join(f"{read[tune]:8.4f}" if tune in read else f"{'failed':>8}"
                                                          for tune in TUNE_LEVELS))
            for failure in entry["failures"]:
                lines.append(f"      {failure['tune']:g} V failed: {failure['reason']}")
        return lines
    if name == "trim_curve":
        return _quadrature_rows(summary["codes"], "trim")
    if name == "untrimmed_spread":
        lines = _quadrature_rows(summary["seeds"], "seed")
        spread = summary["spread"]
        if "failure" in spread:
            lines.append(f"spread: {spread['failure']}")
        else:
            lines.append(f"{summary['settled']} of {len(summary['seeds'])} seeds settled: e mean "
                         f"{spread['mean_deg']:+.3f} deg, sigma {spread['sigma_deg']:.3f} deg, "
                         f"{spread['min_deg']:+.3f} (seed {spread['min_seed']}) to "
                         f"{spread['max_deg']:+.3f} (seed {spread['max_seed']})")
        lines.append(f"not settled: {', '.join(str(seed) for seed in summary['failed_seeds']) or 'none'}")
        return lines
    lines = []
    for entry in summary["supplies"]:
        if "failure" in entry:
            lines.append(f"{entry['vdd']:g} V  failed ({entry['failure']['stage']}): {entry['failure']['reason']}")
        else:
            lines.append(f"{entry['vdd']:g} V  {entry['frequency_ghz']:.5f} GHz")
    pushing = summary["pushing"]
    if "failure" in pushing:
        lines.append(f"pushing: {pushing['failure']}")
    else:
        lines.append(f"pushing {pushing['fit_mhz_per_v']:.1f} MHz/V (fit), {pushing['ends_mhz_per_v']:.1f} MHz/V (ends)")
    return lines


# BAND QUADRATURE DOCUMENT

def _rst_table(rows):
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(rows[0], widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows[1:]]
    return lines + [rule]


def band_quadrature_document(summary, width=92):
    """Text of doc/band_quadrature.rst from a band_quadrature summary."""
    if summary.get("record") != "band_quadrature":
        raise RecordError(f"a band_quadrature summary is needed, not {summary.get('record')!r}")
    limit = f"{summary['limit_deg']:.1f} deg"
    first, second = (f"{stop:g} ns" for stop in summary["stops_ns"])
    commits = summary["commits"]
    made = (f"commit {commits[0]}" if len(commits) == 1 else
            f"commits {', '.join(commits)}" if commits else "no commit, because no point left a record")
    points = sum(len(corner_table["points"]) for corner_table in summary["corners"])
    misses = summary["misses"]

    def paragraph(text):
        return textwrap.wrap(text, width) + [""]

    lines = ["Quadrature over band and tune", "=============================", "",
             ".. Generated by python3 -m luar_quad.records document from the summary that make",
             "   band_quadrature writes. Edit the generator, not this file.", ""]
    lines += paragraph("The superharmonic coupling weakens as the tank swing grows, and the swing rises with "
                       "frequency, so we record the settled quadrature error at every band code and tune level "
                       f"at the four corners. The band bench holds only the picked code's 0.2 V and 1.6 V runs "
                       f"to {limit} (row quadrature_band).")
    lines += paragraph(f"Each point is one run from the enable edge with the tune held, trim code {summary['trim']} "
                       "and no mismatch. The Q tank takes the I tank's start-up noise 11.4 fs later, so the cores "
                       "start 0.01 degree from in phase and e leaves the in-phase point only once the swing "
                       f"holds. Every figure is read over the last 20 ns of a {first} run. Where that window "
                       "starts before the run's start-up time plus five pull-in time constants, the point is run "
                       f"again for {second}, and a point that has still not settled is listed as not settled and "
                       "is not read.")
    lines += paragraph(f"These tables come from make band_quadrature (records/band_quadrature.toml) at {made}. "
                       "They are transistor runs in which the drawn cells are simulated from their extracted "
                       "layout, and the inductors, the bias block and the buffers from their schematics.")
    lines += ["The columns are:", ""]
    for item in ("e, the signed quadrature error at the buffer outputs over the last 20 cycles, and the "
                 "sequence, +1 when I leads Q.",
                 "the pull-in time constant, fitted to the decay of e once both tank swings hold (held where e "
                 "was already within 0.3 deg of its final value then).",
                 "the start-up time, as the qvco bench defines it (not met where e stays more than 5 deg from "
                 "quadrature).",
                 "the differential peak amplitude and the frequency of the I tank."):
        lines += textwrap.wrap(item, width, initial_indent="- ", subsequent_indent="  ")
    lines += ["", "Misses", "------", ""]
    if misses:
        verb = "has" if len(misses) == 1 else "have"
        lines += paragraph(f"{len(misses)} of {points} points {verb} |e| above {limit}, did not settle or left no "
                           "result:")
        lines += [f"- {miss['corner']}, band code {miss['band']}, {miss['tune']:.1f} V: {miss['reason']}"
                  for miss in misses]
    else:
        lines.append(f"Every one of the {points} points settled with |e| within {limit}.")
    for corner_table in summary["corners"]:
        lines += ["", corner_table["corner"], "-" * len(corner_table["corner"]), ""]
        lines += _rst_table([POINT_HEADINGS] + [_point_row(entry) for entry in corner_table["points"]])
    return "\n".join(lines) + "\n"


def summarize(name, folder):
    """Write folder/summary.json; return it."""
    summary = SUMMARIES[name](gather(name, folder))
    write_json(Path(folder) / SUMMARY, summary, indent=1)
    return summary


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m luar_quad.records")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("tune_curve", help="frequency at each tune level of one band code (SIGNOFF_BAND_CODE)")
    commands.add_parser("trim_curve", help="e at one trim code (SIGNOFF_TRIM_CODE), band code 4, 0.9 V tune")
    commands.add_parser("pushing", help="frequency and start-up at the corner's supply, band 4, trim 8, 0.9 V tune")
    commands.add_parser("untrimmed_spread", help="e of one mismatch seed at trim code 8, band code 4, 0.9 V tune")
    commands.add_parser("band_quadrature", help="e, pull-in, start-up, amplitude and frequency of one band code "
                                               "(SIGNOFF_BAND_CODE) at one tune (SIGNOFF_TUNE)")
    commands.add_parser("swing_ceiling", help="pull-in and swing at band code 0 and 1.6 V with the tails scaled by "
                                             "SIGNOFF_TAIL_SCALE")
    summary = commands.add_parser("summary", help="gather the run records of a make target into summary.json")
    summary.add_argument("name", choices=NAMES)
    summary.add_argument("folder", help="output folder of the signoff sim run")
    document = commands.add_parser("document", help="write doc/band_quadrature.rst from a band_quadrature summary")
    document.add_argument("summary", help="summary.json of make band_quadrature")
    document.add_argument("out", help="file to write")
    args = parser.parse_args(argv)

    try:
        if args.command == "document":
            try:
                written = json.loads(Path(args.summary).read_text())
            except (OSError, ValueError) as error:
                raise RecordError(f"{args.summary}: cannot read ({error})") from None
            Path(args.out).write_text(band_quadrature_document(written))
            return 0
        if args.command == "band_quadrature":
            corner = corner_from("SIGNOFF_CORNER")
            band = code_from("SIGNOFF_BAND_CODE", "band code", BANDS)
            tune = tune_from("SIGNOFF_TUNE")
            fields = {"corner": corner, "band": band, "tune": tune, "trim": CURVE_TRIM, "commit": commit()}
            return recorded("band_quadrature", fields, band_quadrature_work(band, tune))
        if args.command == "swing_ceiling":
            corner = corner_from("SIGNOFF_CORNER")
            value = os.environ.get("SIGNOFF_TAIL_SCALE")
            scale = float(value) if value else None
            if scale not in TAIL_SCALES:
                raise BenchError(f"SIGNOFF_TAIL_SCALE = {value} is not one of {', '.join(f'{x:g}' for x in TAIL_SCALES)}")
            fields = {"corner": corner, "tail_scale": scale, "band": CEILING_BAND, "tune": CEILING_TUNE,
                      "commit": commit()}
            return recorded("swing_ceiling", fields, swing_ceiling_work(scale))
        if args.command == "summary":
            written = summarize(args.name, args.folder)
            for line in table(written):
                print(line)
            found = failures(written)
            for where, stage, reason in found:
                print(f"failed ({stage}) at {where}: {reason}", file=sys.stderr)
            # not settling is a result; a run that left no result is not
            return 1 if any(stage in ("simulation", "unfinished", "missing") for _, stage, _ in found) else 0
        if args.command == "tune_curve":
            band = code_from("SIGNOFF_BAND_CODE", "band code", BANDS)
            return recorded("tune_curve", {"band": band, "trim": CURVE_TRIM}, tune_curve_work(band))
        if args.command == "trim_curve":
            trim = code_from("SIGNOFF_TRIM_CODE", "trim code", TRIMS)
            return recorded("trim_curve", {"trim": trim, "band": QUADRATURE_BAND, "tune_v": QUADRATURE_TUNE},
                            quadrature_work(trim))
        if args.command == "untrimmed_spread":
            seed = code_from("SIGNOFF_SEED", "mismatch seed")
            return recorded("untrimmed_spread", {"seed": seed, "trim": UNTRIMMED_TRIM, "band": QUADRATURE_BAND,
                                                 "tune_v": QUADRATURE_TUNE}, quadrature_work(UNTRIMMED_TRIM))
        if not os.environ.get("SIGNOFF_VDD"):
            raise BenchError("SIGNOFF_VDD is not set, so this run has no supply")
        vdd = float(os.environ["SIGNOFF_VDD"])
        return recorded("pushing", {"vdd": vdd}, pushing_work(vdd))
    except (BenchError, RecordError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
