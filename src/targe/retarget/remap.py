"""remap(): the source stick model carried into the target template under a plan.

- A strip whose fingers the plan makes unequal in width is first parted at the supply region
  between the widths, the second part opening on a new column tied to the rail.
- Diffusion strips are refolded: a device with another finger count gets its run of gates redrawn
  with that many fingers, the regions between them alternating its two nets; new columns follow
  the run's last column, and columns the run no longer needs are dropped with what stood on them.
  A run that opens a strip and shares its last region loses its outer fingers instead.
  A column that the other band still uses stays, and a vertical wire to a region removed from it
  moves to its strip's nearest region of the same net, or is dropped where the net holds without it.
- Each horizontal wire and pin keeps its band and is given a target track by the left-edge
  algorithm with vertical constraints (a networkx DAG of which wire lies above which in the
  source); where a band has too few tracks, a wire jogs into the channel; where that fails too, a
  RemapError names the band and the nets. Each layer (li1 with the pins, met1) is assigned on its
  own, since wires on different layers may share a track.
- Mirror pairs stay mirror pairs (their columns keep their names).
"""
import copy

import networkx as nx

from ..draw import Gate, Region, Strip, VWire
from ..errors import TargeError


class RemapError(TargeError):
    pass


def _runs(strip):
    """Runs of consecutive gates of one device: (device, first item index, last item index)."""
    runs = []
    i = 1
    items = strip.items
    while i < len(items):
        dev = items[i].device
        j = i
        while j + 2 < len(items) and isinstance(items[j + 2], Gate) and items[j + 2].device == dev:
            j += 2
        runs.append((dev, i, j))
        i = j + 2
    return runs


def refold(stick, source_devices, target_devices):
    """Refold every strip to the plan's finger counts; returns the new stick (the input is kept)."""
    s = copy.deepcopy(stick)
    src = {d.name: d for d in source_devices}
    tgt = {d.name: d for d in target_devices}
    seen = {}
    for st in s.strips:
        if st.kind != "fet":
            continue
        for dev, _, _ in _runs(st):
            seen[dev] = seen.get(dev, 0) + 1
    dropped_cols = set()
    removed = set()   # (strip, column) of every contacted region the refold takes out
    for st in s.strips:
        if st.kind != "fet":
            continue
        # Work from the right so earlier indices stay valid.
        for dev, i, j in reversed(_runs(st)):
            k = (j - i) // 2 + 1
            if seen[dev] > 1:
                if tgt[dev].nf != src[dev].nf:
                    raise RemapError(f"{dev} stands in {seen[dev]} runs; refolding it from {src[dev].nf} "
                                     f"to {tgt[dev].nf} fingers is not supported", item=stick.cell)
                continue
            k_new = tgt[dev].nf
            if k_new == k:
                continue
            run = st.items[i - 1:j + 2]            # r0 g r1 g ... r_k
            nets = (run[0].net, run[1 + 1].net)
            end_index = j + 1
            interior_end = end_index != len(st.items) - 1
            if interior_end and i == 1 and k_new < k:
                # the run opens the strip: its outer fingers go, so the region it shares stays
                gone = run[:2 * (k - k_new)]
                dropped_cols |= {it.col for it in gone}
                removed |= {(st.name, it.col) for it in gone if isinstance(it, Region) and it.contact}
                st.items[i - 1:j + 2] = run[2 * (k - k_new):]
                continue
            if interior_end and (k_new - k) % 2:
                raise RemapError(f"refolding {dev} from {k} to {k_new} fingers changes the net of the region "
                                 f"it shares on {st.items[end_index].col}", item=f"{stick.cell} strip {st.name}")
            if k_new < k:
                keep = run[:2 * k_new + 1]
                gone = run[2 * k_new + 1:]
                if interior_end:
                    # the shared end region stays on its own column; the run's last kept region gives way
                    keep[-1] = run[-1]
                    gone = run[2 * k_new:-1]
                dropped_cols |= {it.col for it in gone}
                removed |= {(st.name, it.col) for it in gone if isinstance(it, Region) and it.contact}
                st.items[i - 1:j + 2] = keep
            else:
                extra = []
                base = run[-1].col
                for f in range(k, k_new):
                    extra.append(Gate(f"{base}_g{f}", dev))
                    extra.append(Region(f"{base}_r{f}", nets[(f + 1) % 2]))
                if interior_end:
                    raise RemapError(f"adding fingers to {dev} inside a strip is not supported",
                                     item=f"{stick.cell} strip {st.name}")
                st.items[j + 2:j + 2] = extra
                at = s.columns.index(base) + 1
                s.columns[at:at] = [it.col for it in extra]
                prev_gate = run[-2].col
                for it in extra:
                    if isinstance(it, Gate):
                        s.polylink(tgt[dev].gate, it.col, prev_gate)
                        prev_gate = it.col
                    else:
                        _wire_new_region(s, st, it, run)
    # Drop the columns no strip uses any more, and what stood on them alone.
    used = {it.col for st in s.strips for it in st.items}
    gone = {c for c in dropped_cols if c not in used}
    _relink(s, gone)
    s.vwires = [w for w in s.vwires if w.col not in gone]
    s.hwires = [w for w in s.hwires if not set(w.cols) & gone]
    s.polylinks = [p for p in s.polylinks if not set(p.cols) & gone]
    s.polycons = [p for p in s.polycons if p.col not in gone]
    for p in s.pins:
        if p.col in gone:
            raise RemapError(f"pin {p.net} stood on column {p.col}, which the refold removes", item=stick.cell)
    s.columns = [c for c in s.columns if c not in gone]
    _reanchor(s, removed)
    return s.validate()


def _relink(s, gone):
    """Poly links that ran through a removed gate column: the columns they joined there are
    joined to one another, so that a kept finger still reaches its poly contact."""
    gates = {(it.col, it.device) for st in s.strips for it in st.items if isinstance(it, Gate)}
    gate_cols = {col for col, _ in gates}
    for col in sorted(gone, key=s.index):
        ends = {}
        for p in s.polylinks:
            if col in p.cols:
                other = p.cols[1] if p.cols[0] == col else p.cols[0]
                if other not in gone:
                    ends.setdefault(p.net, []).append(other)
        for net, others in ends.items():
            others = sorted(set(others), key=s.index)
            for a, b in zip(others, others[1:]):
                s.polylink(net, *((a, b) if a in gate_cols else (b, a)))


def _reanchor(s, removed):
    """Vertical wires whose strip end stood on a removed region, where the column itself stays
    (the other band still uses it). Each moves to the strip's nearest contacted region of its net
    where its other end stands too, or is dropped where its other end keeps the net without it;
    otherwise the net would come apart, and a RemapError names it."""
    contacted = {(st.name, it.col): it.net for st in s.strips for it in st.items
                 if isinstance(it, Region) and it.contact}
    kept = []
    for w in s.vwires:
        lost = [e for e in w.ends if e.startswith("strip:") and (e[6:], w.col) in removed
                and (e[6:], w.col) not in contacted]
        if not lost:
            kept.append(w)
            continue
        strip = lost[0][6:]
        other = w.ends[1] if w.ends[0] == lost[0] else w.ends[0]
        carried = _carried(s, w, contacted)
        if carried:
            raise RemapError(f"the wire of {w.net} on {w.col} ends on strip {strip}, whose region there the "
                             f"refold removes, and {carried[0]} of {w.net} rests on it there; moving or "
                             f"dropping it parts the net", item=s.cell)
        moves = [col for (name, col), net in contacted.items()
                 if name == strip and net == w.net and _stands(s, w.net, other, col, contacted)]
        if len(lost) == 1 and moves:
            col = min(moves, key=lambda c: (abs(s.index(c) - s.index(w.col)), s.index(c)))
            moved = VWire(w.net, col, w.ends, w.layer)
            if not any(_same(moved, x) for x in kept + s.vwires):
                kept.append(moved)
            continue
        if len(lost) == 2 or _joined(s, w, other):
            continue
        raise RemapError(f"the wire of {w.net} on {w.col} ends on strip {strip}, whose region there the "
                         f"refold removes; no other region of {w.net} takes it, and dropping it parts "
                         f"the net", item=s.cell)
    s.vwires = kept


def _carried(s, w, contacted):
    """Pins and horizontal wires of the wire's net that may rest on it at its column. The stick holds
    no y, so a pin counts unless a region of its net stands on the column, and a horizontal wire
    unless another wire of the net there ends on its track."""
    ends = {e for x in s.vwires if x is not w and x.net == w.net and x.col == w.col for e in x.ends}
    region = any(net == w.net and col == w.col for (_, col), net in contacted.items())
    out = [f"the pin on track {p.track}" for p in s.pins
           if p.net == w.net and p.col == w.col and not region and f"track:{p.track}" not in ends]
    out += [f"the wire on track {h.track}" for h in s.hwires
            if h.net == w.net and _spans(s, h, w.col) and f"track:{h.track}" not in ends]
    return out


def _same(a, b):
    return (a.net, a.col, a.layer, set(a.ends)) == (b.net, b.col, b.layer, set(b.ends))


def _stands(s, net, end, col, contacted):
    """Whether a wire end of this net has something of its net to land on at a column."""
    if end == "rail":
        return True
    if end.startswith("strip:"):
        return contacted.get((end[6:], col)) == net
    if end.startswith("track:"):
        return any(h.net == net and h.track == end[6:] and _spans(s, h, col) for h in s.hwires)
    if end == "polycon":
        return any(p.net == net and p.col == col for p in s.polycons)
    return False


def _spans(s, hwire, col):
    return s.index(hwire.cols[0]) <= s.index(col) <= s.index(hwire.cols[1])


def _joined(s, w, end):
    """Whether a wire's end keeps its net without the wire: a rail is the net, a region or a track
    segment needs another wire of the net, and a poly contact its poly link."""
    others = [x for x in s.vwires if x is not w and x.net == w.net]
    if end == "rail":
        return True
    if end.startswith("strip:"):
        return any(x.col == w.col and end in x.ends for x in others)
    if end.startswith("track:"):
        under = [h for h in s.hwires if h.net == w.net and h.track == end[6:] and _spans(s, h, w.col)]
        return not under or any(end in x.ends and _spans(s, h, x.col) for h in under for x in others)
    if end == "polycon":
        return any(p.net == w.net and w.col in p.cols for p in s.polylinks)
    return False


def _wire_new_region(s, strip, region, run):
    """A new region joins its net: to the rail for a supply, else through li1 to the run's region
    of the same net."""
    if (strip.band, region.net) in (("N", "VGND"), ("P", "VPWR")):
        s.vwire(region.net, region.col, "rail", f"strip:{strip.name}")
        return
    twin = next(it for it in run if isinstance(it, Region) and it.net == region.net)
    # Joining it needs a wire over the columns between (a met1 jumper where li1 of other nets
    # stands in the way), which remap does not draw yet: refused, and listed in signoff/pending.
    raise RemapError(f"new region of {region.net} on {region.col} needs a wire to {twin.col}; "
                     f"not supported yet", item=s.cell)


def assign_tracks(stick, source_t, target_t):
    """Every horizontal wire and pin onto a target track of its band (left edge with vertical
    constraints); a band short of tracks jogs into the channel; else a RemapError."""
    s = copy.deepcopy(stick)
    idx = s.index
    items = []   # (kind, object, net, band, lo, hi, source y, layer)
    for w in s.hwires:
        tr = source_t.track(w.track)
        items.append(("wire", w, w.net, tr.band, idx(w.cols[0]), idx(w.cols[1]), tr.y, w.layer))
    for p in s.pins:
        tr = source_t.track(p.track)
        items.append(("pin", p, p.net, tr.band, idx(p.col), idx(p.col), tr.y, "li1"))
    # Vertical constraints: of two items of other nets on one layer that overlap in x, the higher
    # stays higher.
    vcg = nx.DiGraph()
    vcg.add_nodes_from(range(len(items)))
    for a, A in enumerate(items):
        for b, B in enumerate(items):
            if a < b and A[2] != B[2] and A[3] == B[3] and A[7] == B[7] and A[4] <= B[5] and B[4] <= A[5] \
                    and A[6] != B[6]:
                hi, lo = (a, b) if A[6] > B[6] else (b, a)
                vcg.add_edge(hi, lo)
    if not nx.is_directed_acyclic_graph(vcg):
        raise RemapError("the wires' vertical order has a cycle", item=s.cell)
    target_tracks = {}
    for tr in target_t.tracks.values():
        target_tracks.setdefault(tr.band, []).append(tr)
    for band in target_tracks:
        target_tracks[band].sort(key=lambda t: -t.y)
    assigned = {}
    occupied = {}   # (layer, track name) -> [(lo, hi, net)]

    def free(track, it):
        return all(it[5] < lo or hi < it[4] or net == it[2] for lo, hi, net in occupied.get((it[7], track), []))

    def place(band, pending, tracks, jog=False):
        for tr in tracks:
            progress = True
            while progress:
                progress = False
                for n in sorted(pending, key=lambda n: (items[n][4], n)):
                    above = [p for p in vcg.predecessors(n) if p not in assigned]
                    if above and not jog:
                        continue
                    if above and jog and any(items[p][3] == band for p in above):
                        continue
                    if free(tr.name, items[n]):
                        assigned[n] = tr.name
                        occupied.setdefault((items[n][7], tr.name), []).append(
                            (items[n][4], items[n][5], items[n][2]))
                        pending.remove(n)
                        progress = True
                        break
        return pending

    for band in ("channel", "P", "N"):   # the channel's own wires first; bands jog into what is left
        pending = [n for n, it in enumerate(items) if it[3] == band]
        # Wires whose own source track survives keep it where free (portable tracks come first).
        for n in list(pending):
            name = (items[n][1].track)
            if name in target_t.tracks and target_t.tracks[name].band == band and free(name, items[n]) \
                    and all(p in assigned for p in vcg.predecessors(n)):
                assigned[n] = name
                occupied.setdefault((items[n][7], name), []).append((items[n][4], items[n][5], items[n][2]))
                pending.remove(n)
        pending = place(band, pending, target_tracks.get(band, []))
        if pending and band != "channel":
            pending = place(band, pending, target_tracks.get("channel", []), jog=True)
        if pending:
            nets = sorted({items[n][2] for n in pending})
            raise RemapError(f"band {band} of {target_t.name} has too few tracks for {', '.join(nets)}, "
                             f"and the channel cannot take them", item=s.cell)
    for n, it in enumerate(items):
        it[1].track = assigned[n]
    return s


def split_widths(s, target_devices):
    """Strips whose fingers the plan made unequal are parted at the supply region between two
    widths: the new strip opens with a region of its own on a new column, tied to its rail."""
    width = {d.name: d.w for d in target_devices}
    rails = {("N", "VGND"), ("P", "VPWR")}
    strips = []
    for st in s.strips:
        if st.kind != "fet":
            strips.append(st)
            continue
        items = st.items
        start, part = 0, 0
        for g in range(3, len(items), 2):
            if width[items[g].device] == width[items[g - 2].device]:
                continue
            shared = items[g - 1]
            if (st.band, shared.net) not in rails:
                raise RemapError(f"{items[g - 2].device} and {items[g].device} share {shared.net} on "
                                 f"{shared.col} but differ in width", item=f"{s.cell} strip {st.name}")
            strips.append(Strip(st.name if part == 0 else f"{st.name}_w{part}", st.band, items[start:g],
                                st.kind))
            part += 1
            col = f"{shared.col}_w"
            s.columns.insert(s.index(shared.col) + 1, col)
            items = items[:g - 1] + [Region(col, shared.net)] + items[g:]
            s.vwire(shared.net, col, "rail", f"strip:{st.name}_w{part}")
            start = g - 1
        if part == 0:
            strips.append(st)
            continue
        tail = Strip(f"{st.name}_w{part}", st.band, items[start:], st.kind)
        strips.append(tail)
        owner = {}
        for piece in strips[-part - 1:]:
            for it in piece.items:
                owner.setdefault(it.col, piece.name)
        for w in s.vwires:
            w.ends = tuple(f"strip:{owner[w.col]}" if e == f"strip:{st.name}" and w.col in owner else e
                           for e in w.ends)
    s.strips = strips
    return s.validate()


def remap(stick, source_t, target_t, source_devices, target_devices):
    s = split_widths(copy.deepcopy(stick), target_devices)
    s = refold(s, source_devices, target_devices)
    return assign_tracks(s, source_t, target_t)
