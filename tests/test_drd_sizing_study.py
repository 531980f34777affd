"""The drd_fa_1 sizing study's reading of its ngspice logs: the searches, the limits and the pick."""
import importlib.util
import re

import pytest

from conftest import ROOT

STUDY = ROOT / "studies" / "drd_fa_1_sizing"
_spec = importlib.util.spec_from_file_location("drd_sizing_run", STUDY / "run.py")
run = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(run)

VDD = 1.8
STEP = VDD / 2 ** run.HALVINGS
NOISE_HEAD = {"vdd": VDD, "lo": 0.0, "hi": VDD}
CODES = [f"{c:03b}" for c in range(8)]


@pytest.fixture(scope="module")
def nfets():
    return run.tree_nfets()


@pytest.fixture(scope="module")
def states(nfets):
    return run.noise_states(nfets)


def noise_line(code, steps_passed, idle_low=0.0):
    passing = steps_passed * STEP
    return {"code": float(code), "lo_ok": 1.0, "hi_ok": 0.0, "passing": passing, "failing": passing + STEP,
            "steps": float(run.HALVINGS), "idle_low": idle_low}


def noise_lines(states, low_code=None, steps_passed=40, idle_low=0.0):
    return [noise_line(c, steps_passed if c == low_code else 40, idle_low if c == low_code else 0.0)
            for c in sorted(states)]


def deck_list(deck, name):
    text = (STUDY / deck).read_text().replace("\n+", " ")
    return re.search(rf"set {name} = \(([^)]*)\)", text).group(1).split()


def test_the_decks_list_the_states_the_schematic_gives(states):
    assert sorted(deck_list("noise.spice", "noise_states")) == sorted(states)
    assert sorted(deck_list("float.spice", "float_states")) == sorted(run.float_states())
    assert {states[c] for c in states} == set(run.RAILS)


def test_noise_margin_at_and_just_under_a_quarter_of_vdd(states, nfets):
    code = sorted(states)[5]
    at = run.noise_figures(noise_lines(states, code, 16), NOISE_HEAD, nfets, states)
    assert at["ok"] and at["worst"] == code and at["margin"] == pytest.approx(0.25 * VDD)
    under = run.noise_figures(noise_lines(states, code, 15), NOISE_HEAD, nfets, states)
    assert not under["ok"] and under["worst"] == code


def test_noise_margin_is_taken_over_the_idle_rails_own_low_level(states, nfets):
    code = sorted(states)[0]
    f = run.noise_figures(noise_lines(states, code, 16, idle_low=0.02), NOISE_HEAD, nfets, states)
    assert f["margin"] == pytest.approx(0.25 * VDD - 0.02) and not f["ok"]


def test_the_worst_noise_state_whatever_its_place(states, nfets):
    first, last = sorted(states)[0], sorted(states)[-1]
    lines = noise_lines(states)
    for d in lines:
        if run.padded(d["code"], 10) in (first, last):
            d.update(noise_line(d["code"], 20))
    forward = run.noise_figures(lines, NOISE_HEAD, nfets, states)
    backward = run.noise_figures(lines[::-1], NOISE_HEAD, nfets, states)
    assert forward["worst"] == backward["worst"] == first
    assert forward["rails"] == backward["rails"]


def test_a_state_that_fails_without_noise_is_the_worst(states, nfets):
    lines = noise_lines(states)
    lines[7].update(lo_ok=0.0, hi_ok=0.0, steps=0.0)
    f = run.noise_figures(lines, NOISE_HEAD, nfets, states)
    assert f["margin"] is None and not f["ok"] and f["worst"] == run.padded(lines[7]["code"], 10)


def test_a_window_that_passes_at_vdd_gives_at_least_vdd(states, nfets):
    d = noise_line(sorted(states)[0], 0)
    d.update(lo_ok=1.0, hi_ok=1.0, steps=0.0)
    assert run.noise_margin(d, 0.0, VDD) == (VDD, True)


@pytest.mark.parametrize("change", [
    {"steps": 5.0}, {"lo_ok": 0.5}, {"failing": 16 * STEP + 2 * STEP}, {"passing": 16.5 * STEP},
    {"lo_ok": 1.0, "hi_ok": 1.0}, {"passing": 16 * STEP + STEP, "failing": 16 * STEP}])
def test_a_search_that_is_not_a_halving_is_refused(change):
    d = dict(noise_line(0, 16), **change)
    with pytest.raises(run.StudyError):
        run.bracket(d, 0.0, VDD)


def test_a_search_line_without_its_verdicts_is_refused():
    d = noise_line(0, 16)
    del d["hi_ok"]
    with pytest.raises(run.StudyError, match="hi_ok"):
        run.bracket(d, 0.0, VDD)


def precharge_line(code, width_steps, lo=0.1e-9, hi=1.5e-9):
    step = (hi - lo) / 2 ** run.HALVINGS
    passing = lo + width_steps * step
    return {"code": float(code), "lo_ok": 0.0, "hi_ok": 1.0, "passing": passing, "failing": passing - step,
            "steps": float(run.HALVINGS)}


def test_the_precharge_width_is_the_longer_previous_result_whatever_the_order():
    head = {"lo": 0.1e-9, "hi": 1.5e-9}
    lines = [precharge_line(0, 20), precharge_line(111, 21)]
    forward, backward = run.precharge_figures(lines, head), run.precharge_figures(lines[::-1], head)
    assert forward["worst"] == backward["worst"] == "111"
    assert forward["width"] == backward["width"] == pytest.approx(0.1e-9 + 21 * 1.4e-9 / 64)


def test_a_precharge_that_fails_at_the_longest_width_fails_the_bench():
    head = {"lo": 0.1e-9, "hi": 1.5e-9}
    lines = [precharge_line(0, 20), dict(precharge_line(111, 20), hi_ok=0.0, steps=0.0)]
    f = run.precharge_figures(lines, head)
    assert not f["ok"] and f["width"] is None and f["worst"] == "111"
    lines[1].update(lo_ok=1.0, hi_ok=1.0)
    f = run.precharge_figures(lines, head)
    assert f["ok"] and f["widths"]["111"] == (0.1e-9, True)


def delay_lines(nfets):
    lines = []
    for code in CODES:
        want = run.evaluate(run.code_rails(code), nfets)
        for deck, out in run.DECK_OUT.items():
            level = want[out]
            d = {"code": float(code), "out": deck, "before": 0.001, "peak": level * VDD + 0.001,
                 "after": level * VDD, "rose": float(level)}
            if level:
                d["delay"] = 100e-12 + 10e-12 * int(code, 2)
            lines.append(d)
    return lines


@pytest.mark.parametrize("field, level, offset, ok", [
    ("peak", 0, -0.001, True), ("peak", 0, 0.001, False),
    ("after", 1, 0.001, True), ("after", 1, -0.001, False)])
def test_an_output_just_inside_and_just_past_its_band(nfets, field, level, offset, ok):
    lines = delay_lines(nfets)
    target = next(d for d in lines if d["rose"] == level)
    target[field] = (run.BAND * VDD if level == 0 else (1 - run.BAND) * VDD) + offset
    f = run.delay_figures(lines, {"vdd": VDD}, nfets)
    assert f["ok"] == ok
    assert f["worst"] == pytest.approx(170e-12)


def static_lines(nfets):
    lines = []
    for code in CODES:
        before = run.evaluate(run.code_rails(code), nfets)
        after = run.evaluate(run.code_rails(run.complement(code)), nfets)
        for deck, out in run.DECK_OUT.items():
            lines.append({"code": float(code), "out": deck, "before": before[out] * VDD,
                          "after": after[out] * VDD, "changed": 1.0, "settled": 1.0, "t50": 0.5e-9,
                          "tband": 0.6e-9})
    return lines


def test_an_output_that_does_not_follow_fails_static_evaluation(nfets):
    lines = static_lines(nfets)
    assert run.static_figures(lines, {"vdd": VDD}, nfets)["ok"]
    d = lines[9]
    d.update(changed=0.0, settled=0.0, after=d["before"])
    del d["t50"], d["tband"]
    assert not run.static_figures(lines, {"vdd": VDD}, nfets)["ok"]


def test_an_output_that_stops_short_of_its_band_fails_static_evaluation(nfets):
    lines = static_lines(nfets)
    d = next(d for d in lines if d["after"] > 0)
    d.update(after=(1 - run.BAND) * VDD - 0.001, settled=0.0)
    del d["tband"]
    f = run.static_figures(lines, {"vdd": VDD}, nfets)
    assert not f["ok"] and f["error"] == pytest.approx(run.BAND * VDD + 0.001)


LOG = """LISTS keeper 0.7 1 cross 0.7 1 tree 0.5 precharge 0.42
DELAY_BENCH vdd=1.8 tclk=5E-10 tstop=2.5E-09
POINT lk=0.7 lx=0.7 wt=0.5 wpre=0.42
DELAY code=0 out=co before=1E-06 peak=2E-06 after=5E-08 rose=0
POINT lk=1 lx=1 wt=0.5 wpre=0.42
DELAY code=0 out=co before=1E-06 peak=2E-06 after=5E-08 rose=0
BENCH_DONE
"""


def test_a_whole_log_reads():
    head, points = run.read_log(LOG, "delay")
    assert head["vdd"] == 1.8 and [p["key"] for p in points] == [(0.7, 0.7, 0.5, 0.42), (1.0, 1.0, 0.5, 0.42)]


@pytest.mark.parametrize("old, new", [
    ("BENCH_DONE\n", ""), ("after=5E-08 rose=0\nPOINT lk=1", "after= rose=0\nPOINT lk=1"),
    ("POINT lk=1 lx=1 wt=0.5 wpre=0.42\n", ""), ("DELAY_BENCH", "NOISE_BENCH"),
    ("LISTS keeper 0.7 1 cross 0.7 1", "LISTS keeper 0.7 1 cross 0.7"), ("rose=0\nBENCH", "rose\nBENCH")])
def test_a_missing_or_garbled_log_is_refused(old, new):
    with pytest.raises(run.StudyError):
        run.read_log(LOG.replace(old, new, 1), "delay")


@pytest.mark.parametrize("text, rc", [(LOG, 1), (LOG + "Error: no such vector v(co)\n", 0),
                                      (LOG + " meas tran after find v(co) at=7.4e-09 failed!\n", 0)])
def test_an_ngspice_error_stops_the_study(text, rc):
    with pytest.raises(run.StudyError):
        run.check_log(text, rc, "tt_delay.log")


def test_a_float_log_short_of_a_state_is_refused(nfets):
    line = {"code": 201010.0, **{f"{p}_{o}": 0.0 for p in "me" for o in run.DECK_OUT},
            **{f"{p}_{n}": VDD for p in "he" for n in run.NODES.values()}}
    with pytest.raises(run.StudyError, match="missing"):
        run.float_figures([line], {"vdd": VDD}, nfets)


def row(key, ss_delay, tt_delay, area, ok=True):
    figures = {b: {"ok": ok} for b in run.BENCHES}
    return {"key": key, "area": area,
            "tt": dict(figures, delay={"ok": ok, "worst": tt_delay}),
            "ss": dict(figures, delay={"ok": True, "worst": ss_delay})}


def test_the_pick_is_the_fastest_point_that_meets_every_bench_whatever_the_order():
    rows = [row((0.5, 0.5, 0.58, 0.42), 300e-12, 200e-12, 1.0, ok=False),
            row((0.7, 0.7, 0.58, 0.42), 400e-12, 250e-12, 2.0),
            row((1.0, 1.0, 0.58, 0.42), 400e-12, 250e-12, 1.5),
            row((1.0, 1.0, 0.50, 0.42), 450e-12, 240e-12, 1.0)]
    assert run.choose(rows)["key"] == run.choose(rows[::-1])["key"] == (1.0, 1.0, 0.58, 0.42)
    assert run.choose([rows[0]]) is None


@pytest.mark.parametrize("key, ok", [((0.7, 0.7, 0.58, 0.42), True), ((0.7, 0.7, 0.585, 0.42), False),
                                     ((0.7, 0.7, 0.415, 0.42), False), ((0.7, 0.7, 0.5, 0.67), True),
                                     ((0.7, 0.7, 0.5, 0.675), False), ((1.0, 0.7, 0.5, 0.42), True),
                                     ((1.05, 0.7, 0.5, 0.42), False), ((0.7, 0.702, 0.5, 0.42), False)])
def test_a_size_past_one_finger_or_off_the_grid_is_refused(key, ok):
    if ok:
        run.check_sizes(key)
    else:
        with pytest.raises(run.StudyError):
            run.check_sizes(key)


def test_a_two_finger_foot_keeps_its_fingers_in_the_study_schematic(tmp_path):
    text, params = run.study_schematic()
    feet = [line for line in text.splitlines() if line.startswith("XNF")]
    assert feet and all(line.endswith("m=2") for line in feet)
    assert params["wt"] == 0.58 and "mp" in params


def test_one_role_sized_two_ways_is_refused(tmp_path):
    cell = (ROOT / "cells" / "drd_fa_1.spice").read_text()
    bad = tmp_path / "drd_fa_1.spice"
    bad.write_text(re.sub(r"^(XNC0 .*) w=0\.58", r"\1 w=0.50", cell, count=1, flags=re.M))
    with pytest.raises(run.StudyError, match="sizes its tree devices 2 ways"):
        run.study_schematic(bad)
