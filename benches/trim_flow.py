"""vq_trim_search through the stock OpenROAD flow on ihp-sg13g2: slack and routing violations."""

import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "benches" / "trim_flow"
SOURCES = [
    ROOT / "rtl" / "vq_trim_search.sv",
    FLOW / "config.mk",
    FLOW / "constraint.sdc",
    FLOW / "post_cts.tcl",
    FLOW / "make_tracks.tcl",
    FLOW / "fastroute.tcl",
]
LOGS = Path("logs") / "ihp-sg13g2" / "vq_trim_search" / "base"

# figure, report in the flow's logs, key
FIGURES = [
    ("setup_slack_ns", "6_report.json", "finish__timing__setup__ws"),
    ("hold_slack_ns", "6_report.json", "finish__timing__hold__ws"),
    ("violations", "5_2_route.json", "detailedroute__route__drc_errors"),
]


def read_figures(reports):
    """The three figures from the flow's reports, given as {file name: parsed JSON}."""
    figures = {}
    for name, report, key in FIGURES:
        if report not in reports:
            raise ValueError(f"no {report}")
        value = reports[report].get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ValueError(f"{report} has no number under {key} (found {value!r})")
        figures[name] = value
    if figures["violations"] != int(figures["violations"]) or figures["violations"] < 0:
        raise ValueError(f"violations is not a count: {figures['violations']}")
    figures["violations"] = int(figures["violations"])
    return figures


def load_reports(logs):
    reports = {}
    for report in sorted({report for _, report, _ in FIGURES}):
        path = logs / report
        try:
            reports[report] = json.loads(path.read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise ValueError(f"cannot read {path}: {error}") from error
    return reports


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "/tmp/trim_flow")).resolve()
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        sys.exit("trim_flow: FLOW_HOME does not name the OpenROAD flow")
    design = folder / "design"
    work = folder / "work"

    # a fresh copy each time, so no report of an earlier run is read
    for stale in (design, work):
        shutil.rmtree(stale, ignore_errors=True)
    design.mkdir(parents=True)
    for source in SOURCES:
        shutil.copy(source, design)

    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={design / 'config.mk'}",
               f"WORK_HOME={work}", "NUM_CORES=2"]
    log = folder / "flow.log"
    try:
        with log.open("w") as output:
            done = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT)
    except OSError as error:
        sys.exit(f"trim_flow: {error}")
    if done.returncode != 0:
        tail = "".join(log.read_text().splitlines(keepends=True)[-20:])
        sys.exit(f"trim_flow: the flow exited with {done.returncode}, log {log}\n{tail}")

    try:
        figures = read_figures(load_reports(work / LOGS))
    except ValueError as error:
        sys.exit(f"trim_flow: {error}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    print(f"violations = {figures['violations']}")


if __name__ == "__main__":
    main()
