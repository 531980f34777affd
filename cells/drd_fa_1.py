"""drd_fa_1: the dual-rail domino full adder, drawn in the source template.

The left half holds every device of the true rails (A, B, CI, the nodes ds and dc, the outputs S
and CO) and the right half is its mirror image in the complement rails, so that each input pair
is wired in one half only. From the outer edge inwards a half holds the S inverter with the
keeper and precharge pfet of ds, the tree strip (the A.B.CI stack of ds, then the carry tree of
dc), the strip of the CO_N branches of ds, and the CO inverter with dc's keeper and precharge
pfet. The cross-coupled pfets of both node pairs stand at the centre.

Tracks: B on met1 n0 and CI on met1 n1 (reached down from each poly contact), A on met1 p0 and
CLK on met1 p1 (reached up through the free P band), the local nodes x and w on met1 ch. ds runs
on met2 p0 and dc on met2 ch; CO crosses to the right half's sum tree on met2 n0 and CO_N to the
left half's on met2 n1.
"""
from targe.draw import Stick, gate, region

TRUE = {}
COMPLEMENT = {
    "A": "A_N", "B": "B_N", "CI": "CI_N", "CO": "CO_N", "CO_N": "CO", "S": "S_N",
    "ds": "dsn", "dsn": "ds", "dc": "dcn", "dcn": "dc",
    "x": "xn", "x3": "x3n", "y1": "y1n", "y2": "y2n", "w": "wn",
    **{f: f + "n" for f in ("fa", "fb", "fc", "fd", "fe", "ff", "fg")},
    **{f"XNC{k}": f"XNC{k + 5}" for k in range(5)},
    **{f"XNF{k}": f"XNF{k + 7}" for k in range(7)},
    **{f"XNS{k}": f"XNS{k + 7}" for k in range(7)},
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
                s.polycon(n(args[0]), c(args[1]))
            elif what == "polylink":
                s.polylink(n(args[0]), c(args[1]), c(args[2]))
            elif what == "pin":
                s.pin(n(args[0]), c(args[1]), t(args[2]))
        return [c(x) for x in (self.columns[::-1] if mirrored else self.columns)]


def u(col, net):
    return region(col, net, contact=False)


def output_stage(h, node, out, k, cols, strips):
    """A node's output inverter (two pfet fingers), its keeper and its precharge pfet."""
    contact, v0, g0, o, g1, v1, v1k, out_contact, gk, drain, gp, v2, clk = cols
    n_strip, p_strip, k_strip = strips
    h.strip(n_strip, "N", [region(o, out), gate(g1, f"XNI{k}"), region(v1, "VGND")])
    h.strip(p_strip, "P", [region(v0, "VPWR"), gate(g0, f"XPI{k}"), region(o, out), gate(g1, f"XPI{k}"),
                           region(v1, "VPWR")])
    h.strip(k_strip, "P", [region(v1k, "VPWR"), gate(gk, f"XPK{k}"), region(drain, node), gate(gp, f"XPP{k}"),
                           region(v2, "VPWR")])
    for col, strip in ((v0, p_strip), (v1, p_strip), (v1, n_strip), (v1k, k_strip), (v2, k_strip)):
        h.vwire("VGND" if strip == n_strip else "VPWR", col, "rail", f"strip:{strip}")
    h.polycon(node, contact)
    h.polylink(node, g0, contact)
    h.polylink(node, g1, g0)
    h.vwire(out, o, f"strip:{n_strip}", f"strip:{p_strip}")
    h.pin(out, o, "ch")
    h.polycon(out, out_contact)
    h.polylink(out, gk, out_contact)
    h.hwire(out, "ch", o, out_contact)
    h.polycon("CLK", clk)
    h.polylink("CLK", gp, clk)
    h.vwire("CLK", clk, "polycon", "track:p1")


def half():
    h = Half()

    # S inverter, keeper and precharge of ds
    h.col("cds", "v0", "gi0", "so", "gi1", "v1", "v1k", "ccs", "gk", "od", "jds", "gp", "v2", "cck0")
    output_stage(h, "ds", "S", 2, ("cds", "v0", "gi0", "so", "gi1", "v1", "v1k", "ccs", "gk", "od", "gp", "v2",
                                   "cck0"), ("si_n", "si_p", "k_p"))

    # ds joins the inverter's gate and the tree's first region on met1 p0, and leaves on met2 p0
    h.vwire("ds", "cds", "polycon", "track:p0")
    h.vwire("ds", "od", "strip:t1", "strip:k_p")
    h.vwire("ds", "od", "track:ch", "track:p0", layer="met1")
    h.hwire("ds", "p0", "cds", "jds", layer="met1")

    # tree strip: the A.B.CI stack of ds, then the carry tree of dc
    h.col("tA0", "cA0", "y1", "tB0", "cB0", "y2", "tC0", "cC0", "fd", "tk0", "vt0", "tk1", "fc", "tC1", "cC1",
          "x3", "tB1", "cB1", "dc", "jdc", "cA1", "tA1", "x", "tB2", "cB2", "fa", "tk2", "vt1", "tk3", "fb",
          "tC2", "cC2", "x2")
    h.strip("t1", "N", [region("od", "ds"), gate("tA0", "XNS0"), u("y1", "y1"), gate("tB0", "XNS1"),
                        u("y2", "y2"), gate("tC0", "XNS2"), u("fd", "fd"), gate("tk0", "XNF3"),
                        region("vt0", "VGND"), gate("tk1", "XNF2"), u("fc", "fc"), gate("tC1", "XNC4"),
                        u("x3", "x3"), gate("tB1", "XNC3"), region("dc", "dc"), gate("tA1", "XNC0"),
                        region("x", "x"), gate("tB2", "XNC1"), u("fa", "fa"), gate("tk2", "XNF0"),
                        region("vt1", "VGND"), gate("tk3", "XNF1"), u("fb", "fb"), gate("tC2", "XNC2"),
                        region("x2", "x")])
    h.vwire("VGND", "vt0", "rail", "strip:t1")
    h.vwire("VGND", "vt1", "rail", "strip:t1")
    for net, g, c, track in (("A", "tA0", "cA0", "p0"), ("B", "tB0", "cB0", "n0"), ("CI", "tC0", "cC0", "n1"),
                             ("CI", "tC1", "cC1", "n1"), ("B", "tB1", "cB1", "n0"), ("A", "tA1", "cA1", "p0"),
                             ("B", "tB2", "cB2", "n0"), ("CI", "tC2", "cC2", "n1")):
        h.polycon(net, c)
        h.polylink(net, g, c)
        h.vwire(net, c, "polycon", f"track:{track}")
    for g0, g1 in (("tk0", "tk1"), ("tk2", "tk3")):
        v = "vt0" if g0 == "tk0" else "vt1"
        h.polycon("CLK", v)
        h.polylink("CLK", g0, v)
        h.polylink("CLK", g1, v)
        h.vwire("CLK", v, "polycon", "track:p1")
    # dc rises to ch and leaves on met2; x joins x2 on met1 ch
    h.vwire("dc", "dc", "strip:t1", "track:ch")
    h.hwire("dc", "ch", "dc", "jdc", layer="met1")
    h.vwire("x", "x", "strip:t1", "track:ch")
    h.vwire("x", "x2", "strip:t1", "track:ch")
    h.hwire("x", "ch", "x", "x2", layer="met1")

    # strip of the CO_N branches of ds
    h.col("vw0", "tk4", "fg", "tC3", "cC3", "w2", "tB3", "cB3", "ff", "tk5", "vw1", "tk6", "fe", "tA2",
          "cA2", "w", "tN", "cN", "jN", "dq", "jdq")
    h.strip("t2", "N", [region("vw0", "VGND"), gate("tk4", "XNF6"), u("fg", "fg"), gate("tC3", "XNS6"),
                        region("w2", "w"), gate("tB3", "XNS5"), u("ff", "ff"), gate("tk5", "XNF5"),
                        region("vw1", "VGND"), gate("tk6", "XNF4"), u("fe", "fe"), gate("tA2", "XNS4"),
                        region("w", "w"), gate("tN", "XNS3"), region("dq", "ds")])
    h.vwire("VGND", "vw0", "rail", "strip:t2")
    h.vwire("VGND", "vw1", "rail", "strip:t2")
    h.polycon("CLK", "vw0")
    h.polylink("CLK", "tk4", "vw0")
    h.vwire("CLK", "vw0", "polycon", "track:p1")
    h.polycon("CLK", "vw1")
    h.polylink("CLK", "tk5", "vw1")
    h.polylink("CLK", "tk6", "vw1")
    h.vwire("CLK", "vw1", "polycon", "track:p1")
    for net, g, c, track in (("CI", "tC3", "cC3", "n1"), ("B", "tB3", "cB3", "n0"), ("A", "tA2", "cA2", "p0")):
        h.polycon(net, c)
        h.polylink(net, g, c)
        h.vwire(net, c, "polycon", f"track:{track}")
    h.vwire("w", "w2", "strip:t2", "track:ch")
    h.vwire("w", "w", "strip:t2", "track:ch")
    h.hwire("w", "ch", "w2", "w", layer="met1")
    h.polycon("CO_N", "cN")
    h.polylink("CO_N", "tN", "cN")
    h.vwire("CO_N", "cN", "polycon", "track:IN")
    h.hwire("CO_N", "IN", "cN", "jN", layer="met1")
    h.vwire("ds", "dq", "strip:t2", "track:p0")
    h.hwire("ds", "p0", "dq", "jdq", layer="met1")

    # long runs: inputs on met1, nodes on met2
    for net, track, taps in (("A", "p0", ("cA0", "cA1", "cA2")), ("B", "n0", ("cB0", "cB1", "cB2", "cB3")),
                             ("CI", "n1", ("cC0", "cC1", "cC2", "cC3"))):
        for a, b in zip(taps, taps[1:]):
            h.hwire(net, track, a, b, layer="met1")
    h.hwire("ds", "p0", "jds", "jdq", layer="met2")
    h.pin("A", "cA0", "p0")
    h.pin("B", "cB0", "n0")
    h.pin("CI", "cC0", "n1")
    return centre(h)


def centre(h):
    """The CO inverter with dc's keeper and precharge pfet, and the tap of CO onto its met2 track
    (OUT)."""
    h.col("cdc", "c0", "cg2", "co", "cg3", "c1", "c1k", "cco", "jco", "cg1", "cd", "jdc2", "cg0", "c2", "cck1")
    output_stage(h, "dc", "CO", 0, ("cdc", "c0", "cg2", "co", "cg3", "c1", "c1k", "cco", "cg1", "cd", "cg0", "c2",
                                    "cck1"), ("ci_n", "ci_p", "ck_p"))

    # dc: the inverter's gate on met1 p0 down to the pfets' drain, which meets met2 ch
    h.vwire("dc", "cdc", "polycon", "track:p0")
    h.hwire("dc", "p0", "cdc", "cd", layer="met1")
    h.vwire("dc", "cd", "strip:ck_p", "track:ch")
    h.vwire("dc", "cd", "track:ch", "track:p0", layer="met1")
    h.hwire("dc", "ch", "cd", "jdc2", layer="met1")
    h.hwire("dc", "ch", "jdc", "jdc2", layer="met2")

    h.vwire("CO", "cco", "polycon", "track:OUT")
    h.hwire("CO", "OUT", "cco", "jco", layer="met1")
    return h


def cross(s):
    """Both cross-coupled pairs at the centre: ds | XPX2 (dsn) | VPWR | XPX0 (dcn) | dc and its
    mirror dcn | XPX1 (dc) | VPWR | XPX3 (ds) | dsn. The gates and drains take their nets from
    the halves' met2 runs through short met1 and li1 hops in the empty N band."""
    s.columns += ["a0", "ja", "pag", "ag", "a1", "bg", "pbg", "jb", "b0", "b1", "jc", "pcg", "cg", "a2",
                  "dg", "jd", "pdg", "d0", "jd2"]
    s.strip("xa", "P", [region("a0", "ds"), gate("ag", "XPX2"), region("a1", "VPWR"), gate("bg", "XPX0"),
                        region("b0", "dc")])
    s.strip("xb", "P", [region("b1", "dcn"), gate("cg", "XPX1"), region("a2", "VPWR"), gate("dg", "XPX3"),
                        region("d0", "dsn")])
    s.vwire("VPWR", "a1", "rail", "strip:xa")
    s.vwire("VPWR", "a2", "rail", "strip:xb")
    for net, g, c in (("dsn", "ag", "pag"), ("dcn", "bg", "pbg"), ("dc", "cg", "pcg"), ("ds", "dg", "pdg")):
        s.polycon(net, c)
        s.polylink(net, g, c)

    # ds: drain a0 and gate of XPX3
    s.vwire("ds", "a0", "strip:xa", "track:n1")
    s.hwire("ds", "n1", "a0", "ja", layer="met1")
    s.vwire("ds", "ja", "track:n1", "track:p0", layer="met1")
    s.hwire("ds", "p0", "l_jdq", "ja", layer="met2")
    s.hwire("ds", "p0", "ja", "jd", layer="met2")
    s.vwire("ds", "pdg", "polycon", "track:p0")
    s.hwire("ds", "p0", "jd", "pdg", layer="met1")

    # dsn: drain d0 and gate of XPX2
    s.vwire("dsn", "pag", "polycon", "track:n0")
    s.vwire("dsn", "d0", "strip:xb", "track:n0")
    s.hwire("dsn", "n0", "pag", "d0", layer="met1")
    s.hwire("dsn", "n0", "d0", "jd2", layer="met1")
    s.vwire("dsn", "jd2", "track:n0", "track:p0", layer="met1")
    s.hwire("dsn", "p0", "jd2", "r_jdq", layer="met2")

    # dc: drain b0 and gate of XPX1, on li1 n0
    s.vwire("dc", "b0", "strip:xa", "track:n0")
    s.vwire("dc", "pcg", "polycon", "track:n0")
    s.hwire("dc", "n0", "b0", "pcg")
    s.hwire("dc", "ch", "l_jdc2", "jb", layer="met2")
    s.hwire("dc", "ch", "jb", "b0", layer="met1")

    # dcn: drain b1 and gate of XPX0, on met1 n1
    s.vwire("dcn", "b1", "strip:xb", "track:n1")
    s.vwire("dcn", "pbg", "polycon", "track:n1")
    s.hwire("dcn", "n1", "pbg", "b1", layer="met1")
    s.hwire("dcn", "n1", "b1", "jc", layer="met1")
    s.vwire("dcn", "jc", "track:n1", "track:ch", layer="met1")
    s.hwire("dcn", "ch", "jc", "r_jdc2", layer="met2")

    # the carry outputs cross over to the other half's sum tree
    s.hwire("CO", "n0", "l_jco", "r_jN", layer="met2")
    s.hwire("CO_N", "n1", "l_jN", "r_jco", layer="met2")


def draw():
    h = half()
    s = Stick("drd_fa_1", [])
    left = h.replay(s, "l_", TRUE, False, {"IN": "n1", "OUT": "n0"})
    right = h.replay(s, "r_", COMPLEMENT, True, {"IN": "n0", "OUT": "n1"})
    s.columns = left
    cross(s)
    s.columns += right
    s.pin("CLK", "l_cck0", "p1")
    taps = ["cck0", "vt0", "vt1", "vw0", "vw1", "cck1"]
    taps = ["l_" + t for t in taps] + ["r_" + t for t in taps[::-1]]
    for a, b in zip(taps, taps[1:]):
        s.hwire("CLK", "p1", a, b, layer="met1")
    return s
