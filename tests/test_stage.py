"""The CI stage runner: its verdicts at the budget's edge, a failed command, and its memory figures."""
import os
import subprocess
import sys

import pytest

from conftest import ROOT
from targe import stage


@pytest.mark.parametrize("took, rc, words", [(120.0, 0, "within budget"), (120.1, 0, "OVER budget"),
                                             (1.0, 2, "FAILED [exit 2]"), (500.0, 1, "FAILED [exit 1]")])
def test_the_verdict_at_the_budgets_edge_and_on_failure(took, rc, words):
    assert stage.verdict(took, 2, rc) == words


def test_gnu_times_largest_resident_set_is_read():
    report = "\tCommand being timed: \"true\"\n\tMaximum resident set size (kbytes): 2048\n\tExit status: 0\n"
    assert stage.max_rss_kb(report) == 2048
    with pytest.raises(ValueError, match="Maximum resident set size"):
        stage.max_rss_kb("\tCommand being timed: \"true\"\n")


def test_the_process_trees_resident_set_adds_the_children():
    child = subprocess.Popen([sys.executable, "-c", "b = bytearray(64 * 1024 * 1024); import time; time.sleep(5)"])
    try:
        import time
        for _ in range(50):
            if stage.tree_rss(os.getpid()) - stage.tree_rss(child.pid) > 0 and stage.tree_rss(child.pid) > 60e6:
                break
            time.sleep(0.1)
        assert stage.tree_rss(child.pid) > 60e6
        assert stage.tree_rss(os.getpid()) >= stage.tree_rss(child.pid) + 1e6
    finally:
        child.kill()
        child.wait()
    assert stage.tree_rss(child.pid) == 0


def run_stage(*cmd):
    env = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    return subprocess.run([sys.executable, "-m", "targe.stage", "install_and_unit_tests_min", "--", *cmd],
                          capture_output=True, text=True, env=env)


def test_a_stage_prints_its_time_and_memory_and_keeps_the_exit_status():
    ok = run_stage(sys.executable, "-c", "pass")
    assert ok.returncode == 0 and "within budget; memory: largest process" in ok.stdout, ok.stdout + ok.stderr
    bad = run_stage(sys.executable, "-c", "raise SystemExit(3)")
    assert bad.returncode == 3 and "FAILED [exit 3]" in bad.stdout, bad.stdout + bad.stderr


def test_an_unknown_budget_key_fails():
    with pytest.raises(SystemExit, match="no \\[budget\\] nokey_min"):
        stage.budget("nokey_min")
