"""Trim bench: search one slice's code at 27 C and 1.2 V, hold it at the corner."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from visorq.ngspice import SimulationError, run  # noqa: E402
from visorq.trim import deck, parse_log  # noqa: E402


def main():
    env = os.environ
    tap = float(env["SIGNOFF_TAP"])
    if tap != int(tap):
        sys.exit(f"tap {tap} is not a slice index")
    slice_index = int(tap)
    vdd = float(env["SIGNOFF_VDD"])
    temp = float(env["SIGNOFF_TEMP"])
    folder = Path(env["SIGNOFF_DIR"])

    try:
        log = run(folder, "trim", deck(slice_index, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], vdd, temp))
    except SimulationError as error:
        sys.exit(f"slice {slice_index}: {error}")

    for line in log.splitlines():
        if line.startswith("trace "):
            print(line)
    try:
        figures = parse_log(log, slice_index, vdd).figures()
    except ValueError as error:
        sys.exit(f"slice {slice_index}: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
