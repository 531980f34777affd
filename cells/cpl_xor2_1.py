"""cpl_xor2_1: the CPL XOR/XNOR, X = A ^ B and X_N = !X, from dual-rail inputs, drawn in the
source template.

Columns, left to right: the X_N inverter (v0, gx0, xn, gx1, v1), the pfet XP1 that lifts q_n (pn,
gp1, v2), q's poly contact cq, the pass strip (qL to qr) with a contact over each of its gates
(c0 to c3) and the pin columns of B_N and B (pbn, pb), the pfet XP0 that lifts q (qr, gp0, v3),
q_n's poly contact cqn, and the X inverter (v4, gx3, x, gx4, v5).

The pass strip runs q, A, q_n, A_N, q, so its gates alternate B_N, B, B_N, B and neither pair can
meet in the channel's poly row. B_N's contacts rise to p1 and join on li1 there, over B's, which
rise only to p0 and join on met1. q's two ends join on met1 along ch, and q_n's middle, XP1's drain
and the X inverter's gates on met1 along n1.
"""
from targe.draw import Stick, gate, region


def draw():
    s = Stick("cpl_xor2_1", ["v0", "gx0", "xn", "gx1", "v1", "pn", "gp1", "v2", "cq",
                             "qL", "g0", "c0", "a", "c1", "pbn", "pb", "g1", "nm", "g2", "c2", "an",
                             "c3", "g3", "qr", "gp0", "v3", "cqn", "v4", "gx3", "x", "gx4", "v5"])

    # X_N inverter
    s.strip("nxn", "N", [region("xn", "X_N"), gate("gx1", "XN5"), region("v1", "VGND")])
    s.strip("pxn", "P", [region("v0", "VPWR"), gate("gx0", "XP3"), region("xn", "X_N"),
                         gate("gx1", "XP3"), region("v1", "VPWR")])
    s.vwire("VPWR", "v0", "rail", "strip:pxn")
    s.vwire("VPWR", "v1", "rail", "strip:pxn")
    s.vwire("VGND", "v1", "rail", "strip:nxn")
    s.vwire("X_N", "xn", "strip:nxn", "strip:pxn")
    s.pin("X_N", "xn", "ch")

    # XP1 and q's gates
    s.strip("p1", "P", [region("pn", "q_n"), gate("gp1", "XP1"), region("v2", "VPWR")])
    s.vwire("VPWR", "v2", "rail", "strip:p1")
    s.polylink("q", "gx0", "gx1")
    s.polylink("q", "gx1", "gp1")
    s.polycon("q", "cq")
    s.polylink("q", "gp1", "cq")

    # pass strip
    s.strip("pass", "N", [region("qL", "q"), gate("g0", "XN0"), region("a", "A"), gate("g1", "XN3"),
                          region("nm", "q_n"), gate("g2", "XN2"), region("an", "A_N"),
                          gate("g3", "XN1"), region("qr", "q")])
    s.vwire("A", "a", "strip:pass", "track:n0")
    s.pin("A", "a", "n0")
    s.vwire("A_N", "an", "strip:pass", "track:n0")
    s.pin("A_N", "an", "n0")
    for net, g, c in (("B_N", "g0", "c0"), ("B", "g1", "c1"), ("B_N", "g2", "c2"), ("B", "g3", "c3")):
        s.polycon(net, c)
        s.polylink(net, g, c)
    s.vwire("B_N", "c0", "polycon", "track:p1")
    s.vwire("B_N", "c2", "polycon", "track:p1")
    s.hwire("B_N", "p1", "c0", "c2")
    s.pin("B_N", "pbn", "p1")
    s.vwire("B", "c1", "polycon", "track:p0")
    s.vwire("B", "c3", "polycon", "track:p0")
    s.hwire("B", "p0", "c1", "c3", layer="met1")
    s.hwire("B", "ch", "c1", "pb")
    s.pin("B", "pb", "ch")

    # q
    s.vwire("q", "qL", "strip:pass", "track:ch")
    s.hwire("q", "ch", "cq", "qL")
    s.hwire("q", "ch", "qL", "qr", layer="met1")

    # XP0 over the strip's right end
    s.strip("p0", "P", [region("qr", "q"), gate("gp0", "XP0"), region("v3", "VPWR")])
    s.vwire("VPWR", "v3", "rail", "strip:p0")
    s.vwire("q", "qr", "strip:pass", "strip:p0")

    # q_n
    s.vwire("q_n", "pn", "strip:p1", "track:n1")
    s.vwire("q_n", "nm", "strip:pass", "track:n1")
    s.polycon("q_n", "cqn")
    s.polylink("q_n", "gp0", "cqn")
    s.polylink("q_n", "gx3", "cqn")
    s.polylink("q_n", "gx4", "gx3")
    s.vwire("q_n", "cqn", "polycon", "track:n1")
    s.hwire("q_n", "n1", "pn", "nm", layer="met1")
    s.hwire("q_n", "n1", "nm", "cqn", layer="met1")

    # X inverter
    s.strip("nx", "N", [region("x", "X"), gate("gx4", "XN4"), region("v5", "VGND")])
    s.strip("px", "P", [region("v4", "VPWR"), gate("gx3", "XP2"), region("x", "X"),
                        gate("gx4", "XP2"), region("v5", "VPWR")])
    s.vwire("VPWR", "v4", "rail", "strip:px")
    s.vwire("VPWR", "v5", "rail", "strip:px")
    s.vwire("VGND", "v5", "rail", "strip:nx")
    s.vwire("X", "x", "strip:nx", "strip:px")
    s.pin("X", "x", "ch")
    return s
