"""`python -m targe.stage KEY -- command ...`: one CI stage, timed and printed beside its 2-core budget
(spec/spec.toml [budget] KEY) and its memory beside [budget] peak_memory_gb. The command's exit
status is returned unchanged.

Memory is given twice: GNU time's largest resident set of any one process of the stage, and the
resident sets of the whole process tree added up, sampled every SAMPLE_S while the stage runs
(parallel workers count together there; a peak shorter than a sample can be missed).
"""
import os
import subprocess
import sys
import tempfile
import threading
import time
import tomllib
from pathlib import Path

from . import ROOT

TIME = "/usr/bin/time"
SAMPLE_S = 0.5


def budget(key, spec=None):
    spec = tomllib.loads(Path(spec or ROOT / "spec" / "spec.toml").read_text())
    try:
        return float(spec["budget"][key])
    except (KeyError, TypeError, ValueError):
        raise SystemExit(f"targe.stage: spec/spec.toml has no [budget] {key}") from None


def tree_rss(pid, proc="/proc"):
    """Bytes resident in pid and every process below it; a process gone meanwhile counts nothing."""
    total, todo, page = 0, [pid], os.sysconf("SC_PAGE_SIZE")
    while todo:
        p = todo.pop()
        try:
            with open(f"{proc}/{p}/statm") as f:
                total += int(f.read().split()[1]) * page
            for task in os.listdir(f"{proc}/{p}/task"):
                with open(f"{proc}/{p}/task/{task}/children") as f:
                    todo += [int(x) for x in f.read().split()]
        except (FileNotFoundError, ProcessLookupError, PermissionError):
            continue
    return total


def max_rss_kb(report):
    """GNU time -v's 'Maximum resident set size (kbytes)'; a report without it is an error."""
    for line in report.splitlines():
        if line.strip().startswith("Maximum resident set size (kbytes):"):
            return int(line.rsplit(":", 1)[1])
    raise ValueError("GNU time's report has no 'Maximum resident set size'")


def verdict(took_s, limit_min, rc):
    if rc != 0:
        return f"FAILED [exit {rc}]"
    return "within budget" if took_s <= limit_min * 60 else "OVER budget"


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    if len(argv) < 3 or argv[1] != "--":
        raise SystemExit("usage: python -m targe.stage KEY -- command ...")
    key, cmd = argv[0], argv[2:]
    limit, memory_gb = budget(key), budget("peak_memory_gb")
    if not os.access(TIME, os.X_OK):
        raise SystemExit(f"targe.stage: {TIME} (GNU time, Debian's package time) is not installed")
    with tempfile.NamedTemporaryFile("r", suffix=".time") as report:
        t0 = time.monotonic()
        p = subprocess.Popen([TIME, "-v", "-o", report.name, *cmd])
        peak = [0]

        def sample():
            while p.poll() is None:
                peak[0] = max(peak[0], tree_rss(p.pid))
                time.sleep(SAMPLE_S)
        watcher = threading.Thread(target=sample, daemon=True)
        watcher.start()
        rc = p.wait()
        watcher.join()
        took = time.monotonic() - t0
        text = report.read()
    try:
        largest = max_rss_kb(text) / 1024 ** 2
    except ValueError as exc:
        print(f"stage {key}: {exc}", flush=True)
        return rc or 1
    whole = peak[0] / 1024 ** 3
    mem = "within" if max(largest, whole) <= memory_gb else "OVER"
    print(f"stage {key}: {took:.1f} s ({took / 60:.2f} min), 2-core budget {limit:g} min: "
          f"{verdict(took, limit, rc)}; memory: largest process {largest:.2f} GB, whole stage "
          f"{whole:.2f} GB sampled, {mem} the {memory_gb:g} GB budget", flush=True)
    return rc


if __name__ == "__main__":
    sys.exit(main())
