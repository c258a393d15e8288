"""Worst clock-to-output delay over the delay bench's four cases."""

import math
import re

CASES = ("delay_s7_rise_ps", "delay_s7_fall_ps", "delay_s14_rise_ps", "delay_s14_fall_ps")


def read_cases(text):
    """The four case delays printed as 'name = value'; a missing, repeated or garbled one raises."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"\s*(delay_s\d+_(?:rise|fall)_ps)\s*=\s*(\S*)\s*$", line)
        if not match:
            continue
        name, word = match.groups()
        if name in found:
            raise ValueError(f"{name} printed twice")
        try:
            found[name] = float(word)
        except ValueError:
            raise ValueError(f"garbled {name}: {word!r}") from None
    missing = [name for name in CASES if name not in found]
    if missing:
        raise ValueError("missing " + ", ".join(missing))
    return {name: found[name] for name in CASES}


def worst(cases):
    """Name and value of the largest delay; every case must be a finite positive time."""
    for name, value in cases.items():
        if not math.isfinite(value) or value <= 0:
            raise ValueError(f"{name} = {value} is not a delay")
    name = max(cases, key=cases.get)
    return name, cases[name]
