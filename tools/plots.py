#!/usr/bin/env python3
# ----------------------------------------------------------------------
# plots.py   datasheet plots from signoff run folders
# ----------------------------------------------------------------------
"""Draws the datasheet's PNGs into doc/ from a signoff run, the model
bench's files and the gain-code run. A plot whose input is missing fails
the script unless --skip names it."""
import argparse
import csv
import io
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
for folder in (ROOT, ROOT / "benches", ROOT / "tools"):
    sys.path.insert(0, str(folder))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402

import convert  # noqa: E402
import results_table  # noqa: E402
import trim_range_post  # noqa: E402
from lazyslope import measure, search, testbench  # noqa: E402

PLOTS = ("spectrum", "transfer", "trim", "gains", "layout")
CORNERS = results_table.CORNERS
COLOURS = {"typ": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
SIZE = (5.0, 3.0)
DPI = 110
LIMIT_BYTES = 100_000


class PlotError(Exception):
    """An input of a plot is missing or does not agree with its run."""


def save(figure, path):
    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    pyplot.close(figure)
    path.write_bytes(buffer.getvalue())
    print(f"wrote {path} ({path.stat().st_size // 1000} kB)")


def single_run(folder, bench, corner):
    runs = results_table.run_folders(folder, bench, corner)
    if not runs:
        raise PlotError(f"{folder}: no {bench} run at {corner}")
    return runs[0]


def vdd(corner):
    import tomllib
    corners = tomllib.loads(results_table.LIMITS.read_text())["corner"]
    return next(entry["vdd"] for entry in corners if entry["name"] == corner)


def read_csv(path, columns):
    if not path.is_file():
        raise PlotError(f"{path}: missing (the model bench writes it)")
    with open(path) as handle:
        reader = csv.DictReader(handle)
        if missing := [name for name in columns if name not in (reader.fieldnames or [])]:
            raise PlotError(f"{path}: no column {', '.join(missing)}")
        rows = list(reader)
    if len(rows) < 2:
        raise PlotError(f"{path}: fewer than two rows")
    try:
        return {name: np.array([float(row[name]) for row in rows]) for name in columns}
    except ValueError as error:
        raise PlotError(f"{path}: {error}") from None


# ----------------------------------------------------------------------
# output spectrum
# ----------------------------------------------------------------------

def record_delays(run, corner):
    """dt of the 64 record cycles of a convert_r1 run, in s, checked against the THD it printed."""
    period = 2.5e-9
    chosen_first = search.LEAD + (1 + convert.SEARCH_LEVELS) * search.SLOTS
    chosen = search.staircase(1.0, chosen_first, 9)
    ratio = search.staircase(0.5, chosen[-1][0] + 1, 9)
    first = ratio[-1][0] + 2
    waves = measure.read_waves(run / "record.txt", ["v(outp)", "v(outn)"], end=(first + convert.RECORD) * period * 0.999)
    starts = [(first + index) * period for index in range(convert.RECORD)]
    delays = measure.time_differences(waves["time"], waves["v(outp)"], waves["v(outn)"], vdd(corner) / 2,
                                      starts, period)
    thd = measure.thd_db(delays, convert.SIGNAL_BIN)
    held = results_table.printed(run).get("thd_db")
    if held is None or abs(held - thd) > 0.01:
        raise PlotError(f"{run}: the record reads {thd:.3f} dB here and the bench printed {held} dB, "
                        "so the record cycles are not where this script expects them")
    return delays


def spectrum_db(delays):
    power = np.abs(np.fft.rfft(delays - delays.mean())) ** 2
    return 10 * np.log10(np.maximum(power / power[convert.SIGNAL_BIN], 1e-16))


def plot_spectrum(arguments):
    run = single_run(arguments.run, "convert_r1", "typ")
    delays = record_delays(run, "typ")
    figure, axes = pyplot.subplots(figsize=SIZE)
    bins = np.arange(convert.RECORD // 2 + 1)
    frequency = bins / convert.RECORD * 400
    axes.stem(frequency, spectrum_db(delays), linefmt="tab:blue", markerfmt=".", basefmt=" ",
              bottom=-120, label=f"transistors, THD {measure.thd_db(delays, convert.SIGNAL_BIN):.1f} dB")
    model = arguments.model / "dt_r1.csv"
    if model.is_file():
        data = read_csv(model, ["sample", "dt_model_ps"])
        modelled = data["dt_model_ps"] * 1e-12
        if len(modelled) != convert.RECORD:
            raise PlotError(f"{model}: {len(modelled)} samples, not {convert.RECORD}")
        axes.plot(frequency, spectrum_db(modelled), "x", color="tab:orange",
                  label=f"model, THD {measure.thd_db(modelled, convert.SIGNAL_BIN):.1f} dB")
    elif "model" not in arguments.skip:
        raise PlotError(f"{model}: missing, give --skip model to draw the transistors alone")
    else:
        print("left out: the model's spectrum")
    for harmonic in measure.harmonic_bins(convert.SIGNAL_BIN, convert.RECORD):
        axes.axvline(harmonic / convert.RECORD * 400, color="0.85", linewidth=0.8, zorder=0)
    axes.set_ylim(-110, 5)
    axes.set_xlabel("Frequency, MHz")
    axes.set_ylabel("dBc")
    axes.set_title("dt spectrum, range 1, typ, 193.75 MHz", fontsize=9)
    axes.legend(fontsize=7, loc="lower left")
    save(figure, arguments.doc / "spectrum_r1.png")


# ----------------------------------------------------------------------
# transfer and linearity
# ----------------------------------------------------------------------

def plot_transfer(arguments):
    figure, (upper, lower) = pyplot.subplots(2, 1, figsize=(SIZE[0], 4.2), sharex=False)
    for rank, colour in ((1, "tab:blue"), (2, "tab:green")):
        dt = read_csv(arguments.model / f"dt_r{rank}.csv", ["vin_v", "dt_transistor_ps", "dt_model_ps"])
        inl = read_csv(arguments.model / f"inl_r{rank}.csv", ["vin_v", "inl_lsb", "dnl_lsb"])
        order = np.argsort(dt["vin_v"])
        upper.plot(dt["vin_v"][order], dt["dt_transistor_ps"][order], ".", color=colour, markersize=3,
                   label=f"range {rank}, transistors")
        upper.plot(dt["vin_v"][order], dt["dt_model_ps"][order], "-", color=colour, linewidth=0.8,
                   label=f"range {rank}, model")
        lower.plot(inl["vin_v"], inl["inl_lsb"], "-", color=colour, linewidth=0.8, label=f"range {rank}")
    upper.set_ylabel("dt, ps")
    upper.legend(fontsize=6)
    upper.set_title("dt and model INL against differential input, typ", fontsize=9)
    lower.set_xlabel("Differential input, V")
    lower.set_ylabel("INL, LSB (model)")
    lower.legend(fontsize=6)
    save(figure, arguments.doc / "transfer.png")


# ----------------------------------------------------------------------
# delay trim and coarse gain
# ----------------------------------------------------------------------

def plot_trim(arguments):
    figure, axes = pyplot.subplots(figsize=SIZE)
    codes = np.arange(trim_range_post.CODES)
    for corner in CORNERS:
        run = single_run(arguments.run, "trim_range", corner)
        end = (trim_range_post.FIRST + trim_range_post.CODES) * trim_range_post.PERIOD
        waves = measure.read_waves(run / "trim_range.txt", ["v(outp)", "v(outn)"], end=end)
        starts = [(trim_range_post.FIRST + code) * trim_range_post.PERIOD for code in codes]
        delays = measure.time_differences(waves["time"], waves["v(outp)"], waves["v(outn)"], vdd(corner) / 2,
                                          starts, trim_range_post.PERIOD) * 1e12
        axes.plot(codes, delays - delays[trim_range_post.UNTRIMMED], ".-", color=COLOURS[corner],
                  linewidth=0.8, markersize=3, label=corner)
    axes.axhline(45, color="0.6", linewidth=0.8, linestyle="--")
    axes.axhline(-45, color="0.6", linewidth=0.8, linestyle="--")
    axes.set_xlabel("Trim code")
    axes.set_ylabel("dt shift from code 10000, ps")
    axes.set_title("Delay trim, extracted core, zero input", fontsize=9)
    axes.legend(fontsize=7)
    save(figure, arguments.doc / "trim_codes.png")


def plot_gains(arguments):
    if not arguments.gains or not Path(arguments.gains).is_dir():
        raise PlotError(f"{arguments.gains}: no gain-code run (make gains)")
    table, _ = results_table.gain_codes(arguments.gains)
    figure, axes = pyplot.subplots(1, 2, figsize=(SIZE[0], 2.8))
    for index, (rank, target) in enumerate(((1, 320), (2, 640))):
        for corner in CORNERS:
            codes = [code for code in range(8) if (code, rank, corner) in table]
            axes[index].plot(codes, [table[code, rank, corner] for code in codes], ".-", color=COLOURS[corner],
                             linewidth=0.8, markersize=3, label=corner)
        for edge in (0.95, 1.05):
            axes[index].axhline(target * edge, color="0.6", linewidth=0.8, linestyle="--")
        axes[index].set_xlabel("Gain code")
        axes[index].set_title(f"range {rank}", fontsize=9)
    axes[0].set_ylabel("Gain, ps/V")
    axes[0].legend(fontsize=6)
    save(figure, arguments.doc / "gain_codes.png")


# ----------------------------------------------------------------------
# drawn core
# ----------------------------------------------------------------------

def plot_layout(arguments):
    gds = ROOT / "build" / "layout" / "vtc_core.gds"
    if not gds.is_file():
        raise PlotError(f"{gds}: missing, run make layout first")
    from PIL import Image
    with tempfile.TemporaryDirectory() as scratch:
        picture = Path(scratch) / "layout.png"
        environment = dict(os.environ, KLAYOUT_PATH=os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout"))
        subprocess.run(["klayout", "-zz", "-rd", f"gds={gds}", "-rd", f"png={picture}",
                        "-r", str(ROOT / "tools" / "layout_png.py")], check=True, env=environment,
                       stdout=subprocess.DEVNULL)
        # A palette of 64 colours keeps the picture under the size of the other plots.
        image = Image.open(picture).convert("RGB").quantize(colors=64)
        target = arguments.doc / "vtc_core_layout.png"
        image.save(target, optimize=True)
    print(f"wrote {target} ({target.stat().st_size // 1000} kB)")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", default="build/signoff/lazyslope", type=Path, help="the signoff run")
    parser.add_argument("--model", type=Path, help="folder of the model's csv files (default: the run's model at typ)")
    parser.add_argument("--gains", default="build/gains", help="the gain-code run (make gains)")
    parser.add_argument("--doc", default=ROOT / "doc", type=Path)
    parser.add_argument("--skip", action="append", default=[], choices=PLOTS + ("model",),
                        help="leave out a plot, or the model's spectrum")
    arguments = parser.parse_args()
    arguments.model = arguments.model or arguments.run / "spec" / "model" / "typ"
    arguments.doc.mkdir(parents=True, exist_ok=True)

    drawers = {"spectrum": plot_spectrum, "transfer": plot_transfer, "trim": plot_trim, "gains": plot_gains,
               "layout": plot_layout}
    failed = 0
    for name in PLOTS:
        if name in arguments.skip:
            print(f"left out: {name}")
            continue
        try:
            drawers[name](arguments)
        except (PlotError, results_table.TableError, measure.MeasureError, subprocess.CalledProcessError) as error:
            print(f"plots: {name}: {error}", file=sys.stderr)
            failed += 1
    for path in sorted(arguments.doc.glob("*.png")):
        if path.stat().st_size > LIMIT_BYTES * 1.2:
            print(f"plots: {path} is {path.stat().st_size // 1000} kB", file=sys.stderr)
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
