"""The ngspice session, its figures read from the log, the checks on them and the picks."""
import math
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

from .. import ROOT
from .deck import SLEW_PS, CompareError, partner_key, pdk_root

NGSPICE = "ngspice"
_ERROR = re.compile(r"error|failed|no such|not found|cannot|could not|abort", re.I)

# checks on every session's figures
SETTLE = 0.02           # the output is within 2 % of vdd of its rail at the end of each window
SLEW_TOLERANCE = 0.01   # the measured input slew is within 1 % of SLEW_PS
OUTPUT_POSITIVE = ("delay_fall", "delay_rise", "slew_fall", "slew_rise")
POSITIVE = OUTPUT_POSITIVE + ("energy_rise",)   # and leakage
SKEW_LIMIT = tomllib.loads((ROOT / "spec" / "spec.toml").read_text())["dual_rail"]["skew_share"]


def ngspice_version():
    exe = shutil.which(NGSPICE)
    if exe is None:
        raise CompareError(f"{NGSPICE} is not found on PATH")
    out = subprocess.run([exe, "-v"], capture_output=True, text=True)
    m = re.search(r"ngspice-\S+", out.stdout + out.stderr)
    if out.returncode != 0 or not m:
        raise CompareError(f"`{NGSPICE} -v` does not name its version (exit {out.returncode})")
    return exe, m.group(0)


def run_session(exe, deck, folder):
    """Run `ngspice -b` on the deck in folder, with the kit's spinit as .spiceinit: (exit status,
    log text, log path)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spinit = pdk_root() / "sky130A" / "libs.tech" / "combined" / "spinit"
    try:
        init = spinit.read_text()
    except FileNotFoundError:
        raise CompareError("the kit's ngspice start-up file is not found", path=spinit) from None
    (folder / ".spiceinit").write_text(init + "* one thread, so every run is the same\nset num_threads=1\n")
    (folder / "compare.spice").write_text(deck)
    log = folder / "compare.log"
    with open(log, "w") as f:
        rc = subprocess.run([exe, "-b", "compare.spice"], cwd=folder, stdout=f,
                            stderr=subprocess.STDOUT).returncode
    return rc, log.read_text(), log


def parse_log(corner, text, want, rc=0, log="the log"):
    """{(tag, figure): value} from the session's log, every figure present once and a number.
    Anything else is an error naming the corner, the cell and the figure."""
    cname = corner["name"]
    names = {tag: who for (tag, _), (who, _) in want.items()}
    bad = [l.strip() for l in text.splitlines() if _ERROR.search(l)]
    if rc != 0:
        cells = ", ".join(dict.fromkeys(who for who, _ in want.values()))
        raise CompareError(f"compare {cname}: the ngspice session failed (exit {rc}) for {cells}; "
                           f"no figure is taken from it; see {log}" + "".join(f"\n  {l}" for l in bad[:5]))
    for line in bad:
        m = re.search(r"\b(c\d+|in\d+)_([a-z0-9_]+?)(?:__q)?\b", line, re.I)
        if m and m.group(1).lower() in names:
            raise CompareError(f"compare {cname}: {names[m.group(1).lower()]}: {m.group(2)}: "
                               f"the measurement failed: {line} (see {log})")
        raise CompareError(f"compare {cname}: ngspice reported: {line} (see {log})")
    if not re.search(r"^TARGE_DONE\s*$", text, re.M):
        raise CompareError(f"compare {cname}: the session did not finish (no TARGE_DONE); see {log}")

    got = {}
    for m in re.finditer(r"^TARGE_FIG[ \t]+(\S+)[ \t]+(\S+)[ \t]*(.*?)\s*$", text, re.M):
        key = (m.group(1), m.group(2))
        if key not in want:
            raise CompareError(f"compare {cname}: unexpected figure line '{m.group(0).strip()}' in {log}")
        who, fig = want[key]
        if key in got:
            raise CompareError(f"compare {cname}: {who}: {fig}: printed twice in {log}")
        try:
            value = float(m.group(3))
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise CompareError(f"compare {cname}: {who}: {fig}: '{m.group(3)}' does not parse as a "
                               f"number in {log}")
        got[key] = value
    for key, (who, fig) in want.items():
        if key not in got:
            raise CompareError(f"compare {cname}: {who}: {fig}: not printed by the session ({log})")
    return got


# checks
def check_figures(corner, cell, figs, partner=None):
    """A cell's figures against the bench's checks; an error names the corner, cell and figure.
    partner names a dual-rail cell's complement output, whose figures are checked alike."""
    vdd, cname = corner["vdd"], corner["name"]
    positive = set(POSITIVE)
    ends = [("end_fall", "end_rise")]
    if partner:
        positive |= {partner_key(f, partner) for f in OUTPUT_POSITIVE}
        ends.append((partner_key("end_fall", partner), partner_key("end_rise", partner)))
    for fall, rise in ends:
        if not figs[fall] <= SETTLE * vdd:
            raise CompareError(f"compare {cname}: {cell}: {fall}: the output is at {figs[fall]:.4g} V "
                               f"at the end of its window, above {SETTLE:.0%} of vdd: not settled")
        if not figs[rise] >= (1 - SETTLE) * vdd:
            raise CompareError(f"compare {cname}: {cell}: {rise}: the output is at {figs[rise]:.4g} V "
                               f"at the end of its window, below {1 - SETTLE:.0%} of vdd: not settled")
    for fig, v in figs.items():
        if (fig in positive or fig.startswith("leak_")) and not v > 0:
            raise CompareError(f"compare {cname}: {cell}: {fig}: {v:.4g} is not above zero")


def check_input_slew(corner, arc, fig, value):
    want = SLEW_PS * 1e-12
    if not abs(value - want) <= SLEW_TOLERANCE * want:
        raise CompareError(f"compare {corner['name']}: input {arc.pin} of {arc.cell}: {fig}: "
                           f"{value * 1e12:.3f} ps, not within {SLEW_TOLERANCE:.0%} of {SLEW_PS:g} ps")


# picks
def worst_edge(figs):
    """(edge, delay) of the slower output edge; 'rise and fall' when they are equal."""
    r, f = figs["delay_rise"], figs["delay_fall"]
    if r > f:
        return "rise", r
    if f > r:
        return "fall", f
    return "rise and fall", r


def fastest(cells):
    """The names of the cells with the least worst-edge delay (every one of them on a tie)."""
    worst = {c.name: worst_edge(c.figures)[1] for c in cells}
    least = min(worst.values())
    return [n for n, v in worst.items() if v == least]


def skews(figs, partner):
    """{edge: (skew, share)} of a dual-rail cell, one entry per input event, named by the edge of
    the table's output: that output's 50 % delay less the complement's (which moves the other way),
    and the skew's size as a share of the mean of the two delays."""
    out = {}
    for edge, other in (("rise", "fall"), ("fall", "rise")):
        true, complement = figs[f"delay_{edge}"], figs[partner_key(f"delay_{other}", partner)]
        skew = true - complement
        out[edge] = (skew, abs(skew) / ((true + complement) / 2))
    return out


def worst_skew(events):
    """(edge, skew, share) of the event whose skew is the greater share of its mean delay; the
    edge is 'rise and fall' when the shares are equal."""
    (rise, rise_share), (fall, fall_share) = events["rise"], events["fall"]
    if rise_share > fall_share:
        return "rise", rise, rise_share
    if fall_share > rise_share:
        return "fall", fall, fall_share
    return "rise and fall", rise, rise_share
