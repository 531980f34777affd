"""One ngspice session in its own folder: deck.sp, .spiceinit, run.log. It passes only when ngspice
exits 0, its log holds no error, every section printed all its points with every value a number,
and the deck ran to its end. Anything else is a CharError naming cell, corner, arc and the grid
point at which it went wrong. There is no time-out: a run ends when ngspice does.
"""
import math
import re
import shutil
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

from . import CharError
from .deck import SPICEINIT

# A log line that voids the run: ngspice's own words for a failed analysis, measurement or load.
BAD = re.compile(r"\berror\b|failed|no such|could not|cannot|can't|not found|aborted|"
                 r"timestep too small|singular|fatal|no convergence|unknown", re.I)


@dataclass
class Run:
    folder: Path
    seconds: float
    points: dict           # tag -> list of {key: float}, by point number


def _fail(message, ident, point=None, path=None):
    return CharError(message, point=point, path=path, **ident)


def parse(log, sections, ident, describe=lambda tag, k: f"{tag} {k}", path=None):
    """The POINT lines of a log as {tag: [values of point 0, 1, ...]}. ident names cell, corner and
    arc; describe(tag, k) names a grid point in an error."""
    at = None
    for line in log.splitlines():
        if line.startswith("AT "):
            w = line.split()
            at = (w[1], int(w[2])) if len(w) == 3 and w[2].isdigit() else None
        elif BAD.search(line):
            raise _fail(f"ngspice: {line.strip()}", ident, describe(*at) if at else "before the first point",
                        path)
    want = {x.tag: x for x in sections}
    got = {tag: {} for tag in want}
    for line in log.splitlines():
        if not line.startswith("POINT "):
            continue
        w = line.split()
        if len(w) < 3 or w[1] not in want or not w[2].isdigit():
            raise _fail(f"unreadable line '{line.strip()}'", ident, path=path)
        tag, k = w[1], int(w[2])
        sec = want[tag]
        vals = {}
        for item in w[3:]:
            key, _, v = item.partition("=")
            try:
                x = float(v)
            except ValueError:
                raise _fail(f"measurement {key} has no value ('{item}')", ident, describe(tag, k), path) from None
            if not math.isfinite(x):
                raise _fail(f"measurement {key} = {v}", ident, describe(tag, k), path)
            vals[key] = x
        missing = [key for key in sec.keys if key not in vals]
        if missing:
            raise _fail(f"measurement(s) {', '.join(missing)} not printed", ident, describe(tag, k), path)
        if k in got[tag] or k >= sec.count:
            raise _fail(f"point {k} of {tag} printed twice or out of range", ident, describe(tag, k), path)
        got[tag][k] = vals
    for tag, sec in want.items():
        for k in range(sec.count):
            if k not in got[tag]:
                raise _fail("no measurement printed", ident, describe(tag, k), path)
    if not any(line.strip() == "DONE" for line in log.splitlines()):
        raise _fail("the deck did not run to its end", ident, path=path)
    return {tag: [got[tag][k] for k in range(want[tag].count)] for tag in want}


def run(folder, text, sections, ident, describe=lambda tag, k: f"{tag} {k}", ngspice="ngspice"):
    """Write the deck into folder (emptied first), run `ngspice -b` there, and parse its log."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(text)
    log = folder / "run.log"
    t0 = time.perf_counter()
    try:
        with open(log, "w") as f:
            rc = subprocess.run([ngspice, "-b", "deck.sp"], cwd=folder, stdout=f, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL).returncode
    except OSError as exc:
        raise _fail(f"cannot run {ngspice}: {exc.strerror or exc}", ident, path=folder) from None
    took = time.perf_counter() - t0
    out = log.read_text(errors="replace")
    points = parse(out, sections, ident, describe, path=log)   # names the point of a failure
    if rc != 0:
        last = [l for l in out.splitlines() if l.strip()][-3:]
        raise _fail(f"ngspice exited with status {rc}: {' | '.join(last)}", ident, path=log)
    return Run(folder, took, points)
