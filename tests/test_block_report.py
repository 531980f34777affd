import importlib.util

import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("block_report", ROOT / "block" / "report.py")
report = importlib.util.module_from_spec(spec)
spec.loader.exec_module(report)

HEADER = """sta: lib t8 corner tt pvt tt_025C_1v80
sta: period 2.0
sta: io_delay 0.4
sta: parasitics global_routing
sta: driving_cell targe_t8__inv_1
sta: output_load_pf 0.005
"""

PATH = """Startpoint: {start} (input port clocked by vclk)
Endpoint: x[0] (output port clocked by vclk)
Path Group: vclk
Path Type: {kind}

                                 0.9000   data arrival time
-------------------------------------------------------------------------------
                                 {slack:.4f}   slack ({state})

"""


def path(start, kind, slack):
    return PATH.format(start=start, kind=kind, slack=slack, state="MET" if slack >= 0 else "VIOLATED")


def log(tmp_path, paths, setup, hold):
    text = HEADER + "".join(paths) + f"sta: setup_slack {setup:.4f}\nsta: hold_slack {hold:.4f}\n"
    file = tmp_path / "sta_tt.log"
    file.write_text(text)
    return file


def test_missing_log_is_named(tmp_path):
    missing = tmp_path / "sta_ss.log"
    with pytest.raises(report.ReportError, match="sta_ss.log"):
        report.parse_sta(missing)


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("sta: period 2.0\n", ""),
    lambda text: text.replace("sta: setup_slack 0.6000", "sta: setup_slack nan-ish"),
    lambda text: text.replace("Path Type: min", "Path Type: ???"),
    lambda text: text[:len(text) // 3],
])
def test_garbled_log_is_named(tmp_path, garble):
    file = log(tmp_path, [path("a[0]", "max", 0.6), path("a[0]", "min", 0.9)], 0.6, 0.9)
    file.write_text(garble(file.read_text()))
    with pytest.raises(report.ReportError, match="sta_tt.log"):
        report.parse_sta(file)


@pytest.mark.parametrize("order", [(0.7, -0.2), (-0.2, 0.7)])
def test_worst_setup_path_either_order(tmp_path, order):
    first, second = order
    paths = [path("a[1]", "max", first), path("b[2]", "max", second), path("sub", "min", 0.9)]
    result = report.parse_sta(log(tmp_path, paths, 0.7, 0.9))
    assert result["setup_slack"] == -0.2
    assert "VIOLATED" in result["setup_path"]
    assert result["hold_slack"] == 0.9


@pytest.mark.parametrize("order", [(0.3, 1.1), (1.1, 0.3)])
def test_worst_of_unequal_slacks(order):
    assert report.worst(list(order)) == 0.3


def test_area_ratio_closed_form():
    # one row of width w in each library: the ratio is the row heights', 2.38 / 2.72 = 7 / 8
    width = 21.62
    assert report.area_ratio(width * 2.38, width * 2.72) == pytest.approx(7 / 8)


def test_negative_slack_is_pending():
    assert report.status(0.5, 0.1) == "met"
    assert report.status(-0.01, 0.1) == "pending"
    assert "violated" in report.slack_cell(-0.01)
