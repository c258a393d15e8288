"""SQNR bench: the comparator model from block simulations at one corner, in an ideal second-order loop."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from visorq.loop import sqnr_db  # noqa: E402
from visorq.model import comparator_from, post_trim_threshold, read_figures, trim  # noqa: E402
from visorq.ngspice import SimulationError, run  # noqa: E402
from visorq.threshold import ideal_threshold  # noqa: E402
from visorq.trim import deck, parse_log  # noqa: E402

SLICE = 7
SWITCH_DECK = Path(__file__).resolve().parent / "switch.sp"
SWITCH_FIGURES = ("alpha_tran", "k_near", "convergence", "x_error_crossing_mv")
SEED = 1


def trim_figures(folder, name, header, netlist, vdd, temp):
    log = run(folder, name, deck(SLICE, header, netlist, vdd, temp))
    return parse_log(log, SLICE, vdd).figures()


def switch_deck(header, netlist):
    title, body = SWITCH_DECK.read_text().split("\n", 1)
    return "\n".join([title, f".include {header}", f".include {netlist}", body])


def main():
    env = os.environ
    header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
    vdd = float(env["SIGNOFF_VDD"])
    temp = float(env["SIGNOFF_TEMP"])
    folder = Path(env["SIGNOFF_DIR"])

    try:
        switch = read_figures(run(folder, "switch", switch_deck(header, netlist)), SWITCH_FIGURES)
        corner = trim_figures(folder, "trim", header, netlist, vdd, temp)
        point = {"offset_mv": corner["point_offset_mv"], "step_mv": corner["point_step_mv"]}
        slice_model = comparator_from(SLICE, corner, point, switch)
    except (SimulationError, ValueError) as error:
        sys.exit(f"sqnr: {error}")

    # The runs are at nominal with no mismatch, so every slice takes slice 7's figures.
    column = [comparator_from(i, corner, point, switch) for i in range(15)]

    figures = {
        "sqnr_db": sqnr_db(column, seed=SEED),
        "offset_mv": slice_model.offset * 1e3,
        "step_mv": slice_model.step * 1e3,
        "trim_point_offset_mv": slice_model.trim_point_offset * 1e3,
        "trim_point_step_mv": slice_model.trim_point_step * 1e3,
        "trim_code": corner["trim_code"],
        "model_code": trim(slice_model).code,
        "post_trim_error_mv": (post_trim_threshold(slice_model) - ideal_threshold(SLICE)) * 1e3,
        "alpha": slice_model.alpha,
        "k": slice_model.k,
        "memory": slice_model.memory,
        "refresh_share": slice_model.refresh_share,
        "residual_mv": slice_model.residual * 1e3,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
