"""Worst of the delay bench's four cases, from the run's log."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from visorq.delay import read_cases, worst  # noqa: E402


def main():
    log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    try:
        name, value = worst(read_cases(log.read_text()))
    except ValueError as error:
        sys.exit(f"delay: {error}")
    print(f"worst of four: {name}")
    print(f"delay_ps = {value:.2f}")


if __name__ == "__main__":
    main()
