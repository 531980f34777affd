"""Runs one CI stage and prints its time beside its 2-core budget from spec/spec.toml.

    python -m targe.stage KEY -- command ...
KEY names a [budget] entry (e.g. signoff_min). The command's exit status is returned unchanged;
a stage over its budget is printed as such (its row belongs in signoff/pending).
"""
import subprocess
import sys
import time
import tomllib

from . import ROOT


def budget(key):
    spec = tomllib.loads((ROOT / "spec" / "spec.toml").read_text())
    try:
        return float(spec["budget"][key])
    except KeyError:
        raise SystemExit(f"targe.stage: spec/spec.toml has no [budget] {key}") from None


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    if len(argv) < 3 or argv[1] != "--":
        raise SystemExit("usage: python -m targe.stage KEY -- command ...")
    key, cmd = argv[0], argv[2:]
    limit = budget(key)
    t0 = time.monotonic()
    rc = subprocess.call(cmd)
    took = time.monotonic() - t0
    verdict = "within" if took <= limit * 60 else "OVER"
    print(f"stage {key}: {took:.1f} s ({took / 60:.2f} min), 2-core budget {limit:g} min: {verdict} "
          f"budget [exit {rc}]", flush=True)
    return rc


if __name__ == "__main__":
    sys.exit(main())
