"""Generates doc/datasheet_figures.rst, doc/trim_error.png and doc/staircase.png from a signoff run.

Usage: python3 doc/datasheet.py [RUN_FOLDER [NAME]]   (default build/signoff/visor_quant; NAME names the run)
"""

import re
import statistics
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "slow", "fast")
TAPS = (0, 7, 14)
FIGURE = re.compile(r"^(\w+) = (-?[0-9.eE+-]+)$")
STEP = re.compile(r"^step (\d+) code (\d+) bubbles (\d+)$")


def trim_runs(spec):
    """Per corner and tap, the figures of every trim sample that printed them, and the count that did not."""
    runs, missing = {}, {}
    for corner in CORNERS:
        for tap in TAPS:
            folders = sorted(spec.glob(f"trim/{corner}_tap_{tap}_sample_*"))
            if not folders:
                raise SystemExit(f"datasheet: no trim runs for {corner}, tap {tap} in {spec}")
            found = []
            for folder in folders:
                figures = {}
                for line in (folder / "command.log").read_text().splitlines():
                    match = FIGURE.match(line.strip())
                    if match:
                        figures[match[1]] = float(match[2])
                if "threshold_signed_mv" in figures:
                    found.append(figures)
            runs[corner, tap] = found
            missing[corner, tap] = len(folders) - len(found)
    return runs, missing


def staircase(spec):
    codes = {}
    for corner in CORNERS:
        log = spec / "staircase" / corner / "run.log"
        steps = [tuple(map(int, match.groups())) for match in map(STEP.match, log.read_text().splitlines()) if match]
        if len(steps) != 16:
            raise SystemExit(f"datasheet: {log} holds {len(steps)} steps, not 16")
        codes[corner] = steps
    return codes


def rst_table(title, header, rows):
    widths = [max(len(str(row[i])) for row in [header] + rows) for i in range(len(header))]
    rule = "   " + "  ".join("=" * width for width in widths)

    def line(row):
        return "   " + "  ".join((str(cell) or "..").ljust(width) for cell, width in zip(row, widths)).rstrip()

    return [f".. table:: {title}", "", rule, line(header), rule] + [line(row) for row in rows] + [rule, ""]


def trim_table(runs, missing):
    rows = []
    for (corner, tap), found in runs.items():
        samples = f"{len(found)} of {len(found) + missing[corner, tap]}"
        if len(found) < 2:
            rows.append([corner, tap, samples, "", "", "", "", ""])
            continue
        offsets = [run["offset_mv"] for run in found]
        steps = [run["step_mv"] for run in found]
        errors = [run["threshold_error_mv"] for run in found]
        gaps = [run["model_gap_mv"] for run in found if "model_gap_mv" in run]
        rows.append([corner, tap, samples, f"{statistics.stdev(offsets):.1f}", f"{max(offsets, key=abs):.1f}",
                     f"{min(steps):.1f} to {max(steps):.1f}", f"{max(errors):.1f}",
                     f"{max(gaps):.1f} ({len(gaps)})" if gaps else "not printed"])
    header = ["Corner", "Slice", "Samples", "Offset sigma mV", "Offset worst mV", "Step mV",
              "After trim worst mV", "Model gap worst mV (runs)"]
    return rst_table("Thresholds before and after trim, extracted slice, mismatch samples", header, rows)


def staircase_table(codes):
    rows = [[corner] + [code for _, code, _ in steps] for corner, steps in codes.items()]
    return rst_table("Staircase, thermometer count at each of the 16 input steps",
                     ["Corner"] + [f"{step}" for step in range(16)], rows)


def plot_trim(runs, path):
    figure, axes = plt.subplots(1, 3, figsize=(9, 3), sharey=True)
    for axis, corner in zip(axes, CORNERS):
        for tap, marker in zip(TAPS, "o^s"):
            found = runs[corner, tap]
            axis.scatter([run["offset_mv"] for run in found], [run["threshold_signed_mv"] for run in found],
                         s=12, marker=marker, label=f"slice {tap}")
        axis.axhline(15, color="grey", linewidth=0.5)
        axis.axhline(-15, color="grey", linewidth=0.5)
        axis.set_title(corner)
        axis.set_xlabel("offset before trim (mV)")
    axes[0].set_ylabel("error after trim (mV)")
    axes[0].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=80)


def plot_staircase(codes, path):
    figure, axis = plt.subplots(figsize=(4, 3))
    for corner, marker in zip(CORNERS, "o^s"):
        axis.plot([step for step, _, _ in codes[corner]], [code for _, code, _ in codes[corner]],
                  marker=marker, markersize=3, linewidth=0.8, label=corner)
    axis.set_xlabel("input step (code centre)")
    axis.set_ylabel("thermometer count")
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=80)


def main():
    run = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/signoff/visor_quant"
    spec = run / "spec"
    name = sys.argv[2] if len(sys.argv) > 2 else str(run)
    runs, missing = trim_runs(spec)
    codes = staircase(spec)
    table = (spec / "table.md").read_text()
    text = [
        f".. Generated by doc/datasheet.py from the signoff run in {name}; do not edit.",
        "",
    ] + trim_table(runs, missing) + staircase_table(codes)
    rows = [line for line in table.splitlines() if line.startswith("|")]
    cells = [[cell.strip() for cell in row.strip("|").split("|")] for row in rows if not set(row) <= set("|- ")]
    text += rst_table("Rows as the sign-off judged them, worst, least and greatest over the corners",
                      cells[0], cells[1:])
    (ROOT / "doc/datasheet_figures.rst").write_text("\n".join(text))
    plot_trim(runs, ROOT / "doc/trim_error.png")
    plot_staircase(codes, ROOT / "doc/staircase.png")


if __name__ == "__main__":
    main()
