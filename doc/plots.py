"""Draws the datasheet curves doc/curve_*.png from the record summaries under build/records.

Run from the project root after the records: make datasheet_plots. The runs behind each curve:
  trim_curve, pushing, untrimmed_spread                make targets of the same names, transistors
  band_quadrature                                       make band_quadrature, transistors at four corners, also
                                                        the tune curve from its tt points
  model                                                 make model_records, the Verilog-A model
  noise                                                 make noise_record, .noise and Leeson's equation
"""

import json
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

RECORDS = Path("build/records")
OUT = Path("doc")
BOLTZMANN = 1.380649e-23
SIZE = (5.0, 3.2)


def summary(name):
    path = RECORDS / name / "summary.json"
    if not path.is_file():
        raise SystemExit(f"{path} is missing; run make {name if name != 'model' else 'model_records'} first")
    return json.loads(path.read_text())


def save(figure, name):
    figure.tight_layout()
    figure.savefig(OUT / f"curve_{name}.png", dpi=110)
    plt.close(figure)
    print(f"doc/curve_{name}.png")


def settled(entries, key):
    return [(entry[key], entry["error_deg"]) for entry in entries if "failure" not in entry]


# FREQUENCY AGAINST TUNE

def tune_curve(model):
    record = summary("band_quadrature")
    typical = next((table for table in record["corners"] if table["corner"] == "tt"), None)
    if typical is None:
        raise SystemExit("the band_quadrature summary has no tt corner")
    figure, axes = plt.subplots(figsize=SIZE)
    colours = plt.cm.viridis([code / 7 for code in range(8)])
    for band, colour in enumerate(colours):
        points = [(entry["tune"], entry["frequency_ghz"]) for entry in typical["points"]
                  if entry["band"] == band and "failure" not in entry]
        if points:
            axes.plot(*zip(*points), "o-", color=colour, markersize=3, label=f"{band}")
        modelled = [(tune, run["frequency_ghz"]) for tune, run in model["tune_curve"][str(band)] if "failed" not in run]
        if modelled:
            axes.plot(*zip(*modelled), "x", color=colour, markersize=5)
    axes.axhspan(2.38, 2.50, color="0.9", zorder=0)
    axes.set_xlabel("tune (V)")
    axes.set_ylabel("frequency (GHz)")
    failed = [f"{band} at {tune} V" for band, runs in model["tune_curve"].items() for tune, run in runs if "failed" in run]
    axes.set_title("band codes at tt, transistors (o, make band_quadrature) and model (x)"
                   + (f"\nno model point: {', '.join(failed)}" if failed else ""), fontsize=8)
    axes.legend(title="band", fontsize=6, title_fontsize=7, ncol=2, loc="upper left")
    save(figure, "tune")


# QUADRATURE OVER BAND AND TUNE

def band_quadrature():
    record = summary("band_quadrature")
    figure, axes = plt.subplots(2, len(record["corners"]), figsize=(2.6 * len(record["corners"]), 4.6),
                                sharex=True, sharey="row", squeeze=False)
    colours = plt.cm.viridis([code / 7 for code in range(8)])
    for column, corner_table in enumerate(record["corners"]):
        error_axes, pullin_axes = axes[0][column], axes[1][column]
        for band, colour in enumerate(colours):
            points = [entry for entry in corner_table["points"] if entry["band"] == band]
            settled = [entry for entry in points if "failure" not in entry]
            error_axes.plot([entry["tune"] for entry in settled], [entry["error_deg"] for entry in settled], "o-",
                            color=colour, markersize=3, label=f"{band}")
            fitted = [entry for entry in settled if entry["pullin_ns"] is not None]
            pullin_axes.plot([entry["tune"] for entry in fitted], [entry["pullin_ns"] for entry in fitted], "o-",
                             color=colour, markersize=3)
            missed = [entry["tune"] for entry in points if "failure" in entry]
            error_axes.plot(missed, [0] * len(missed), "x", color="red", markersize=6)
        for limit in (-record["limit_deg"], record["limit_deg"]):
            error_axes.axhline(limit, color="0.6", linewidth=0.6, linestyle=":")
        error_axes.set_yscale("symlog", linthresh=1)
        error_axes.set_title(corner_table["corner"], fontsize=9)
        pullin_axes.set_xlabel("tune (V)")
    axes[0][0].set_ylabel("e (deg)")
    axes[1][0].set_ylabel("pull-in (ns)")
    axes[0][0].legend(title="band", fontsize=6, title_fontsize=7, ncol=2, loc="best")
    commits = ", ".join(record["commits"])
    figure.suptitle(f"make band_quadrature, transistors, extracted core, trim code {record['trim']}; red x: not settled "
                    f"or no result\nat {commits}", fontsize=8)
    save(figure, "band_quadrature")


# E AGAINST TRIM CODE

def trim_curve(model):
    record = summary("trim_curve")
    figure, axes = plt.subplots(figsize=SIZE)
    points = settled(record["codes"], "trim")
    axes.plot(*zip(*points), "o-", markersize=3, label="transistors, buffer outputs")
    failed = [entry["trim"] for entry in record["codes"] if "failure" in entry]
    for code in failed:
        axes.axvline(code, color="red", linewidth=0.8, linestyle=":")
    modelled = [(code, run["error_deg"]) for code, run in model["trim_curve"][str(record["tune_v"])]
                if "error_deg" in run]
    axes.plot(*zip(*modelled), "x--", markersize=4, label="model, tanks")
    axes.axhline(0, color="0.6", linewidth=0.6)
    axes.set_xlabel("trim code")
    axes.set_ylabel("e (deg)")
    axes.set_title(f"tt, band {record['band']}, {record['tune_v']} V tune, no mismatch"
                   + (", red: not settled" if failed else ""), fontsize=9)
    axes.legend(fontsize=7)
    save(figure, "trim")


# UNTRIMMED SPREAD

def untrimmed_spread():
    record = summary("untrimmed_spread")
    errors = [error for _, error in settled(record["seeds"], "seed")]
    figure, axes = plt.subplots(figsize=SIZE)
    axes.hist(errors, bins=12, color="tab:blue", edgecolor="white")
    spread = record["spread"]
    text = (f"{record['settled']} of {len(record['seeds'])} seeds settled\n"
            f"mean {spread['mean_deg']:+.2f} deg, sigma {spread['sigma_deg']:.2f} deg")
    if record["failed_seeds"]:
        text += "\nnot settled: " + ", ".join(str(seed) for seed in record["failed_seeds"])
    axes.text(0.02, 0.97, text, transform=axes.transAxes, va="top", fontsize=7)
    axes.set_xlabel("e at trim code 8 (deg)")
    axes.set_ylabel("seeds")
    axes.set_title(f"untrimmed, tt, band {record['band']}, {record['tune_v']} V tune, transistors", fontsize=9)
    save(figure, "untrimmed")


# SUPPLY PUSHING AND START-UP

def pushing():
    record = summary("pushing")
    supplies = [(entry["vdd"], entry["frequency_ghz"] * 1e3) for entry in record["supplies"] if "frequency_ghz" in entry]
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(*zip(*supplies), "o-")
    axes.set_xlabel("vdd (V)")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title(f"tt, band {record['band']}, trim {record['trim']}, {record['tune_v']} V tune: "
                   f"{record['pushing']['fit_mhz_per_v']:+.1f} MHz/V", fontsize=9)
    save(figure, "pushing")

    startup = record["startup"]
    step = startup["step_ps"] * 1e-3
    time = [step * index for index in range(len(startup["tank_i_v"]))]
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(time, startup["tank_i_v"], linewidth=0.5, label="I tank")
    axes.plot(time, startup["tank_q_v"], linewidth=0.5, label="Q tank")
    axes.axvline(startup["enable_ns"], color="0.5", linewidth=0.8, linestyle=":")
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("differential tank voltage (V)")
    axes.set_title(f"start-up at tt, {startup['vdd']} V, enable at {startup['enable_ns']} ns", fontsize=9)
    axes.legend(fontsize=7, loc="lower right")
    save(figure, "startup")


# PHASE NOISE

def phase_noise():
    record = summary("noise")
    offsets = [10 ** (4 + step / 10) for step in range(41)]
    carrier, quality = record["carrier_hz"], record["loaded_q"]
    floor = 2 * record["noise_factor"] * BOLTZMANN * record["kelvin"] / record["tank_power_w"]
    levels = [10 * math.log10(floor * (1 + (carrier / (2 * quality * offset)) ** 2)) for offset in offsets]
    figure, axes = plt.subplots(figsize=SIZE)
    axes.semilogx(offsets, levels)
    axes.plot([1e6], [-110], "rv")
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L (dBc/Hz)")
    axes.set_title(f"estimate at tt: F {record['noise_factor']:.2f}, Q {quality:.1f}, no flicker term",
                   fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    save(figure, "phase_noise")


# MODEL: E AGAINST TANK MISMATCH

def mismatch(model):
    figure, axes = plt.subplots(figsize=SIZE)
    untrimmed = [(pct, run["error_deg"]) for pct, run, _ in model["mismatch"] if "error_deg" in run]
    trimmed = [(pct, search["error_deg"]) for pct, _, search in model["mismatch"] if "error_deg" in search]
    axes.plot(*zip(*untrimmed), "o-", markersize=3, label="trim code 8")
    axes.plot(*zip(*trimmed), "s-", markersize=3, label="model's own trim code")
    axes.axhspan(-1, 1, color="0.9", zorder=0)
    axes.set_xlabel("Q tank charge over I tank charge, less one (%)")
    axes.set_ylabel("e of the tanks (deg)")
    axes.set_title("model at tt, band 4, 0.9 V tune", fontsize=9)
    axes.legend(fontsize=7)
    save(figure, "mismatch")


def main(names):
    model = summary("model")
    drawers = {"tune": lambda: tune_curve(model), "band_quadrature": band_quadrature,
               "trim": lambda: trim_curve(model),
               "untrimmed": untrimmed_spread, "pushing": pushing, "noise": phase_noise,
               "mismatch": lambda: mismatch(model)}
    for name in names or drawers:
        drawers[name]()


if __name__ == "__main__":
    main(sys.argv[1:])
