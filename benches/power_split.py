"""Staircase power by block class, from a copy of the macro with one ammeter a class."""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from visorq.ngspice import SimulationError, run  # noqa: E402

# block class of each cell; a cell's children follow it
CLASSES = {
    "vq_latch": "latch",
    "vq_clklocal": "local_clock",
    "vq_clkgen": "phase_drivers",
    "vq_preamp": "preamp",
    "vq_c2c": "converter",
    "vq_trimdac": "trimdac",
    "vq_subtractor": "subtractor",
    "vq_bias": "bias",
    "vq_biascore": "bias",
    "vq_gainloop": "bias",
    "vq_swingloop": "bias",
    "vq_trimref": "bias",
    "vq_vcmx": "bias",
}


def spiceinit():
    """The kit's OSDI models for a hand run of ngspice, on one thread."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        sys.exit("power_split: PDK_ROOT is not set")
    osdi = Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    models = ["psp103", "psp103_nqs", "r3_cmc", "mosvar"]
    for model in models:
        if not (osdi / f"{model}.osdi").exists():
            sys.exit(f"power_split: missing {osdi / model}.osdi")
    lines = ["set num_threads=1"] + [f"osdi '{osdi / model}.osdi'" for model in models]
    return "\n".join(lines) + "\n"


def split_cells(text):
    """Moves every VDD terminal inside a classed cell onto that class's global net."""
    lines = []
    current = None
    for line in text.splitlines():
        head = line.split()
        if head and head[0].lower() == ".subckt":
            current = CLASSES.get(head[1])
            lines.append(line)
            continue
        if head and head[0].lower() == ".ends":
            current = None
        elif current and line[:1] not in ("*", "."):
            line = re.sub(r"(?<=\s)VDD(?=\s|$)", f"vdd_{current}", line)
        lines.append(line)
    return "\n".join(lines) + "\n"


def split_deck(text):
    """Adds the ammeters and their measures to the staircase deck."""
    names = sorted(set(CLASSES.values()))
    ammeters = [".global " + " ".join(f"vdd_{name}" for name in names)]
    ammeters += [f"vam_{name} vdd vdd_{name} 0" for name in names]
    saves = ".save " + " ".join(f"i(vam_{name})" for name in names)
    measures = ["let tp0 = ttoggle + 2n", "let tp1 = ttoggle + 12n"]
    for name in names:
        measures += [f"meas tran i_{name} avg i(vam_{name}) from=$&tp0 to=$&tp1",
                     f"let p_{name} = vddval*i_{name}*1e3",
                     f'echo "split_mw {name} = $&p_{name}"']
    measures += ["let p_ladder = -(0.9*irefp + 0.3*irefn)*1e3",
                 'echo "split_mw ladder_refs = $&p_ladder"',
                 'echo "split_mw clock_pins = $&clock_pins_mw"']
    text = text.replace(".control", "\n".join(ammeters + [saves, ".control"]), 1)
    return text.replace(".endc", "\n".join(measures + [".endc"]), 1)


def main(run_dir, out_dir):
    run_dir, out_dir = Path(run_dir), Path(out_dir)
    deck, cells, log = run_dir / "run.sp", run_dir / "cells.spice", run_dir / "run.log"
    for path in (deck, cells, log):
        if not path.exists():
            sys.exit(f"power_split: missing {path}; run the staircase bench at tt first")
    out_dir.mkdir(parents=True, exist_ok=True)
    (out_dir / ".spiceinit").write_text(spiceinit())
    (out_dir / "cells.spice").write_text(split_cells(cells.read_text()))
    deck_text = deck.read_text()
    if ".control" not in deck_text or ".endc" not in deck_text:
        sys.exit("power_split: the staircase deck has no control block")

    try:
        output = run(out_dir, "run", split_deck(deck_text))
    except SimulationError as error:
        sys.exit(f"power_split: {error}")

    figures = dict(re.findall(r"^split_mw (\w+) = (\S+)", output, re.M))
    totals = dict(re.findall(r"^(power_mw|supply_power_mw) = (\S+)", output, re.M))
    expected = set(CLASSES.values()) | {"ladder_refs", "clock_pins"}
    if set(figures) != expected or "power_mw" not in totals:
        sys.exit(f"power_split: figures missing from {out_dir / 'run.log'}")
    split = {name: float(value) for name, value in figures.items()}
    total = float(totals["power_mw"])
    print(f"{'class':16s} {'mW':>7s}")
    for name, value in sorted(split.items(), key=lambda item: -item[1]):
        print(f"{name:16s} {value:7.3f}")
    print(f"{'sum':16s} {sum(split.values()):7.3f}")
    print(f"{'power_mw':16s} {total:7.3f}")
    if abs(sum(split.values()) - total) > 0.01 * total:
        sys.exit("power_split: the classes do not add up to the macro's power")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: power_split.py STAIRCASE_RUN_DIR OUT_DIR")
    main(*sys.argv[1:])
