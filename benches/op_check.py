"""Fails a deck's run whose log shows ngspice's transient operating point."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from visorq.ngspice import transient_op  # noqa: E402


def main():
    log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    if not log.exists():
        sys.exit(f"op_check: no log at {log}")
    if transient_op(log.read_text(errors="replace")):
        sys.exit("op_check: the log shows ngspice's transient operating point, which drops the presets; run void")
    print("# operating point solved directly")


if __name__ == "__main__":
    main()
