"""Cases the product does not yet meet, each a row of signoff/pending (a listed miss that does not
fail CI), and the limits it states instead."""
import dataclasses

import pytest

from conftest import ROOT
from targe import draw, template
from targe.errors import DrawError
from targe.io import spice
from targe.render import render
from targe.retarget import plan as planmod
from targe.retarget.remap import refold

T7 = ROOT / "templates" / "t7.toml"


def _stick_y_first():
    """An nfet whose run starts on its signal region: one more finger adds a region of Y."""
    s = draw.Stick("yfirst", ["y", "g", "a"])
    s.strip("n", "N", [draw.region("y", "Y"), draw.gate("g", "XN0"), draw.region("a", "VGND")])
    s.vwire("VGND", "a", "rail", "strip:n")
    s.pin("Y", "y", "n1")
    return s


@pytest.mark.xfail(strict=True, reason="listed: plan:remap:new_signal_region (design review table, R15)")
def test_refold_adds_a_signal_region(R):
    t7 = template.load(T7, R)
    narrow = dataclasses.replace(t7, bands=dict(t7.bands, N=template.Band(460, 820)))
    src = [spice.Device("XN0", planmod.NFET, "Y", "A", "VGND", "VNB", 650, 150, 1)]
    tgt = planmod.plan(src, narrow, R)
    assert tgt[0].nf == 2
    stick = refold(_stick_y_first(), src, tgt)
    cell, _ = render(stick, tgt, narrow, R)
    assert cell.width > 0


def test_wire_spanning_a_column_too_close_in_y_is_refused(R):
    # The compactor keeps the drawn column order: a feature standing inside a wire's span and
    # too near it in y is refused with both features named, never drawn into a spacing error.
    t7 = template.load(T7, R)
    s = draw.Stick("span", ["p", "m", "q"])
    s.polycon("B", "m")
    s.hwire("A", "ch", "p", "q")
    s.pin("A", "p", "ch")
    with pytest.raises(DrawError, match=r"li1\[B\]@m stands inside li1\[A\]@p\.\.q"):
        render(s, [], t7, R)
