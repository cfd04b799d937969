#!/usr/bin/env python3
# ----------------------------------------------------------------------
# results_table.py   results tables of the README and datasheet
# ----------------------------------------------------------------------
"""Prints the README's results table from the values.csv and report.json
that a signoff run leaves in its output folder. With --rst DIR it also
writes the datasheet's tables from the same run, and from the schematic,
crossing, gain-code and power runs given beside it, into DIR. With
--readme FILE it puts the table into that file in place of the old one."""
import argparse
import csv
import json
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from lazyslope import measure  # noqa: E402
import trim_range_post  # noqa: E402

CORNERS = ("typ", "slow_cold", "fast_hot")
LIMITS = ROOT / "signoff" / "lazyslope.limits.toml"
CONFIG = ROOT / "signoff" / "lazyslope.toml"
CROSSINGS = ROOT / "runs" / "crossings.toml"
HEADER = "| Row | Limit | typ | slow_cold | fast_hot | Status |"
PENDING = "pending"
PRINTED = re.compile(r"^(\w+) = (-?[0-9.]+(?:[eE][-+]?\d+)?)\s*$", re.M)


class TableError(Exception):
    """An input of a table is missing or cannot be read."""


# ----------------------------------------------------------------------
# run folders
# ----------------------------------------------------------------------

def label(folder):
    """A run folder as the docs name it: its path from the project's build folder."""
    parts = Path(folder).resolve().parts
    if "build" in parts:
        return "/".join(parts[len(parts) - parts[::-1].index("build") - 1:])
    return str(folder)


def limit(row):
    parts = [f"{word} {row[key]:g}" for key, word in (("min", "at least"), ("max", "at most")) if key in row]
    return ", ".join(parts) + f" {row.get('unit', '')}".rstrip()


def _within(row, value):
    return row.get("min", -1e300) <= value <= row.get("max", 1e300)


def rows_of_limits():
    """The locked rows, then the project's own rows of its configuration."""
    return tomllib.loads(LIMITS.read_text())["spec"] + tomllib.loads(CONFIG.read_text()).get("spec", [])


def corners_of(row):
    """Corners at which a row is judged. Mismatch samples run at typ unless the row names its corners."""
    return row.get("corners", ["typ"] if row.get("samples") else list(CORNERS))


def read_values(folder):
    """{(row, corner): [values]} of a run's spec/values.csv."""
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise TableError(f"{path}: no values.csv, so the run did not finish or is not a signoff run")
    values = {}
    with open(path) as handle:
        for entry in csv.DictReader(handle):
            values.setdefault((entry["row"], entry["where"].split(" ")[0].rstrip(",")), []).append(float(entry["value"]))
    return values


def read_status(folder):
    path = Path(folder) / "report.json"
    if not path.is_file():
        raise TableError(f"{path}: no report.json")
    report = json.loads(path.read_text())
    status = {}
    for check in report["checks"].values():
        for item in check["items"]:
            status[item["name"]] = "pending" if "pending" in item else item["status"]
    return status


def run_folders(folder, bench, corner):
    """The run folders of one bench at one corner, samples included."""
    base = Path(folder) / "spec" / bench
    return sorted(path for path in base.glob(f"{corner}*")
                  if path.name == corner or path.name.startswith(f"{corner}_sample_"))


def printed(run):
    """Every 'name = number' that a run's command or post script printed."""
    figures = {}
    for name in ("command.log", "post.log", "run.log"):
        path = run / name
        if path.is_file():
            figures |= {key: float(value) for key, value in PRINTED.findall(path.read_text(errors="replace"))}
    return figures


def source(folder, bench, corner):
    """Whether a bench's figure comes from the model, the extracted core or the schematic."""
    if bench.startswith("model"):
        return "model"
    runs = run_folders(folder, bench, corner)
    if not runs:
        return None
    cells = runs[0] / "cells.spice"
    if not cells.is_file():
        raise TableError(f"{cells}: missing, so the netlist of the run is not known")
    return "extracted" if "extracted by" in cells.read_text(errors="replace")[:2000] else "schematic"


def bench_of(row):
    return row["figure"].split(".")[0]


def cell(row, found):
    if len(found) == 1:
        return f"{found[0]:g}"
    if row.get("statistic") == "3sigma":
        return f"{min(found):.1f} to {max(found):.1f} (mean and 3 sigma, {row['samples']} samples)"
    return f"{min(found):g} to {max(found):g} ({len(found)} samples)"


def cells(row, values, corners=CORNERS):
    """Figures of a row by corner: blank where the row is not judged, pending where it has no figure yet."""
    result = []
    for corner in corners:
        found = values.get((row["name"], corner))
        if found:
            result.append(cell(row, found))
        elif corner in corners_of(row):
            result.append(PENDING)
        else:
            result.append("")
    return result


def state(row, values, status):
    if row.get("stretch"):
        measured = [value for corner in CORNERS for value in values.get((row["name"], corner), [])]
        if not measured:
            return "stretch, pending"
        return "stretch, " + ("met" if all(_within(row, value) for value in measured) else "not met")
    return {"pass": "met", "fail": "missed"}.get(status.get(row["name"]), status.get(row["name"], "not run"))


# ----------------------------------------------------------------------
# README table
# ----------------------------------------------------------------------

def markdown(folder):
    rows, values, status = rows_of_limits(), read_values(folder), read_status(folder)
    lines = [HEADER, "|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row['name']} | {limit(row)} | " + " | ".join(cells(row, values))
                     + f" | {state(row, values, status)} |")
    return lines


def replace_table(path, lines):
    text = Path(path).read_text().splitlines()
    if HEADER not in text:
        raise TableError(f"{path}: no results table starting with '{HEADER}'")
    first = text.index(HEADER)
    last = first
    while last < len(text) and text[last].startswith("|"):
        last += 1
    Path(path).write_text("\n".join(text[:first] + lines + text[last:]) + "\n")


# ----------------------------------------------------------------------
# reStructuredText
# ----------------------------------------------------------------------

def list_table(header, body, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for entries in [header] + body:
        for index, entry in enumerate(entries):
            lines.append((("   * - " if index == 0 else "     - ") + str(entry)).rstrip())
    return lines


def banner(arguments, sources):
    names = ", ".join(f"``{label(folder)}``" for folder in sources)
    return [f".. Generated by tools/results_table.py from {names}.",
            ".. Do not edit, run the generator again (make results).", ""]


def write(directory, name, lines):
    directory.mkdir(parents=True, exist_ok=True)
    (directory / name).write_text("\n".join(lines).rstrip() + "\n")
    print(f"wrote {directory / name}")


def rows_rst(arguments, values, status):
    rows = rows_of_limits()
    body = []
    for row in rows:
        bench = bench_of(row)
        kinds = {source(arguments.out, bench, corner) for corner in corners_of(row)} - {None}
        kind = ", ".join(sorted(kinds)) if kinds else PENDING
        body.append([row["name"], limit(row), *cells(row, values), kind, state(row, values, status)])
    intro = (f"The table below gives every row of the specification at each corner, from {arguments.name} "
             f"(run folder ``{label(arguments.out)}``). The source column says whether the figure comes "
             f"from the extracted core, the schematic or the model.")
    return [intro, ""] + list_table(["Row", "Limit", "typ", "slow_cold", "fast_hot", "Source", "Status"], body,
                                    [14, 16, 14, 14, 14, 10, 10])


def merged(folders):
    values, owner = {}, {}
    for folder in folders:
        for key, found in read_values(folder).items():
            values[key] = found
            owner[key] = folder
    return values, owner


def schematic_rst(arguments, values):
    schematic, owner = merged(arguments.schematic)
    body = []
    for row in rows_of_limits():
        # A run given --corner judges every row at those corners, so figures
        # outside a row's own corners are left out.
        judged = corners_of(row)
        schematic = {key: value for key, value in schematic.items() if key[0] != row["name"] or key[1] in judged}
        if not any((row["name"], corner) in schematic for corner in judged):
            continue
        pairs = []
        for drawn, plain in zip(cells(row, values), cells(row, schematic)):
            pairs.append(f"{plain} / {drawn}" if drawn or plain else "")
        runs = sorted({label(owner[row["name"], corner]) for corner in judged if (row["name"], corner) in owner})
        body.append([row["name"], limit(row), *pairs, ", ".join(f"``{run}``" for run in runs)])
    if not body:
        raise TableError("the schematic runs hold no row of the specification")
    intro = ("The table below sets the schematic figure of each row beside the extracted one (schematic / "
             f"extracted). The extracted figures come from {arguments.name} (``{label(arguments.out)}``), "
             "and each schematic figure from the run folder named in its row.")
    return [intro, ""] + list_table(["Row", "Limit", "typ", "slow_cold", "fast_hot", "Schematic run"], body,
                                    [14, 16, 18, 18, 18, 16])


def search_rst(arguments):
    """Gain code and range ratio that the convert benches chose, schematic and extracted."""
    body, used = [], set()
    for bench in ("convert_r1", "convert_r2"):
        for corner in CORNERS:
            entries = [bench, corner]
            for folder in [arguments.out] + [next((plain for plain in arguments.schematic
                                                   if run_folders(plain, bench, corner)), None)]:
                runs = run_folders(folder, bench, corner) if folder else []
                figures = printed(runs[0]) if runs else {}
                if runs and folder != arguments.out:
                    used.add(folder)
                if "gain_code" in figures:
                    entries += [f"{int(figures['gain_code']):03b}", f"{figures['gain_ps_per_v']:g}",
                                f"{figures['range_ratio']:.4f}" if "range_ratio" in figures else ""]
                else:
                    entries += [PENDING, "", ""]
            body.append(entries)
    intro = ("The coarse search of each convert bench chose the gain codes below, with the gain of the "
             "nine-level staircase at that code and the ratio of the range-2 gain to the range-1 gain at "
             f"the same code. Extracted figures come from ``{label(arguments.out)}`` and schematic ones from "
             + (", ".join(f"``{label(folder)}``" for folder in sorted(used)) or "no schematic run") + ".")
    return [intro, ""] + list_table(["Bench", "Corner", "Code (extracted)", "Gain, ps/V", "Ratio",
                                     "Code (schematic)", "Gain, ps/V", "Ratio"], body)


def crossings_rst(arguments):
    names = [corner["name"] for corner in tomllib.loads(CROSSINGS.read_text()).get("corner", [])]
    values, owner = merged(arguments.crossings)
    body = []
    for row in rows_of_limits():
        found = [values.get((row["name"], corner)) for corner in names]
        if not any(found):
            continue
        runs = sorted({label(owner[row["name"], corner]) for corner in names if (row["name"], corner) in owner})
        kinds = {source(owner[row["name"], corner], bench_of(row), corner)
                 for corner in names if (row["name"], corner) in owner} - {None}
        body.append([row["name"], limit(row), *[cell(row, entry) if entry else "" for entry in found],
                     ", ".join(sorted(kinds)), ", ".join(f"``{run}``" for run in runs)])
    intro = ("The crossing corners of ``runs/crossings.toml`` gave the figures below. Each row names its "
             "run folder and its netlist.")
    return [intro, ""] + list_table(["Row", "Limit", *names, "Source", "Run"], body)


def trim_rst(arguments, values):
    limits = {corner["name"]: corner for corner in tomllib.loads(LIMITS.read_text())["corner"]}
    columns = []
    for corner in CORNERS:
        runs = run_folders(arguments.out, "trim_range", corner)
        if not runs:
            raise TableError(f"{arguments.out}: no trim_range run at {corner}")
        period, first = trim_range_post.PERIOD, trim_range_post.FIRST
        codes = trim_range_post.CODES
        waves = measure.read_waves(runs[0] / "trim_range.txt", ["v(outp)", "v(outn)"], end=(first + codes) * period)
        starts = [(first + code) * period for code in range(codes)]
        level = limits[corner]["vdd"] / 2
        delays = measure.time_differences(waves["time"], waves["v(outp)"], waves["v(outn)"], level, starts, period) * 1e12
        shifts = delays - delays[trim_range_post.UNTRIMMED]
        for name, figure in (("trim_low", shifts.min()), ("trim_high", shifts.max()),
                             ("trim_step", np.abs(np.diff(delays)).max())):
            held = values.get((name, corner))
            if held and abs(held[0] - figure) > 0.002:
                raise TableError(f"{runs[0]}: {name} reads {figure:.3f} ps here and {held[0]:g} ps in values.csv")
        columns.append(shifts)
    body = [[f"{code:05b}", *[f"{column[code]:+.2f}" for column in columns]]
            for code in range(trim_range_post.CODES)]
    intro = ("The table below gives the shift of dt against code 10000 for every trim code, at zero input "
             f"and gain code 100, on the extracted core (trim_range runs of ``{label(arguments.out)}``). "
             "A positive shift moves OUTP earlier.")
    return [intro, ""] + list_table(["TRIM4..0", "typ, ps", "slow_cold, ps", "fast_hot, ps"], body)


def gain_codes(folder):
    """{(code, range, corner): gain in ps/V, or None where the staircase lost
    an output edge} from every bench of a gain-code run, and the (bench,
    corner) runs that held them."""
    gain = re.compile(r"^gain_code(\d)_r(\d)_ps_per_v$")
    lost = re.compile(r"^converts_code(\d)_r(\d)$")
    table, benches = {}, set()
    for bench in sorted(path.name for path in (Path(folder) / "spec").glob("*") if path.is_dir()):
        for corner in CORNERS:
            for run in run_folders(folder, bench, corner)[:1]:
                for name, value in printed(run).items():
                    if found := gain.match(name):
                        table[int(found.group(1)), int(found.group(2)), corner] = value
                        benches.add((bench, corner))
                    elif (found := lost.match(name)) and value == 0:
                        table[int(found.group(1)), int(found.group(2)), corner] = None
                        benches.add((bench, corner))
    if not table:
        raise TableError(f"{folder}: no gain_codeN_rR_ps_per_v figure in any run")
    return table, benches


def gains_rst(arguments):
    if not arguments.gains:
        return ["The gain at each coarse code is pending, because no gain-code run (``make gains``) was "
                "given to the generator."]
    table, benches = gain_codes(arguments.gains)

    def cell(code, rank, corner):
        if (code, rank, corner) not in table:
            return PENDING
        value = table[code, rank, corner]
        return "edge lost" if value is None else f"{value:.1f}"

    body = [[f"{code:03b}"] + [cell(code, rank, corner) for rank in (1, 2) for corner in CORNERS]
            for code in range(8)]
    kind = ", ".join(sorted({source(arguments.gains, bench, corner) for bench, corner in benches}))
    intro = (f"The table below gives the gain of a nine-level staircase across 90% of full scale at every "
             f"coarse code, on the {kind} core (run folder ``{label(arguments.gains)}``). Where a cell reads "
             f"edge lost, the staircase at that code lost an output edge, and the code does not convert the "
             f"whole range there.")
    header = ["GAIN2..0"] + [f"r{rank} {corner}, ps/V" for rank in (1, 2) for corner in CORNERS]
    return [intro, ""] + list_table(header, body)


POWER = [("pulsegen", "Pulse generator and phase drivers"), ("biasgen", "Bias generator"),
         ("core_p", "Half-channel core, P"), ("core_n", "Half-channel core, N"), ("trim_p", "Delay trim, P"),
         ("trim_n", "Delay trim, N"), ("outbuf_p", "Output buffer, P"), ("outbuf_n", "Output buffer, N"),
         ("blocks", "Sum of the blocks"), ("bench", "IBIAS and the TDC loads (bench)"), ("", "Total")]

TIMING = [("ph1_fall_ps", "PH1 falls, S1 opens (sampling instant)", "100 ps"),
          ("s1_gate_fall_ps", "S1 gate fall, 90 to 10%, P half, largest over the record", "at most 40 ps"),
          ("ph2_rise_ps", "PH2 rises, S2 closes, source enabled", "200 ps"),
          ("gap_ph1_ph2_ps", "Gap from PH1 fall to PH2 rise, smallest", "60 to 150 ps"),
          ("edge_first_ps", "Earliest output edge over the record", ""),
          ("edge_last_ps", "Latest output edge over the record", "950 ps"),
          ("ph2_fall_ps", "PH2 falls, source off", "1400 ps"),
          ("edge_margin_ps", "Latest output edge to PH2 fall, smallest", "at least 250 ps"),
          ("ph1_rise_ps", "PH1 rises, X and Y reset, outputs fall", "1500 ps"),
          ("gap_ph2_ph1_ps", "Gap from PH2 fall to PH1 rise, smallest", ""),
          ("pulse_min_ps", "Output pulse width, smallest", "at least 300 ps")]


def power_figures(folders):
    """{corner: (figures, source, folder)} of the power runs given."""
    found = {}
    for folder in folders:
        for corner in CORNERS:
            runs = run_folders(folder, "power", corner)
            if not runs:
                continue
            figures = printed(runs[0])
            if "power_mw" not in figures:
                raise TableError(f"{runs[0]}: the power bench printed no power_mw")
            command = (runs[0] / "command.log.cmd").read_text() if (runs[0] / "command.log.cmd").is_file() else ""
            if code := re.search(r"--gain-code (\d+)", command):
                figures["gain_code"] = float(code.group(1))
            found[corner] = (figures, source(folder, "power", corner), folder)
    if "typ" not in found:
        raise TableError(f"{', '.join(map(str, folders))}: no power run at typ")
    return found


def power_rst(arguments):
    figures, kind, folder = power_figures(arguments.power)["typ"]
    body = []
    for key, name in POWER:
        figure = f"power_{key}_mw" if key else "power_mw"
        if figure not in figures:
            raise TableError(f"{label(folder)}: the power bench printed no {figure}")
        body.append([name, f"{figures[figure]:.3f}", f"{100 * figures[figure] / figures['power_mw']:.1f}"])
    intro = ("The supply power splits over the blocks as below, at typ and 400 MS/s with a full-scale "
             f"193.75 MHz sine in range 1 at gain code {int(figures.get('gain_code', 0)):03b}, from a testbench "
             "copy of the top cell that feeds "
             f"each block through its own ammeter (bench power, {kind} core, run folder ``{label(folder)}``).")
    return [intro, ""] + list_table(["Block", "Power, mW", "Share, %"], body, [50, 25, 25])


def timing_rst(arguments):
    found = power_figures(arguments.power)
    corners = [corner for corner in CORNERS if corner in found]
    body = []
    for key, name, plan in TIMING:
        entries = []
        for corner in corners:
            figures, _, folder = found[corner]
            if key not in figures:
                raise TableError(f"{label(folder)}: the power bench printed no {key}")
            entries.append(f"{figures[key]:.0f}")
        body.append([name, *entries, plan])
    runs = ", ".join(f"{corner} in ``{label(found[corner][2])}`` at gain code {int(found[corner][0].get('gain_code', 0)):03b}"
                     if "gain_code" in found[corner][0] else f"{corner} in ``{label(found[corner][2])}``"
                     for corner in corners)
    kinds = ", ".join(sorted({found[corner][1] for corner in corners}))
    intro = ("The events of one period follow the rising clock edge at the times below, in ps, measured over "
             f"the 64-cycle record of the power bench with a full-scale sine in range 1 ({kinds} core, {runs}). "
             "Each time is a mean over the record unless the event says otherwise.")
    return [intro, ""] + list_table(["Event", *corners, "Planned"], body)


MODEL = [("thd_r1_db", "THD of the model, range 1", "dB"), ("thd_r2_db", "THD of the model, range 2", "dB"),
         ("thd_transistor_r1_db", "THD of the transistor record, range 1", "dB"),
         ("thd_transistor_r2_db", "THD of the transistor record, range 2", "dB"),
         ("thd_delta_r1_db", "Model less transistors, range 1", "dB"),
         ("thd_delta_r2_db", "Model less transistors, range 2", "dB"),
         ("sndr_db", "SNDR with the estimated noise, range 1", "dB"),
         ("inl_r1_lsb", "Largest INL, range 1", "LSB"), ("inl_r2_lsb", "Largest INL, range 2", "LSB"),
         ("dnl_r1_lsb", "Largest DNL, range 1", "LSB"), ("dnl_r2_lsb", "Largest DNL, range 2", "LSB")]
BUDGET = re.compile(r"^budget_(\w+)_r([12])_db$")


def model_rst(arguments):
    runs = run_folders(arguments.model or arguments.out, "model", "typ")
    figures = printed(runs[0]) if runs else {}
    body = [[name, f"{figures[key]:g}" if key in figures else PENDING, unit, f"``{key}``"]
            for key, name, unit in MODEL]
    jitter = [key for key in figures if "jitter" in key]
    body += [["Jitter, estimate from .noise", f"{figures[key]:g}", "", f"``{key}``"] for key in jitter]
    if not jitter:
        body.append(["Jitter, estimate from .noise", PENDING, "ps", ""])
    where = f"run folder ``{label(runs[0])}``" if runs else f"no model run in ``{label(arguments.model or arguments.out)}`` yet"
    intro = (f"The model bench (``model``) printed the figures below at typ ({where}). Every figure that "
             "includes noise uses the jitter estimate from .noise and is itself an estimate.")
    lines = [intro, ""] + list_table(["Figure", "Value", "Unit", "Printed as"], body, [45, 15, 10, 30])
    terms = {}
    for key, value in figures.items():
        if found := BUDGET.match(key):
            terms.setdefault(found.group(1), {})[int(found.group(2))] = value
    if terms:
        rows = [[term.replace("_", " "), *[f"{values[rank]:g}" if rank in values else "" for rank in (1, 2)]]
                for term, values in terms.items()]
        lines += ["", "The THD budget below gives the model's THD with one term at a time made ideal, at typ.",
                  ""] + list_table(["Term made ideal", "THD r1, dB", "THD r2, dB"], rows, [50, 25, 25])
    return lines


def core_rst(arguments):
    """Drawn checks, area and the core's own row, from the signoff run of signoff/vtc_core.toml."""
    path = Path(arguments.core) / "report.json"
    if not path.is_file():
        raise TableError(f"{path}: no report.json of the core's signoff run")
    report = json.loads(path.read_text())
    values = read_values(arguments.core)
    body = []
    for group in ("drc", "lvs", "pex", "faults"):
        for item in report["checks"].get(group, {}).get("items", []):
            body.append([f"{group.upper() if group != 'faults' else 'Planted fault'} ({item['name']})",
                         item["text"].split(";")[0], item["status"]])
    for corner in CORNERS:
        found = values.get(("core_function", corner))
        body.append([f"core_function, {corner}", f"{found[0]:g} of 18 conversions" if found else PENDING,
                     "pass" if found and found[0] >= 18 else "fail"])
    figures = report.get("figures", {})
    if "vtc_core.area_um2" not in figures:
        raise TableError(f"{path}: no vtc_core.area_um2 figure")
    body.append(["Area (signoff's figure)", f"{figures['vtc_core.area_um2']:.0f} um2", ""])
    stress = run_folders(arguments.stress, "stress", "fast_hot")
    if not stress or "stress_v" not in printed(stress[0]):
        raise TableError(f"{arguments.stress}: no stress run at fast_hot that printed stress_v")
    figures = printed(stress[0])
    body.append([f"Largest MOS voltage, fast_hot, {int(figures['devices'])} devices ({label(arguments.stress)})",
                 f"{figures['stress_v']:.3f} V", "pass" if figures["stress_v"] <= 1.6 else "fail"])
    body.append(["Verdict of the core's configuration", report["verdict"], ""])
    intro = ("The core's own configuration gave the results below on the extracted core "
             f"(run folder ``{label(arguments.core)}``).")
    return [intro, ""] + list_table(["Check", "Result", "Status"], body, [30, 55, 15])


def write_rst(arguments):
    directory = Path(arguments.rst)
    values, status = read_values(arguments.out), read_status(arguments.out)
    write(directory, "rows.rst", banner(arguments, [arguments.out]) + rows_rst(arguments, values, status))
    write(directory, "trim_codes.rst", banner(arguments, [arguments.out]) + trim_rst(arguments, values))
    write(directory, "model.rst", banner(arguments, [arguments.out]) + model_rst(arguments))
    arguments.core = arguments.core or Path(arguments.out).parent / "vtc_core"
    arguments.stress = arguments.stress or Path(arguments.out).parent.parent / "stress"
    write(directory, "core.rst", banner(arguments, [arguments.core]) + core_rst(arguments))
    if arguments.schematic:
        write(directory, "schematic.rst", banner(arguments, [arguments.out, *arguments.schematic])
              + schematic_rst(arguments, values))
        write(directory, "search.rst", banner(arguments, [arguments.out, *arguments.schematic])
              + search_rst(arguments))
    if arguments.crossings:
        write(directory, "crossings.rst", banner(arguments, arguments.crossings) + crossings_rst(arguments))
    write(directory, "gain_codes.rst", banner(arguments, [arguments.gains] if arguments.gains else [])
          + gains_rst(arguments))
    if arguments.power:
        write(directory, "power.rst", banner(arguments, arguments.power[:1]) + power_rst(arguments))
        write(directory, "timing.rst", banner(arguments, arguments.power) + timing_rst(arguments))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/signoff/lazyslope", help="the signoff run")
    parser.add_argument("--name", default="the sign-off run", help="how the docs name the signoff run")
    parser.add_argument("--readme", help="put the table into this file in place of the old one")
    parser.add_argument("--rst", help="write the datasheet's tables into this folder")
    parser.add_argument("--schematic", nargs="*", default=[], help="schematic runs (signoff sim --schematic)")
    parser.add_argument("--crossings", nargs="*", default=[], help="runs at the crossing corners")
    parser.add_argument("--gains", help="the gain-code run (make gains)")
    parser.add_argument("--model", help="the model run (make model; default: the signoff run)")
    parser.add_argument("--power", nargs="*", default=[], help="power runs, typ first (make power, make power-corners)")
    parser.add_argument("--core", help="the signoff run of the drawn core (default: beside --out)")
    parser.add_argument("--stress", help="the stress run (default: build/stress of the same tree)")
    arguments = parser.parse_args()
    try:
        lines = markdown(arguments.out)
        if arguments.readme:
            replace_table(arguments.readme, lines)
            print(f"wrote the results table into {arguments.readme}")
        elif not arguments.rst:
            print("\n".join(lines))
        if arguments.rst:
            write_rst(arguments)
    except (TableError, measure.MeasureError) as error:
        sys.exit(f"results_table: {error}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
