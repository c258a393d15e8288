"""Regeneration time constant from the difference that benches/regen.sp records."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from visorq.fit import fit_window, read_trace, regeneration_start, regeneration_tau, value_at  # noqa: E402

# CLK rises at 29 ns
START = 29.0e-9


def fit(path):
    times, values = read_trace(path.read_text())
    when, start = regeneration_start(times, values, START)
    low, high = fit_window(start)
    kept = [(t, v) for t, v in zip(times, values) if t >= when]
    tau = regeneration_tau([t for t, _ in kept], [v for _, v in kept], low, high)
    return tau, low, start, when


def lowest_after(path):
    times, values = read_trace(path.read_text())
    kept = [v for t, v in zip(times, values) if t >= START]
    if not kept:
        raise ValueError(f"{path.name} ends before the clock edge")
    return min(kept)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    tau, low, start, when = fit(folder / "regen_diff.txt")
    held, _, _, _ = fit(folder / "regen_diff_held.txt")

    # the converter's tail falls when it fires, and stays up while held
    fired = lowest_after(folder / "regen_converter.txt")
    still = lowest_after(folder / "regen_converter_held.txt")
    if not (fired < 0.2 and still > 0.8):
        sys.exit(f"regen: converter tail low at {fired:.3f} V clocked and {still:.3f} V held; "
                 "the hold did not reach the converter")
    tail_times, tail_values = read_trace((folder / "regen_tail.txt").read_text())
    print(f"tau_ps = {tau * 1e12:.3f}")
    print(f"tau_held_ps = {held * 1e12:.3f}")
    print(f"tau_change_ps = {(tau - held) * 1e12:.3f}")
    # tail at balance, where the difference is smallest and regeneration starts
    print(f"tail_vds_mv = {value_at(tail_times, tail_values, when) * 1e3:.1f}")
    print(f"fit_low_mv = {low * 1e3:.3f}")
    print(f"regeneration_start_mv = {start * 1e3:.3f}")


if __name__ == "__main__":
    main()
