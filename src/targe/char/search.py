"""The bisection every search of the characteriser uses (setup, hold, pulse width, precharge width,
noise margin): it first simulates both ends of its window and needs one to pass and the other to
fail; otherwise it fails, naming cell, corner and grid point. Then it halves the window a fixed
number of times (spec/spec.toml [char] search_halvings): a count, never a time.

The result is the last simulated value that passed, within window / 2**halvings of one that failed,
and never an end of the window.
bisect() drives a simulation per step; a deck runs the same steps inside one ngspice session
(deck.search), and from_session() reads its line.
"""
from dataclasses import dataclass

from . import CharError

PRINTED = 1e-5         # relative precision of a value that ngspice echoes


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
    if good in (lo, hi):
        raise CharError(f"{what}: the edge lies within the last step of {lo} .. {hi}, and the value would be the "
                        f"window's end", cell=cell, corner=corner, arc=arc, point=point)
    return Found(good, bad, runs)


def _verdict(simulate, x, what, cell, corner, arc, point):
    v = simulate(x)
    if not isinstance(v, bool):
        raise CharError(f"{what}: the simulation at {x} gave {v!r}, not a pass or a fail",
                        cell=cell, corner=corner, arc=arc, point=point)
    return v


def from_session(values, lo, hi, halvings, *, cell, corner, point, arc=None, what="search"):
    """The result of deck.search's POINT line ({lo_ok, hi_ok, passing, failing, steps})."""
    if not lo < hi:
        raise CharError(f"{what}: window {lo} .. {hi} is empty", cell=cell, corner=corner, arc=arc, point=point)
    lo_ok, hi_ok = values["lo_ok"], values["hi_ok"]
    for name, v in (("lo_ok", lo_ok), ("hi_ok", hi_ok)):
        if v not in (0.0, 1.0):
            raise CharError(f"{what}: {name} = {v!r} is not a pass or a fail",
                            cell=cell, corner=corner, arc=arc, point=point)
    if lo_ok == hi_ok:
        state = "pass" if lo_ok else "fail"
        raise CharError(f"{what}: window {lo} .. {hi} does not bracket the edge: both ends {state}",
                        cell=cell, corner=corner, arc=arc, point=point)
    if values["steps"] != halvings:
        raise CharError(f"{what}: the session halved {values['steps']:g} times, not {halvings}",
                        cell=cell, corner=corner, arc=arc, point=point)
    # ngspice prints six significant digits: each end is taken back to the step it stands for
    unit = (hi - lo) / 2 ** halvings
    steps = []
    for v in (values["passing"], values["failing"]):
        m = round((v - lo) / unit)
        if not 0 <= m <= 2 ** halvings or abs(lo + m * unit - v) > PRINTED * max(abs(v), unit):
            m = None
        steps.append(m)
    if None in steps or abs(steps[0] - steps[1]) != 1:
        raise CharError(f"{what}: the session's last step {values['passing']} .. {values['failing']} is not a "
                        f"halving of {lo} .. {hi}", cell=cell, corner=corner, arc=arc, point=point)
    if (steps[0] > steps[1]) != bool(hi_ok):
        raise CharError(f"{what}: the session passed at {values['passing']}, on the side of {lo} .. {hi} that failed",
                        cell=cell, corner=corner, arc=arc, point=point)
    if steps[0] in (0, 2 ** halvings):
        raise CharError(f"{what}: the edge lies within the last step of {lo} .. {hi}, and the value would be the "
                        f"window's end", cell=cell, corner=corner, arc=arc, point=point)
    return Found(lo + steps[0] * unit, lo + steps[1] * unit, 2 + halvings)
