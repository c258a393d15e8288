"""Regeneration time constant from the difference that benches/regen.sp records."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from visorq.fit import fit_window, read_trace, regeneration_start, regeneration_tau  # noqa: E402

# CLK rises at 285 ns
START = 285.0e-9


def main():
    trace = Path(os.environ["SIGNOFF_DIR"]) / "regen_diff.txt"
    times, values = read_trace(trace.read_text())
    when, start = regeneration_start(times, values, START)
    low, high = fit_window(start)
    kept = [(t, v) for t, v in zip(times, values) if t >= when]
    tau = regeneration_tau([t for t, _ in kept], [v for _, v in kept], low, high)
    print(f"tau_ps = {tau * 1e12:.3f}")
    print(f"fit_low_mv = {low * 1e3:.3f}")
    print(f"regeneration_start_mv = {start * 1e3:.3f}")


if __name__ == "__main__":
    main()
