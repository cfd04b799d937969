#!/usr/bin/env python3
# ----------------------------------------------------------------------
# bench_times.py   CPU seconds of each bench at typ
# ----------------------------------------------------------------------
"""Runs each bench once at typ through signoff sim, one at a time, and
prints the CPU seconds of its simulations (children of signoff)."""
import argparse
import resource
import subprocess
import sys
import tomllib
from pathlib import Path

CONFIG = Path("signoff/lazyslope.toml")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("benches", nargs="*")
    arguments = parser.parse_args()
    names = arguments.benches or [bench["name"] for bench in tomllib.loads(CONFIG.read_text())["bench"]]
    print("| bench | CPU s at typ | result |")
    print("|---|---|---|")
    failed = 0
    for name in names:
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        done = subprocess.run(["signoff", "sim", str(CONFIG), name, "--corner", "typ", "--samples", "2",
                               "--out", f"build/timing/{name}"], capture_output=True, text=True)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        seconds = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
        failed += done.returncode != 0
        print(f"| {name} | {seconds:.0f} | {'ran' if done.returncode == 0 else 'failed'} |", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
