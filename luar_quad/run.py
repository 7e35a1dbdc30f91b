"""Command benches of the macro: band pick, trimmed quadrature and the phase-noise estimate."""

import argparse
import functools
import json
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from . import band, measure, table, trim
from .bench import ROOT, TEMPLATE, BenchError, deck, environment_file, simulate

ENABLE_NS = 5.05          # 50% point of the enable edge in the qvco deck
TABLE = ROOT / "trim" / "codes.json"
RESULTS = ROOT / "build" / "trim"
LEVELS = [ROOT / "spice" / "luar_quad.spice", ROOT / "spice" / "lq_inductor.spice", ROOT / "spice" / "lq_cs_inductor.spice"]
BOLTZMANN = 1.380649e-23
COIL_HENRY = 3.0e-9       # across the tank, from lq_inductor

# BAND RUN
# One run at 0.2 V and one at 1.6 V tune, each read over its last 20 ns. A tune step inside
# one run would leave the varactor gates settling with a 40 ns time constant, and a window 40 ns
# after the step read 10 MHz low. A frequency or swing is read only from a window in settled
# quadrature, so a run that has not settled by BAND_STOP is repeated from the enable edge at
# BAND_STOP_LONG.
BAND_TUNES = (0.2, 1.6)
BAND_STOP = "115n"
BAND_STOP_LONG = "300n"
BAND_WINDOW_NS = 20.0
NOT_SETTLED = (measure.SettlingError, measure.WindowError, measure.PullinError)


# TRIMMED RUNS
# One run at each tune, each long enough for start-up, five pull-in time constants and the
# window. On the extracted core the time constant reaches 22 ns at tt under mismatch, and
# seeds 5 and 8 at code 8 needed 283 and 293 ns before their window, so 200 and 280 ns were
# too short. A start that lands near the unstable in-phase or antiphase point leaves it over
# hundreds of ns (seed 8 at code 9 sat at -176 degrees for 300 ns), so a run whose window
# comes before it settles is repeated at TRIM_STOP_LONG. A tune step inside one run moves
# every varactor gate of a bank together, and the I/Q difference of their 20 ns recovery
# holds e off its final value for over 100 ns.
TRIM_TUNES = (0.9, 0.2, 1.6)
TRIM_STOP = "360n"
TRIM_STOP_LONG = "720n"
UNTRIMMED_BAND = 4
UNTRIMMED_TRIM = 8


def folder():
    return Path(os.environ.get("SIGNOFF_DIR") or ".").resolve()


def peak_device(log):
    values = [float(value) for value in re.findall(r"(?m)^peak_device_v = (\S+)", log)]
    if not values:
        raise BenchError("the run printed no peak_device_v")
    return max(values)


@dataclass
class BandReading:
    frequency_ghz: float
    buffer_swing_vpp: float
    error_deg: float            # signed
    sequence: int
    pullin_ns: object           # None where e held within 0.3 deg of final once the swing settled
    settled_ns: float
    startup_ns: object          # None where start-up is not met
    amplitude_i_v: float        # differential peak
    amplitude_q_v: float


def band_reading(path, window_ns=BAND_WINDOW_NS):
    """Frequency, smallest buffer swing and signed e over the last window_ns of a fixed-tune
    run, once its window is found in settled quadrature."""
    waves = measure.read_wrdata(path)
    time = waves.time
    tank_i, tank_q, out_i, out_q = measure.macro_signals(waves)
    stop = time[-1]
    start = stop - window_ns * 1e-9

    pullin = measure.fitted_pullin(time, tank_i, tank_q, out_i, out_q, ENABLE_NS)
    error, sequence = measure.settled_error(time, out_i, out_q, start=start)
    startup, _, settled = measure.check_settled(time, tank_i, tank_q, out_i, out_q, ENABLE_NS,
                                                start * 1e9 - ENABLE_NS, pullin)

    measure.steady_swing(time, {"I": tank_i, "Q": tank_q}, start, stop)
    outputs = measure.buffer_outputs(waves, out_i, out_q)
    return BandReading(measure.frequency(time, tank_i, start, stop) * 1e-9,
                       measure.buffer_swing(time, outputs, start, stop)[0], error, sequence, pullin, settled,
                       startup, measure.amplitude(time, tank_i, start, stop), measure.amplitude(time, tank_q, start, stop))


def band_tune_run(code, tune, where):
    """Reading and peak device voltage of one band code at one fixed tune."""
    tag = str(tune).replace(".", "p")
    for stop, suffix in ((BAND_STOP, ""), (BAND_STOP_LONG, "_long")):
        run_folder = where / f"band_{code}_{tag}{suffix}"
        stimulus = {"tune_a": tune, "tune_b": tune, "tune_c": tune, "t_stop": stop}
        log = simulate(deck({"band_code": code, **stimulus}), run_folder, "band")
        try:
            return band_reading(run_folder / "qvco.dat"), peak_device(log)
        except NOT_SETTLED as problem:
            if stop == BAND_STOP_LONG:
                raise BenchError(f"band code {code} at {tune} V is not in settled quadrature over the last "
                                 f"{BAND_WINDOW_NS:g} ns of {BAND_STOP} or of {BAND_STOP_LONG}, so no frequency "
                                 f"or swing is read from it ({problem})") from None
        except measure.MeasureError as problem:
            raise BenchError(f"band code {code} at {tune} V: {problem}") from None


@dataclass
class BandRun:
    f_low_ghz: float
    f_high_ghz: float
    buffer_swing_vpp: float     # smallest of the two runs
    peak_device_v: float
    readings: dict              # tune: BandReading

    @property
    def phase_error_deg(self):
        return max(abs(reading.error_deg) for reading in self.readings.values())


def band_run(code, where):
    """Both fixed-tune runs of one band code."""
    found = {tune: band_tune_run(code, tune, where) for tune in BAND_TUNES}
    readings = {tune: reading for tune, (reading, _) in found.items()}
    low, high = (readings[tune].frequency_ghz for tune in BAND_TUNES)
    return BandRun(low, high, min(reading.buffer_swing_vpp for reading in readings.values()),
                   max(peak for _, peak in found.values()), readings)


def band_bench(args):
    where, runs = folder(), {}

    def run(code):
        runs[code] = band_run(code, where)
        return runs[code].f_low_ghz, runs[code].f_high_ghz

    picked = band.pick(run)
    for code, (f_low, f_high) in picked.windows.items():
        print(f"window_{code}_low_ghz = {f_low:.6g}")
        print(f"window_{code}_high_ghz = {f_high:.6g}")
    if not picked.covers:
        print(f"band: no code covers 2.38 to 2.50 GHz; code {picked.code} comes closest", file=sys.stderr)
    chosen = runs[picked.code]
    print(f"band_code = {picked.code}")
    print(f"f_low_ghz = {picked.f_low_ghz:.6g}")
    print(f"f_high_ghz = {picked.f_high_ghz:.6g}")
    print(f"buffer_swing_vpp = {chosen.buffer_swing_vpp:.6g}")
    for tune, reading in chosen.readings.items():
        print(f"error_{str(tune).replace('.', 'p')}_deg = {reading.error_deg:.6g}")
    print(f"phase_error_deg = {chosen.phase_error_deg:.6g}")
    print(f"peak_device_v = {chosen.peak_device_v:.6g}")


# TRIMMED QUADRATURE

def stimulus_file(where):
    """The trimmed stimulus as a file of its own, so that the table digest covers it."""
    path = where / "trimmed_stimulus.txt"
    path.write_text(json.dumps({"tunes": TRIM_TUNES, "t_stop": TRIM_STOP, "t_stop_long": TRIM_STOP_LONG},
                               sort_keys=True) + "\n")
    return path


def current_digest(where):
    netlist = environment_file("SIGNOFF_NETLIST")
    return table.digest([netlist, *LEVELS, TEMPLATE, stimulus_file(where)], decks=[netlist, TEMPLATE])


@functools.lru_cache(maxsize=None)
def tune_run(band_code, trim_code, tune, where):
    """Segment of one run at a fixed tune from the enable edge, and its peak device voltage.
    The search asks for the 0.9 V run of a code twice, and runs it once."""
    name = f"trim_{band_code}_{trim_code}_{str(tune).replace('.', 'p')}"
    for stop, run_folder in ((TRIM_STOP, where / name), (TRIM_STOP_LONG, where / f"{name}_long")):
        stimulus = {"tune_a": tune, "tune_b": tune, "tune_c": tune, "t_stop": stop}
        log = simulate(deck({"band_code": band_code, "trim_code": trim_code, **stimulus}), run_folder, "trimmed")
        try:
            return measure.segments(run_folder / "qvco.dat", ENABLE_NS, ())[0], peak_device(log)
        except measure.WindowError:
            if stop == TRIM_STOP_LONG:
                raise


def trimmed_run(band_code, trim_code, where):
    """Per tune: the run's segment (signed e, sequence, imbalance), and the peak device voltage."""
    found = {tune: tune_run(band_code, trim_code, tune, where) for tune in TRIM_TUNES}
    return {tune: segment for tune, (segment, _) in found.items()}, max(peak for _, peak in found.values())


def trimmed_bench(args):
    where = folder()
    seed = os.environ.get("SIGNOFF_SEED") or ""
    if not seed:
        raise BenchError("the trimmed bench needs a mismatch seed (SIGNOFF_SEED)")
    digest = current_digest(where)

    if args.mode == "search":
        runs = {}

        def band_window(code):
            runs[code] = band_run(code, where)
            return runs[code].f_low_ghz, runs[code].f_high_ghz

        picked = band.pick(band_window)

        def evaluate(code):
            segments, _ = trimmed_run(picked.code, code, where)
            return {tune: segment.error_deg for tune, segment in segments.items()}

        def at_centre(code):
            return tune_run(picked.code, code, trim.SEARCH_TUNE, where)[0].error_deg

        found = trim.search(evaluate, at_centre=at_centre)
        entry = {"band": picked.code, "trim": found.code, "worst_deg": found.worst_deg}
        store = RESULTS / f"seed_{seed}.json"
        store.parent.mkdir(parents=True, exist_ok=True)
        store.write_text(json.dumps({"digest": digest, "seed": int(seed), **entry,
                                     "calls": [[code, errors] for code, errors in found.calls]}) + "\n")
        print(f"trim_code = {found.code}")
        print(f"band_code = {picked.code}")
        print(f"phase_error_deg = {found.worst_deg:.6g}")
        return

    if args.mode == "untrimmed":
        segments, peak = trimmed_run(UNTRIMMED_BAND, UNTRIMMED_TRIM, where)
        record = {"seed": int(seed), "band": UNTRIMMED_BAND, "trim": UNTRIMMED_TRIM,
                  "tunes": {str(tune): {"error_deg": segment.error_deg, "tank_error_deg": segment.tank_error_deg,
                                        "balance_db": segment.balance_db, "sequence": segment.sequence,
                                        "pullin_ns": segment.pullin_ns}
                            for tune, segment in segments.items()}}
        (where / "untrimmed.json").write_text(json.dumps(record) + "\n")
        for tune, segment in segments.items():
            tag = str(tune).replace(".", "p")
            print(f"untrimmed_{tag}_deg = {segment.error_deg:.6g}")
            print(f"tank_{tag}_deg = {segment.tank_error_deg:.6g}")
            print(f"balance_{tag}_db = {segment.balance_db:.6g}")
        print(f"peak_device_v = {peak:.6g}")
        return

    entry = table.lookup(table.load(TABLE), seed, digest)
    segments, peak = trimmed_run(entry["band"], entry["trim"], where)
    for tune, segment in segments.items():
        print(f"error_{str(tune).replace('.', 'p')}_deg = {segment.error_deg:.6g}")
    print(f"phase_error_deg = {max(abs(segment.error_deg) for segment in segments.values()):.6g}")
    print(f"amplitude_imbalance_db = {max(segment.imbalance_db for segment in segments.values()):.6g}")
    # each tune starts on its own, so each run settles into a sequence of its own; e is the same in both
    print(f"sequence = {segments[trim.SEARCH_TUNE].sequence}")
    for tune, segment in segments.items():
        print(f"sequence_{str(tune).replace('.', 'p')} = {segment.sequence}")
    print(f"peak_device_v = {peak:.6g}")


def merge_table(args):
    """Gather the search results of every seed into the committed table."""
    results = [json.loads(path.read_text()) for path in sorted(Path(args.results).glob("seed_*.json"))]
    seeds = {result["seed"] for result in results}
    wanted = set(range(1, args.seeds + 1))
    if not seeds or not seeds <= wanted or seeds != wanted and not args.partial:
        raise BenchError(f"trim search results cover seeds {sorted(seeds)}, not 1 to {args.seeds}")
    if seeds != wanted:
        print(f"merge: no search result for seeds {sorted(wanted - seeds)}, which stay out of the table", file=sys.stderr)
    digests = {result["digest"] for result in results}
    if len(digests) != 1:
        raise BenchError("trim search results were made from different netlists; run make trim again")
    table.save(args.table, digests.pop(), {result["seed"]: result for result in results})


def untrimmed_summary(args):
    """Spread of e at trim code 8 over the seeds of a make untrimmed run, per tune, with the
    AM-to-PM coefficient as the slope of tank e against the signed I/Q imbalance."""
    records = [json.loads(path.read_text()) for path in sorted(Path(args.results).rglob("untrimmed.json"))]
    if not records:
        raise BenchError(f"no untrimmed.json under {args.results}")
    records.sort(key=lambda record: record["seed"])
    tunes = sorted(records[0]["tunes"], key=float)
    print("seed  " + "  ".join(f"e at {tune} V" for tune in tunes) + "  change across tune")
    changes = []
    for record in records:
        errors = [record["tunes"][tune]["error_deg"] for tune in tunes]
        changes.append(max(errors) - min(errors))
        print(f"{record['seed']:4d}  " + "  ".join(f"{error:+9.2f}" for error in errors) + f"  {changes[-1]:9.2f}")
    for tune in tunes:
        errors = [record["tunes"][tune]["error_deg"] for record in records]
        tank = [record["tunes"][tune]["tank_error_deg"] for record in records]
        balance = [record["tunes"][tune]["balance_db"] for record in records]
        line = (f"{tune} V: e mean {sum(errors) / len(errors):+.2f} deg, sigma {_sigma(errors):.2f} deg, "
                f"{min(errors):+.2f} to {max(errors):+.2f}; imbalance sigma {_sigma(balance):.3f} dB")
        if len(records) > 2 and _sigma(balance) > 0:
            slope, correlation = _fit(balance, tank)
            line += f"; tank e {slope:+.1f} deg/dB (correlation {correlation:+.2f})"
        print(line)
    print(f"change of e across tune: mean {sum(changes) / len(changes):.2f} deg, worst {max(changes):.2f} deg")


def _sigma(values):
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / max(len(values) - 1, 1))


def _fit(x, y):
    mean_x, mean_y = sum(x) / len(x), sum(y) / len(y)
    sxy = sum((a - mean_x) * (b - mean_y) for a, b in zip(x, y))
    sxx = sum((a - mean_x) ** 2 for a in x)
    syy = sum((b - mean_y) ** 2 for b in y)
    return sxy / sxx, sxy / math.sqrt(sxx * syy) if syy > 0 else 0.0


# PHASE NOISE

NOISE_CONTROL = [
    "noise v(xdut.tank_ip,xdut.tank_in) iprobe lin 1 2.44g 2.44g",
    "print inoise_spectrum",
    "alter ven pwl = [ 0 0 1 0 ]",
    "noise v(xdut.tank_ip,xdut.tank_in) iprobe lin 1 2.44g 2.44g",
    "print inoise_spectrum",
]


def noise_bench(args):
    """Leeson's equation with the noise factor from .noise of the core at its balanced bias.

    The small-signal noise at balance stands for the cycle average of a switching core, so the
    figure is an estimate. F is the enabled core's tank noise current over the idle tank's, whose
    noise also gives the loaded parallel resistance and Q. Swing and frequency come from a 100 ns run.
    """
    where = folder()
    log = simulate(deck({"t_stop": "105n"}), where / "swing", "noise_swing")
    waves = measure.read_wrdata(where / "swing" / "qvco.dat")
    time = waves.time
    tank = waves.differential("tank_ip", "tank_in")
    start = time[-1] - 20e-9
    amplitude = measure.swing(time, tank, start) / 2
    carrier = measure.frequency(time, tank, start)

    enabled = deck({}, control=[f"alter ven pwl = [ 0 {os.environ.get('SIGNOFF_VDD', '1.8')} 1 {os.environ.get('SIGNOFF_VDD', '1.8')} ]", *NOISE_CONTROL])
    text = simulate(enabled, where / "noise", "noise")
    densities = [float(value) for value in re.findall(r"(?m)^inoise_spectrum = (\S+)", text)]
    if len(densities) != 2 or min(densities) <= 0:
        raise BenchError(f"the noise run printed {len(densities)} usable densities, not two")
    core, idle = densities
    kelvin = float(os.environ.get("SIGNOFF_TEMP", "27")) + 273.15
    parallel = 4 * BOLTZMANN * kelvin / idle ** 2
    quality = parallel / (2 * math.pi * carrier * COIL_HENRY)
    factor = (core / idle) ** 2
    power = amplitude ** 2 / (2 * parallel)
    offset = 1e6
    phase_noise = 10 * math.log10(2 * factor * BOLTZMANN * kelvin / power * (1 + (carrier / (2 * quality * offset)) ** 2))
    (where / "noise.json").write_text(json.dumps({"carrier_hz": carrier, "noise_factor": factor, "loaded_q": quality,
                                                  "tank_power_w": power, "kelvin": kelvin}) + "\n")
    print(f"carrier_ghz = {carrier * 1e-9:.6g}")
    print(f"noise_factor = {factor:.6g}")
    print(f"loaded_q = {quality:.6g}")
    print(f"tank_power_mw = {power * 1e3:.6g}")
    print(f"phase_noise_dbc = {phase_noise:.6g}")
    print(f"peak_device_v = {peak_device(log):.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m luar_quad.run")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("band", help="pick the band code at this corner")
    trimmed = commands.add_parser("trimmed", help="quadrature of one mismatch seed at its stored codes")
    trimmed.add_argument("--mode", choices=("check", "search", "untrimmed"), default="check",
                         help="search finds and stores the codes of this seed instead; untrimmed records e "
                              "at band code 4 and trim code 8")
    commands.add_parser("noise", help="phase noise from .noise and Leeson's equation")
    merge = commands.add_parser("merge", help="write trim/codes.json from the search results")
    merge.add_argument("--seeds", type=int, default=10)
    merge.add_argument("--results", default=RESULTS, help="folder of the seed_N.json search results")
    merge.add_argument("--table", default=TABLE, help="table to write")
    merge.add_argument("--partial", action="store_true", help="write the seeds that have results, naming the others")
    summary = commands.add_parser("untrimmed-summary", help="spread of the untrimmed e of a make untrimmed run")
    summary.add_argument("results", help="output folder of the untrimmed run")
    args = parser.parse_args(argv)
    try:
        {"band": band_bench, "trimmed": trimmed_bench, "noise": noise_bench, "merge": merge_table,
         "untrimmed-summary": untrimmed_summary}[args.command](args)
    except (BenchError, measure.MeasureError, table.TableError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
