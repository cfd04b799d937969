#!/usr/bin/env python3
# ----------------------------------------------------------------------
# bench_times.py   CPU seconds of each bench at typ
# ----------------------------------------------------------------------
"""Runs each bench at typ through signoff sim, several at once, and prints
the CPU seconds that each one's process tree used (two mismatch samples
for benches whose rows have samples). With --run FOLDER it reads a finished
signoff run instead: the seconds from each run folder's first file to its
last, which on one ngspice thread a run stand for its CPU seconds, and the
Newton iterations that ngspice logged, which do not follow the machine's
load."""
import argparse
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

CONFIG = Path("signoff/lazyslope.toml")


def iterations(run):
    """Newton iterations of a run folder's ngspice runs, from the rusage lines of their logs."""
    counts = [int(found.group(1)) for log in run.glob("*.log")
              for found in re.finditer(r"^Total iterations = (\d+)", log.read_text(errors="replace"), re.M)]
    return sum(counts) if counts else None


def spans(folder):
    """{bench: {corner: [(seconds, iterations) of each run]}} from the run folders of a signoff run."""
    found = {}
    for run in sorted(Path(folder).glob("spec/*/*")):
        times = [path.stat().st_mtime for path in run.iterdir() if path.is_file()]
        if len(times) < 2:
            continue
        corner = run.name.split("_sample_")[0]
        found.setdefault(run.parent.name, {}).setdefault(corner, []).append((max(times) - min(times), iterations(run)))
    return found


def print_spans(folders):
    found = {}
    for folder in folders:
        runs = spans(folder)
        if not runs:
            print(f"no run folders under {folder}/spec", file=sys.stderr)
            return 1
        # a fault's run sits in faults/NAME/run of its configuration's folder
        name = f"fault {Path(folder).parent.name}" if Path(folder).name == "run" else Path(folder).name
        for bench, corners in runs.items():
            found[bench if len(folders) == 1 else f"{name} {bench}"] = corners
    print("| Bench | Runs | Mean seconds a run, by corner | Seconds in all | Newton iterations in all |")
    print("|---|---|---|---|---|")
    total, newton, uncounted = 0, 0, 0
    for bench, corners in sorted(found.items()):
        runs = [run for values in corners.values() for run in values]
        seconds = sum(spent for spent, _ in runs)
        counted = [count for _, count in runs if count is not None]
        total += seconds
        means = ", ".join(f"{corner} {sum(spent for spent, _ in values) / len(values):.0f}"
                          for corner, values in sorted(corners.items()))
        count = f"{sum(counted)}" if len(counted) == len(runs) else ""
        newton += sum(counted)
        uncounted += len(runs) - len(counted)
        print(f"| {bench} | {len(runs)} | {means} | {seconds:.0f} | {count} |")
    missing = f" and {uncounted} runs that logged no count" if uncounted else ""
    print(f"| all | | | {total:.0f} | {newton}{missing} |")
    return 0


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("benches", nargs="*")
    parser.add_argument("-j", "--jobs", type=int, default=4)
    parser.add_argument("--run", nargs="+", help="finished signoff runs' folders to read instead")
    arguments = parser.parse_args()
    if arguments.run:
        return print_spans(arguments.run)
    names = arguments.benches or [bench["name"] for bench in tomllib.loads(CONFIG.read_text())["bench"]]
    rows = tomllib.loads(Path("signoff/lazyslope.limits.toml").read_text())["spec"]
    sampled = {row["figure"].split(".")[0] for row in rows if row.get("samples")}
    waiting, running, results = list(names), {}, {}
    while waiting or running:
        while waiting and len(running) < arguments.jobs:
            name = waiting.pop(0)
            log = open(Path("build") / f"timing_{name}.log", "w")
            samples = ["--samples", "2"] if name in sampled else []
            process = subprocess.Popen(["signoff", "sim", str(CONFIG), name, "--corner", "typ", *samples,
                                        "--out", f"build/timing/{name}"], stdout=log, stderr=subprocess.STDOUT)
            running[process.pid] = name
        pid, status, usage = os.wait4(-1, 0)
        if pid in running:
            results[running.pop(pid)] = (usage.ru_utime + usage.ru_stime, os.waitstatus_to_exitcode(status))
    print("| Bench | CPU seconds at typ | Result |")
    print("|---|---|---|")
    for name in names:
        seconds, code = results[name]
        print(f"| {name} | {seconds:.0f} | {'ran' if code == 0 else 'failed'} |")
    return 1 if any(code for _, code in results.values()) else 0


if __name__ == "__main__":
    Path("build").mkdir(exist_ok=True)
    sys.exit(main())
