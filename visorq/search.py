"""Production trim search of one comparator, as the tester runs it."""

from dataclasses import dataclass

BITS = 4
TOP_CODE = (1 << BITS) - 1
READS = 3
NOMINAL_STEP = 0.008
SETTLE_REFRESHES = 16


@dataclass(frozen=True)
class Outcome:
    code: int
    out_of_range: bool
    unknown: bool


def majority(reads):
    """1 when more than half the reads are 1; an unknown read (None) is no vote."""
    return int(sum(1 for read in reads if read == 1) * 2 > len(reads))


def search(read, reads=READS):
    """Code from the MSB-first search, with the out-of-range and unknown flags.

    read(code) returns one decision of D with that code applied and the input
    forced to the ideal threshold plus half a nominal step: 1, 0, or None for
    an unknown level. A bit is kept when D reads 1 in a majority of the reads.
    The search ends out of range at code 0 or 15 when the last majority still
    asks to go further that way.
    """
    if reads < 1 or reads % 2 == 0:
        raise ValueError(f"the vote needs an odd number of reads, got {reads}")
    code = 0
    unknown = False
    last = None
    for bit in reversed(range(BITS)):
        trial = code | 1 << bit
        votes = [read(trial) for _ in range(reads)]
        if any(vote not in (0, 1, None) for vote in votes):
            raise ValueError(f"a read must be 0, 1 or None, got {votes!r}")
        unknown = unknown or None in votes
        last = majority(votes)
        if last:
            code = trial
    # D = 1 says the threshold is still low, so a 1 at code 15 or a 0 at code 0
    # asks for a code beyond the range
    out_of_range = (code == TOP_CODE and last == 1) or (code == 0 and last == 0)
    return Outcome(code, out_of_range, unknown)
