import math
from dataclasses import dataclass

import numpy as np

from . import PathError

# an output is settled within this share of vdd of a rail
SETTLED = 0.02
NS = 1e-9


@dataclass(frozen=True)
class Edge:
    case: int
    edge: str              # the start's edge
    end: str
    out_edge: str          # rise or fall
    delay_ns: float


def read(waves, nodes):
    """(time, {node: voltage}) from ngspice's wrdata file, one scale and a named column per node."""
    try:
        lines = waves.read_text().splitlines()
    except FileNotFoundError:
        raise PathError("no waveform file", path=waves) from None
    if not lines:
        raise PathError("empty waveform file", path=waves)
    names = lines[0].split()
    want = ["time", *(f"v({node})" for node in nodes)]
    if [n.lower() for n in names] != want:
        raise PathError(f"columns {' '.join(names)}, not {' '.join(want)}", path=waves)
    rows = [line.split() for line in lines[1:]]
    if len(rows) < 2 or any(len(row) != len(want) for row in rows):
        raise PathError("the waveform is short or ragged", path=waves)
    try:
        data = np.array([[float(x) for x in row] for row in rows])
    except ValueError as exc:
        raise PathError(f"unreadable line: {exc}", path=waves) from None
    if not np.all(np.isfinite(data)):
        raise PathError("a value is not finite", path=waves)
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise PathError("time does not increase", path=waves)
    return time, {node: data[:, k + 1] for k, node in enumerate(nodes)}


def crossings(time, volts, level, t0, t1):
    """Every time in [t0, t1] at which volts crosses level, by linear interpolation."""
    above = volts >= level
    out = []
    for i in np.nonzero(above[1:] != above[:-1])[0]:
        t = time[i] + (level - volts[i]) * (time[i + 1] - time[i]) / (volts[i + 1] - volts[i])
        if t0 <= t <= t1:
            out.append(float(t))
    return out


def rail(volts_at, vdd):
    """1 or 0 for a level within SETTLED of a rail, else None."""
    if abs(volts_at - vdd) <= SETTLED * vdd:
        return 1
    if abs(volts_at) <= SETTLED * vdd:
        return 0
    return None


def delays(time, waves, start, ends, windows, vdd):
    """One Edge for every window (case, start edge, t0, t1) and end: from the start's 50 % crossing
    to the end's last 50 % crossing in the window. An end that is not settled at t0 and t1, does not
    change rail, or crosses before the start does, is a PathError."""
    if not (vdd > 0 and math.isfinite(vdd)):
        raise PathError(f"vdd {vdd!r} is not a voltage")
    half = vdd / 2
    out = []
    for case, edge, t0, t1 in windows:
        lo, hi = t0 * NS, t1 * NS
        trig = crossings(time, waves[start], half, lo, hi)
        if len(trig) != 1:
            raise PathError(f"case {case}, {start} {edge}: {len(trig)} crossings of {half:g} V, not one")
        for end in ends:
            v = waves[end]
            before, after = rail(np.interp(lo, time, v), vdd), rail(np.interp(hi, time, v), vdd)
            if before is None or after is None or before == after:
                raise PathError(f"case {case}, {start} {edge}: {end} goes from {np.interp(lo, time, v):.3g} V "
                                f"to {np.interp(hi, time, v):.3g} V, not from one settled rail to the other")
            targ = crossings(time, v, half, lo, hi)
            delay = (targ[-1] - trig[0]) / NS
            if delay <= 0:
                raise PathError(f"case {case}, {start} {edge}: {end} crosses {-delay:.4g} ns before {start}")
            out.append(Edge(case, edge, end, "rise" if after else "fall", delay))
    return out
