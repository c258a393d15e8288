"""Running ngspice for the command benches, and reading what it writes."""

import re
import subprocess
from pathlib import Path

# supplies and references through 5 ohm
SUPPLIES = [
    "vvdd vdd 0 {vdd}",
    "vvss vss 0 0",
    "vrefp refp_src 0 0.9",
    "vrefn refn_src 0 0.3",
    "rrefp refp_src vrefp 5",
    "rrefn refn_src vrefn 5",
]

FAILURE = re.compile(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted"
                     r"|no such vector|unable to open")


# ngspice falls back to this when the operating point fails, and the fallback
# silently drops every .ic preset
TRANSIENT_OP = "Transient op started"


class SimulationError(Exception):
    pass


def transient_op(log):
    """True when the log shows ngspice's transient operating point."""
    return TRANSIENT_OP.lower() in log.lower()


def failure(log):
    """The first sign of a failed run in an ngspice log, or None."""
    found = FAILURE.search(log) or re.search(r"Error|aborted", log)
    if found:
        return found[0].strip()
    return "transient operating point (presets dropped)" if transient_op(log) else None


def run(folder, name, text):
    """Write NAME.sp in folder, run it in batch mode there, keep NAME.log, and return the log."""
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    log_file = folder / f"{name}.log"
    log_file.write_text(log)
    problem = failure(log) or (f"exit code {done.returncode}" if done.returncode else None)
    if problem:
        raise SimulationError(f"ngspice failed ({problem}); see {log_file}")
    return log


def read_wrdata(text, columns):
    """Columns of numbers from ngspice wrdata output; a line of another width or a non-number raises."""
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != columns:
            raise ValueError(f"line {number}: {len(words)} columns, expected {columns}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise ValueError(f"line {number}: not numbers: {line.strip()[:80]}") from None
    return [list(column) for column in zip(*rows)] if rows else [[] for _ in range(columns)]
