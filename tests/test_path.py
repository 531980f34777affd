import numpy as np
import pytest

from conftest import ROOT
from simhelp import need
from targe.char import library, models
from targe.check.retarget import delays
from targe.path import PathError, Instance, chain, code, deck, measure, sta, xor_chain
from targe.path.__main__ import Row, compare, least, measure_path

VDD = 1.8
# an index point of inv_1's tables at which its rise is a fifth slower than its fall
POINT = (0.6507, 0.00292)


def ramp(time, t0, t1, rising):
    """A straight edge from one rail to the other between t0 and t1 (s)."""
    share = np.clip((time - t0) / (t1 - t0), 0, 1)
    return VDD * (share if rising else 1 - share)


def window_waves(out_t0, out_t1, out_rising=False, out_low=0.0):
    time = np.linspace(0, 4e-9, 4001)
    start = ramp(time, 1.0e-9, 1.2e-9, True)
    end = ramp(time, out_t0, out_t1, out_rising)
    if out_low:
        end = np.where(end < out_low, out_low, end)
    return time, {"in": start, "out": end}


# waveforms, closed form: crossings at the ramps' midpoints
def test_a_delay_is_the_time_between_the_two_half_swing_crossings():
    time, waves = window_waves(1.3e-9, 1.5e-9)
    edge, = measure.delays(time, waves, "in", ["out"], [(0, "rise", 0.5, 3.5)], VDD)
    assert edge.out_edge == "fall" and edge.delay_ns == pytest.approx(1.4 - 1.1, rel=1e-6)
    time, waves = window_waves(1.6e-9, 2.2e-9, out_rising=True)
    edge, = measure.delays(time, waves, "in", ["out"], [(0, "rise", 0.5, 3.5)], VDD)
    assert edge.out_edge == "rise" and edge.delay_ns == pytest.approx(1.9 - 1.1, rel=1e-6)


def test_the_last_crossing_of_a_glitching_output_is_taken():
    time, waves = window_waves(1.3e-9, 1.5e-9)
    glitch = (time > 1.25e-9) & (time < 1.28e-9)
    waves["out"] = np.where(glitch, 0.3, waves["out"])
    edge, = measure.delays(time, waves, "in", ["out"], [(0, "rise", 0.5, 3.5)], VDD)
    assert edge.delay_ns == pytest.approx(0.3, rel=1e-6)


@pytest.mark.parametrize("low, passes", [(0.019 * VDD, True), (0.021 * VDD, False)])
def test_an_output_must_settle_within_two_percent_of_its_rail(low, passes):
    time, waves = window_waves(1.3e-9, 1.5e-9, out_low=low)
    run = lambda: measure.delays(time, waves, "in", ["out"], [(0, "rise", 0.5, 3.5)], VDD)
    if passes:
        assert run()[0].out_edge == "fall"
    else:
        with pytest.raises(PathError, match="not from one settled rail to the other"):
            run()


def test_an_output_that_does_not_switch_fails():
    time, waves = window_waves(1.3e-9, 1.5e-9)
    waves["out"] = np.full_like(time, VDD)
    with pytest.raises(PathError, match="not from one settled rail to the other"):
        measure.delays(time, waves, "in", ["out"], [(0, "rise", 0.5, 3.5)], VDD)


def test_an_output_crossing_before_its_input_fails():
    time, waves = window_waves(0.8e-9, 1.0e-9)
    with pytest.raises(PathError, match="before in"):
        measure.delays(time, waves, "in", ["out"], [(0, "rise", 0.5, 3.5)], VDD)


def test_a_window_with_no_input_edge_fails():
    time, waves = window_waves(1.3e-9, 1.5e-9)
    with pytest.raises(PathError, match="0 crossings"):
        measure.delays(time, waves, "in", ["out"], [(0, "rise", 1.5, 3.5)], VDD)


@pytest.mark.parametrize("body, words", [
    (None, "no waveform file"),
    ("", "empty waveform file"),
    ("time v(in)\n0 0\n1e-9 1.8\n", "columns"),
    ("time v(in) v(out)\n0 0 1.8\n1e-9 x 0\n", "unreadable line"),
    ("time v(in) v(out)\n0 0 1.8\n1e-9 1.8\n", "short or ragged"),
    ("time v(in) v(out)\n0 0 1.8\n", "short or ragged"),
    ("time v(in) v(out)\n0 0 1.8\n1e-9 nan 0\n", "not finite"),
    ("time v(in) v(out)\n0 0 1.8\n0 1.8 0\n", "time does not increase"),
])
def test_a_missing_or_garbled_waveform_file_fails(tmp_path, body, words):
    path = tmp_path / "waves.txt"
    if body is not None:
        path.write_text(body)
    with pytest.raises(PathError, match=words):
        measure.read(path, ["in", "out"])


# the deck
def test_the_start_ramps_over_its_slew_and_each_case_sets_the_held_pairs():
    path = xor_chain("targe_t7", fanouts=(1,))
    assert deck.ramp_ns(path) * 0.6 == pytest.approx(0.1225)
    first = deck.start_source(path).split()[2:4]
    assert first == [f"{deck.SETTLE_NS:g}n", "0"]
    source = deck.held_source(path, "b2")
    assert source.startswith("PWL(0n 0 ") and f"{deck.CASE_NS:g}n 0 {deck.CASE_NS + deck.HELD_RAMP_NS:g}n {{vdd}}" in source
    assert [code(c) for c in path.cases] == ["00", "01", "10", "11"]
    assert all(c["b1n"] == 1 - c["b1"] and c["b2n"] == 1 - c["b2"] for c in path.cases)


def test_the_xor_chain_loads_the_first_cell_with_its_fanout():
    path = xor_chain("targe_t7", fanouts=(1, 4))
    for n in (1, 4):
        driven = [i for i in path.instances if i.pins.get("A") == f"x_{n}"]
        assert len(driven) == n and all(i.cell == "cpl_xor2_1" and i.pins["A_N"] == f"xn_{n}" for i in driven)
    assert path.cells == ["targe_t7__inv_1", "targe_t7__cpl_xor2_1"]


def test_a_pin_left_open_or_unknown_fails():
    path = chain("targe_t7", "inv_1", 1, *POINT)
    ports = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert deck.connections(path, path.instances[0], ports) == ["in", "0", "0", "vpwr", "vpwr", "out"]
    with pytest.raises(PathError, match="pin Z of targe_t7__inv_1 is not connected"):
        deck.connections(path, path.instances[0], ports + ["Z"])
    bad = Instance("s0", "inv_1", {"A": "in", "Q": "out"})
    with pytest.raises(PathError, match="has no pin Q"):
        deck.connections(path, bad, ports)


# OpenSTA's reports
REPORT = """TARGE_CASE {k} {edge} out
Startpoint: in (input port)
Endpoint: out (output port)

     Delay       Time   Description
---------------------------------------------------------------
   0.00000    0.00000 ^ in (in)
   0.10000    0.10000 v s0/Y (targe_t7__inv_1)
   0.00000    0.10000 {mark} out (out)
              {arrival}   data arrival time
"""


def report(cases):
    return "".join(REPORT.format(k=k, edge=e, mark=m, arrival=a) for k, e, m, a in cases) + "TARGE_DONE\n"


def test_a_report_gives_each_cases_end_edge_and_arrival():
    path = chain("targe_t7", "inv_1", 1, *POINT)
    got = sta.parse(report([(0, "rise", "v", "0.10000"), (0, "fall", "^", "0.12000")]), path)
    assert got == {(0, "rise", "out"): ("fall", 0.1), (0, "fall", "out"): ("rise", 0.12)}


@pytest.mark.parametrize("text, words", [
    (report([(0, "rise", "v", "0.1")]), "1 of 2 cases"),
    (report([(0, "rise", "v", "0.1"), (0, "rise", "v", "0.1"), (0, "fall", "^", "0.1")]), "twice"),
    (report([(0, "rise", "v", ""), (0, "fall", "^", "0.1")]), "no path"),
    (report([(0, "rise", "v", "0.1"), (0, "fall", "^", "0.1")]).replace("TARGE_DONE\n", ""), "did not run to the end"),
    ("Warning 366: port 'in' not found.\n" + report([(0, "rise", "v", "0.1"), (0, "fall", "^", "0.1")]), "Warning 366"),
])
def test_a_garbled_or_short_report_fails(text, words):
    with pytest.raises(PathError, match=words):
        sta.parse(text, chain("targe_t7", "inv_1", 1, *POINT))


# the comparison and its pick
def test_an_edge_that_opensta_and_ngspice_see_apart_fails():
    path = chain("targe_t7", "inv_1", 1, *POINT)
    measured = [measure.Edge(0, "rise", "out", "fall", 0.1)]
    assert compare(path, {(0, "rise", "out"): ("fall", 0.095)}, measured)[0].ratio == pytest.approx(0.95)
    with pytest.raises(PathError, match="OpenSTA times out rise, ngspice sees it fall"):
        compare(path, {(0, "rise", "out"): ("rise", 0.1)}, measured)
    with pytest.raises(PathError, match="no arrival"):
        compare(path, {}, measured)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_least_ratio_is_picked_in_either_order(order):
    rows = [Row("00", "rise", "out", "fall", 0.9, 1.0), Row("01", "fall", "out", "rise", 0.8, 1.0)]
    rows = [rows[k] for k in order]
    assert least(rows).case == "01"
    tie = [Row("00", "rise", "out", "fall", 0.9, 1.0), Row("01", "rise", "out", "fall", 0.9, 1.0)]
    assert least(tie).case == "00"


def test_opensta_times_one_inverter_from_its_table_by_the_right_edge(tmp_path):
    # closed form: one stage at an index point of its tables is that entry, an input rise timing the fall
    need("sta")
    lib = ROOT / "views" / "t7" / "lib" / "targe_t7__tt_025C_1v80.lib"
    path = chain("targe_t7", "inv_1", 1, *POINT)
    got = sta.run(tmp_path, path, lib)
    table = delays(lib.read_text(), "targe_t7__inv_1", POINT)[("Y", "A", "")]
    assert got[(0, "rise", "out")] == ("fall", pytest.approx(table["fall"], abs=1e-5))
    assert got[(0, "fall", "out")] == ("rise", pytest.approx(table["rise"], abs=1e-5))
    assert table["rise"] > 1.2 * table["fall"]


@pytest.mark.extracted
def test_the_path_deck_measures_one_inverter_as_its_liberty_table(tmp_path):
    # a second simulation: the characteriser's run of inv_1, which sign-off holds to 5 % of ngspice
    need("ngspice")
    need("sta")
    lib = library.load("t7")
    corner = lib.typical()
    netlist = lib.netlist("targe_t7__inv_1")
    assert netlist.is_file(), f"{netlist} is missing: `make char` extracts it"
    header = tmp_path / "header.spice"
    header.write_text(f'.include "{models.deck(corner.process, tmp_path)}"\n.temp {corner.temp}\n.param vdd={corner.vdd}\n')
    liberty = ROOT / "views" / "t7" / "lib" / f"{lib.liberty_name(corner)}.lib"
    path = chain("targe_t7", "inv_1", 1, *POINT)
    rows = measure_path(path, tmp_path / "run", header, netlist, liberty, corner.vdd)
    table = delays(liberty.read_text(), "targe_t7__inv_1", POINT)[("Y", "A", "")]
    spice = {r.out_edge: r.spice_ns for r in rows}
    assert spice["fall"] == pytest.approx(table["fall"], rel=0.02)
    assert spice["rise"] == pytest.approx(table["rise"], rel=0.02)


def test_the_bench_command_fails_without_signoffs_settings_or_its_liberty(tmp_path, monkeypatch, capsys):
    from targe.path.__main__ import main
    for name in ("SIGNOFF_CORNER", "SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert main(["t7", "--corner", "tt"]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err
    with pytest.raises(PathError, match="Liberty not found"):
        sta.run(tmp_path, chain("targe_t7", "inv_1", 1, *POINT), tmp_path / "none.lib")
