#!/usr/bin/env python3
"""Run the shortest benches at the crossings of the supply, temperature and passive ranges."""
import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = "bench/crossings.toml"
CORNERS = ["ss_cold_high_supply", "ff_hot_low_supply", "ss_cap_low", "ss_hot_cap_low",
           "ff_cap_high", "ff_cap_high_low_supply"]
BENCHES = {
    "edges_high": ["fmin_ghz", "fmax_ghz", "swing_min_mv"],
    "edges_low": ["fmin_ghz", "fmax_ghz", "swing_min_mv"],
    "startup_high": ["time_ns", "swing_mv", "stress_v"],
    "startup_low": ["time_ns", "swing_mv", "stress_v"],
    "loopgain": ["loopgain_high_code0", "loopgain_low_code0"],
}
FIGURE = re.compile(r"([a-z0-9_]+)=([-+0-9.eE]+)")


def simulate(bench, corner, out):
    folder = out / f"{bench}_{corner}"
    result = subprocess.run(
        ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(folder)],
        capture_output=True, text=True)
    first = (result.stdout.splitlines() or [""])[0]
    if result.returncode != 0 or not first.startswith(f"{bench} {corner}:"):
        return bench, corner, None, (result.stdout + result.stderr).strip()
    return bench, corner, dict(FIGURE.findall(first)), ""


def main(argv=None):
    parser = argparse.ArgumentParser(prog="crossings.py")
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--jobs", type=int, default=4)
    arguments = parser.parse_args(argv)
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)

    runs = [(bench, corner) for bench in BENCHES for corner in CORNERS]
    with ThreadPoolExecutor(arguments.jobs) as pool:
        results = list(pool.map(lambda run: simulate(*run, out), runs))

    lines = ["| Bench | Figure | " + " | ".join(CORNERS) + " |",
             "|---|---|" + "---|" * len(CORNERS)]
    failures = []
    for bench, names in BENCHES.items():
        found = {corner: figures for name, corner, figures, _ in results if name == bench}
        for name in names:
            cells = []
            for corner in CORNERS:
                figures = found.get(corner)
                cells.append("failed" if figures is None else figures.get(name, "missing"))
            lines.append(f"| {bench} | {name} | " + " | ".join(cells) + " |")
    for bench, corner, figures, text in results:
        if figures is None:
            failures.append(f"{bench} at {corner}: {text.splitlines()[0] if text else 'no output'}")

    table = "\n".join(lines) + "\n"
    (out / "table.md").write_text(table)
    print(table)
    for failure in failures:
        print(f"failed: {failure}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
