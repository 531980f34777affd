#!/usr/bin/env python3
"""Rerun the inv_1 sizing sweep: tt.spice, then ss.spice, one ngspice at a time.

Writes build/studies/inv_1_sizing/{tt,ss}.log, sweep.csv and summary.md at the
top of the work tree and prints the summary. Standard library only.

    python3 studies/inv_1_sizing/run.py
"""
import csv
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

HERE = Path(__file__).resolve().parent
TREE = HERE.parent.parent
OUT = TREE / "build" / "studies" / "inv_1_sizing"
CORNERS = ("tt", "ss")  # decks tt.spice, ss.spice beside this file


def _load(rel):
    with open(TREE / rel, "rb") as f:
        return tomllib.load(f)


# Every bound is read from where the project holds it, never restated here.
_RULES, _T8 = _load("rules/sky130.toml"), _load("templates/t8.toml")
GRID = _RULES["grid"]["manufacturing"]["value"]          # x.1b, 5 nm
N_FLOOR = _RULES["finger"]["nfet_01v8_min"]["value"]     # below it: special_nfet_01v8
P_FLOOR = _RULES["finger"]["pfet_min"]["value"]
# One finger per band: the t8 template's N and P diffusion bands (inv_1's diff).
N_BAND_MAX = round(_T8["bands"]["N"]["y1"] - _T8["bands"]["N"]["y0"], 3)
P_BAND_MAX = round(_T8["bands"]["P"]["y1"] - _T8["bands"]["P"]["y0"], 3)

FIELDS = ("tfall", "trise", "sfall", "srise", "cin_r", "cin_f", "cload_r", "cload_f")


def on_grid(w):
    return abs(w / GRID - round(w / GRID)) < 1e-6


def fits(wn, wp):
    eps = 1e-9  # widths are parsed from text; compare on the grid, not in binary
    return (N_FLOOR - eps <= wn <= N_BAND_MAX + eps) and (P_FLOOR - eps <= wp <= P_BAND_MAX + eps)


def make_models():
    """build/models/tt.spice and ss.spice, which the corner decks include."""
    python = TREE / ".venv" / "bin" / "python"
    if not python.is_file():
        sys.exit(f"{python} is missing: the model decks are written by the project's own environment "
                 f"(python -m targe.cli models {' '.join(CORNERS)})")
    env = dict(os.environ, PYTHONPATH=str(TREE / "src"))
    r = subprocess.run([str(python), "-m", "targe.cli", "models", *CORNERS], cwd=TREE, env=env,
                       capture_output=True, text=True)
    if r.returncode != 0:
        sys.exit(f"targe models {' '.join(CORNERS)} failed:\n{r.stdout}{r.stderr}")


def run_corner(corner):
    """Run one corner deck; return (ref, rows). Any sign of failure stops the study."""
    log = OUT / f"{corner}.log"
    with open(log, "w") as f:
        rc = subprocess.run(["ngspice", "-b", f"{corner}.spice"], cwd=HERE,
                            stdout=f, stderr=subprocess.STDOUT).returncode
    text = log.read_text()
    bad = [l for l in text.splitlines() if re.search(r"error|failed|no such", l, re.I)]
    if rc != 0 or bad or "SWEEP_DONE" not in text:
        sys.exit(f"{corner}: ngspice rc={rc}; see {log}\n" + "\n".join(bad[:10]))

    lists = re.search(r"^LISTS wn (.*) wp (.*)$", text, re.M)
    wns = [float(v) for v in lists.group(1).split()]
    wps = [float(v) for v in lists.group(2).split()]
    for w in wns + wps:
        if not on_grid(w):
            sys.exit(f"{corner}: width {w} um is off the 5 nm grid")

    def kv(line):
        d = dict(p.split("=", 1) for p in line.split()[1:])
        return {k: float(v) for k, v in d.items()}

    ref = kv(re.search(r"^REF .*$", text, re.M).group(0))
    rows = [kv(l) for l in re.findall(r"^RESULT .*$", text, re.M)]
    want = [(wn, wp) for wn in wns for wp in wps]
    got = [(r["wn"], r["wp"]) for r in rows]
    if got != want or any(set(FIELDS) - set(r) for r in rows):
        sys.exit(f"{corner}: expected {len(want)} complete RESULT lines, got {len(got)}")
    for r in rows + [ref]:
        r["ratio"] = r["trise"] / r["tfall"]
        r["cin"] = 0.5 * (r["cin_r"] + r["cin_f"])
        r["cload"] = 0.5 * (r["cload_r"] + r["cload_f"])
    return ref, rows


def equal_delay_wp(rows, wn):
    """wp where rise = fall, linear in wp between the two sweep points that
    bracket ratio 1 (an interpolation, not a simulated point); None if none do."""
    pts = [(r["wp"], r["ratio"]) for r in rows if r["wn"] == wn]
    for (w0, q0), (w1, q1) in zip(pts, pts[1:]):
        if (q0 - 1) * (q1 - 1) <= 0 and q0 != q1:
            w = w0 + (1 - q0) * (w1 - w0) / (q1 - q0)
            return round(w / GRID) * GRID
    return None


def describe():
    ver = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout
    ver = re.search(r"ngspice-\S+", ver)
    ver = ver.group(0) if ver else "ngspice (version not printed)"
    head = subprocess.run(["git", "-C", str(TREE), "rev-parse", "--short", "HEAD"],
                          capture_output=True, text=True)
    commit = head.stdout.strip() if head.returncode == 0 else "none (no commit yet)"
    dirty = subprocess.run(["git", "-C", str(TREE), "status", "--porcelain"], capture_output=True, text=True)
    if head.returncode == 0 and dirty.stdout.strip():
        commit += " with uncommitted changes"
    return ver, commit


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    make_models()
    res = {c: run_corner(c) for c in CORNERS}
    ver, commit = describe()
    tt_rows, ss_rows = res["tt"][1], res["ss"][1]

    with open(OUT / "sweep.csv", "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(["corner", "wn_um", "wp_um", "fits", "tfall_ps", "trise_ps", "rise_over_fall",
                    "sfall_ps", "srise_ps", "cin_fF", "cload_fF"])
        for c in CORNERS:
            for r in res[c][1]:
                w.writerow([c, f"{r['wn']:.3f}", f"{r['wp']:.3f}", fits(r["wn"], r["wp"]),
                            f"{r['tfall']*1e12:.2f}", f"{r['trise']*1e12:.2f}", f"{r['ratio']:.3f}",
                            f"{r['sfall']*1e12:.2f}", f"{r['srise']*1e12:.2f}",
                            f"{r['cin']*1e15:.3f}", f"{r['cload']*1e15:.3f}"])

    ps = lambda s: f"{s*1e12:.1f}"
    md = [f"# inv_1 sizing sweep ({ver}, commit {commit})", "",
          "FO4 of identical cells, straight-ramp input (20-80 % measured: "
          + ", ".join(f"{c} {res[c][0]['slew_in']*1e12:.1f} ps" for c in CORNERS)
          + "); tt = 1.80 V 25 C, ss = 1.60 V 100 C.",
          "Delays and slews in ps, capacitances in fF; ratio = rise / fall; "
          f"fits = one finger in the bands (nfet {N_FLOOR:.2f}-{N_BAND_MAX:.2f}, "
          f"pfet {P_FLOOR:.2f}-{P_BAND_MAX:.2f} um).", "",
          "| wn | wp | fits | tt fall | tt rise | tt ratio | ss fall | ss rise | ss ratio | "
          "tt cin | tt FO4 load |",
          "|---|---|---|---|---|---|---|---|---|---|---|"]
    for t, s in zip(tt_rows, ss_rows):
        md.append(f"| {t['wn']:.3f} | {t['wp']:.3f} | {'yes' if fits(t['wn'], t['wp']) else 'no'} | "
                  f"{ps(t['tfall'])} | {ps(t['trise'])} | {t['ratio']:.3f} | "
                  f"{ps(s['tfall'])} | {ps(s['trise'])} | {s['ratio']:.3f} | "
                  f"{t['cin']*1e15:.3f} | {t['cload']*1e15:.2f} |")
    md += ["", "Kit reference, sky130_fd_sc_hd__inv_1 (nfet_01v8 0.65, pfet_01v8_hvt 1.00) in the same bench:", "",
           "| corner | fall | rise | ratio | out slew fall | out slew rise | cin | FO4 load |",
           "|---|---|---|---|---|---|---|---|"]
    for c in CORNERS:
        r = res[c][0]
        md.append(f"| {c} | {ps(r['tfall'])} | {ps(r['trise'])} | {r['ratio']:.3f} | "
                  f"{ps(r['sfall'])} | {ps(r['srise'])} | {r['cin']*1e15:.3f} | {r['cload']*1e15:.2f} |")
    md += ["", "Per nfet width: equal-delay pfet at tt (interpolated) and the best fitting point:", "",
           "| wn | equal-delay wp (tt) | fits | best fitting wp | tt ratio | ss ratio | tt cin | ss cin |",
           "|---|---|---|---|---|---|---|---|"]
    for wn in sorted({r["wn"] for r in tt_rows}):
        weq = equal_delay_wp(tt_rows, wn)
        cand = [(t, s) for t, s in zip(tt_rows, ss_rows) if t["wn"] == wn and fits(wn, t["wp"])]
        weq_s = f"{weq:.3f}" if weq is not None else "outside the sweep"
        fit_s = "yes" if weq is not None and fits(wn, weq) else "no"
        if cand:
            t, s = min(cand, key=lambda ts: abs(ts[0]["ratio"] - 1))
            md.append(f"| {wn:.3f} | {weq_s} | {fit_s} | {t['wp']:.3f} | {t['ratio']:.3f} | "
                      f"{s['ratio']:.3f} | {t['cin']*1e15:.3f} | {s['cin']*1e15:.3f} |")
        else:
            md.append(f"| {wn:.3f} | {weq_s} | {fit_s} | none | | | | |")
    text = "\n".join(md) + "\n"
    (OUT / "summary.md").write_text(text)
    print(text)


if __name__ == "__main__":
    main()
