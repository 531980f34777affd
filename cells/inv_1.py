"""inv_1: the static inverter, Y = !A, drawn in the source template.

Columns, left to right: pa (pin A), a (the supply contacts of both bands), ca (A's poly contact in
the channel), g (the gate of both devices), y (the output contacts and pin Y), g2 (the pfet's
second finger, linked to g in the channel), a2 (its VPWR contact).
"""
from targe.draw import Stick, gate, region


def draw():
    s = Stick("inv_1", ["pa", "a", "ca", "g", "y", "g2", "a2"])
    s.strip("n", "N", [region("a", "VGND"), gate("g", "XN0"), region("y", "Y")])
    s.strip("p", "P", [region("a", "VPWR"), gate("g", "XP0"), region("y", "Y"),
                       gate("g2", "XP0"), region("a2", "VPWR")])
    s.vwire("VGND", "a", "rail", "strip:n")
    s.vwire("VPWR", "a", "rail", "strip:p")
    s.vwire("VPWR", "a2", "rail", "strip:p")
    s.polycon("A", "ca")
    s.polylink("A", "g", "ca")
    s.polylink("A", "g2", "g")
    s.hwire("A", "ch", "pa", "ca")
    s.pin("A", "pa", "ch")
    s.vwire("Y", "y", "strip:n", "strip:p")
    s.pin("Y", "y", "ch")
    return s
