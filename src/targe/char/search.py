"""The bisection every search of the characteriser uses (setup, hold, pulse width, precharge width,
noise margin): it first simulates both ends of its window and needs one to pass and the other to
fail; otherwise it fails, naming cell, corner and grid point. Then it halves the window a fixed
number of times (spec/spec.toml [char] search_halvings): a count, never a time.

The result is the last simulated value that passed, within window / 2**halvings of one that failed.
"""
from dataclasses import dataclass

from . import CharError


@dataclass(frozen=True)
class Found:
    passing: float         # the last value that passed: what a constraint takes
    failing: float         # its neighbour that failed
    runs: int              # simulations made, both ends included


def bisect(simulate, lo, hi, halvings, *, cell, corner, point, arc=None, what="search"):
    """simulate(x) -> True (the cell works at x) or False. lo and hi are the window's ends, in either
    orientation: passing at lo and failing at hi, or the other way round."""
    if isinstance(halvings, bool) or not isinstance(halvings, int) or halvings < 1:
        raise CharError(f"{what}: the number of halvings must be a whole number of at least 1, not {halvings!r}",
                        cell=cell, corner=corner, arc=arc, point=point)
    if not lo < hi:
        raise CharError(f"{what}: window {lo} .. {hi} is empty", cell=cell, corner=corner, arc=arc, point=point)
    ends = {lo: _verdict(simulate, lo, what, cell, corner, arc, point),
            hi: _verdict(simulate, hi, what, cell, corner, arc, point)}
    if ends[lo] == ends[hi]:
        state = "pass" if ends[lo] else "fail"
        raise CharError(f"{what}: window {lo} .. {hi} does not bracket the edge: both ends {state}",
                        cell=cell, corner=corner, arc=arc, point=point)
    good, bad = (lo, hi) if ends[lo] else (hi, lo)
    runs = 2
    for _ in range(halvings):
        mid = 0.5 * (good + bad)
        if _verdict(simulate, mid, what, cell, corner, arc, point):
            good = mid
        else:
            bad = mid
        runs += 1
    return Found(good, bad, runs)


def _verdict(simulate, x, what, cell, corner, arc, point):
    v = simulate(x)
    if not isinstance(v, bool):
        raise CharError(f"{what}: the simulation at {x} gave {v!r}, not a pass or a fail",
                        cell=cell, corner=corner, arc=arc, point=point)
    return v
