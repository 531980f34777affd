"""tap_1: the well tap, a p-tap to VGND in the N band and an n-tap to VPWR in the P band."""
from targe.draw import Stick, region


def draw():
    s = Stick("tap_1", ["t"], kind="tap")
    s.strip("pt", "N", [region("t", "VGND")], kind="ptap")
    s.strip("nt", "P", [region("t", "VPWR")], kind="ntap")
    s.vwire("VGND", "t", "rail", "strip:pt")
    s.vwire("VPWR", "t", "rail", "strip:nt")
    return s
