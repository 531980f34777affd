"""drd_fa_1: the dual-rail domino full adder, drawn in the source template.

The left half holds the devices of the true rails and the right half mirrors it in the complement
rails, so that each input pair is wired in one half only. From the outer edge inwards: the P strip
of dc's keeper, the CO and S inverters and ds's keeper over the inverters' nfets; the tree strip
of ds's A.B.CI stack and dc's tree; the strip of ds's CO_N branches; the two-finger foot under
both precharge pfets, then the cross-coupled pfets, whose gates take the other half's nodes.

The P band over the trees holds no diffusion, so the A and CI gates are contacted there: A on p1
with li1 down to its met1 on p0, CI on p0 with li1 up to its met1 on p1. B is contacted in the
channel and runs on met1 n1, f on met1 n0 (an mcon on each f region's li1), x and w on li1 ch. ds
runs on met2 n1 and dc on met2 ch. CO crosses to the other half on met2 p1 and CO_N comes back on
met2 p0, swapped in the right half (the OUT and IN tracks). CLK joins the two feet on met1 ch.
"""
from targe.draw import Stick, gate, region

COMPLEMENT = {
    "A": "A_N", "B": "B_N", "CI": "CI_N", "CO": "CO_N", "CO_N": "CO", "S": "S_N",
    "ds": "dsn", "dsn": "ds", "dc": "dcn", "dcn": "dc",
    "x": "xn", "x3": "x3n", "y1": "y1n", "y2": "y2n", "w": "wn", "f": "fn",
    **{f"XNC{k}": f"XNC{k + 5}" for k in range(5)},
    **{f"XNS{k}": f"XNS{k + 7}" for k in range(7)},
    "XNF0": "XNF1",
    "XPP0": "XPP1", "XPX0": "XPX1", "XPK0": "XPK1", "XNI0": "XNI1", "XPI0": "XPI1",
    "XPP2": "XPP3", "XPX2": "XPX3", "XPK2": "XPK3", "XNI2": "XNI3", "XPI2": "XPI3",
}


class Half:
    """Records one half's drawing on generic names; replays it left to right or mirrored."""

    def __init__(self):
        self.columns = []
        self.calls = []

    def col(self, *names):
        self.columns += names

    def __getattr__(self, what):
        def record(*args, **kw):
            self.calls.append((what, args, kw))
        return record

    def replay(self, s, prefix, names, mirrored, tracks):
        def c(col):
            return prefix + col

        def t(track):
            return tracks.get(track, track)

        def end(anchor):
            if anchor.startswith("track:"):
                return "track:" + t(anchor[6:])
            if anchor.startswith("strip:"):
                return "strip:" + prefix + anchor[6:]
            return anchor

        def n(net):
            return names.get(net, net)

        for what, args, kw in self.calls:
            if what == "strip":
                name, band, items = args
                items = [region(c(i.col), n(i.net), i.contact) if hasattr(i, "net") else gate(c(i.col), n(i.device))
                         for i in items]
                s.strip(prefix + name, band, items[::-1] if mirrored else items)
            elif what == "vwire":
                net, col, a, b = args
                a, b = (end(x) for x in (a, b))
                s.vwire(n(net), c(col), a, b, **kw)
            elif what == "hwire":
                net, track, a, b = args
                a, b = (c(b), c(a)) if mirrored else (c(a), c(b))
                s.hwire(n(net), t(track), a, b, **kw)
            elif what == "polycon":
                s.polycon(n(args[0]), c(args[1]), t(args[2]) if len(args) > 2 else None)
            elif what == "polylink":
                s.polylink(n(args[0]), c(args[1]), c(args[2]))
            elif what == "pin":
                s.pin(n(args[0]), c(args[1]), t(args[2]))
        return [c(x) for x in (self.columns[::-1] if mirrored else self.columns)]


def u(col, net):
    return region(col, net, contact=False)


def rail(h, net, col, strip):
    h.vwire(net, col, "rail", f"strip:{strip}")


def contact(h, net, gate_col, con_col, track):
    h.polycon(net, con_col)
    h.polylink(net, gate_col, con_col)
    h.vwire(net, con_col, "polycon", f"track:{track}")


def raised(h, net, col, at, to):
    """A poly contact raised onto track at over the tree, its li1 running to the met1 on track to."""
    h.polycon(net, col, at)
    h.vwire(net, col, "polycon", f"track:{to}")


def half():
    h = Half()

    # inverters and keepers
    h.col("kd2", "gk2", "cco", "pco", "jco", "c1", "cdc", "h1", "co", "h0", "c0", "g0", "so", "g1", "v1", "cds",
          "jcs", "ps", "ccs", "gk", "ds1")
    h.strip("zp", "P", [region("kd2", "dc"), gate("gk2", "XPK0"), region("c1", "VPWR"), gate("h1", "XPI0"),
                        region("co", "CO"), gate("h0", "XPI0"), region("c0", "VPWR"), gate("g0", "XPI2"),
                        region("so", "S"), gate("g1", "XPI2"), region("v1", "VPWR"), gate("gk", "XPK2"),
                        region("ds1", "ds")])
    h.strip("zn", "N", [region("co", "CO"), gate("h0", "XNI0"), region("c0", "VGND"), gate("g0", "XNI2"),
                        region("so", "S")])
    for col in ("c1", "c0", "v1"):
        rail(h, "VPWR", col, "zp")
    rail(h, "VGND", "c0", "zn")
    for node, con, inner, outer in (("dc", "cdc", "h0", "h1"), ("ds", "cds", "g0", "g1")):
        h.polycon(node, con)
        h.polylink(node, outer, con)
        h.polylink(node, inner, outer)
    # outputs: drains joined on li1, met1 ch to a short li1 run from the keeper's contact
    for out, o, con, keeper in (("CO", "co", "cco", "gk2"), ("S", "so", "ccs", "gk")):
        h.vwire(out, o, "strip:zn", "strip:zp")
        h.polycon(out, con)
        h.polylink(out, keeper, con)
    h.hwire("CO", "ch", "cco", "jco")
    h.hwire("CO", "ch", "jco", "co", layer="met1")
    h.pin("CO", "pco", "ch")
    h.hwire("S", "ch", "jcs", "ccs")
    h.hwire("S", "ch", "so", "jcs", layer="met1")
    h.pin("S", "ps", "ch")
    h.vwire("CO", "jco", "track:ch", "track:OUT", layer="met1")

    # dc and ds from the inverters' contacts to the keepers' drains
    for node, con, drain, a, b in (("dc", "cdc", "kd2", "kd2", "cdc"), ("ds", "cds", "ds1", "cds", "ds1")):
        h.vwire(node, con, "polycon", "track:n0")
        h.vwire(node, drain, "strip:zp", "track:p1")
        h.vwire(node, drain, "track:n0", "track:p1", layer="met1")
        h.hwire(node, "n0", a, b, layer="met1")

    # tree strip: ds's A.B.CI stack, then dc's tree
    h.col("tA0", "y1", "qB", "pB", "tB0", "cB0", "rB", "y2", "tC0", "f1", "tC1", "x3", "cB1", "tB1", "dcr",
          "jdcr", "tA1", "x1", "pA", "tC2", "pC", "f2", "tB2", "x2", "cB2")
    h.strip("t1", "N", [region("ds1", "ds"), gate("tA0", "XNS0"), u("y1", "y1"), gate("tB0", "XNS1"),
                        u("y2", "y2"), gate("tC0", "XNS2"), region("f1", "f"), gate("tC1", "XNC4"),
                        u("x3", "x3"), gate("tB1", "XNC3"), region("dcr", "dc"), gate("tA1", "XNC0"),
                        region("x1", "x"), gate("tC2", "XNC2"), region("f2", "f"), gate("tB2", "XNC1"),
                        region("x2", "x")])
    raised(h, "A", "y1", "p1", "p0")
    h.polylink("A", "tA0", "y1")
    contact(h, "B", "tB0", "cB0", "n0")
    raised(h, "CI", "f1", "p0", "p1")
    h.polylink("CI", "tC0", "f1")
    h.polylink("CI", "tC1", "f1")
    contact(h, "B", "tB1", "cB1", "n1")
    raised(h, "A", "x1", "p1", "p0")
    h.polylink("A", "tA1", "x1")
    raised(h, "CI", "tC2", "p0", "p1")
    contact(h, "B", "tB2", "cB2", "n1")
    h.vwire("dc", "dcr", "strip:t1", "track:ch")
    h.hwire("dc", "ch", "dcr", "jdcr", layer="met1")
    h.vwire("x", "x1", "strip:t1", "track:ch")
    h.vwire("x", "x2", "strip:t1", "track:ch")
    h.hwire("x", "ch", "x1", "x2")

    # strip of ds's CO_N branches
    h.col("f3", "tB3", "w1", "tC3", "f4", "tA2", "w2", "tN", "ds2", "jds2")
    h.strip("t2", "N", [region("f3", "f"), gate("tB3", "XNS5"), region("w1", "w"), gate("tC3", "XNS6"),
                        region("f4", "f"), gate("tA2", "XNS4"), region("w2", "w"), gate("tN", "XNS3"),
                        region("ds2", "ds")])
    # its first gate shares the tree strip's last B contact, across the gap between the strips
    h.polylink("B", "tB3", "cB2")
    raised(h, "CI", "tC3", "p0", "p1")
    raised(h, "A", "tA2", "p1", "p0")
    h.vwire("w", "w1", "strip:t2", "track:ch")
    h.vwire("w", "w2", "strip:t2", "track:ch")
    h.hwire("w", "ch", "w1", "w2")
    contact(h, "CO_N", "tN", "cN", "IN")
    h.hwire("CO_N", "IN", "cN", "jN", layer="met1")

    # shared foot, precharge and cross-coupled pfets
    h.col("f5", "cN", "jN", "tk0", "vt", "tk1", "pK", "f6", "jK", "jv", "pbg", "bg", "a1", "jx", "ag",
          "pag", "a0")
    h.strip("ft", "N", [region("f5", "f"), gate("tk0", "XNF0"), region("vt", "VGND"), gate("tk1", "XNF0"),
                        region("f6", "f")])
    h.strip("pp", "P", [region("ds2", "ds"), gate("tk0", "XPP2"), region("vt", "VPWR"), gate("tk1", "XPP0"),
                        region("f6", "dc"), gate("bg", "XPX0"), region("a1", "VPWR"), gate("ag", "XPX2"),
                        region("a0", "ds")])
    rail(h, "VGND", "vt", "ft")
    rail(h, "VPWR", "vt", "pp")
    rail(h, "VPWR", "a1", "pp")
    h.polycon("dcn", "pbg")
    h.polylink("dcn", "bg", "pbg")
    h.polycon("dsn", "pag")
    h.polylink("dsn", "ag", "pag")
    h.vwire("ds", "ds2", "strip:t2", "strip:pp")
    h.hwire("ds", "n1", "ds2", "jds2", layer="met1")
    h.vwire("dc", "f6", "strip:pp", "track:p1")
    h.vwire("dc", "f6", "track:ch", "track:p1", layer="met1")
    # the clock's contact stands between its gates, where VGND and VPWR take the li1 above and
    # below it, so it leaves along li1 ch to met1 beyond the foot
    h.polycon("CLK", "vt")
    h.polylink("CLK", "tk0", "vt")
    h.polylink("CLK", "tk1", "vt")
    h.hwire("CLK", "ch", "vt", "jK")

    # f and the inputs on met1
    for a, b in (("f1", "f2"), ("f2", "f3"), ("f3", "f4"), ("f4", "f5"), ("f5", "f6")):
        h.hwire("f", "n0", a, b, layer="met1")
    for net, track, taps in (("A", "p0", ("y1", "x1", "tA2")), ("B", "n1", ("cB0", "cB1", "cB2")),
                             ("CI", "p1", ("f1", "tC2", "tC3"))):
        for a, b in zip(taps, taps[1:]):
            h.hwire(net, track, a, b, layer="met1")
    h.hwire("A", "p0", "x1", "pA")
    h.pin("A", "pA", "p0")
    h.hwire("CI", "p1", "tC2", "pC")
    h.pin("CI", "pC", "p1")
    h.hwire("B", "n0", "qB", "cB0")
    h.hwire("B", "n0", "cB0", "rB")
    h.pin("B", "pB", "n0")

    # node runs
    h.hwire("ds", "n1", "ds1", "jds2", layer="met2")
    h.hwire("dc", "ch", "kd2", "jdcr", layer="met2")
    h.hwire("dc", "ch", "jdcr", "f6", layer="met2")
    return h


def cross(s):
    """Each node meets the other half's cross-coupled gate: ds on met1 n1 and dsn on met1 n0,
    dc on met1 p1 and dcn on met1 p0, with the halves' met2 node runs ending beside them."""
    s.vwire("ds", "l_a0", "strip:l_pp", "track:n1")
    s.vwire("ds", "r_pag", "polycon", "track:n1")
    s.hwire("ds", "n1", "l_jx", "l_a0", layer="met1")
    s.hwire("ds", "n1", "l_a0", "r_pag", layer="met1")
    s.hwire("ds", "n1", "l_jds2", "l_jx", layer="met2")

    s.vwire("dsn", "r_a0", "strip:r_pp", "track:n0")
    s.vwire("dsn", "l_pag", "polycon", "track:n0")
    s.hwire("dsn", "n0", "l_pag", "r_a0", layer="met1")
    s.hwire("dsn", "n0", "r_a0", "r_jx", layer="met1")
    s.vwire("dsn", "r_jx", "track:n0", "track:n1", layer="met1")
    s.hwire("dsn", "n1", "r_jx", "r_jds2", layer="met2")

    s.vwire("dc", "r_pbg", "polycon", "track:p1")
    s.hwire("dc", "p1", "l_f6", "r_pbg", layer="met1")

    s.vwire("dcn", "l_pbg", "polycon", "track:p0")
    s.hwire("dcn", "p0", "l_pbg", "r_jv", layer="met1")
    s.vwire("dcn", "r_jv", "track:p0", "track:p1", layer="met1")
    s.hwire("dcn", "p1", "r_jv", "r_f6", layer="met1")


def draw():
    h = half()
    s = Stick("drd_fa_1", [])
    left = h.replay(s, "l_", {}, False, {"IN": "p0", "OUT": "p1"})
    right = h.replay(s, "r_", COMPLEMENT, True, {"IN": "p1", "OUT": "p0"})
    s.columns = left + right
    cross(s)
    s.pin("CLK", "l_pK", "ch")
    s.hwire("CLK", "ch", "l_jK", "r_jK", layer="met1")
    s.hwire("CO", "p1", "l_jco", "r_jN", layer="met2")
    s.hwire("CO_N", "p0", "l_jN", "r_jco", layer="met2")
    return s
