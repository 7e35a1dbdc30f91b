import argparse
import json
import os
import sys
from pathlib import Path

import numpy as np

from . import measure, run
from .bench import BenchError, deck, simulate

RECORD = "record.json"
SUMMARY = "summary.json"
NAMES = ("tune_curve", "trim_curve", "pushing", "untrimmed_spread")
KEYS = {"tune_curve": "band", "trim_curve": "trim", "pushing": "vdd", "untrimmed_spread": "seed"}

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
        key = record[KEYS[name]]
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


SUMMARIES = {"tune_curve": tune_curve_summary, "trim_curve": trim_curve_summary,
             "pushing": pushing_summary, "untrimmed_spread": untrimmed_summary}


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


def table(summary):
    name = summary["record"]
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
    summary = commands.add_parser("summary", help="gather the run records of a make target into summary.json")
    summary.add_argument("name", choices=NAMES)
    summary.add_argument("folder", help="output folder of the signoff sim run")
    args = parser.parse_args(argv)

    try:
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
