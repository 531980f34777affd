"""remap(): the source stick model carried into the target template under a plan.

- Diffusion strips are refolded: a device with another finger count gets its run of gates redrawn
  with that many fingers, the regions between them alternating its two nets; new columns follow
  the run's last column, and columns the run no longer needs are dropped with what stood on them.
- Each horizontal wire and pin keeps its band and is given a target track by the left-edge
  algorithm with vertical constraints (a networkx DAG of which wire lies above which in the
  source); where a band has too few tracks, a wire jogs into the channel; where that fails too, a
  RemapError names the band and the nets.
- Mirror pairs stay mirror pairs (their columns keep their names).
"""
import copy

import networkx as nx

from ..draw import Gate, Region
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
    s.vwires = [w for w in s.vwires if w.col not in gone]
    s.hwires = [w for w in s.hwires if not set(w.cols) & gone]
    s.polylinks = [p for p in s.polylinks if not set(p.cols) & gone]
    s.polycons = [p for p in s.polycons if p.col not in gone]
    for p in s.pins:
        if p.col in gone:
            raise RemapError(f"pin {p.net} stood on column {p.col}, which the refold removes", item=stick.cell)
    s.columns = [c for c in s.columns if c not in gone]
    return s.validate()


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
    items = []   # (kind, object, net, band, lo, hi, source y)
    for w in s.hwires:
        tr = source_t.track(w.track)
        items.append(("wire", w, w.net, tr.band, idx(w.cols[0]), idx(w.cols[1]), tr.y))
    for p in s.pins:
        tr = source_t.track(p.track)
        items.append(("pin", p, p.net, tr.band, idx(p.col), idx(p.col), tr.y))
    # Vertical constraints: of two items of other nets that overlap in x, the higher stays higher.
    vcg = nx.DiGraph()
    vcg.add_nodes_from(range(len(items)))
    for a, A in enumerate(items):
        for b, B in enumerate(items):
            if a < b and A[2] != B[2] and A[3] == B[3] and A[4] <= B[5] and B[4] <= A[5] and A[6] != B[6]:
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
    occupied = {}   # track name -> [(lo, hi, net)]

    def free(track, it):
        return all(it[5] < lo or hi < it[4] or net == it[2] for lo, hi, net in occupied.get(track, []))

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
                        occupied.setdefault(tr.name, []).append((items[n][4], items[n][5], items[n][2]))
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
                occupied.setdefault(name, []).append((items[n][4], items[n][5], items[n][2]))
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


def remap(stick, source_t, target_t, source_devices, target_devices):
    s = refold(stick, source_devices, target_devices)
    return assign_tracks(s, source_t, target_t)
