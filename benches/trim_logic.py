"""Trim search logic bench: vq_trim_search in Icarus against the production search."""

import os
import random
import re
import subprocess
import sys
from dataclasses import dataclass
from itertools import count
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from visorq.search import NOMINAL_STEP, TOP_CODE, search  # noqa: E402

COMPARATORS = 15
HALF_STEP_UV = round(NOMINAL_STEP * 1e6) // 2
STEP_RANGE_UV = (5000, 11000)
BEYOND_UV = 90000
SEED = 20250
RUN_LIMIT_S = 120

# mode numbers as the testbench reads them
MODES = {
    "normal": 0,
    "stuck_high": 1,
    "stuck_low": 2,
    "unknown": 3,
    "wrong_third": 4,
    "unknown_third": 5,
}

BENCH = ROOT / "benches" / "trim_logic"
RTL = ROOT / "rtl" / "vq_trim_search.sv"


@dataclass(frozen=True)
class Comparator:
    offset_uv: int
    step_uv: int
    mode: str = "normal"

    def decides_high(self, code):
        # twice the forced level over the ideal threshold against twice the
        # threshold's offset at this code, so that both stay whole microvolts
        return 2 * HALF_STEP_UV > 2 * self.offset_uv + (2 * code - TOP_CODE) * self.step_uv

    def reader(self):
        """Reads of D as the testbench gives them, one in three altered in the *_third modes."""
        reads = count()

        def read(code):
            value = int(self.decides_high(code))
            altered = next(reads) % 3 == 0
            if self.mode == "stuck_high":
                return 1
            if self.mode == "stuck_low":
                return 0
            if self.mode == "unknown":
                return None
            if self.mode == "wrong_third" and altered:
                return 1 - value
            if self.mode == "unknown_third" and altered:
                return None
            return value

        return read

    def expected(self):
        return search(self.reader())


def boundary_offset(code, step_uv, shift_uv):
    """Offset that puts the threshold at this code exactly on the forced level, moved by shift_uv."""
    return HALF_STEP_UV - (2 * code - TOP_CODE) * step_uv // 2 + shift_uv


def random_step(rng):
    # even steps keep every boundary offset a whole microvolt
    return 2 * rng.randint(STEP_RANGE_UV[0] // 2, STEP_RANGE_UV[1] // 2)


def random_comparator(rng, mode="normal"):
    step = random_step(rng)
    reach = 7 * step
    return Comparator(rng.randint(-reach, reach), step, mode)


def build_searches(seed=SEED):
    """Lists of fifteen comparators, one list a search."""
    rng = random.Random(seed)
    searches = []

    # seeded offsets within the trim range, steps over their full spread
    searches.append([random_comparator(rng) for _ in range(COMPARATORS)])
    searches.append([random_comparator(rng) for _ in range(COMPARATORS - 2)]
                    + [Comparator(rng.randint(-30000, 30000), STEP_RANGE_UV[0]),
                       Comparator(rng.randint(-30000, 30000), STEP_RANGE_UV[1])])

    # a threshold exactly on the forced level at each code, and 1 uV either side
    boundary = [(code, shift) for code in range(TOP_CODE + 1) for shift in (-1, 0, 1)]
    rng.shuffle(boundary)
    while boundary:
        group, boundary = boundary[:COMPARATORS], boundary[COMPARATORS:]
        comparators = []
        for code, shift in group:
            step = random_step(rng)
            comparators.append(Comparator(boundary_offset(code, step, shift), step))
        while len(comparators) < COMPARATORS:
            comparators.append(random_comparator(rng))
        searches.append(comparators)

    # beyond the range, stuck and unknown decisions, and unreliable reads
    special = [
        Comparator(BEYOND_UV, STEP_RANGE_UV[1]),
        Comparator(-BEYOND_UV, STEP_RANGE_UV[1]),
        Comparator(BEYOND_UV, STEP_RANGE_UV[0]),
        Comparator(-BEYOND_UV, STEP_RANGE_UV[0]),
        random_comparator(rng, "stuck_high"),
        random_comparator(rng, "stuck_low"),
        random_comparator(rng, "unknown"),
        random_comparator(rng, "wrong_third"),
        random_comparator(rng, "wrong_third"),
        random_comparator(rng, "wrong_third"),
        random_comparator(rng, "unknown_third"),
        random_comparator(rng, "unknown_third"),
    ]
    while len(special) < COMPARATORS:
        special.append(random_comparator(rng, "wrong_third"))
    rng.shuffle(special)
    searches.append(special)
    return searches


def case_file(searches):
    lines = [str(len(searches))]
    for comparators in searches:
        if len(comparators) != COMPARATORS:
            raise ValueError(f"a search holds {COMPARATORS} comparators, not {len(comparators)}")
        for comparator in comparators:
            outcome = comparator.expected()
            lines.append(f"{MODES[comparator.mode]} {comparator.offset_uv} {comparator.step_uv} "
                         f"{outcome.code} {int(outcome.out_of_range)} {int(outcome.unknown)}")
    return "\n".join(lines) + "\n"


def single_figure(text, pattern, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"expected one {what} line, found {len(found)}")
    return int(found[0])


def parse_search_log(text, searches):
    """Checks and mismatches from the search testbench's output."""
    if re.search(r"^error:", text, re.MULTILINE):
        raise ValueError("the testbench stopped on an error")
    ran = single_figure(text, r"^tb searches (\d+)\s*$", "searches")
    checks = single_figure(text, r"^tb checks (\d+)\s*$", "checks")
    mismatches = single_figure(text, r"^tb mismatches (\d+)\s*$", "mismatches")
    if ran != searches or checks != searches * COMPARATORS:
        raise ValueError(f"the testbench ran {ran} searches and {checks} checks of "
                         f"{searches} searches and {searches * COMPARATORS} checks")
    listed = len(re.findall(r"^mismatch:", text, re.MULTILINE))
    if listed != mismatches:
        raise ValueError(f"the testbench counts {mismatches} mismatches but lists {listed}")
    return checks, mismatches


def parse_reset_log(text):
    return single_figure(text, r"^reset_unknowns = (\d+)\s*$", "reset_unknowns")


def run(command, folder):
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=RUN_LIMIT_S)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise RuntimeError(f"{command[0]}: {error}") from error
    if done.returncode != 0:
        raise RuntimeError(f"{' '.join(map(str, command))} exited with {done.returncode}:\n"
                           f"{done.stdout}{done.stderr}")
    return done.stdout


def simulate(folder, testbench, *arguments):
    program = folder / f"{testbench}.vvp"
    run(["iverilog", "-g2012", "-Wall", "-o", program, RTL, BENCH / f"{testbench}.sv"], folder)
    return run(["vvp", "-n", program, *arguments], folder)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "/tmp/trim_logic"))
    folder.mkdir(parents=True, exist_ok=True)
    searches = build_searches()
    cases = folder / "trim_cases.txt"
    cases.write_text(case_file(searches))

    try:
        search_log = simulate(folder, "tb_trim_search", f"+cases={cases}")
        (folder / "tb_trim_search.log").write_text(search_log)
        checks, mismatches = parse_search_log(search_log, len(searches))
        reset_log = simulate(folder, "tb_reset")
        (folder / "tb_reset.log").write_text(reset_log)
        reset_unknowns = parse_reset_log(reset_log)
    except (RuntimeError, ValueError) as error:
        sys.exit(f"trim_logic: {error}")

    for line in search_log.splitlines():
        if line.startswith("mismatch:"):
            print(line)
    print(f"failures = {mismatches}")
    print(f"checks = {checks}")
    print(f"reset_unknowns = {reset_unknowns}")


if __name__ == "__main__":
    main()
