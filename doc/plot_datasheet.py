import argparse
import csv
import math
import os
import sys
import tomllib

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from matplotlib.lines import Line2D

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import measure  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
STARTUP_CORNERS = ["tt", "ss_cold"]
MODE_CORNERS = ["tt", "ss_cold"]
MODE_COLUMNS = ["time", "vout", "v_hl", "v_ready", "v_request", "v_vdig"]
MODE_VIEW_START = 4.5e-6  # after the bias start-up, with the request already high
LINEARITY_CORNERS = ["tt", "ss_cold", "ff_cold"]
COLORS = {"tt": "tab:blue", "ss_cold": "tab:orange", "ss_hot": "tab:red",
          "ff_cold": "tab:green", "ff_hot": "tab:purple"}
LIMITS = os.path.join(HERE, "..", "signoff", "ilmatch.limits.toml")
SIZE = (6, 3.5)
DPI = 90

RAMP_END = 10e-6  # supply source of the startup bench, 0 V to vdd
SETTLE_CHECK = 12e-6  # compared with the value at SETTLE_FINAL by measure.settle_percent
SETTLE_FINAL = 40e-6
VIEW_END = 20e-6


class PlotError(Exception):
    pass


# INPUTS

def read_limits(path):
    try:
        with open(path, "rb") as handle:
            rows = tomllib.load(handle).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PlotError(f"{path}: {error}") from None
    return {row["name"]: row for row in rows}


def limit(limits, name, key):
    if name not in limits or key not in limits[name]:
        raise PlotError(f"{LIMITS}: row {name} has no {key}")
    return float(limits[name][key])


def read_values(path, row):
    """Figures of one row of values.csv, by where they were taken."""
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if not {"row", "where", "value"} <= set(reader.fieldnames or []):
                raise PlotError(f"{path}: header lacks row, where or value")
            lines = [line for line in reader if line["row"] == row]
    except OSError as error:
        raise PlotError(f"{path}: {error.strerror}") from None
    if not lines:
        raise PlotError(f"{path}: no row {row}")
    values = {}
    for line in lines:
        try:
            value = float(line["value"])
        except (TypeError, ValueError):
            value = math.nan
        if not math.isfinite(value):
            raise PlotError(f"{path}: row {row} at {line['where']} has no value")
        values[line["where"]] = value
    return values


def corner_values(path, row):
    values = read_values(path, row)
    missing = [corner for corner in CORNERS if corner not in values]
    if missing:
        raise PlotError(f"{path}: row {row} lacks {', '.join(missing)}")
    return [values[corner] for corner in CORNERS]


def sample_values(path, row, count):
    values = read_values(path, row)
    samples = [values.get(f"tt sample {number}") for number in range(1, count + 1)]
    if None in samples or len(values) != count:
        raise PlotError(f"{path}: row {row} holds {len(values)} figures, not the {count} samples")
    return np.array(samples)


def read_startup(run, corner):
    path = os.path.join(run, "startup", corner, "startup.txt")
    table = measure.read_table(path, ["time", "vgate", "i_m1"])
    if table["time"][-1] < SETTLE_FINAL:
        raise PlotError(f"{path}: ends before {SETTLE_FINAL * 1e6:g} us")
    for name in ("vgate", "i_m1"):
        if np.interp(SETTLE_FINAL, table["time"], table[name]) <= 0:
            raise PlotError(f"{path}: {name} is not positive at {SETTLE_FINAL * 1e6:g} us")
    return table


def read_mode(run, corner):
    """The mode bench's table at a corner, with the gains that measure.py takes from it."""
    folder = os.path.join(run, "mode", corner)
    table = measure.read_table(os.path.join(folder, "mode.txt"), MODE_COLUMNS)
    figures, failures = measure.bench_mode(folder)
    if failures:
        raise PlotError(f"{folder}: operating point outside the guard ({'; '.join(failures)})")
    return table, figures


def read_optional(path, columns):
    """A table that may be absent, with the reason when it cannot be used."""
    if not os.path.isfile(path):
        return None, f"{path} missing"
    try:
        return measure.read_table(path, columns), None
    except measure.TableError as error:
        return None, str(error)


# PLOTS

def finish(figure, axis, bench, output):
    axis.set_title(f"ilmatch extracted core, {bench} of signoff run signoff/ilmatch.toml",
                   fontsize=9)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)
    plt.close(figure)


def plot_noise(noise, nf_max, nf_stretch, output):
    figure, axis = plt.subplots(figsize=SIZE)
    places = np.arange(len(CORNERS))
    axis.bar(places, noise, width=0.55, color=[COLORS[corner] for corner in CORNERS])
    for place, value in zip(places, noise):
        axis.text(place, value + 0.08, f"{value:.2f}", ha="center", fontsize=8)
    axis.axhline(nf_max, color="black", linewidth=1.0, label=f"limit {nf_max:g} dB")
    axis.axhline(nf_stretch, color="black", linewidth=0.8, linestyle="--",
                 label=f"stretch {nf_stretch:g} dB")
    axis.set_xticks(places, CORNERS)
    axis.set_ylim(0, nf_max + 1)
    axis.set_ylabel("noise figure at 2.44 GHz (dB)")
    axis.legend(fontsize=8, loc="upper left")
    finish(figure, axis, "noise bench", output)


def plot_mismatch(samples, typical, output):
    figure, axis = plt.subplots(figsize=SIZE)
    edges = np.arange(np.floor(samples.min() * 10) / 10, samples.max() + 0.1, 0.1)
    axis.hist(samples, bins=edges, color="tab:blue", edgecolor="white",
              label=f"{len(samples)} mismatch samples at tt (mean {samples.mean():.2f} dB, "
                    f"sigma {samples.std(ddof=1):.2f} dB)")
    axis.axvline(typical, color="black", linewidth=1.2,
                 label=f"tt corner without mismatch ({typical:.2f} dB)")
    axis.set_xlabel("gain 2 Vout/Vemf at 2.44 GHz (dB)")
    axis.set_ylabel("samples")
    axis.yaxis.get_major_locator().set_params(integer=True)
    axis.legend(fontsize=8, loc="upper left")
    axis.set_ylim(0, axis.get_ylim()[1] * 1.4)
    finish(figure, axis, "ac bench", output)


def plot_startup(tables, output):
    figure, axis = plt.subplots(figsize=SIZE)
    ramp_time = np.array([0, RAMP_END, VIEW_END])
    axis.plot(ramp_time * 1e6, [0, 1, 1], color="0.5", linewidth=2.5, alpha=0.6,
              label="supply ramp")
    for corner, table in tables.items():
        time = table["time"] * 1e6
        gate_final = np.interp(SETTLE_FINAL, table["time"], table["vgate"])
        current_final = np.interp(SETTLE_FINAL, table["time"], table["i_m1"])
        axis.plot(time, table["vgate"] / gate_final, color=COLORS[corner], linewidth=1.0,
                  label=f"{corner} M1 gate ({gate_final:.3f} V)")
        axis.plot(time, table["i_m1"] / current_final, color=COLORS[corner], linewidth=1.0,
                  linestyle="--", label=f"{corner} M1 current ({current_final * 1e3:.2f} mA)")
    axis.axvline(SETTLE_CHECK * 1e6, color="black", linewidth=0.6, linestyle=":",
                 label="settling checked")
    axis.set_xlim(0, VIEW_END * 1e6)
    axis.set_ylim(-0.05, 1.25)
    axis.set_xlabel("time (us)")
    axis.set_ylabel(f"fraction of value at {SETTLE_FINAL * 1e6:g} us")
    axis.legend(fontsize=7, loc="lower right")
    finish(figure, axis, "startup bench", output)


def plot_mode(runs, output):
    figure, (logic, signal) = plt.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.5), sharex=True,
                                           gridspec_kw={"height_ratios": [1, 2]})
    offsets = {"v_request": 2.0, "v_hl": 1.0, "v_ready": 0.0}
    names = {"v_request": "hl_req", "v_hl": "hl", "v_ready": "ready"}
    for corner, (table, figures) in runs.items():
        time = table["time"] * 1e6
        style = "-" if corner == MODE_CORNERS[0] else "--"
        for column, offset in offsets.items():
            logic.plot(time, offset + 0.8 * table[column] / table["v_vdig"].max(),
                       color=COLORS[corner], linewidth=0.9, linestyle=style)
        signal.plot(time, table["vout"] * 1e3, color=COLORS[corner], linewidth=0.5,
                    label=f"{corner}: HG {figures['gain_db']:.2f} dB, HL {figures['gain_hl_db']:.2f} dB, "
                          f"settling {figures['settle_db']:.3f} dB")
    logic.set_yticks(list(offsets.values()), [names[column] for column in offsets])
    logic.set_ylim(-0.2, 3.0)
    logic.grid(True, linewidth=0.3)
    signal.set_xlim(MODE_VIEW_START * 1e6, max(table["time"][-1] for table, _ in runs.values()) * 1e6)
    inside = [table["vout"][table["time"] >= MODE_VIEW_START] * 1e3 for table, _ in runs.values()]
    signal.set_ylim(min(values.min() for values in inside) - 20, max(values.max() for values in inside) + 60)
    signal.set_xlabel("time (us)")
    signal.set_ylabel("out, tone bursts (mV)")
    signal.legend(fontsize=7, loc="lower left")
    finish(figure, signal, "mode bench", output)


def intercept(table):
    """Input IIP3 and the gains of the slope-1 and slope-3 lines through every point, as the
    model bench takes them."""
    order = np.argsort(table["pin_dbm"])
    pin = table["pin_dbm"][order]
    fundamental_offset = float(np.mean(table["fund_dbm"][order] - pin))
    im3_offset = float(np.mean(table["im3_dbm"][order] - 3 * pin))
    return (fundamental_offset - im3_offset) / 2, fundamental_offset, im3_offset


def plot_linearity(models, transistors, iip3_min, output):
    figure, axis = plt.subplots(figsize=SIZE)
    handles = []
    low = min(float(table["pin_dbm"].min()) for table, _ in models.values())
    for corner, (twotone, compression) in models.items():
        color = COLORS[corner]
        axis.plot(twotone["pin_dbm"], twotone["fund_dbm"], color=color, linewidth=1.2)
        axis.plot(twotone["pin_dbm"], twotone["im3_dbm"], color=color, linewidth=1.2)
        axis.plot(compression["pin_dbm"], compression["pout_dbm"], color=color, linewidth=0.8,
                  linestyle=":")

        iip3, fundamental_offset, im3_offset = intercept(twotone)
        reach = np.array([low, iip3])
        axis.plot(reach, reach + fundamental_offset, color=color, linewidth=0.7, linestyle="--")
        axis.plot(reach, 3 * reach + im3_offset, color=color, linewidth=0.7, linestyle="--")
        axis.plot(iip3, iip3 + fundamental_offset, marker="x", color=color)

        measured = transistors.get(corner)
        if measured is not None:
            axis.plot(measured["pin_dbm"], measured["fund_dbm"], "o", color=color, markersize=3)
            axis.plot(measured["pin_dbm"], measured["im3_dbm"], "s", color=color, markersize=3)
            note = "model and transistors"
        else:
            note = "model only, no transistor table"
        handles.append(Line2D([], [], color=color, label=f"{corner}: IIP3 {iip3:.1f} dBm, {note}"))

    axis.axvline(iip3_min, color="black", linewidth=1.0)
    handles += [Line2D([], [], color="black", linewidth=1.0, label=f"IIP3 limit {iip3_min:g} dBm"),
                Line2D([], [], color="0.3", linestyle=":", label="single tone, model"),
                Line2D([], [], color="0.3", linestyle="--", label="slope 1 and 3 to intercept"),
                Line2D([], [], color="0.3", marker="o", linestyle="", markersize=3,
                       label="transistors, fundamental"),
                Line2D([], [], color="0.3", marker="s", linestyle="", markersize=3,
                       label="transistors, IM3")]
    axis.set_xlabel("input power per tone (dBm)")
    axis.set_ylabel("output power per tone (dBm)")
    axis.legend(handles=handles, fontsize=6, loc="lower right")
    axis.text(0.01, 0.99, "transistor points: two_tone bench of make linearity", fontsize=6,
              transform=axis.transAxes, verticalalignment="top")
    finish(figure, axis, "model bench", output)


# LINEARITY INPUTS

def read_linearity(run, records):
    """Model tables by corner, or None when those of tt are not there."""
    models = {}
    for corner in LINEARITY_CORNERS:
        folder = os.path.join(run, "model", corner)
        twotone = os.path.join(folder, "twotone.txt")
        compression = os.path.join(folder, "compression.txt")
        if not (os.path.isfile(twotone) and os.path.isfile(compression)):
            if corner == "tt":
                return None, {}
            print(f"linearity at {corner}: no model tables, corner left out")
            continue
        models[corner] = (measure.read_table(twotone, ["pin_dbm", "fund_dbm", "im3_dbm"]),
                          measure.read_table(compression, ["pin_dbm", "pout_dbm"]))

    transistors = {}
    for corner in models:
        path = os.path.join(records, "linearity", corner, "twotone.txt")
        table, reason = read_optional(path, ["pin_dbm", "fund_dbm", "im3_dbm"])
        if table is None:
            print(f"linearity at {corner}: model alone ({reason})")
        transistors[corner] = table
    return models, transistors


def main(argv):
    parser = argparse.ArgumentParser(
        description="Datasheet plots from the tables of a finished signoff run.")
    parser.add_argument("--run", default="build/signoff/ilmatch/spec")
    parser.add_argument("--records", default="build/records")
    parser.add_argument("--output", default="doc")
    arguments = parser.parse_args(argv)
    values = os.path.join(arguments.run, "values.csv")

    # Read every table first, so a missing one leaves no plot half updated.
    try:
        limits = read_limits(LIMITS)
        noise = corner_values(values, "nf")
        typical_gain = read_values(values, "gain").get("tt")
        if typical_gain is None:
            raise PlotError(f"{values}: row gain has no tt figure")
        samples = sample_values(values, "gain_mismatch",
                                int(limit(limits, "gain_mismatch", "samples")))
        startup = {corner: read_startup(arguments.run, corner) for corner in STARTUP_CORNERS}
        models, transistors = read_linearity(arguments.run, arguments.records)
        modes = {corner: read_mode(arguments.run, corner) for corner in MODE_CORNERS}
        nf_max = limit(limits, "nf", "max")
        nf_stretch = limit(limits, "nf_stretch", "max")
        iip3_min = limit(limits, "iip3", "min")
    except (PlotError, measure.TableError) as error:
        print(f"plot_datasheet.py: {error}", file=sys.stderr)
        return 1

    folder = arguments.output
    os.makedirs(folder, exist_ok=True)
    plot_noise(noise, nf_max, nf_stretch, os.path.join(folder, "nf_corners.png"))
    plot_mismatch(samples, typical_gain, os.path.join(folder, "gain_mismatch.png"))
    plot_startup(startup, os.path.join(folder, "startup.png"))
    plot_mode(modes, os.path.join(folder, "mode_change.png"))
    if models is None:
        print("linearity.png skipped: no model tables at tt in "
              f"{os.path.join(arguments.run, 'model')}")
    else:
        plot_linearity(models, transistors, iip3_min, os.path.join(folder, "linearity.png"))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
